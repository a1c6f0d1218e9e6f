=====================================
Search timing and calibration window
=====================================

1 Design
========

Three blocks time every search. ``search_ctrl`` turns ``se`` (or, during calibration, ``cal_se``) into the internal search enable ``se_i``, drives a dummy search line from it and raises the match-line enable ``en`` from the far end of that line. ``laen_buffer`` turns the replica row's ``fire`` node into the cut signal ``repf_b`` and the latch enable ``laen``. ``cal_window`` launches each calibration trial on a clock edge and samples the replica one period later.

``search_ctrl`` contains the following parts.

* An armed latch (OAI21 with an inverter in feedback). It is cleared while ``cal_done`` is low and set once ``se`` is seen low with ``cal_done`` high, so ``se`` held high across the rise of ``cal_done`` starts nothing.
* Two static enables and an AOI22 that selects ``se`` or ``cal_se`` with them. ``ena_se`` is high while armed and not writing, so a write holds off a user search and the latches keep the last result. ``ena_cal`` is the inverse of ``cal_done`` alone, so a calibration trial is never blocked by a write.
* A write clears the armed latch as well, through an inverter on ``we``, one NMOS in the arming stack and one PMOS on ``armed_b``. A search cut short by ``we`` therefore stays off when ``we`` falls, and the next search needs ``se`` to be seen low first.
* The ``se_i`` driver for the 16 search-line drivers and ``laen_buffer``.
* A dummy search-line driver, a copy of ``sl_driver`` with its key tied high. The dummy line itself is hung on ``dsl`` at the level above and returns as ``dsl_far``.
* The ``en`` driver (two stages from ``dsl_far``) and the ``en_b`` driver (three stages), so ``en_b`` falls after ``en`` rises and rises after ``en`` falls.
* Three static inverters for ``code_b2`` to ``code_b0``.

``laen_buffer`` takes ``repf_b`` from ``fire_rep`` through three inverters and ``laen`` from a NAND2 of ``fire_rep`` and ``se_i`` and one inverter. ``repf_b`` depends on ``fire_rep`` alone, so it rises only when the replica is restored after ``en`` has fallen.

``cal_window`` is built from kit cells. A launch flip-flop (``sg13g2_dfrbp_1``) clocks ``cal_go`` onto ``cal_se`` through an ``sg13g2_buf_2``. A copy flip-flop clocks the launch output one period later through an identical buffer and a copy of the ``cal_se`` wire and input load. Two ``sg13g2_buf_1`` after the copy stand for the setup time of the sampling flip-flop, which then samples ``fire_rep`` as ``cal_fired``. The copy flip-flop rises once per trial, so ``cal_fired`` holds its result until the next trial.

Every path through the gates that start a search is skewed toward its start edge. The closing edges have several hundred picoseconds of slack and are not skewed.

2 Ports
=======

The ports of ``search_ctrl`` are listed below in netlist order, with the load that each output was sized for.

============== ========= ===========================================================
Port           Direction Function and load
============== ========= ===========================================================
``se``         in        search enable, about 6 fF
``we``         in        write enable, holds ``se_i`` low
``cal_se``     in        trial search enable from ``cal_window``, same input as ``se``
``cal_done``   in        calibration finished
``se_i``       out       internal search enable, 60 fF and ``laen_buffer``
``dsl``        out       dummy search line, near end, 25 fF
``dsl_far``    in        dummy search line, far end
``en``         out       match-line enable, 50 fF
``en_b``       out       match-line initialise, 35 fF
``code2..0``   in        segment code from the calibration logic
``code_b2..0`` out       inverted code, 300 fF each
``vdd, vss``   supply
============== ========= ===========================================================

The ports of ``laen_buffer`` are listed below in netlist order.

============= ========= ===========================================================
Port          Direction Function and load
============= ========= ===========================================================
``fire_rep``  in        replica ``fire`` node, about 3.5 fF
``se_i``      in        internal search enable
``repf_b``    out       cut of every row that has not fired, 35 fF
``laen``      out       latch enable of the 16 match latches, 40 fF
``vdd, vss``  supply
============= ========= ===========================================================

The ports of ``cal_window`` are listed below in netlist order.

