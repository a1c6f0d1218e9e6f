======================
canmatch design review
======================

1 Findings
==========

The plan was reviewed before design work began, by hand calculation and from the kit's model cards, with no simulation. Each finding below is given with its failing case, its severity, the fix taken into the design and the test or run that covers it. The last column says whether that test or run exists in the project today.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - serious
     - Replica with a schematic sense amplifier while word rows use the extracted core, so extraction slows only the word rows and eats about 60 ps of lag
     - The replica row uses the same ``ml_core`` as every word row, with its two cells masked, plus 16 ``replica_cell``
     - ``margin`` bench, 20 samples at ss on the extracted core
     - built; every word row and the replica row simulate the same extracted ``ml_core`` (CI run on commit 98ff635, worst latch-enable margin 261 ps)
   * - DR2
     - serious
     - Match-line energy counted as C·V_trip·VDD, while a missing row really draws until the cut
     - Static segment gates, one gated PMOS at ``ml``, ``repf_b`` straight from the replica, replica counted
     - ``energy`` bench at tt, with ``search_ctrl``, ``laen_buffer`` and ``cal_window``
     - bench exists
   * - DR3
     - serious
     - A code typed into a deck goes stale when sizes or extraction move a fire time
     - Every bench that needs a code finds it by the calibration rule through the transistor window
     - ``array``, ``margin`` and ``energy`` print ``code``
     - benches exist
   * - DR4
     - serious
     - A window in Verilator is 0.4 to 0.6 ns longer than in silicon
     - ``cal_window`` in transistors (kit flip-flops, a sampling clock delayed by a copy of the launch path)
     - ``cal_window`` block bench at five corners, and ``pattern`` printing ``code``
     - both exist
   * - DR5
     - serious
     - Kit gates at fs and 105 C take 2.0 ns outside the match line, so no code fires and the search takes 3.1 to 3.3 ns
     - Custom periphery gates sized for their loads, budgets at ss and fs
     - block benches at ss and fs, ``pattern`` delay
     - both exist
   * - DR6
     - serious
     - Slow NMOS at 105 C leaves about 140 mV of nominal miss margin, and the CI corners never reach it
     - ``sf`` corner at 1.08 V and 105 C, one-bit-miss stack sized there for 200 mV
     - ``pattern`` and ``array`` at sf, ``margin`` at the ss and 105 C crossing
     - pattern and array exist; crossing run not made yet
   * - DR7
     - serious
     - Fault reruns were left out of the CI time
     - Circuit faults aim at single-corner rows or block benches
     - CPU time of each bench printed by CI
     - printed; the model fault reruns the ``model`` bench at five corners (about 8 CPU minutes each) and the logic fault the ``logic`` bench
   * - DR8
     - minor
     - ``se`` held high while ``cal_done`` rises starts a search that no edge timed
     - ``se_i`` is armed only after ``se`` is seen low with ``cal_done`` high, code written one cycle earlier
     - ``pattern`` bench holds ``se`` high across the rise of ``cal_done``
     - exists
   * - DR9
     - minor
     - Reset released in a flip-flop's recovery window lets the first trial run at code 0
     - Reset synchroniser, clock required until ``cal_done``
     - ``logic`` and ``reset`` benches, flow slack
     - all exist (40 resets released at random clock phases in the ``logic`` bench)
   * - DR10
     - minor
     - Latch enable taken at the farthest latch overstates near rows' margin
     - Each row's margin uses its own latch enable, worst of 16
     - ``margin`` bench
     - exists
   * - DR11
     - minor
     - Threshold taken on a fast ramp overstates the miss margin by 20 to 50 mV
     - Threshold taken on a ramp at code 1 in the same sample
     - ``margin`` bench
     - replaced: with the clamp the ramp at code 1 was only 2.3 to 2.4 times slower than the search and read the trip 21 to 24 mV above the trip at the calibrated code; the bench now reads the trip at the calibrated code on a line at least four times slower (section 5, MR2)
   * - C1
     - serious
     - A code kept through a supply fall or temperature rise searches in over 3.0 ns at ss
     - Datasheet: reset after any supply fall or temperature rise
     - ``make drift``, range ends only
     - rule stated; no tolerance derived
   * - C2
     - serious
     - ``repf_b`` cuts a matching row that has not fired before ``laen`` rises, so a margin measured to ``laen`` overstates the real one
     - ``le_margin_ps`` is taken to the earlier of the cut (``repf_b`` falling) and ``laen`` rising at each row
     - ``margin`` bench and its tests
     - fixed
   * - C3
     - serious
     - A short ``se`` pulse ends before the replica fires, so ``laen`` never rises and the previous result stays
     - Minimum ``se`` high and low times in the datasheet
     - ``make se-limits``, back-to-back searches at both limits at every corner
     - run at every corner on the clamped path: no error, restore slack 0.50 ns or more, see the datasheet

