=================================================
Miss margin against the trip level of a slow line
=================================================

What failed
-----------

The plan reads a row's threshold on a ramp at code 1 and the miss level at the calibrated code. With the clamped sense path that reading was too kind in two ways. In the CI run on commit c113464 (``margin``, ss, 20 samples, code 3, schematic) the miss margin read that way was 111 mV worst. Against each row's own trip level in the search at code 3 it was 84.6 mV worst and 98 mV on average, because the clamp passes the code-3 current only with more gate drive, so its trip level in ``ml`` terms is lower at code 3 than at code 1. A fresh review of the change that followed found the second way: a line charged at the search's speed has risen further by the time its ``c1`` has fallen to 90 % of vdd, so even the reading at code 3 lies above the level that a missing line creeping upwards would meet.

The one-row bench (``make block-row_energy``, schematic, nominal) shows the size of that second error. It now carries a second matching row with 400 fF on its line, no cut and an enable of its own, which rises 4.9 to 6.7 times slower than the matching row at the trip. At ss and code 3, with the cells of the fix below, the matching row trips at 0.157 V and the slow row at 0.132 V, 25 mV lower.

Cause
-----

A missing row holds its line where the segment current meets the pull-down of one compare stack. The segment current is fixed by calibration, which keeps one code above the smallest that fires in the window: at ss the code-2 trial fires and code 3 is kept. The trip level is ``vb`` less the clamp's gate-source voltage at that current, and the sense path needs about 180 ps from the clamp's pinch to ``c1`` at 90 % of vdd, over which a line at search speed (0.14 V/ns at ss) rises a further 25 mV.

Fix
---

The compare devices of ``cam_cell`` and ``replica_cell`` go from 0.3/0.13 um to 0.6/0.13 um, which halves the pull-down of a one-bit miss, and the segment unit from 0.3/1 um to 0.4/1 um, so that every corner keeps its code. On the one-row bench at ss (code 3) the miss level falls from 0.102 V to 0.058 V. Two codes above calibration the missing row's ``c1`` now stays above 99.1 % of vdd at ss and sf (it was 82 %). The row's charge against its precharge-high row, which uses the same cells, falls from 0.759 to 0.605 at ss and from 0.781 to 0.690 at tt; the charge of the missing row itself rises from 27.3 fC to 33.5 fC at tt.

The ``margin`` bench now reads each row's trip level twice at the calibrated code: in the search where the row matches, and in one of two slow searches in which a bench fixture switches 400 fF onto every match line and the replica's. The lower of the two readings is the row's threshold, and a slow search less than four times slower than the search fails the run. The ramps at code 1 are gone.

Attempts at the static margin
-----------------------------

The one-row bench gives the margin against the slow row at ss, nominal, code 3:

======================================================= ============ ============ =========================
Design                                                  Search (mV)  Slow (mV)    Codes tt/ss/sf/fs, row ratio tt
======================================================= ============ ============ =========================
compare 0.3/0.13 um, unit 0.3/1 um (commit 3bf57dd)     72           not read     3/3/3/4, 0.781
compare 0.6/0.13 um, unit 0.4/1 um (this design)        99           74           3/3/3/4, 0.690
as above, clamp device 6/0.13 um                        118          95           4/4/4/-, 0.852
======================================================= ============ ============ =========================

A bias raised by lengthening the bias resistor from 28 to 30.5 um moved ``vb`` by only 3.7 mV at ss. A higher trip level slows every code, so calibration then keeps more current and the miss level rises with it: the miss level over the trip level goes as the pull-down resistance times the line capacitance over the fire time, and the guard step multiplies the current by (k+1)/k. The wider clamp device gains 21 mV at ss but moves three corners to code 4 and costs 24 % of row charge at tt, so it is not taken.

Result
------

In the CI run on commit 41bec08 (``margin``, ss, schematic) 19 of the 20 samples gave values. The 17 samples that kept code 3 gave miss margins of 97.5 to 115.9 mV against the slow line's trip level, which lay 26 to 28 mV under the reading at search speed (slowdown 4.9 to 5.1). In samples 9 and 16 the code-2 trial did not fire in time, calibration kept code 4, the miss level rose to 77 mV against about 62 mV, and the margin was 90.3 mV. The row is therefore not met and is listed in ``signoff/pending``. This is the case that the review of the change named (MR3): with the present unit the code-2 trial at ss fires close to the end of its window, so mismatch in the replica can move a sample to the next code, and the guard step then adds a third to the current. The levers left are a unit sized so that ss sits further from a code boundary, or a guard that adds less than a whole code, each of which moves the other corners and the energy row.

