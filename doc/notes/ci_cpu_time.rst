=======================================
CPU time of the CI run and runs at once
=======================================

What failed
-----------

The CI run on commit c113464 printed 280.9 bench CPU minutes against the budget of 200, with 221 minutes in the 20 ``margin`` samples (11 to 12.5 CPU minutes each). ``signoff run`` started eight simulations at once on the machine's eight cores.

Cause
-----

Almost all of a ``margin`` sample's time goes into the device models at ``reltol=1e-4``: 3353 accepted time points over 66 ns, 62 % of them before the searches, where the three calibration trials run through the transistor window. The step stays between 10 and 40 ps even between trials, because the truncation error of the whole macro bounds it.

The CPU time of a run also depends on what runs beside it, but less than a first test showed. The first 14 ns of one sample (ss, sample 18, the deck of the c113464 run ended by ``rusage everything``) was run by ``ngspice -b`` in copies of its own folder, all copies started together:

========================= ==================================
Simulations running       Analysis time of each copy (s)
========================= ==================================
2 (one copy, one other)   93
4                         95 to 99
8                         266 to 274
========================= ==================================

Whole samples did not follow that. A CI run on commit db23d6b with ``signoff run -j 4`` took 612 to 722 CPU seconds for each of its first ten ``margin`` samples (3353 time points each) and 637 to 734 s for each ``pattern`` run, against 650 s a sample and about 550 s a ``pattern`` run in the c113464 run with eight at once. Four at a time therefore saved nothing on whole runs and made the run longer, and CI keeps the sign-off command's own choice of cores. That run was stopped after ten samples, once sample 9 had missed the miss-margin limit (design note on the miss margin), so that the pending list could name it.

Attempts
--------

Attempts 3 to 6 were made on the ``margin`` deck of samples 1 and 2 of the 6b70e55 run (present design, ss), run by ``ngspice -b`` in copies of the run folders, and its figures were read by ``python3 -m canmatch.margin``. The reference is the CI run itself (gear, ``reltol=1e-4``, ``xtrtol=7``): latch-enable margins 315.5 and 293.3 ps, miss margins 108.2 and 111.8 mV.

1. ``reltol=1e-3`` for the whole deck, and for the part before the searches only (``option`` before ``tran``, ``stop when time > 39.5n``, ``resume``): both runs stopped at 10.78 ns with "timestep too small" on ``key0``, on the deck of the c113464 run. On the first 14 ns, ``reltol=3e-4`` took 618 time points against 980 and 16 % less time.
2. ``trtol`` has no effect while ``xtrtol`` is given, because ``xtrtol`` sets it for the whole circuit. On the first 14 ns of the c113464 deck ``trtol=20`` left the time points unchanged, ``abstol=1e-10 vntol=1e-5`` gave 988 against 980, and an operating point in place of ``uic`` spent 77 s to save 12 s; on the first 14 ns of the 6b70e55 deck ``itl4=40`` left them unchanged (926) and ``method=trap`` gave 648.
3. ``xtrtol=20`` (gear): the first 14 ns took 595 time points against 926. The whole run of sample 2 stopped at 41.6 ns with "timestep too small" on the ``key0`` driver.
4. ``method=trap`` with ``xtrtol=7``: 531 and 536 CPU seconds with six runs on the machine; latch-enable margins 317.4 and 296.9 ps (+1.8 and +3.7 ps), miss margins within 0.06 mV.
5. ``method=trap`` with ``xtrtol=20``: 406 and 418 CPU seconds with six runs on the machine; latch-enable margins 325.8 and 298.9 ps (+10.2 and +5.7 ps), miss margins within 0.1 mV. The ``pattern`` deck at ss with the same setting (and its own ``reltol=1e-3``) gave a search delay of 2.842 ns against 2.705 ns.
6. Settings changed in the middle of the run: trap with ``xtrtol=20`` up to 39.5 ns, gear with ``trtol=7`` over the two searches, then trap again. The searches took 273 time points against 491, and the figures were those of attempt 5, so the change made by ``option`` before ``resume`` did not reach the step control.

