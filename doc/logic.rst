=================
Calibration logic
=================

1 Design
========

The calibration logic (``cal_search``) chooses the 3-bit segment code after every reset. It runs a successive-approximation search over codes 1 to 7 through the transistor window ``cal_window``. Code 4 is tried first, then code 2 or 6, then the code left between the bounds, so every search takes exactly three trials. The logic keeps the smallest code that fired plus one step of guard, and code 7 when none fired. A stronger code never fires later than a weaker one, so this is the code that trying 1 to 7 in turn would give. The logic then raises ``cal_done`` and stops its own clock, so no flip-flop of the block switches while the macro searches.

The block is synthesisable SystemVerilog (``rtl/cal_search.sv``) and runs from ``clk`` at 500 MHz. Reset is asserted asynchronously and released through two flip-flops. ``cal_fired`` comes from the window's sampling flip-flop, which samples the replica's asynchronous fire, and the logic reads it through one more flip-flop, so the fire passes two stages before it is used. Every other flip-flop is reset by the synchronised reset, and every output comes straight from a flip-flop.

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

The search is a state machine with the three states below. Counts are rising edges of ``clk``.

============ =========== ==================================================================
State        Edges       Action
============ =========== ==================================================================
START        1           ``cal_go`` is raised with code 4, the reset code
TRIAL        4 per trial ``cal_go`` falls on the second edge, the result is used on the fourth
FINISHED     1           ``cal_done`` rises, then the clock gate closes
============ =========== ==================================================================

The search keeps the largest code known not to fire (``below``, 0 at reset) and a step bit (4, 2, then 1). A trial drives ``below`` plus the step. On the fourth edge of a trial the synchronised result is read, ``below`` takes the trial code if it did not fire, and the next trial code is set together with the next rise of ``cal_go``. After the third trial the final code is ``below`` + 2, or 7 where that would pass 7.

The counts follow from the window, as listed below, with edge 0 the edge that raises ``cal_go``.

==== ======================================================================================
Edge Event
==== ======================================================================================
0    trial code set, ``cal_go`` rises
1    the window's launch flip-flop raises ``cal_se``
2    the window samples the replica (``cal_fired``), ``cal_go`` falls after the launch flip-flop has seen it high
3    ``cal_se`` falls, the logic's synchroniser stage samples ``cal_fired``
4    the result is used, the next trial code is set and ``cal_go`` rises again
==== ======================================================================================

``cal_go`` is therefore high for two periods, which is the least that keeps ``cal_se`` high through the sampling edge. The four edges of a trial are set by the launch, the sample and the logic's synchroniser stage. They leave ``cal_se`` low for two periods between trials, more than the 2 ns that a search of the array needs to restore, so no count is spent on recovery alone. The trial code is set with the rise of ``cal_go``, one period before ``cal_se`` rises, and is never changed while ``cal_se`` is high.

Counting the first ``clk`` edge after ``rst_n`` rises as edge 1, the reset synchroniser releases the state machine on edge 2 and ``cal_go`` of trial n rises on edge 4n - 1. The result of trial n is used on edge 4n + 3. The final code is written on edge 15 and ``cal_done`` rises on edge 16, at most 32 ns after reset release with a 2 ns clock, whatever the trials give.

The final code is written exactly one period before ``cal_done`` rises, so ``search_ctrl`` never sees ``cal_done`` with a code still moving.

4 Reset and special cases
=========================

Reset sets the code to 4, which is also the first trial code. Every trial code is ``below`` plus a step bit, and the final code is at least 2, so code 0, which switches every segment off, is never driven in reset or after it. ``cal_go`` and ``cal_done`` are low in reset.

Note that in co-simulation every output reads 0 until the first clock edge. Verilator starts every register at zero and sees no falling edge on ``rst_n`` when it is low from the start, so the reset values are loaded on that edge instead.

When no code fires, the trials are 4, 6 and 7 and the code is 7. When code 6 or 7 is the first to fire, the guard step is cut at 7 and the code is also 7. No port tells these cases apart. The pattern bench reads every trial from ``cal_go``, ``code`` and ``cal_fired``, and counts as an error a calibration in which no code fired, one of other than three trials, and a final code other than the one that its trials call for.

The clock gate is a latch, transparent while ``clk`` is low, followed by an AND gate. Its enable is the inverse of ``cal_done``. A new reset clears ``cal_done`` asynchronously and reopens the gate, so calibration restarts on the next release. ``clk`` must run from reset until ``cal_done``. A reset applied while the clock is stopped leaves ``cal_done`` low until the clock returns.

5 Window interface
==================

