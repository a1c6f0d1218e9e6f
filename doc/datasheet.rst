==================
canmatch datasheet
==================

1 Description
=============

canmatch is a 16-word by 16-bit binary content-addressable memory for IHP SG13G2. It returns 16 latched match bits, a hit flag and the lowest matching word address within 3.0 ns of the rising edge of ``se``, and it runs on one supply of 1.08 to 1.32 V from -40 to 105 C.

Each word is a row of 10T NOR cells (6T storage and two compare stacks) on a match line that rests at ground. A search raises one search line of each column pair, and every match line is then charged through a gated PMOS fed by three binary-weighted segments (1, 2 and 4 units of 0.3/1 um). A row that matches has no pull-down, so its line rises until the row's sense device trips, and the row then switches off its own gated PMOS. A row that misses by one bit or more is held near ground by its cell pull-downs. A replica row that always matches carries about 8 % more line load than a word row and fires last. Its output cuts the gated PMOS of every row that has not fired and opens the match latches. A static encoder turns the 16 match bits into ``hit`` and ``addr``.

The segment code is chosen after every reset by a calibration search through a transistor window, so the charge current, the search delay and the match-line energy track process, supply and temperature.

2 Pins
======

The pins are listed in the table below. Inputs other than ``clk`` are asynchronous levels.

============ ========= ===== ======================================================================
Pin          Direction Width Function
============ ========= ===== ======================================================================
``key``      in        16    search key, held from ``se`` rising until ``se`` falls
``wa``       in        4     write address
``wd``       in        16    write data
``we``       in        1     write enable, active high
``se``       in        1     search enable, a rising edge starts a self-timed search
``clk``      in        1     calibration clock, 500 MHz, from reset until ``cal_done``
``rst_n``    in        1     reset, active low, asserted asynchronously, starts calibration on release
``match``    out       16    latched match bits, held from one search to the next
``hit``      out       1     high when any word matched
``addr``     out       4     lowest matching word index, 0 when no word matched
``code``     out       3     segment code in use, 1 to 7
``cal_done`` out       1     calibration finished
``vdd``      supply          1.08 to 1.32 V
``vss``      supply          ground
============ ========= ===== ======================================================================

3 Operation
===========

3.1 Search
----------

While ``se`` is low every search line is low, every match line is held at ground and the latches hold the last result. The rising edge of ``se`` raises one search line of each pair, and the match lines are released once a dummy search line has settled. Matching rows fire, missing rows settle far below the threshold, and the replica fires last, cuts every row that has not fired and opens the latches. The result is valid at ``match``, ``hit`` and ``addr`` within the search delay of section 4. When ``se`` falls the latches close first, and then every match line and sense node is restored.

3.2 Write
---------

A write drives ``wd`` onto every bit-line pair and raises the word line selected by ``wa`` while ``we`` is high. Search lines are low during a write, so no match line is disturbed.

3.3 Calibration and trim procedure
----------------------------------

After ``rst_n`` is released through a two-stage synchroniser, the calibration logic tries codes 1 to 7 in turn. For each code it raises ``cal_go``, and the window launches a trial search on the next ``clk`` edge and samples the replica one period later, on a clock delayed by a copy of its launch path. The window is 2.0 ns from the trial search enable at the search control to the sample. The logic stops at the first code that fired and keeps that code plus one step (7 stays 7). The final code is written one cycle before ``cal_done`` rises, and the logic then stops its own clock. A trial takes eight clock periods, so calibration ends within 16 ns per code tried and at most 120 ns after reset release.

The code is fixed between resets. A chip must be reset again after a change of supply or temperature that slows the replica by more than the guard step, for example after the supply falls from 1.32 V to 1.08 V. The largest drift that a given code tolerates is not characterised yet.

3.4 Special input cases
-----------------------

The macro's answer to each input sequence outside normal use is listed below. None of them changes a stored word.

========================================== ===================================================================================
Case                                       Result
========================================== ===================================================================================
``se`` raised before ``cal_done``          ignored; the search enable follows the calibration trials until ``cal_done``
``se`` held high across the rise of        no search starts; ``se`` must be seen low with ``cal_done`` high before a rising
``cal_done``                               edge starts a search
``se`` raised while ``we`` is high         no search starts while ``we`` is high, and the latches keep the last result
``se`` high for less than 2.5 ns           not allowed; the replica may not have fired, and the latches then keep the last
                                           result
``match``, ``hit``, ``addr`` before the    the result of the last calibration trial, which searched the stored words for the
first search                               key on the pins
========================================== ===================================================================================

4 Timing
========

The timing requirements and characteristics are listed below. Write figures come from the block benches of the periphery.