7. ``reltol=1e-3`` for the whole deck again, with the 0.6/0.13 um cells and the 800 fF replica fixture (samples 1, 9, 15 and 18 of the 41bec08 run, gear and trap): no run stopped, and the time fell to 318 to 328 CPU seconds (gear) and 267 to 273 (trap) with eight runs on the machine. The codes stayed, the miss margins moved by up to 1.4 mV, but the latch-enable margins rose by 12 to 21 ps with either method.
8. Calibration trials of four clock edges instead of five, with one synchroniser flip-flop in the logic after the window's sampling flip-flop, which the plan asks for (design review, section 6), and the ``margin`` searches 6 ns earlier: 3053 to 3173 accepted time points against 3353, and 427 to 453 CPU seconds a sample with seven simulations on the machine (samples 1, 2, 3, 9 and 16, after the bias change in the design note on the clamp bias start-up). The ``pattern`` run at ss took 471.7 CPU seconds and the ``energy`` run at tt 335.1 at the same time.
9. A ``margin`` bench in two transients, calibration at ``reltol=1e-3`` and the searches at ``1e-4`` after a reset at the code found, was reviewed and not built (design review, section 6): it would save about 100 CPU seconds a sample, and attempt 8 showed that a sample near a code boundary follows small changes, so a calibration at ``1e-3`` could pick another code.