The window samples ``fire_rep`` once per trial, on the delayed clock edge one period after launch, and holds ``cal_fired`` until the next trial samples. The logic's synchroniser stage takes ``cal_fired`` on the third edge of the trial, and the state machine uses it on the fourth. ``cal_fired`` must therefore settle before the third edge, one period after the undelayed sampling edge. In the ``margin`` bench at ss (sample 1 of the sign-off run on commit 41bec08) it settled 1.18 ns after the second edge, 0.82 ns ahead of the third. The result of the last trial is still on ``cal_fired`` when ``cal_done`` rises, but it is not the calibration result, because the last trial may miss after an earlier one fired.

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

``benches/blocks/cal_logic_tb.sp`` runs ``cal_logic`` with the transistor ``cal_window``. The clock comes from a pulse source with 60 ps edges through ``sg13g2_buf_2``, and reset from a PWL source through ``sg13g2_buf_1``, released at 9.3 ns, off the clock edges. A stand-in for the replica answers fired for codes 3 to 7 only. It decodes the code with ``sg13g2_a21o_1`` and gates ``cal_se`` with it in an ``sg13g2_and2_1``, so the window samples a fire edge one gate after launch. ``cal_se``, the code outputs and ``cal_done`` carry 10 fF each. The expected trials are code 4 (fired), code 2 (missed) and code 3 (fired), which give code 4 with ``cal_done`` on edge 16 (31.9 ns after the release in the run of ``make block-cal_logic``).

The bench prints the figures below.

================= =================================================================
Figure            Meaning
================= =================================================================
``code``          code read from the three output levels at 59 ns
``cal_done_ns``   ``rst_n`` rising to ``cal_done`` rising, at vdd/2
``code_lead_ns``  last code transition to ``cal_done`` rising
``code_settled``  1 when ``code_lead_ns`` is one period within 0.2 ns
``go_idle``       1 when the last fall of ``cal_go`` comes before ``cal_done``
================= =================================================================

The table below gives the result, from the schematic with the kit cells as transistors, made by ``make block-cal_logic`` at tt (``build/blocks/cal_logic/tt/run.log``). The other corners were not run with this version of the logic.

====== ======== =============== ================ ================ ===========
Corner ``code`` ``cal_done_ns`` ``code_lead_ns`` ``code_settled`` ``go_idle``
====== ======== =============== ================ ================ ===========
tt     4        31.88           1.99             1                1
====== ======== =============== ================ ================ ===========

The run of 60 ns took 40 s of CPU time on one thread.

8 Logic bench
=============

``rtl/tb/canmatch_logic_tb.sv`` is a self-checking Verilator testbench around the real-number model ``canmatch_model`` (``rtl/canmatch_model.sv``), which instantiates ``cal_search`` unchanged and stands in for the window, the array, the latches and the encoder with the model's equations. It reads the parameter file of the tt corner (``tests/cases/model_params_tt.txt``, written by the model bench) and runs the cases below with ``clk`` at 500 MHz. Random draws come from one fixed seed (16180).

.. list-table::
   :header-rows: 1

   * - Case
     - Check
   * - 40 resets released at random phases of the clock, 10 of them asserted again while calibration runs
     - ``cal_done`` rises on edge 16 after each release, the code is the rule's (smallest code that fires plus one, 7 stays 7), and no output is unknown after the release
   * - every code boundary, set through the model's window offset, each at its midpoint and 1 ps either side
     - the code kept is 2, 3, 4, 5, 6, 7 and 7 as the smallest firing code runs from 1 to 7
   * - a calibration in which no code fires (window too short, and no segment current)
     - code 7 is kept and ``cal_done`` rises, the defined result
   * - ``se`` raised before ``cal_done``, ``se`` held high across the rise of ``cal_done``, ``se`` raised while ``we`` is high, ``se`` falling before ``laen`` would rise
     - no search starts and the latches keep the last result
   * - 256 searches of random words and keys
     - ``match``, ``hit`` and ``addr`` equal the testbench's own result and settle within the model's search delay

It prints every failed check, ``checks`` and ``failures``, which the row ``logic_bench`` holds at 0. ``bash rtl/tb/logic_test.sh`` builds and runs it (about 25 CPU seconds, most of it the C++ build). ``make logic-plant`` runs it on a copy of the tree with the guard step dropped from ``cal_search`` (``tests/faults/logic_guard_step.patch``), and passes only when it counts failures. Verilator has no unknown state, so the check for unknown outputs means more under Icarus. The same testbench under Icarus 13 gave 0 failures in 1581 checks in one run outside CI, which no script repeats.