The findings C1 to C3 came from a second reading of the plan and the specification, again with no simulation.

2 Second review of the plan
===========================

A second reading of the plan, made after the first cut with its measured figures, again by hand and from the kit's model cards. The table below keeps its five findings.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR12
     - serious
     - The energy budget was set on one row, but the limit binds the array, which drew 120 fC more than 16 rows
     - The ``energy`` bench prints the array's charge by phase with the replica and the bias apart, and the one-row bench carries the array's control loads
     - ``energy`` at tt, and ``make block-row_energy``
     - both exist; at the same bias the array and the one-row bench gave 24.4 and 24.5 fC a row
   * - DR13
     - serious
     - A lower trip point lets the segment node's charge trip a missing row at fs and 105 C
     - Trip point set where it is lowest, the one-bit miss checked two codes above calibration
     - ``array`` at ff (highest ``ml`` of each missing row in its first 0.5 ns against the lowest threshold), ``pattern`` at ff and fs, row bench at every corner and crossing
     - all exist and run; figures in the datasheet
   * - DR14
     - serious
     - A lower trip point with a lighter replica fails the latch-enable margin under mismatch
     - The clamp device is 3/0.13 um, the replica keeps its two masked cells, the margin decides any extra load
     - ``margin`` at ss, 20 samples
     - met on the schematic: 259 ps worst of 20 samples at ss in the CI run
   * - DR15
     - serious
     - The first calibration trial may run before a biased sense stage has settled
     - The bias had a boost chain while ``cal_done`` was low and ``rst_n`` held 40 ns; it is now one always-on chain, and ``rst_n`` must be held 0.7 us after the supply, the slowest start-up to 2 mV of the bias bench plus 20 %
     - ``make block-ml_bias`` at five corners and five crossings, ``pattern`` with the reset released at that least time
     - both exist; the bias bench first compared ``vb`` with its own value at 39.5 ns, which hid a start-up of 76.7 ns at ss with eight boost copies; with 24 boost copies the start-up was 30.3 ns at ss (design note on the clamp bias start-up); the one-chain bias takes 534 ns at ss, and ``pattern`` runs the 0.7 us hold in two stretches (section 7, RV7)
   * - DR16
     - serious
     - The speed plan leaned on reltol=1e-3, which had stopped a run
     - Every bench was run at both tolerances, and 1e-4 kept where a run stops or a margin figure moves
     - the design note on tolerances, the CPU table that CI prints
     - both exist

3 Findings on the first cut
===========================

The first cut was read against its own runs. Each finding below came from a measured figure of that cut.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - RV1
     - serious
     - ``ml_ratio`` 1.22 on the array (785.6 fJ against 641.7 fJ, code 3) and 0.94 on one row
     - Sense node isolated from the match line by a clamp device, so the line stops near 0.3 V
     - ``energy`` at tt
     - unmet after three attempts at 0.919, listed
   * - RV2
     - serious
     - A missing row drew 33.4 fC against 35.5 fC for its baseline row, 23.6 fC of it before the replica fired
     - The row bench prints the charge in the same four phases, with the array's control loads
     - ``make block-row_energy``
     - exists
   * - RV3
     - serious
     - Sizing trials on the old sense stage left the ratio at 0.94 to 1.05
     - The sense path was redesigned instead of resized
     - the attempts in the design note on match-line energy
     - recorded
   * - RV4
     - serious
     - CI took 471 CPU minutes, the margin samples were cut at 5 minutes, and the CPU table counted waiting time
     - KLU, xtrtol=7, successive-approximation calibration, writes during calibration, one transient a margin sample, run times read from each run's own log
     - the CPU table that CI prints
     - exists
   * - RV5
     - minor
     - The pending reasons of ``pattern_corners`` and ``search_delay`` blamed the tool
     - The reasons now say that the drawn core is missing and give the schematic figures
     - ``signoff/pending``
     - fixed

4 Review of the clamped sense path
==================================