============= ========= ===========================================================
Port          Direction Function and load
============= ========= ===========================================================
``clk``       in        500 MHz clock, two flip-flop clock inputs
``cal_go``    in        trial request, launched on the next rising edge
``fire_rep``  in        replica ``fire`` node, one flip-flop data input
``cal_se``    out       trial search enable, 10 fF of wire and ``search_ctrl``
``cal_fired`` out       trial result, high when the replica fired in time
``vdd, vss``  supply
============= ========= ===========================================================

The copy path inside ``cal_window`` carries a 10 fF wire estimate and the gate load of the ``cal_se`` input. The ``cal_se`` net at the level above must carry the same wire estimate, or the window moves by the difference.

3 Operation
===========

3.1 Search
----------

``se`` rises, ``se_i`` rises and every search-line driver and the dummy driver start together. ``en`` rises two stages after the far end of the dummy line has passed half supply, which is after that end has reached 90 % at every corner. The replica fires last, ``repf_b`` falls and cuts every row that has not fired, and ``laen`` opens the match latches.

When ``se`` falls, ``se_i`` falls and ``laen`` follows two stages later through ``laen_buffer``. ``en`` falls only after the dummy line has fallen, and ``en_b`` rises one stage after ``en``. The sense node ``c1`` of each row is restored by a PMOS on ``en``, so the closing margin is taken from ``laen`` at half supply to ``en`` at 90 % of supply, where that PMOS starts to conduct at the earliest.

3.2 Calibration trials
----------------------

While ``cal_done`` is low, ``se_i`` follows ``cal_se`` through the same AOI22 and driver as ``se``. A trial is launched on the first rising edge of ``clk`` after ``cal_go`` rises. The window runs from ``cal_se`` at half supply at the ``search_ctrl`` input to the latest ``fire_rep`` rise (at half supply) that is still sampled as 1. The window must be 2.0 ns within 0.15 ns at every corner with a 2.0 ns clock period.

3.3 Interlocks
--------------

``se`` has no effect until it has been low with ``cal_done`` high. A write holds ``se_i`` low whatever ``se`` does once calibration has finished. Both cases are run in the ``search_ctrl`` testbench and are given as the peak of ``se_i`` over the blocked interval.

A write also disarms the latch. When ``we`` rises during a search, ``se_i`` falls and stays low after ``we`` falls until ``se`` has been low with ``we`` low. With ``se`` low, the latch re-arms when ``we`` falls, so a search may start 0.5 ns after the end of a write. The ``search_ctrl_modes`` testbench runs both cases.

4 Testbenches
=============

The testbenches are plain ngspice decks in ``benches/blocks``. Each run has its own folder ``build/blocks/BENCH/CORNER`` holding the deck, the netlists, the kit's ``.spiceinit`` and a ``corner.spice`` with the process, supply and temperature. Every run uses one thread, ``method=gear`` and ``reltol=1e-4``. The make targets are listed below.

============================== ========================================= ==========================
Target                         Testbench                                 Corners
============================== ========================================= ==========================
``block-search_ctrl``          ``benches/blocks/search_ctrl.sp``         tt, ss, fs
``block-search_ctrl_modes``    ``benches/blocks/search_ctrl_modes.sp``   tt, ss, ff, sf, fs
``block-laen_buffer``          ``benches/blocks/laen_buffer.sp``         tt, ss, fs
``block-cal_window``           ``benches/blocks/cal_window.sp``          tt, ss, ff, sf, fs
``crossings-timing``           the first, third and fourth               ss at 105 C, ff at -40 C
============================== ========================================= ==========================

Inputs are driven by kit inverters and buffers from PWL sources with 50 ps edges. Outputs carry the loads in section 2. The ``search_ctrl`` testbench loads ``se_i`` with a ``laen_buffer`` as well, and builds the 25 fF dummy line from four RC sections of 30 ohm.

The replica ``fire`` node is driven by a stand-in for the first delay-loop inverter of the sense amplifier (PMOS 0.6 um, NMOS 0.3 um, set by the parameters ``fire_wp`` and ``fire_wn``). It carries the second loop inverter, 2 fF of wire and a ``sg13g2_dfrbp_1`` data input. Its edge rate sets much of the ``laen`` delay, so the parameters must follow the sense amplifier.