10. ``method=trap``, ``reltol=1e-3`` and a bench clock without breakpoints (a sine of 500 MHz between the rails into the bench's clock gate, in place of the pulse source) on the present ``margin`` bench: the bias of one chain, the settling stretch, the hold of ``vb`` and the two slow searches with the correction for the rise of ``vb``, before ``rshunt`` was added (design note on the margin sample that stopped on a time step), which moved samples 1 and 3 by at most 0.05 mV. Each was run on samples 1 and 2 at ss (``signoff sim signoff/canmatch.toml margin --corner ss --samples 2`` in a copy of the tree with the one change), against the same samples at the present settings. The criterion is the same codes, latch-enable margins within 2 ps and miss margins within 1 mV. The results are listed below, with the accepted time points of the run itself (after the settling stretch) and the CPU seconds with about ten simulations on the machine.

=================== ====== ==== ============== ============== ======== =======
Setting             Sample Code Latch enable   Miss margin    Points   CPU (s)
                                (ps)           (mV)
=================== ====== ==== ============== ============== ======== =======
present (gear)      1      4    313.95         94.11          3213     699
present (gear)      2      3    325.39         112.66         3208     674
``method=trap``     1      4    312.92         94.15          2462     551
``method=trap``     2      3    325.64         112.63         2482     524
``reltol=1e-3``     1      4    309.97         94.61          1716     380
``reltol=1e-3``     2      4    313.11         93.83          1739     376
sine clock          1      4    308.37         93.99          2676     647
sine clock          2      3    319.23         112.56         2678     612
=================== ====== ==== ============== ============== ======== =======

``reltol=1e-3`` changed the code of sample 2 and is not used. The sine clock moved the latch-enable margin by 5.6 and 6.2 ps, because the window's flip-flops see slower clock edges, and is not used. ``method=trap`` kept the codes, the latch-enable margins within 1.03 ps and the miss margins within 0.04 mV, with 23 % fewer time points and about 21 % less CPU time. The criterion asks for all 20 samples, and the other 18 were not run with it, so the CI run stays at gear. Running those 18 at both settings is the next step for the CPU budget.

Up to attempt 9 every setting that saved much time moved the latch-enable margin by more than the 6 ps that kept ``reltol=1e-4`` before, or stopped a run. With attempt 10 ``method=trap`` is the one setting left that has kept the figures, on two samples, and the ``margin`` deck stays at gear, ``reltol=1e-4`` and ``xtrtol=7`` until it has been run on all 20.

Result
------

The CI run on commit 41bec08 took 299.3 bench CPU minutes. The CI run on commit 0fefe62, with the four-edge trial, the shorter ``margin`` timeline and the sign-off command's own choice of cores, took 219.4: 174.4 in the 20 ``margin`` samples (the longest 9.5), 33.1 in the five ``pattern`` runs (the longest 7.2), 4.6 in ``energy``, 6.1 in ``array`` and 1.3 in ``leakage``, and 2023 s of wall time in all. The same workload does not take the same CPU time from one run to the next on this machine: the first 14 ns of one ``margin`` sample took 118.7 s of analysis at 10:10 and 147.5 s at 11:41 of the same day with the machine otherwise idle, and the ``pattern`` runs took 53.7 CPU minutes in the run on commit 722bacf against 33.1 in the next run with the same ``pattern`` deck and one bias device changed. A CI run on commit a96908a an hour later, with the same benches and figures, took 299.3 bench CPU minutes (margin 229.3, the longest 12.1; pattern 53.4) and 2685 s of wall time. The whole run is over 200 CPU minutes in both and stays in ``signoff/pending``. What remains is the calibration ahead of each sample's searches (60 % of its time points in sample 9), which the bench needs because each sample must find its own code through the transistor window, and which attempt 9 would halve only by letting a sample near a code boundary change its code.

Time limits and counts
----------------------

Each bench's time limit is wall-clock time and sits at about three times the longest run measured in a CI run with every core busy: 50 minutes for ``pattern`` and ``margin``, 30 for ``energy``, 25 for ``array`` and 6 for ``leakage``. Every deck prints ngspice's accepted time points and transient iterations (``rusage traniter accept``) before each ``reset`` and at its end, and the CPU table that CI prints sums them for each bench beside its CPU time, so that two runs can be compared without the load of the machine.

The CI run on commit 40aa8e5, with the one-chain bias, the two-stretch ``pattern`` bench and the ``margin`` bench with its settling stretch, took 1863 s of wall time and 209.1 bench CPU minutes, listed below.

========= ==== ========= =========== ======= ============== ==========
Bench     Runs Total     Longest     Points  Longest run    Iterations
               (min)     (min)               (points)
========= ==== ========= =========== ======= ============== ==========
array     1    4.4       4.4         2309    2309           9736
energy    1    4.8       4.8         1530    1530           6905
leakage   1    0.9       0.9         516     516            1372
margin    20   162.8     8.5         72222   3674           360723
pattern   5    36.2      7.8         16710   3518           83542
all       28   209.1                 93287                  462278
========= ==== ========= =========== ======= ============== ==========

A ``margin`` sample takes about 3650 accepted time points, of which 290 to 435 fall in the quiet stretch in which the bias settles, and a ``pattern`` run about 3350, of which 120 to 210 fall in its first stretch. The run is still over 200 CPU minutes and stays listed. ``method=trap`` on the ``margin`` bench (attempt 10) would take about 23 % off its time points if all 20 samples keep their figures.


With the extracted core, the CI run on commit 98ff635 took 262.6 bench CPU minutes for the macro and 7.0 for the core's own bench, listed below for the macro, and 2577 s of wall time. The run on commit b27bcd9 before it, with the same analog benches and figures, took 247.0 and 6.7 minutes.

========= ==== ========= =========== ======= ============== ==========
Bench     Runs Total     Longest     Points  Longest run    Iterations
               (min)     (min)               (points)
========= ==== ========= =========== ======= ============== ==========
array     1    4.9       4.9         2230    2230           9267
energy    1    6.2       6.2         1486    1486           6685
flow      1    1.2       1.2         0       0              0
leakage   1    1.2       1.2         521     521            1399
margin    20   199.6     10.7        71507   3682           354024
pattern   5    49.5      10.7        16574   3493           82296
reset     1    0.0       0.0         0       0              0
all       30   262.6                 92318                  453671
========= ==== ========= =========== ======= ============== ==========

The time points of the analog benches hardly moved against the schematic (93287 on commit 40aa8e5), and the CPU time a point rose by a fifth to a third, which the capacitors of the extracted core in every row would explain in part; the load of the machine also differs from run to run. The flow and the reset test print no time points.