The change of the sense amplifier (sense node behind a clamp device, shared clamp bias) was reviewed before it was built, from the requirements and the changed plan alone, by hand and with small simulations made for the review. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - SR1
     - serious
     - Seventeen clamp gates kick the shared bias from 0.74 to 1.04 V when every row matches, and it drifts over back-to-back searches
     - MIM decoupling on ``vb``: 1 pF with a boost chain while ``cal_done`` was low, now 3.1 pF on one always-on chain (section 7, RV8)
     - ``make block-ml_bias`` (kick and sag over 64 matching searches at 200 MHz)
     - exists; the kick is 14 to 21 mV and the sag 7 to 11 mV at the five corners
   * - SR2
     - serious
     - With a 1/0.13 um clamp device a one-bit miss at ss and sf falsely matches one or two codes above the calibrated code
     - Clamp device 3/0.13 um and sense NMOS 0.5 um, so a miss two codes above calibration keeps ``c1`` above 82% of vdd at ss and sf
     - ``make block-row_energy`` at every corner and crossing, which prints the lowest ``c1`` of the missing row
     - run at the calibrated code at every corner and crossing (lowest ``c1`` of a missing row 99.3 % or more) and with the code forced two steps above at ss and sf (82 % or more), see the design note on the one-bit miss; the miss margin measured at the calibrated code's own trip level was at most 88 mV, which led to the change of section 5
   * - SR3
     - serious
     - The clamp device's offset (10.8 mV for 1/0.13 um) spreads fire times by about 30 ps a row
     - Clamp device area tripled (6.2 mV), margin run on the new path before any load is taken off the replica
     - ``margin`` at ss, 20 samples
     - met on the schematic: 259 ps worst of 20 samples at ss in the CI run, with the clamp device at 3/0.13 um and no extra replica load
   * - SR4
     - serious
     - The plan's own figures give an array ratio of 0.70 against 0.65
     - Recorded as the third attempt; the array bench gives the figure in the results
     - ``energy`` at tt
     - unmet at 0.919 on the ``energy`` bench, listed with the analysis in the design note on match-line energy
   * - SR5
     - minor
     - The bias adds 3.4 uA at ff and 105 C to the standby current
     - None: the bias must stay settled for the next search; the stretch row is printed as unmet
     - ``leakage`` at ff
     - stretch row unmet, printed

5 Review of the compare stacks and the margin bench
===================================================

