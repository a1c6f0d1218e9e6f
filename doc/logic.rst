=================
Calibration logic
=================

1 Design
========

The calibration logic (``cal_search``) chooses the 3-bit segment code after every reset. It tries codes 1 to 7 in turn through the transistor window ``cal_window``, stops at the first code whose replica fires inside the window, and keeps that code plus one step of guard. It then raises ``cal_done`` and stops its own clock, so no flip-flop of the block switches while the macro searches.

The block is synthesisable SystemVerilog (``rtl/cal_search.sv``) and runs from ``clk`` at 500 MHz. Reset is asserted asynchronously and released through two flip-flops. ``cal_fired`` is treated as asynchronous to ``clk`` and is read through a two-flop synchroniser. Every other flip-flop is reset by the synchronised reset, and every output comes straight from a flip-flop.

The block has no search-enable input. The interlock of ``se`` against ``cal_done`` is part of the transistor ``search_ctrl``.

2 Ports
=======

The ports of ``cal_search`` are listed below. The SPICE level ``cal_logic`` has the same signals with the code split into ``code2``, ``code1`` and ``code0``, followed by ``vdd`` and ``vss``.

============= ========= ===== ==========================================================
Port          Direction Width Function
============= ========= ===== ==========================================================
``clk``       in        1     clock, 500 MHz, must run from reset until ``cal_done``
``rst_n``     in        1     reset, active low, asserted asynchronously
``cal_fired`` in        1     trial result from ``cal_window``, high when the replica fired
``cal_go``    out       1     trial request to ``cal_window``
``code``      out       3     segment code, 1 to 7
``cal_done``  out       1     calibration finished, code final
============= ========= ===== ==========================================================

3 Sequence
==========

The search is a state machine with the five states below. Counts are rising edges of ``clk``.

============ ======= =====================================================================
State        Edges   Action
============ ======= =====================================================================
PREPARE      1       code holds the trial value, ``cal_go`` is raised on leaving
TRIAL        5       ``cal_go`` high, the synchronised result is stored on the last edge
RECOVER      2       ``cal_go`` low, the next code is set on leaving unless the search ends
COMMIT       1       the final code is written on leaving
FINISHED     1       ``cal_done`` rises, then the clock gate closes
============ ======= =====================================================================

A trial therefore takes 8 edges, with ``cal_go`` high for 5 periods and low for 3. The window launches ``cal_se`` on the first edge after ``cal_go`` rises and samples the replica on the next edge, delayed by its launch path. The trial code is set one period before ``cal_go`` rises and is never changed while ``cal_se`` is high.

Counting the first ``clk`` edge after ``rst_n`` rises as edge 1, ``cal_go`` of trial n rises on edge 8n - 5 and falls on edge 8n, where its result is taken. When trial n is the last, the final code is written on edge 8n + 3 and ``cal_done`` rises on edge 8n + 4. The slowest calibration (no code fires) ends on edge 60, at most 120 ns after reset release.

The final code is written exactly one period before ``cal_done`` rises, so ``search_ctrl`` never sees ``cal_done`` with a code still moving.

4 Reset and special cases
=========================

Reset sets the code to 1, which is also the first trial code. Code 0 switches every segment off and is never driven, in reset or after it. ``cal_go`` and ``cal_done`` are low in reset.

Note that in co-simulation every output reads 0 until the first clock edge. Verilator starts every register at zero and sees no falling edge on ``rst_n`` when it is low from the start, so the reset values are loaded on that edge instead.

When no code fires, the search runs all seven trials and keeps code 7. When code 7 is the first to fire, the guard step is dropped and the code is 7. No port tells the two cases apart. The pattern bench counts a calibration in which no code fired as an error.

The clock gate is a latch, transparent while ``clk`` is low, followed by an AND gate. Its enable is the inverse of ``cal_done``. A new reset clears ``cal_done`` asynchronously and reopens the gate, so calibration restarts on the next release. ``clk`` must run from reset until ``cal_done``. A reset applied while the clock is stopped leaves ``cal_done`` low until the clock returns.

5 Window interface
==================

