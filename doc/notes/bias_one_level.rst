====================================================
Clamp bias with one level for calibration and search
====================================================

What failed
-----------

The clamp bias ``ml_bias`` had two chains. A boost of 24 copies of the chain was switched in while ``cal_done`` was low, and one small chain (diode 0.5/0.13 um, 1.4 uA at ss) held ``vb`` alone afterwards. Calibration therefore ran on the level of the 24 copies and every search on the level of the single diode, and the two differ by mismatch. The bias also moved under back-to-back matching searches. The figures below come from the bias testbench (``make block-ml_bias``, schematic) and its mismatch deck (``make block-ml_bias_mismatch``, ss with the kit's mismatch libraries, seeds 1 to 20) on that design, with the 40 ns reset hold of that revision.

=========== ========== ============ ============= ================ ========== ===========
Corner      ``vb`` (V) Current (uA) Start-up,     Hand-over at     Burst sag  Kick (mV)
                                    2 mV (ns)     52 ns (mV)       (mV)
=========== ========== ============ ============= ================ ========== ===========
tt          0.790      2.7          22.2          -4.2             23.3       47.1
ss          0.778      1.4          34.8          -3.1             17.9       38.8
ff          0.806      5.4          13.2          -4.2             29.1       57.2
sf          0.733      2.7          19.2          -5.3             21.0       41.7
fs          0.699      3.0          18.7          -4.7             21.6       42.9
=========== ========== ============ ============= ================ ========== ===========

The hand-over is ``vb`` 52 ns after the reset release, when the first search after calibration can start, against ``vb`` at the first trial 4 ns after the release. Over the 20 seeds at ss it read -5.5 to -2.2 mV, but that is only the start of the move, because the single chain has a time constant of about 110 ns at ss. Read 700 ns after the release the step was -18.4 to +6.1 mV (mean -4.9 mV, standard deviation 7.2 mV). The trip level follows ``vb`` about one for one, so a die could search with a threshold up to 18 mV lower than the one it was calibrated at. The burst sag is the largest fall of ``vb`` below its idle level at the start of any of 64 matching searches at 200 MHz on the 17-clamp fixture. The boost resistors took about 890 um2 of ``rhigh``.

Cause
-----

The hand-over step is the offset between two diodes of different size, 24 x 0.5/0.13 um against 0.5/0.13 um, which no trim sees.

The sag is not charge pumping. When the sense nodes of the matching rows rise, the 17 clamp gates lift ``vb`` by the kick (39 to 57 mV on 1 pF), and the lift is returned when the sense nodes fall. A chain whose time constant is many search periods keeps the mean of ``vb`` at its idle level, so between searches ``vb`` sits the kick times the fraction of the period that the sense nodes are high (about a half) below idle. In the runs above the middle of the ripple after 64 searches lay within 1.5 mV of the idle level, and the sag was 0.46 to 0.51 of the kick at every corner. A stronger chain does not help until its time constant is under a search period. At 1 pF a chain of four copies gave 21.7 mV at ss, and chains of six and eight copies 21.6 to 32.1 mV at ss, tt and ff (scratch runs of the same testbench), no better than one copy. The sag falls only with the kick, that is with more capacitance on ``vb``.

Fix
---

``ml_bias`` is one chain, always on, with no ``cal_done`` port, so calibration and search see the same devices. The chain is four copies of the former one at the same current density: diode 4 x 0.5/0.13 um, and ``rhigh`` resistors of a quarter of the former values, 2 um wide (RT 49 um, RB 29.3 um, RB trimmed by 2 % to hold the former level). The always-on switches are kept, scaled by four, because their drop is part of the level that the trip levels were set at.

The decoupling capacitor CD sets the sag. It is one ``cap_cmim`` of 46 x 46 um (3.1 pF typical, 2116 um2), the largest square that fits over the array of 256 cells (about 2150 um2). A 70 x 70 um MIM (7.35 pF) held the sag at ss, tt and ff to 2.6, 3.7 and 4.9 mV, but it is larger than the array and would need area of its own, and its start-up to 2 mV took 1.21 us at ss. With 3.1 pF the start-up is 0.53 us at ss, and the minimum reset hold after the supply reaches 1.08 V is 0.7 us, the slowest start-up to 2 mV plus 20 %, rounded up.

The figures of the design from ``make block-ml_bias``, the ``ml_bias`` runs of ``make crossings-core`` and ``make block-ml_bias_mismatch`` (schematic) are listed below. The start-up is counted from the start of the 2 ns supply ramp, and the hand-over uses the 0.7 us hold. The sag is read at the start of each of the 64 searches, at the trip instant and at latch enable, and the worst is at the start of a search, when no line is rising. At the trip instants of the matching rows it is 3.3 to 5.7 mV, and at latch enable ``vb`` lies above its idle level.

=========== ========== ============ ============= ============= ============= ========== ===========
Corner      ``vb`` (V) Current (uA) Start-up,     Start-up,     Hand-over     Burst sag  Kick (mV)
                                    5 mV (ns)     2 mV (ns)     (mV)          (mV)
=========== ========== ============ ============= ============= ============= ========== ===========
tt          0.789      11.5         282           330           0.00          9.0        17.2
ss          0.777      5.8          457           534           0.11          7.2        13.9
ff          0.806      22.9         160           187           0.00          11.2       21.3
sf          0.733      11.6         241           283           0.00          8.1        15.2
fs          0.699      12.6         236           278           0.00          8.3        15.7
ss_hot      0.749      10.9         246           288           0.00          7.9        15.0
ff_cold     0.826      12.0         317           371           0.00          10.2       19.6
ff_hot_low  0.684      13.2         232           273           0.00          8.4        16.0
sf_cold     0.768      7.5          334           391           0.01          8.2        15.5
fs_cold     0.735      8.3          326           383           0.01          8.4        16.0
=========== ========== ============ ============= ============= ============= ========== ===========

Over the 20 seeds at ss the hand-over step is 0.11 to 0.12 mV, and ``vb`` moves by 0.25 to 0.28 mV from the first trial to 1.5 us after the release, which is the tail of the start-up and the same in every sample. The level itself lies between 0.7685 and 0.7812 V over the seeds, with a standard deviation of 3.4 mV. It is common to every row and to the replica, so calibration runs at the level that the searches see. Seed 1 run again repeats within 0.3 uV.

The sag is a budget of the miss margin. After a burst of matching searches at 200 MHz, a search with one hit or none starts with ``vb`` up to 7.2 mV under its idle level at ss, and its missing rows meet a threshold lower by up to that much. In a search with one hit, two clamps lift ``vb`` (the matching row's and the replica's), so a run of such searches sags by about a ninth of the figures above.

The ``pattern`` bench runs the reset hold in two stretches, because at its largest step of 100 ps a quiet hold of 0.7 us costs about 7000 time points. The first stretch powers the macro up from every node at 0 V with the supplies on and holds reset with every input still, stepped up to 10 ns, until 44 ns before the release. A 2 ns supply ramp in that stretch stopped the run with "timestep too small" 1.0 to 2.5 ns in at ss and fs, with the largest step at 1 ns or 10 ns, and ran only with the 100 ps of the second stretch. The second starts with the supplies on and ``vb`` at the level that the first reached, and runs the rest of the hold, the calibration, the writes and the searches as before. A run of the whole hold in one transient at ss, with the 7.35 pF capacitor and a 1.5 us hold, calibrated to code 3 and gave 0 errors and a search delay of 2.73 ns, but took 1588 CPU seconds (17384 accepted time points) against about 470 s before. The bench in two stretches at tt, with the supply ramp and the 1.5 us hold of that stage, took 636 CPU seconds with 205 time points in the first stretch and 3393 in the second (``signoff sim signoff/canmatch.toml pattern --corner tt``).

The chain costs current. At tt it draws 11.5 uA against 2.7 uA, which adds about 53 fJ per 5 ns search at 1.2 V, or 6.4 % of the baseline's 820 fJ in the match-line energy. At ff and 105 C it draws 22.9 uA, and the standby current of the macro rises by about 17.5 uA. The resistors take 157 um2 of ``rhigh`` against 925 um2, and the MIM 2116 um2 against 676 um2, placed over the array.

A single chain with the same capacitor would draw a quarter of the current. In scratch runs with the 7.35 pF capacitor it gave a sag of 1.1, 1.9 and 3.3 mV (ss, tt, ff) at 1.5, 2.9 and 5.7 uA, but a start-up to 2 mV of 4.9 us at ss and a level with about twice the mismatch of the four copies. Four copies were kept for the shorter reset hold and the smaller spread of the level.