In sample 15 the second slow search cut row 0 before it tripped, because the fixture then put the same 400 fF on the replica's line as on each row's, which shrank the replica's extra load to about 1 %; the sample gave no value and the run failed. The fixture now puts 800 fF on the replica's line, so the replica does not fire before ``se`` falls in a slow search. Sample 15 was rerun alone with that deck (``ngspice -b`` on a copy of its run folder, read by ``python3 -m canmatch.margin``): code 3, latch-enable margin 155 ps and miss margin 105.2 mV. Sample 1 rerun the same way kept its latch-enable margin (315.5 ps) and read its miss margin 0.6 mV lower (107.7 mV). The whole CI has not been run again.

After the four-edge trial and the settled bias
----------------------------------------------

Two later changes moved the figures: the calibration trial of four clock edges (design review, section 6), and the clamp bias, whose start-up had been read against its own level and which now reaches its settled level before the first trial and falls by 3 to 6 mV at the hand-over (design note on the clamp bias start-up). The ``margin`` bench now starts ``vb`` at the settled level at ss (0.778 V). The change of ``ml_bias`` also changes the order of the mismatch draws, so each sample number is a new draw.

In the CI run on commit 0fefe62 (``margin``, ss, 20 samples, schematic) every sample gave values. Ten samples kept code 3 and gave 105.2 to 123.9 mV; ten kept code 4 and gave 92.2 to 101.5 mV, with miss levels of 73.5 to 77.3 mV against about 62 mV at code 3. The worst was 92.2 mV (sample 14), so the row stays unmet. The trip levels on the slow line are 0.165 to 0.182 V. The settled bias also moved the nominal ss corner onto the boundary between codes 3 and 4: the one-row bench and ``pattern`` keep code 3 there, and the calibration rule on the macro bench keeps code 4, so half of the samples now take the stronger code. The hand-over fall of the bias costs about 4 mV: the same 20 seeds with 0.5 um boost switches, whose hand-over was +1 mV at ss, gave 96.6 mV worst in the CI run on commit 722bacf, which stopped for another reason (the design note on the clamp bias start-up).

The levers named above still stand: a segment unit sized so that ss sits clear of the code boundary, or a guard smaller than a whole code. Each moves every corner's code and the energy row, and neither was tried in this revision.

With the one-chain bias and the correction for the rise of vb
-------------------------------------------------------------

The clamp bias is now one always-on chain with a 3.1 pF capacitor, the same in calibration and search (design note "Clamp bias with one level for calibration and search"). The ``margin`` bench settles each sample's bias to its own level before calibration and holds ``vb`` at that level through the first 1.5 ns, and each trip reading, at speed and on the slow line, is taken less the rise of ``vb`` from the rise of ``en`` to the trip (4.7 to 5.2 mV in the slow searches), so that it reads the threshold of a search with one hit or slightly less. On samples 1 and 2 this corrected reading lay 0.41 and 0.38 mV under the reading of sixteen slow searches with one matching row each (``make margin-one-hit``).

In the CI run on commit 40aa8e5 (``margin``, ss, 20 samples, schematic) every sample gave values. Fifteen samples kept code 3 and gave 104.8 to 122.6 mV, and five kept code 4 and gave 88.2 to 97.0 mV, with miss levels of 72.6 to 78.6 mV. The worst was 88.2 mV (sample 3). The correction for the rise of ``vb`` takes about 5 mV off every margin against the reading without it, and the bias now runs at its settled level through calibration, which moved samples near the boundary of codes 3 and 4. The row stays unmet, and the levers above still stand.

On the extracted core
---------------------

In the CI run on commit 98ff635 (``margin``, ss, 20 samples, every row on the extracted core) every sample gave values. Seventeen samples kept code 4 and gave 68.5 to 84.3 mV, and three kept code 5 and gave 63.1 to 64.8 mV, with miss levels of 82.5 to 85.7 mV. The worst was 63.1 mV (sample 1). The trip levels on the slow line fell to 0.141 to 0.152 V, and the slow reading lay 36.6 to 39.0 mV under the trip at search speed. Two things moved the figures. The extracted core fires later, so the calibration rule keeps a stronger code, with more current and a higher miss level. And the clamp device, drawn as four fingers of 0.75 um and now entered so in the schematic, trips lower than one device of 3 um: on the one-row bench at ss the slow row's trip level was 0.177 V with one device, 0.160 V with four fingers and 0.158 V on the extracted core. The levers above stand, together with a clamp drawn in wider fingers, which the row's height allows up to 0.9 um. On the one-row bench at ss (``make block-row_energy`` on the flattened schematic of the present core, code 3 in both), four fingers of 0.9 um against 0.75 um raised the slow row's trip level from 0.160 to 0.173 V and the margin from 102.1 to 114.6 mV, at 75 ps more fire time and a row ratio of 0.643 against 0.613. That is about 12 mV, less than the 37 mV that the worst sample of the ``margin`` bench lacks, so it was not drawn.