The miss margin read at the calibrated code came out under the plan's reading (section 4, SR2). The change that followed (compare devices of 0.6/0.13 um, segment unit of 0.4/1 um, the threshold read at the calibrated code, and four CI simulations at once, which was later dropped) was reviewed before it was built by a fresh reviewer who had only the requirements and the changed plan. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - MR1
     - serious
     - The one-row bench gave a nominal margin of 99 mV at ss with the new cells, under the limit before mismatch, and it disagreed with the 20-sample bench
     - One reading in both benches: each prints the trip level at search speed and on a line at least four times slower, and the ``margin`` bench, the binding run, keeps the lower; the next lever is named in the design note on the miss margin (a 6/0.13 um clamp device, with its cost)
     - ``margin`` at ss, 20 samples; ``make block-row_energy``
     - built; the ``margin`` bench is the binding run, and the row is unmet: in the run on commit 0fefe62, with the clamp bias at its settled level, the ten samples that kept code 4 gave 92.2 to 101.5 mV and the ten at code 3 gave 105.2 to 123.9 mV
   * - MR2
     - serious
     - The trip level read at search speed lies above the level that a missing line creeping upwards meets, so the margin is flattered
     - Two slow searches at the calibrated code with a bench fixture of 400 fF switched onto every line and the replica's; the threshold is the lower reading, and a slow search less than four times slower fails the run
     - ``margin`` (``slow_ratio``, ``trip_shift_mv``), one-row bench (``trip_slow_v``, ``slow_ratio``)
     - built; the one-row bench at ss reads the slow row 25 mV under the search (slowdown 4.9), the ``margin`` samples 26 to 28 mV under (slowdown 4.86 to 5.10); in sample 15 of the run on commit 41bec08 the replica, with the same fixture capacitance as the rows, cut a row before it tripped, so the replica now carries twice the rows' fixture capacitance (sample 15 rerun alone)
   * - MR3
     - moderate
     - Wider cells could slow every code, so calibration would keep a code more at sf or ss and the miss level would rise by a third
     - Fire times compared old and new: the code-2 trial fires 1269 ps after ``en`` at ss (1326 ps before) and 1493 ps at sf (1460 ps), against the 1.55 ns that the 2.0 ns window leaves after the 0.45 ns budget of ``se`` to ``en``; codes two steps above calibration run at ss and sf
     - one-row bench with its trial fire times printed and with the code forced one and two steps up; ``pattern`` at every corner
     - run on the schematic: every corner keeps its code on the one-row bench, and with the code one and two steps up the missing row's ``c1`` stays at 99.1 % of vdd or more at ss and sf; but in the ``margin`` run samples kept code 4 at ss (two in the run on commit 41bec08, ten in the run on commit 0fefe62 once the clamp bias reached its settled level), their miss level rose to about 75 mV and their miss margin fell to 92.2 mV at worst, so the case that this finding named happens and the row is listed as unmet; the extracted core is not drawn yet
   * - MR4
     - moderate
     - The row ratio falls because the baseline row, on the same cells, draws more; the charge of a missing row rises, and the search lines carry twice the gate load
     - The absolute charge is printed beside the ratio; the search-line driver bench carries the new load
     - ``energy`` (``e_rows_fj``, ``e_base_fj``), one-row bench, ``make block-sl_driver``, ``pattern`` (``p_search_mw``)
     - a missing row draws 33.5 fC at tt against 27.3 fC before (one-row bench); the search line rises in 227 ps at ss against 207 ps, within 0.25 ns; the search power is in the CI results
   * - MR5
     - moderate
     - A late search line lets a missing line rise after ``en``, heavier storage nodes slow the write, and search edges couple into the stored data
     - ``en`` is taken from a dummy search line loaded by 17 ``replica_cell``, whose compare devices change with the cell's, so it tracks the real lines; write bench rerun
     - ``make block-write`` at every corner, ``pattern`` at every corner, ``array`` at ff (early miss level)
     - write within 529 ps at ss and 429 ps at sf (limit 1.0 ns at sf), no neighbour disturbed; a bench of repeated searches for coupling into the stored data at ff is not built and is listed
   * - MR6
     - moderate
     - Each missing row exercises one compare stack of one cell, and the far cell of the extracted line is never the missing one
     - The case misses on the last column with opposite data in the two searches, so each row's miss runs once through the ``slb``/``d`` stack and once through the ``sl``/``db`` stack; the far cell waits for the drawn core
     - ``margin`` case file; ``core`` bench of the drawn core
     - both stacks covered; the extraction is of capacitance only, so the line has no resistance and a cell's place on it changes only its own load; the ``core`` bench misses in the far drawn cell (column 1) through each stack, with zero errors at the five corners on the extracted core
   * - MR7
     - minor
     - The new budget of 3.4 fF a cell on the line equals the estimate and has no margin
     - The budget is to be set from the drawn cell with its extracted line
     - extraction of the drawn cell
     - the drawn cell carries 0.674 fF of wire on ``ml`` (Magic's extraction of ``cam_cell``, 2.74 um pitch), against 0.5 fF a cell in the estimate; the 14 schematic cells of each row now carry that figure, and the core's two cells their extracted wiring; the device share (2.9 fF a cell at tt on the schematic) was not measured again on the extraction
   * - MR8
     - moderate
     - The change's text had the comparison of eight and four runs at once backwards, and the CPU cap had no stated source
     - The design note on the CPU time of the CI run gives the measured times; the cap of 200 CPU minutes is for a machine with 2 cores and 120 minutes to land a submission
     - the CPU table that CI prints
     - the 14 ns copies showed a factor of about three between eight and four at once, but whole samples in a CI run at ``-j 4`` took 612 to 722 s against 650 s with eight at once, so CI keeps the sign-off command's own choice of cores; the whole run stays over 200 CPU minutes and is listed, with the settings tried in the design note

6 Review of the trial length and a two-transient margin bench
=============================================================

To bring the CI run nearer its 200 CPU minutes, two changes were planned: a calibration trial of four clock edges instead of five, with one synchroniser flip-flop in the logic after the window's sampling flip-flop, and a ``margin`` bench in two transients, calibration at ``reltol=1e-3`` and the searches at ``1e-4`` after ``alterparam`` and ``reset``. A fresh reviewer, who had only the requirements and the changed plan, reviewed both before either was built. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - CR1
     - serious
     - The two-transient bench saves about 100 CPU seconds a sample, which still leaves the ``margin`` bench alone at 167 to 207 CPU minutes
     - Measure the sample times before adopting it, and budget every CI bench
     - the sample times in the design note on the CPU time of the CI run
     - the two-transient bench is not built; with the four-edge trial a sample took 427 to 453 CPU seconds with seven simulations on the machine
   * - CR2
     - moderate
     - At ``reltol=1e-3`` a sample near the boundary between codes 3 and 4 can calibrate to the other code, and the reference run used the five-edge logic
     - Compare codes against a ``1e-4`` run with the four-edge logic, and record each trial's slack to the sampling edge
     - runs of samples 1, 9, 15, 16 and 18 with the four-edge logic at ``1e-4``
     - not built; the four-edge trial alone moved samples 9 and 16 of the earlier run from code 4 to code 3, so the code near a boundary does follow small changes, and calibration stays at ``1e-4``
   * - CR3
     - moderate
     - A transient from ``uic`` may corrupt a stored word before the first search, and the bench does not read the search results
     - Check the stored data and the results
     - ``margin``: a row that does not fire where it should match fails the run, and a row that fires where it should miss gives a negative miss margin
     - the present single transient already starts from ``uic``; a corrupted word cannot pass unseen, but the search outputs are not read by this bench (``pattern`` reads them at every corner)
   * - CR4
     - moderate
     - If the window's sampling flip-flop took the replica on every delayed clock edge, a fire that misses the window would be latched one edge later and read by the logic on edge 3
     - Constrain ``cal_fired`` in the flow, or sample only once per trial
     - ``cal_window`` netlist
     - does not arise: the sampling clock is the output of the copy flip-flop, which rises once per trial, one period after launch, and falls two periods later, so the replica is sampled once per trial
   * - CR5
     - minor
     - In a search transient started afresh the clock would not keep the phase that it has after calibration
     - Keep the clock's period and phase
     - not applicable
     - the two-transient bench is not built; the single transient stops the clock after ``cal_done`` as before
   * - CR6
     - minor
     - The planned comparisons had no stated tolerance
     - State limits for codes, margins and ``vb``
     - the four-edge runs
     - for the four-edge trial the comparison was made on five samples against the five-edge runs of the same decks: latch-enable margins within 3 ps where the code stayed, and miss margins 3.6 to 3.8 mV lower on samples 1 and 15; with the eight-copy bias then in place the calibration was 6 ns shorter, so ``vb`` had settled less before the searches (design note on the clamp bias start-up), which is of the right size, but no run separated that from the change of logic

7 Review of the landed clamped design
=====================================

Three fresh readers took the landed design (clamped sense node, shared clamp bias with a boost while ``cal_done`` was low, successive-approximation calibration, widened compare stacks) with its benches and notes, and each hunted one kind of fault: the circuit in ordinary operation, the limits and mode changes, and the benches' cost and documents. Their figures came from their own runs on the schematic. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - RV6
     - serious
     - The ``energy`` bench left the drivers of ``en``, ``en_b``, ``repf_b`` and ``laen`` uncounted; with them the ratio at tt was about 1.02 instead of 0.771
     - ``search_ctrl``, ``laen_buffer`` and the baseline's precharge driver on supplies of their own; the drivers of the nets that only the rows' sensing needs count with the rows, less the search-line and dummy-line share that the baseline's own ``search_ctrl`` gives; the charge printed by net and by phase
     - ``energy`` at tt
     - built; the baseline's copy of ``search_ctrl`` has its ``en`` path idle, so the whole ``en`` and ``en_b`` driver counts with the rows (1.121 with the bias of 24 boost copies, against 1.001 when that copy's ``en`` path also switched); with the one-chain bias the ratio is 1.165 (CI run on commit 40aa8e5); the design note on match-line energy gives the split and the levers
   * - RV7
     - serious
     - Calibration ran on the 24-copy boost and every search on one small chain, so the level differed by mismatch: over 20 seeds at ss the step was -18.4 to +6.1 mV 0.7 us after the release
     - One always-on chain of four copies at the same current density, no ``cal_done`` port, so calibration and search use the same devices; the ``margin`` bench settles the bias to each sample's own level before calibration
     - ``make block-ml_bias_mismatch`` (20 seeds at ss); ``margin`` at ss, 20 samples
     - built; the step from the first trial to the first search is 0.11 to 0.12 mV over the 20 seeds, and in the CI run on commit 40aa8e5 the 20 ``margin`` samples settled to 0.7726 to 0.7831 V before calibration
   * - RV8
     - serious
     - ``vb`` sagged 15 to 24 mV below idle under back-to-back matching searches, and the datasheet quoted a few millivolts
     - The sag is half the kick, not the chain's output resistance (review finding BR1), so the capacitor was raised from 1 pF to 3.1 pF, the most that fits over the array; the datasheet gives the sag as a budget of the miss margin
     - ``make block-ml_bias``, 64 matching searches at 200 MHz at five corners and the crossings
     - built; 7.2, 9.0 and 11.2 mV at ss, tt and ff (17.9, 23.3 and 29.1 mV with the earlier bias in the same testbench)
   * - RV9
     - serious
     - The window is one clock period and only a maximum of 500 MHz was given; at ss, 1.08 V and 105 C a 250 MHz clock kept code 2 and searched in 3.40 ns
     - ``clk`` during calibration 500 to 525 MHz; 500 MHz is the least, because a longer window passes weaker codes than the rule of 2.0 ns (review finding BR6)
     - ``make clock-limits`` at ss, ss at 105 C and ff
     - built; at ss and 105 C the code is 4 at 500 MHz and 5 at 525 MHz (2.71 and 2.58 ns), at ss and ff it stays at 4 and 2 (2.53 and 1.53 ns), 0 errors in every run
   * - RV10
     - moderate
     - The slow searches that read the trip levels had eight matching rows each, which lifted ``vb`` 12 to 14 mV and the readings with it
     - Each trip reading less the rise of ``vb`` from the rise of ``en`` to the trip; the trip level follows ``vb`` with a slope below one, so the corrected reading is that of a search with one hit, or slightly lower. Sixteen slow searches with one matching row each, the plan's own fix, more than doubled a sample's time points (review finding BR2) and are kept as a check outside CI (``make margin-one-hit``)
     - ``margin`` at ss, 20 samples; ``make margin-one-hit`` on 2 samples
     - built; in the CI run on commit 40aa8e5 the miss margin was 88.2 mV worst (unmet, listed); on samples 1 and 2 the corrected miss margins were 0.41 and 0.38 mV under those of the one-hit searches with the same correction (94.11 against 94.51 mV, 112.66 against 113.04 mV), and about 1.8 mV under them without it; the rise of ``vb`` was 4.8 mV in the searches for each word and 1.2 to 1.4 mV in the one-hit searches
   * - RV11
     - moderate
     - The boost took about 890 um2 of ``rhigh`` and a 676 um2 MIM, against about 2150 um2 of cells, and the datasheet gave no area
     - Short wide resistors (157 um2), the MIM placed over the array, and the area table of the datasheet
     - datasheet section 6
     - built
   * - RV12
     - serious
     - A clean CI run took 386.9 bench CPU minutes, and runs came within a few minutes of their time limits; on a shared machine two ``pattern`` runs and 11 ``margin`` samples timed out
     - Each time limit at about three times the longest run measured in a CI run (``pattern`` and ``margin`` 50 minutes, ``energy`` 30, ``array`` 25, ``leakage`` 6), and the CPU table printing each bench's accepted time points and iterations; ``method=trap``, ``reltol=1e-3`` and a bench clock without breakpoints tried on the ``margin`` bench
     - the CPU table that CI prints; the design note on the CPU time of the CI run
     - built; the CI run on commit 40aa8e5 took 209.1 bench CPU minutes and 1863 s, so the budget stays listed; ``method=trap`` kept the codes and margins within 1.03 ps and 0.04 mV on two samples and is not used until all 20 have been compared; ``reltol=1e-3`` changed a code and the sine clock moved the latch-enable margin by 6 ps
   * - RV13
     - minor
     - Documents out of step with the runs: ``doc/logic.rst`` section 7, the design note on the pattern time step, a wrapped table of the datasheet's section 3.4, figures of older designs in the datasheet, and the one-row bench's slow row reading its trip on the main search's close
     - Reruns and rewrites; history moved to the design notes; the slow row of the one-row bench has a search line of its own and searches after the main search has closed
     - ``make block-cal_logic`` (31.88 ns); ``make block-row_energy``
     - built; the slow row's trip level at tt moved from 0.2409 to 0.2405 V with the earlier bias
   * - RV14
     - minor
     - Match lines float while the search lines fall, and go to about -0.25 V until ``en_b`` rises
     - None in this revision; the energy note estimates the lever of turning the initialise devices on before the search lines fall (about 0.4 fC a row, measured on a copy of the ``energy`` deck)
     - ``energy`` split by phase
     - open, a lever for the energy redesign