The ``cal_window`` testbench runs two trials. The first has no ``fire_rep`` edge and must leave ``cal_fired`` low (``cleared_v``). The second moves the ``fire_rep`` edge by bisection over 2.0 ns in 10 steps, which gives a resolution of 2 ps, and a last run at the latest captured edge measures the window. ``setup_ps`` is the time from that ``fire_rep`` edge to the sampling clock.

The figures are defined below. Times are taken at half supply unless stated.

======================== ==============================================================
Figure                   Definition
======================== ==============================================================
``se_to_se_i_ps``        ``se`` rise to ``se_i`` rise
``se_to_en_ps``          ``se`` rise to ``en`` rise, dummy line included
``cal_to_en_ps``         ``cal_se`` rise to ``en`` rise during calibration
``line_settle_ps``       ``dsl_far`` at 90 % to ``en`` rise, must be positive
``en_to_en_b_ps``        ``en`` rise to ``en_b`` fall
``close_margin_ps``      ``laen`` fall to ``en`` at 90 % falling, at least 50 ps
``reopen_order_ps``      ``en`` fall to ``en_b`` rise, must be positive
``held_se_i_v``          peak of ``se_i`` while ``se`` is held high across ``cal_done``
``write_se_i_v``         peak of ``se_i`` while ``se`` pulses during a write
``code_settle_ns``       ``code0`` rise to ``code_b0`` at 10 % with 300 fF
``fire_to_laen_ps``      ``fire_rep`` rise to ``laen`` rise, at most 150 ps
``fire_to_cut_ps``       ``fire_rep`` rise to ``repf_b`` fall
``se_to_close_ps``       ``se_i`` fall to ``laen`` fall
``fire_slew_ps``         ``fire_rep`` rise from 20 % to 80 %
``window_ns``            calibration window, 2.0 ns within 0.15 ns
``we_to_cut_ps``         ``we`` rise to ``se_i`` fall, ``we`` raised during a search
``after_write_se_i_v``   peak of ``se_i`` from the fall of ``we`` to the fall of ``se``
``rearm_ps``             ``we`` fall to ``ena_se`` rise, ``se`` low
``rearmed_se_i_ps``      ``se`` rise to ``se_i`` rise, ``se`` raised 0.5 ns after ``we`` falls
======================== ==============================================================

5 Results
=========

All figures below are from the schematic netlists, with the estimated loads of section 2 and no layout.

5.1 search_ctrl
---------------

The results of ``make block-search_ctrl`` (runs ``build/blocks/search_ctrl/tt``, ``ss`` and ``fs``) are listed below. The budget for ``se_to_en_ps`` is 450 ps at ss and fs.

==================== ======== ======== ========
Figure               tt       ss       fs
==================== ======== ======== ========
``se_to_se_i_ps``    77       119      101
``se_to_en_ps``      267      422      342
``cal_to_en_ps``     284      452      364
``line_settle_ps``   39       75       45
``en_to_en_b_ps``    61       95       75
``close_margin_ps``  400      670      508
``reopen_order_ps``  64       104      92
``held_se_i_v``      0.002    0.002    0.002
``write_se_i_v``     0.004    0.003    0.003
``code_settle_ns``   1.04     1.56     1.26
==================== ======== ======== ========

``cal_to_en_ps`` is slower than ``se_to_en_ps`` only because the testbench drives ``cal_se`` from an ``sg13g2_buf_1`` and ``se`` from an ``sg13g2_buf_4``. The calibration window includes this path, so it needs no budget of its own.

These figures were made again by ``make block-search_ctrl`` after a write was made to clear the armed latch, and every one is unchanged at tt, ss and fs.

The results of ``make block-search_ctrl_modes`` (runs ``build/blocks/search_ctrl_modes/CORNER``) are listed below. In each run ``we`` rises 1.0 ns into a search and falls 0.7 ns before ``se`` falls, and a later write with ``se`` low is followed by a search 0.5 ns after ``we`` falls.

