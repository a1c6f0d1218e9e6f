==============================================
Supply and temperature drift after calibration
==============================================

The segment code is found once after reset and then held, so a chip calibrated at one end of the supply and temperature ranges may search at the other. These runs give the search at the far end with the code frozen.

1 Runs
======

``make drift`` finds the code by the calibration rule at both ends for each process in ``DRIFT_PROCESSES`` (``macro_code.sp``: bisection over codes 1 to 7 through the transistor window, the smallest code that fires plus one step), and then runs ``macro_search.sp`` at the other end with that code. Temperature cannot change within one transient, so the code found in the first run is passed to the second as a parameter file. ``make drift-axes`` runs the searches between the ends for the processes in ``DRIFT_AXIS_PROCESSES``, each with the code found at 1.32 V and -40 C.

The search runs hold the words of the margin case (even words match the first key and odd words miss it by one bit, then the reverse) and make two searches at 200 MHz with ``se`` high and low for 2.5 ns. The search delay is from ``se`` rising to the last edge of ``hit`` or ``addr``. The miss level is the highest match line of a missing row from the rise of ``en`` to the fall of ``laen``. Errors count wrong match bits, ``hit`` and ``addr``.

The ends of the ranges are listed below.

========== ======= ======
End        Supply  Temp
========== ======= ======
cold_high  1.32 V  -40 C
hot_low    1.08 V  105 C
cold_low   1.08 V  -40 C
hot_high   1.32 V  105 C
mid        1.20 V  32.5 C
========== ======= ======

2 Results
=========

Every figure below comes from the schematic as of commit 920bb6b (the sense amplifier before its redesign) with the ``search_ctrl`` change for writes during a search, made by ``make drift`` and ``make drift-axes``. The code found at the searching end itself is given for comparison.

======= ============== ==== ============== ========== ====== ============ ==========
Process Calibrated at  Code Searched at    Own code   Errors Search delay Miss level
                                           there             (ns)         (V)
======= ============== ==== ============== ========== ====== ============ ==========
tt      cold_high      2    hot_low        4          0      2.73         0.079
tt      hot_low        4    cold_high      2          0      1.34         0.176
ss      cold_high      3    hot_low        6          0      3.12 miss    0.104
ss      hot_low        6    cold_high      3          0      1.48         0.225
ff      cold_high      2    hot_low        3          0      2.03         0.087
ff      hot_low        3    cold_high      2          0      1.18         0.150
sf      cold_high      2    hot_low        4          0      2.66         0.093
sf      hot_low        4    cold_high      2          0      1.30         0.202
fs      cold_high      2    hot_low        4          0      2.80         0.068
fs      hot_low        4    cold_high      2          0      1.36         0.157
ss      cold_high      3    cold_low       5          0      3.06 miss    0.112
ss      cold_high      3    hot_high       not run    0      1.94         0.128
ss      cold_high      3    mid            not run    0      2.38         0.112
======= ============== ==== ============== ========== ====== ============ ==========

No search gave a wrong result and no stored word changed. A code found at the high supply is too weak once the supply has fallen, and at ss the search then takes 3.06 ns at -40 C and 3.12 ns at 105 C, against the 3.0 ns limit. The supply sets most of it: a rise of the temperature alone from -40 C to 105 C at 1.32 V left the search at 1.94 ns, and half of both ranges (1.20 V, 32.5 C) at 2.38 ns. The reverse drift only makes the search faster and raises the miss level, to 0.23 V at most. At fs the slow drift left 0.2 ns of the delay limit (2.80 ns). The miss margin itself was not measured in these runs. The nominal margin run at ss gave thresholds of about 0.53 V.

The restore slack of these runs (``repf_b`` rising before ``en`` of the next search) was 0.12 ns at ss, 1.08 V and -40 C with code 3, and 0.22 ns at ss, 1.08 V and 105 C, so the ``se`` low time of 2.5 ns held there as well.

3 Rule
======

In these runs the search delay is the only figure that a drift pushes past its limit, and only a fall of the supply does so to any extent. On the first sense path a drift from 1.32 V and -40 C to 1.20 V and 32.5 C gave 2.38 ns at ss, and limits of 0.12 V and 72.5 C were taken from these runs. They do not hold on the present design: at ss, the code found at 1.20 V and -40 C searches in more than 3.0 ns at 1.08 V and 32.5 C, a fall of 0.12 V together with a rise of 72.5 C. The runs on the present design go only from one end of the ranges to the other, so no drift tolerance is derived. The rule in the datasheet's calibration section is therefore that the macro must be reset, and so calibrated again, after any fall of the supply or rise of the temperature since the last reset. A change in the other direction needs no reset for the results or the delay.

The runs took, on one thread each, 220 to 423 CPU seconds for a code run (ten runs, 3056 s in all) and 95 to 153 CPU seconds for a search run (thirteen runs, 1585 s in all).

Runs with the clamped sense path
================================

``make drift DRIFT_PROCESSES=ss`` was run again after the sense amplifier gained its clamp and shared bias, with the macro benches changed to let the bias settle before the trials and the searches (schematic). The code found at 1.32 V and -40 C was 2. Searching at 1.08 V and 105 C with it gave 0 errors, a search delay of 3.20 ns against 3.0 ns and a restore slack of 0.51 ns. The code found at 1.08 V and 105 C was 4, and searching at 1.32 V and -40 C with it gave 0 errors, 1.35 ns and a miss level of 0.155 V. The supply-only and temperature-only runs and the other processes were not repeated.

The same run was repeated twice more with later designs. With the clamp bias of eight boost copies it gave 3.18 ns at 1.08 V and 105 C for the code found at 1.32 V and -40 C, and 1.35 ns at 1.32 V and -40 C for the code found at 1.08 V and 105 C. With the 0.6/0.13 um compare devices, the 0.4/1 um segment units and the bias of 24 boost copies (commit 0fefe62) it gave 3.28 ns with code 2, and 1.43 ns with a miss level of 0.088 V with code 4, with every result right. The bias of one always-on chain keeps the level of that design, and the run has not been repeated with it.