8 Review of the one-level bias and the margin bench
===================================================

The repairs of section 7 changed the plan in three places: the clamp bias as one always-on chain of N copies of the former one, the ``margin`` bench reading each trip level in a search with one matching row, and the limits of the calibration clock. A fresh reviewer, who had only the requirements and the changed plan, reviewed them before they were built, by hand and with small simulations of a stand-in row. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - BR1
     - serious
     - A stronger chain does not cut the burst sag: at 1 pF, four and eight copies both left ``vb`` about 15 mV under idle at ss, because the sag is the mean of the kick and the chain's time constant is several search periods; read 20 ns after the burst it showed only 3 to 7 mV
     - Choose N from start-up, spread and energy; cut the sag with capacitance; read the sag at every search start, trip instant and latch enable inside the burst
     - ``make block-ml_bias``
     - built; N = 4, 3.1 pF; the worst is at the start of a search (7.2 mV at ss), 3.3 mV at the trip instants, and ``vb`` lies above idle at latch enable
   * - BR2
     - serious
     - Sixteen one-hit slow searches would take 10 to 20 CPU minutes a sample, 200 to 400 for the ``margin`` bench alone
     - Keep two slow searches and correct each reading by the rise of ``vb``; check the correction against one-hit searches on 2 seeds outside CI
     - ``margin`` CPU time in CI; ``make margin-one-hit``
     - built; a sample with sixteen one-hit slow searches took 8405 and 8470 accepted time points (1462 and 1490 CPU seconds with seven simulations on the machine) against 3191 and 3218 (644 and 623 s) for the bench with two
   * - BR3
     - moderate
     - A search with one hit right after a burst of multi-hit searches starts with ``vb`` low, and its missing rows meet a lower threshold than the bench reads
     - The sag is given in the datasheet as a budget of the miss margin, and the capacitor was sized to bring it from 15 to 24 mV down to 7 to 11 mV
     - datasheet section 3.6
     - budget stated; no ``margin`` sequence with a burst ahead of the searches was built
   * - BR4
     - moderate
     - The plan understated the bias energy: 11.5 uA at tt is 69 fJ a search, not 16
     - The ``energy`` bench counts the bias over one 5 ns cycle, and the datasheet gives its share
     - ``energy`` at tt
     - built; the bias draws 11.5 uA at tt, 69 fJ of a search
   * - BR5
     - moderate
     - Ideal switches and bench capacitors sit on the match lines, between the cells and the sense amplifier, while the counted miss margin is read
     - The ground switches of the one-hit plan are used only in the check outside CI; the slow-ramp fixture of 400 and 800 fF stays in the ``margin`` bench, open (1 Tohm) during the searches at speed, because no other reading gives the threshold that a slowly rising missing line meets at the calibrated code; rewriting 16 distinct words through the write port was not built
     - ``margin`` netlist; ``make margin-one-hit``
     - fixture kept and stated in the datasheet
   * - BR6
     - moderate
     - With the window one period, any clock under 500 MHz passes a weaker code than the rule of 2.0 ns, and at a corner on a code boundary no tolerance keeps the code
     - 500 MHz is the least frequency and 525 MHz the most; the code is shown to move by at most one step, and the runs at both limits give the search delay and results
     - ``make clock-limits``
     - built; 0 errors at both limits at the three corners, the code moved by one step only at ss and 105 C
   * - BR7
     - minor
     - ``vb`` is the same in calibration and search only at DC: the replica's trip level in a calibration trial and in an all-match search differ by the kick
     - Accepted; the larger capacitor cuts the kick from about 40 mV to 14 to 21 mV
     - ``pattern`` search delay at every corner
     - accepted; no run compares the replica's fire time in a trial and in an all-match search
   * - BR8
     - minor
     - Standby: the chain draws 22.9 uA at ff and 105 C against the stretch row's 2 uA
     - State the figure; gating the chain when the clock stops would bring back a start-up hold after every wake
     - ``leakage`` at ff
     - stated; the chain draws 22.9 uA at ff and 105 C
   * - BR9
     - minor
     - Resistor mismatch stops scaling above four copies at a fixed width, and six time constants leave 2.2 to 2.5 mV
     - Four copies; the reset hold taken from the simulated start-up to 2 mV plus 20 %
     - ``make block-ml_bias`` and its crossings
     - built; 0.53 us at ss, the slowest, so 0.7 us of reset hold