======================== ======== ======== ======== ======== ========
Figure                   tt       ss       ff       sf       fs
======================== ======== ======== ======== ======== ========
``we_to_cut_ps``         423      659      308      518      541
``after_write_se_i_v``   0.000    0.007    0.000    0.000    0.001
``rearm_ps``             240      376      180      291      323
``se_to_se_i_ps``        77       119      58       98       101
``rearmed_se_i_ps``      78       129      58       99       104
======================== ======== ======== ======== ======== ========

Before the change the same testbench at ss gave ``after_write_se_i_v`` of 1.080 V, a second search started by the fall of ``we`` (see the design note "Write raised during a search restarted it").

5.2 laen_buffer
---------------

The results of ``make block-laen_buffer`` (runs ``build/blocks/laen_buffer/tt``, ``ss`` and ``fs``) are listed below. The budget for ``fire_to_laen_ps`` is 150 ps at ss and fs, and it is not met at either (section 6).

==================== ======== ======== ========
Figure               tt       ss       fs
==================== ======== ======== ========
``fire_to_laen_ps``  119      196      152
``fire_to_cut_ps``   115      196      143
``se_to_close_ps``   117      186      150
``fire_slew_ps``     108      140      155
==================== ======== ======== ========

5.3 cal_window
--------------

The results of ``make block-cal_window`` (runs ``build/blocks/cal_window/CORNER``) are listed below. Every run cleared ``cal_fired`` in the first trial (below 10 uV) and captured a full-swing 1 in the second.

=============== ======== ======== ======== ======== ========
Figure          tt       ss       ff       sf       fs
=============== ======== ======== ======== ======== ========
``window_ns``   1.985    1.957    1.990    1.973    1.981
``setup_ps``    143      251      101      187      181
=============== ======== ======== ======== ======== ========

The window lies between 1.957 ns and 1.990 ns, within 0.15 ns of 2.0 ns at every corner.

5.4 Crossings
-------------

The three testbenches were also run once by ``make crossings-timing`` at ss with 1.08 V and 105 C (runs ``build/blocks/BENCH/ss_hot``) and at ff with 1.32 V and -40 C (runs ``build/blocks/BENCH/ff_cold``). These runs are not part of CI. The results are listed below.

==================== ========== ==========
Figure               ss, 105 C  ff, -40 C
==================== ========== ==========
``se_to_en_ps``      425        178
``line_settle_ps``   68         24
``close_margin_ps``  655        261
``held_se_i_v``      0.002      0.002
``write_se_i_v``     0.003      0.004
``fire_to_laen_ps``  189        77
``fire_to_cut_ps``   184        74
``window_ns``        1.966      1.992
``setup_ps``         239        93
==================== ========== ==========

Nothing stops working at either crossing. ``fire_to_laen_ps`` misses 150 ps at ss and 105 C as it does at ss, and every other figure stays inside its limit.

``make crossings`` runs the three testbenches at ff with 1.08 V and 105 C and at sf and fs with 1.08 V and -40 C as well, after the change to the armed latch. ``fire_to_laen_ps`` is 160 ps at fs and -40 C, slower than at fs and 105 C, because the replica ``fire`` node is pulled up by a PMOS. Every other figure stays inside its limit. The figures are in the design note "Block benches at the crossings of the ranges".

6 Open items
============

``fire_to_laen_ps`` is 196 ps at ss, 152 ps at fs and 160 ps at fs and -40 C against 150 ps. The replica ``fire`` node is driven by a 0.6 um PMOS and reaches the buffer with a 140 ps edge at ss. With a 1.2 um PMOS and 0.6 um NMOS on that node the same buffer gives 156 ps at ss and 128 ps at fs. The limit therefore needs a stronger ``fire`` driver in the shared core as well as this buffer, and is listed as unmet until then.

The dummy search-line driver copies the devices of ``sl_driver``. A change to ``sl_driver`` must be made to the copy in ``search_ctrl`` too, or ``en`` no longer tracks the real search lines.

The closing margin is taken at ``en``, not at ``c1`` inside the sense amplifier. It holds more than 200 ps at every corner run, so the 50 ps limit is met with room for the row's own restore delay. The margin at each row's latch is left to the array benches.