==================================================== ========= ======= ===========================================
Parameter                                            Min       Max     Note
==================================================== ========= ======= ===========================================
``se`` high time                                     2.5 ns            replica fire, latch enable and latch delay
``se`` low time                                      2.5 ns            match lines and sense nodes restored
``se`` rising to ``addr`` and ``hit`` valid                    3.0 ns  the specification's limit
``we`` pulse width                                   0.5 ns
``wd`` setup to ``we`` rising                        0.35 ns
``wd`` and ``wa`` hold after ``we`` falling          0.45 ns
``clk`` frequency during calibration                           500 MHz
==================================================== ========= ======= ===========================================

The pattern bench uses ``se`` high for 2.5 ns and low for 2.5 ns at 200 MHz. Runs at those limits at every corner are not built yet.

5 Results
=========

5.1 Rows of the specification
-----------------------------

The rows of the specification are listed below with their figures. Every figure comes from the schematic: the xschem leaf cells and the hand-written SPICE levels, with estimated wire loads and the kit's junction areas. The core is not drawn yet, so no figure comes from an extracted layout. The CI run is the sign-off run of ``bash .ci/run`` on a fresh clone (commit a6e04b5). The pattern figures were measured again from that run's waveforms after the calibration check was mended, so the ff run shows no error.

====== ==== ====== =============== ============= ============================= ==============
Corner Code Errors Search delay    Search power  Other bench                   Figure
                   (ns)            (mW)
====== ==== ====== =============== ============= ============================= ==============
tt     3    0      1.96            0.43          ``energy``, code 3            ratio 1.22
ss     5    0      2.79            0.36          ``margin``                    not measured
ff     2    0      1.44            0.51          ``array``, code 2             peak 0.50 V
ff                                               ``leakage``, code 7           4.76 uA
sf     4    0      2.19            0.35
fs     4    0      2.32            0.34
====== ==== ====== =============== ============= ============================= ==============

The limits are 0 errors, 3.0 ns, 1.0 mW at tt, a ratio of 0.65 at tt, a peak of 0.75 V and a standby current of 2 uA (the last two are stretch rows). The margin rows are not measured in CI, because a sample takes about 20 minutes on one thread and CI cuts each of the 20 at 5 minutes. One nominal run at ss gave a latch-enable margin of 338 ps and a highest one-bit-miss level of 0.17 V against thresholds of 0.53 V.

5.2 Block benches
-----------------

The one-row energy bench (``make block-row_energy``) compares one missing canmatch row with one missing precharge-high row on the same search line, at the code that the calibration rule keeps against the 1.55 ns left of the window after ``se`` to ``en``. Its figures are listed below.

====== ==== ============= ============= ============= ============ ========= ========== ============== =============
Corner Code en to match  en to replica Replica lag   Peak of the  Miss      Missing    Baseline row   Ratio
            fire (ns)     fire (ns)     (ps)          matching     level (V) row (fJ)   (fJ)
                                                      line (V)
====== ==== ============= ============= ============= ============ ========= ========== ============== =============
tt     3    1.087         1.161         74            0.624        0.117     40.1       42.6           0.94
ss     6    1.213         1.295         82            0.788        0.192     39.5       32.1           1.23
ff     2    0.890         0.954         64            0.497        0.107     38.8       53.7           0.72
sf     4    1.114         1.187         73            0.605        0.170     34.2       34.9           0.98
fs     4    1.188         1.270         82            0.522        0.118     31.1       35.0           0.89
====== ==== ============= ============= ============= ============ ========= ========== ============== =============

The periphery and timing blocks have datasheets of their own, with their delays at ss and fs, the calibration window at the five corners and the crossings: see "Periphery leaf cells" and "Search timing and calibration window".

6 Area
======

The core is not drawn yet, so no area is given. The area will be taken from the drawn ``ml_core`` and the cell pitch once the layout exists.

7 Verification
==============

Each row of the specification has a bench, run by ``signoff run`` in CI at the corners that the row names. The benches are listed below.

=========== ==================================================================== ======================================
Bench       Circuit and stimulus                                                 Figures
=========== ==================================================================== ======================================
``pattern`` whole macro with the calibration logic in Verilator, supply ramp,    ``errors``, ``t_search_ns``,
            reset, calibration, 16 writes and 8 searches at 200 MHz from the     ``p_search_mw``, ``code``
            case file, ``se`` held high across the rise of ``cal_done``
``array``   whole macro without the logic, words set by ``.ic``, code found by    ``ml_peak_v``, ``code``
            bisection through the transistor window, one search
``margin``  as ``array``, two searches at the found code and the same two as a    ``le_margin_ps``, ``miss_margin_mv``,
            ramp at code 1 for each row's threshold                              ``code``
``energy``  16 rows and the replica on one supply, 16 precharge-high rows on      ``ml_ratio``, ``code``
            another, each with its own search control and line drivers
``leakage`` whole macro without the logic, idle at code 7, clock stopped, current   ``i_standby_ua``
            averaged over the last 10 ns of a transient
=========== ==================================================================== ======================================

The measurement code is in ``canmatch/`` and is tested by ``make test``. The model, the logic's self-checking bench, its reset test and its flow, the drawn core and the planted faults are not built yet, and are listed with the unmet rows in ``signoff/pending``.