9 Review of the drawn core
==========================

The drawn match-line core, its sign-off and its use in every bench of the macro were reviewed by a fresh reviewer who had the requirements, the plan and the change. The review read the script, the extraction and the benches and ran Magic and KLayout on copies of the layout, including a tile of three rows with the middle one mirrored, but no simulation. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - MC1
     - serious
     - Rows mirrored in y failed DRC, because the substrate and well taps stopped 30 nm short of the row edge (Act.b, 18 errors on the reviewer's tile)
     - The taps run to the row edges, with their contacts 0.10 um from the edge so that they clear the mirrored row's contacts; a tile of three cores, the middle one mirrored, is a cell of the core's sign-off
     - ``ml_core_rows`` in ``signoff/ml_core.toml`` (DRC, LVS with the rails' pieces joined)
     - fixed; DRC and LVS pass on the core and on the tile
   * - MC2
     - moderate
     - The replica row cannot be built from this cell as its netlist wires it: the core's cell lines that the netlist ties to ``vss`` or ``vdd`` are Metal3 column lines that join the array's, the row holds 18 cells, and the word line cannot cross the sense amplifier on Metal2
     - A replica variant of the core with its cell lines cut and tied in the cell, and the floorplan of the replica row, are to be drawn; the word lines are driven from the cells' end of each row; the area estimate counts the replica row at 18 cells
     - ``signoff/pending`` (``replica_floorplan``); ``make area``
     - open; the area counts the longer row
   * - MC3
     - moderate
     - ``seg`` carried 3.53 fF of wire, 2.29 fF of it coupling to ``code_b2`` on the next track, over the plan's budget of 3 fF for the node
     - ``seg`` moved to track p1, clear of ``code_b2``
     - extraction of ``ml_core``
     - fixed; 2.22 fF of wire on ``seg``, 0.79 fF of it to ``code_b2``
   * - MC4
     - moderate
     - The core bench read ``match`` while the latch was still transparent, so the hold after ``laen`` falls was not tested on the extraction
     - Each result is also read just before the next search, after ``laen`` has fallen, the rows have restored and the words have been written
     - ``core`` bench
     - fixed; the skew of ``laen`` against ``laen_b`` at ss was not measured
   * - MC5
     - moderate
     - The core bench's 14 load sense amplifiers are schematic and carried no wire on the control lines, which lightened ``laen``, ``en`` and ``repf_b``
     - The control lines carry 14 times the extracted core's wire on each line
     - ``core`` bench
     - fixed
   * - MC6
     - moderate
     - The drawn routing raises the control charge of the energy row, and ``ml`` runs 14.8 um of Metal2 across the empty part of the n-channel row
     - Not moved: placing the clamp beside the cells would lengthen ``sn``, the sense node, or ``gp``, which swings the whole supply every search, and a femtofarad on ``gp`` costs about four times its charge on ``ml``; the couplings of ``laen`` to ``laen_b``, ``en`` to ``sn`` and ``en`` to ``c1`` stay
     - ``energy`` on the extracted core
     - kept; the energy row stays listed with its extracted figure
   * - MC7
     - minor
     - The dummy beside the gated PMOS is poly alone, so the outer unit's diffusion ends closer to its gate than the others'
     - Not changed: the kit's models carry no stress parameters, so no bench can see it, and a diffusion dummy would add a device and junction on ``seg``
     - none
     - kept, stated in the datasheet's layout description
   * - MC8
     - minor
     - The core has 26.5 % Activ and 13.4 % poly, under the kit's density minimum of 35 % and 15 % (27.9 % and 12.8 % after the changes of this section)
     - The macro takes no fill inside its array; fill goes around it at the chip level
     - datasheet, section 6
     - stated
   * - MC9
     - minor
     - The planted circuit fault reruns the core bench at five corners
     - Kept, because the row is judged at five corners and each run takes about one CPU minute
     - ``signoff/ml_core.toml``
     - kept
   * - MC10
     - minor
     - The pending row of the extracted rows was removed before the whole sign-off of the core had run
     - The CI run on commit fb49c55 ran the core's whole sign-off (SIGNOFF PASS) and the macro's benches on the extracted core
     - CI
     - closed