The window samples ``fire_rep`` on every delayed clock edge. The logic stores ``cal_fired`` from its synchroniser on edge 8n, the fifth edge after ``cal_go`` rises, when the synchroniser holds the sample taken on the first delayed edge after launch. Later samples, which would see a replica that fired after the window, never reach the result. ``cal_fired`` must therefore settle within one period of the delayed sampling edge.

6 Co-simulation
===============

In ngspice the logic runs in Verilator through the XSPICE model ``d_cosim``. The wrapper ``cal_search_cosim`` gives the model one input vector (``clk``, ``rst_n``, ``cal_fired``, top bit first) and one output vector (``cal_go``, ``code[2:0]``, ``cal_done``), because vlnggen maps the pins in Verilator's port order rather than the source order. ``make cosim`` builds ``build/cosim/cal_search_cosim.so`` with ``ngspice vlnggen``. It is part of ``make all``.

``netlist/cal_logic.spice`` places a kit buffer (``sg13g2_buf_1``) on each analog input ahead of an ``adc_bridge``, and a ``dac_bridge`` followed by a kit buffer on each output (``sg13g2_buf_1`` on ``cal_go``, ``sg13g2_buf_2`` on the code and ``cal_done``). The bridge and model timing is listed below. The XSPICE default of 1 ns would take half a clock period.

================== ================================ =======
Element            Parameter                        Value
================== ================================ =======
``adc_bridge``     ``rise_delay``, ``fall_delay``   10 ps
``adc_bridge``     ``in_low``, ``in_high``          vdd/2
``d_cosim``        ``delay``                        10 ps
``dac_bridge``     ``t_rise``, ``t_fall``           50 ps
================== ================================ =======

The model card names the library as ``$ROOT/build/cosim/cal_search_cosim.so``. signoff replaces ``$ROOT`` with the project root. ngspice passes the string unchanged to ``dlopen``, so a plain run resolves it as a relative path, and ``make block-cal_logic`` places a link named ``$ROOT`` to the project root in its run folder. The bridge levels use the global parameter ``vdd``, which every deck defines. A deck that instantiates ``cal_logic`` includes ``sg13g2_stdcell.spice``, which signoff replaces with its own copy of the kit cells.

7 Block bench
=============

``benches/blocks/cal_logic_tb.sp`` runs ``cal_logic`` alone. The clock comes from a pulse source with 60 ps edges through ``sg13g2_buf_2``, and reset from a PWL source through ``sg13g2_buf_1``, released at 9.3 ns, off the clock edges. A stand-in for the window answers fired for codes 3 to 7 only. It decodes the code with ``sg13g2_a21o_1`` and gates it with ``cal_go`` delayed by two ``sg13g2_buf_1``. The code outputs and ``cal_done`` carry 10 fF each. The expected code is 4, reached after three trials, with ``cal_done`` on edge 31.

The bench prints the figures below.

================= =================================================================
Figure            Meaning
================= =================================================================
``code``          code read from the three output levels at 99 ns
``cal_done_ns``   ``rst_n`` rising to ``cal_done`` rising, at vdd/2
``code_lead_ns``  last code transition to ``cal_done`` rising
``code_settled``  1 when ``code_lead_ns`` is one period within 0.2 ns
``go_idle``       1 when the last fall of ``cal_go`` comes before ``cal_done``
================= =================================================================

The results are listed below, all from the schematic with the kit cells as transistors. The tt row was made by ``make block-cal_logic`` (``build/blocks/cal_logic/tt/run.log``), and every row was also run by ``signoff sim`` on the same deck at its corner.

====== ======== =============== ================ ================ ===========
Corner ``code`` ``cal_done_ns`` ``code_lead_ns`` ``code_settled`` ``go_idle``
====== ======== =============== ================ ================ ===========
tt     4        61.86           1.99             1                1
ss     4        61.93           1.99             1                1
ff     4        61.83           2.00             1                1
sf     4        61.89           1.99             1                1
fs     4        61.89           1.99             1                1
====== ======== =============== ================ ================ ===========

The run of 100 ns takes about 15 s on one thread.
