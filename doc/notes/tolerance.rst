==========================================
Solver tolerance of the sign-off benches
==========================================

1 Settings
==========

Every sign-off simulation runs with ``method=gear reltol=1e-4`` from the ``[spice]`` options of ``signoff/canmatch.toml``. Each bench deck adds ``klu``, and the decks with XSPICE devices (``pattern``, ``margin``) add ``xtrtol=7``. A deck's own ``.options`` line comes after the sign-off line, so a ``reltol`` in the deck takes effect for that bench alone. ``klu`` is kept out of the ``[spice]`` options because it breaks ``.noise``.

Each bench was run once at ``reltol=1e-4`` and once at ``reltol=1e-3`` on one thread. The 1e-4 run was ``signoff sim signoff/canmatch.toml BENCH --corner tt`` (``margin`` at ss with ``--samples 0``). The 1e-3 run was the same deck as written into that run's folder, with only ``reltol`` changed, run by ``ngspice -b`` in a folder of its own with the same ``.spiceinit``, followed by the bench's own measurement. The ``margin`` pair was run that way at both settings from one folder. All figures come from the schematic. The CPU time is the ngspice process's user and system time, as the deck prints it (``ngspice CPU seconds``) or as ``/usr/bin/time`` gave it. The ``pattern`` run at 1e-4 was made before its deck printed that line, and its time was read from ``/proc`` every 2 s while it ran.

The leaf netlists were those in the tree at each run. The ``ml_sense`` schematic was being redesigned at the time, so the ``pattern`` and ``energy`` pairs used the earlier ``ml_sense`` and ``search_ctrl``, and the ``array``, ``leakage`` and ``margin`` pairs used the ``ml_sense`` with its ``ml_bias`` cell. Every figure will move when the design settles, and the pairs should then be run again.

2 Results
=========

The differences are listed in the table below, as the 1e-3 figure less the 1e-4 figure.

========= ====== ==================== =========== =========== ============
Bench     Corner Figure               1e-4        1e-3        Difference
========= ====== ==================== =========== =========== ============
pattern   tt     ``errors``           0           0           0
pattern   tt     ``t_search_ns``      1.967       1.981       +0.014
pattern   tt     ``p_search_mw``      0.4284      0.4270      -0.0014
pattern   tt     ``code``             3           3           0
energy    tt     ``e_rows_fj``        785.6       780.9       -4.7
energy    tt     ``e_base_fj``        641.7       637.2       -4.5
energy    tt     ``ml_ratio``         1.2243      1.2256      +0.0013
energy    tt     ``code``             3           3           0
array     tt     ``ml_peak_v``        0.1534      0.1385      -0.0149
array     tt     ``code``             2           2           0
leakage   tt     ``i_standby_ua``     7.2808      7.2829      +0.0021
margin    ss     ``le_margin_ps``     370.4       364.4       -6.1
margin    ss     ``miss_level_max_v`` 0.0985      0.0979      -0.0006
margin    ss     ``ramp_slowdown``    2.43        2.42        -0.01
margin    ss     ``code``             3           3           0
========= ====== ==================== =========== =========== ============

No run stopped at either setting. In the ``pattern`` pair ``cal_done`` rose 14 ps later at 1e-3 and the calibration trials gave the same results (code 4 fired, code 2 fired, code 1 missed).

The CPU time of each run is given in the table below, in seconds.

========= ====== ======= =======
Bench     Corner 1e-4    1e-3
========= ====== ======= =======
pattern   tt     1181    562
energy    tt     692     335
array     tt     458     199
leakage   tt     51      38
margin    ss     648     297
========= ====== ======= =======

The ``pattern`` run at 1e-4 took 5725 time points and the one at 1e-3 took 2647. The time of a ``margin`` sample goes almost all into the device models: in a nominal run at 1e-4 of an earlier 70 ns form of the bench with the earlier ``ml_sense``, 647 of 704 s went into matrix load, over 3480 time points and 17854 iterations (``rusage everything``).

3 Choice
========

``pattern`` and ``energy`` run at ``reltol=1e-3``, set in their decks. No figure of either moved by more than 1 %. ``pattern`` was also run at 1e-3 at the other corners by ``signoff sim signoff/canmatch.toml pattern --corner CORNER``, with the ``ml_sense`` that has its ``ml_bias`` cell, and every run gave 0 errors. Those runs are listed in the table below.

====== ====== ================= ================= ==== =======
Corner Errors ``t_search_ns``   ``p_search_mw``   Code CPU, s
====== ====== ================= ================= ==== =======
ss     0      2.390             0.3045            3    504
ff     0      1.396             0.5183            2    562
sf     0      2.069             0.3283            3    492
fs     0      2.279             0.3268            3    436
====== ====== ================= ================= ==== =======

``array`` stays at 1e-4 because its peak match-line level fell by 15 mV (10 %) at 1e-3. ``leakage`` stays at 1e-4, where it already takes under a minute. ``margin`` stays at 1e-4 because its latch-enable margin moved by 6 ps.

4 Integration method and truncation tolerance
=============================================

The design note on the CPU time of the CI run lists later trials on the present design: ``method=trap`` and ``xtrtol=20`` (which sets ``trtol`` for the whole circuit when XSPICE devices are present). On the ``margin`` deck, trap alone moved the latch-enable margin by up to 3.7 ps and trap with ``xtrtol=20`` by up to 10.2 ps, and gear with ``xtrtol=20`` stopped a run. On the ``pattern`` deck at ss, trap with ``xtrtol=20`` moved the search delay from 2.705 ns to 2.842 ns. None of them is used. The pairs of section 2 have not been repeated on the present netlists.
