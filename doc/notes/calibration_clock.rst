=========================================
Calibration window set by the bench clock
=========================================

1 What failed
=============

The datasheet gave the calibration clock ``clk`` a maximum of 500 MHz and no minimum. At ss, 1.08 V and 105 C the replica fires 3.85 ns after ``cal_se`` at code 1, so with ``clk`` at 250 MHz code 1 counts as fired and code 2 is kept. Searches at code 2 take more than 3.0 ns at that corner. At ss, 1.08 V and -40 C code 1 fires 2.97 ns after ``cal_se``, and a clock at or below about 330 MHz keeps code 2 there too. A clock faster than 500 MHz raises the code instead, which costs energy and miss margin on rows that miss by one bit, and at about 700 MHz no code fires at ss, 1.08 V and 105 C.

2 Cause
=======

``cal_window`` launches a trial on one clock edge and samples the replica on the next, through a copy of the launch path. The window is therefore one clock period, and the code found follows the clock as closely as it follows the replica. Nothing bounded the period from above.

3 Fix
=====

``clk`` must run at 500 to 525 MHz during calibration. The datasheet gives the limits in its pin and timing tables and in its calibration section.

The least frequency is the nominal one, because the window is one period. A clock slower than 500 MHz gives a window longer than the 2.0 ns of the calibration rule, so a code that fires after 2.0 ns would pass and a weaker code than the rule allows would be kept, which is the failing case above. The most is 5 % above it.

The limits come from the replica's fire time against code. It was measured on the schematic with a copy of ``macro_code.sp`` that steps through codes 1 to 7 instead of bisecting, one transient per code, and reads the rise of ``fire_rep`` after the rise of ``cal_se`` (both at half supply), with the clamp bias of 24 boost copies, whose level the present bias keeps. The copy is not kept in the project. The fire times are listed below.

==== ====================== ======================
Code ss, 1.08 V, -40 C (ns) ss, 1.08 V, 105 C (ns)
==== ====================== ======================
1    2.969                  3.849
2    1.956                  2.388
3    1.635                  1.920
4    not run                1.677
5    not run                1.535
6    not run                1.449
7    not run                1.389
==== ====================== ======================

The fire time falls about as 1/k plus a fixed part of about 0.95 ns, so adjacent codes lie closer together as the code rises. At ss, 1.08 V and 105 C, adjacent fire times differ by 24 % (codes 2 and 3), 15 %, 9 %, 6 % and 4 % (codes 6 and 7).

The code found changes where the window crosses a fire time. A window 4.8 % shorter than 2.0 ns (525 MHz) moves the code by at most one step wherever adjacent fire times differ by more than 4.8 %, which holds up to code 6 at these corners, and the corners reach code 5 at the most. The crossings nearest the upper limit are listed below, with the window taken as the period (``make block-cal_window`` gives it within 45 ps of 2.0 ns at every corner).

=================================== ================= =========== ===========
Crossing                            Corner            Window (ns) Clock (MHz)
=================================== ================= =========== ===========
code 2 no longer fires, code 4 kept ss, 1.08 V, -40 C 1.956       511
code 3 no longer fires, code 5 kept ss, 1.08 V, 105 C 1.920       521
code 3 no longer fires, code 5 kept ss, 1.08 V, -40 C 1.635       612
no code fires                       ss, 1.08 V, 105 C 1.389       720
=================================== ================= =========== ===========

A corner whose fire time lies just inside the window at 500 MHz moves by one step for the smallest change of the clock, as mismatch samples do at one corner, and no tolerance avoids that. The upper limit keeps the code at or below one step above the code found at 500 MHz, and the loss of every code lies 37 % above it.

4 Runs
======

``make clock-limits`` finds the code through the transistor window at each limit and then searches at that code, for the corners in ``CLOCK_CORNERS`` (ss at 1.08 V and 105 C, ss, ff). The code run is ``macro_code.sp`` with ``clock_period`` set in its corner file, in ``build/macro/clock_code/LIMIT_CORNER``, and the search run is ``macro_search.sp`` with six back-to-back searches of the ``se`` limit case at 200 MHz (``se`` high and low for 2.5 ns), in ``build/macro/clock_search/LIMIT_CORNER``. Both start the clamp bias at its settled level at the corner. Errors count wrong match bits, ``hit`` and ``addr``, and the search delay is the longest of the six. The target fails on a wrong result, a changed word, a search over 3.0 ns or a calibration in which no code fired. The results are listed below, from the schematic with the one-chain bias.

========= ================= ======== ==== ====== ============ ========== ============
Clock     Corner            Smallest Code Errors Search delay Miss level Restore
                            fired                (ns)         (V)        slack (ns)
========= ================= ======== ==== ====== ============ ========== ============
500 MHz   ss, 1.08 V, 105 C 3        4    0      2.71         0.070      0.47
525 MHz   ss, 1.08 V, 105 C 4        5    0      2.58         0.081      0.47
500 MHz   ss, 1.08 V, -40 C 3        4    0      2.53         0.071      0.46
525 MHz   ss, 1.08 V, -40 C 3        4    0      2.53         0.071      0.46
500 MHz   ff, 1.32 V, 105 C 1        2    0      1.53         0.111      1.66
525 MHz   ff, 1.32 V, 105 C 1        2    0      1.53         0.111      1.66
========= ================= ======== ==== ====== ============ ========== ============

Every search gave the right result and no stored word changed. At ss and 105 C the faster clock moved the code by one step, from 4 to 5, and the miss level rose by 11 mV. At the other two corners the code stayed, so each pair of search runs there is the same simulation. A code run took 272 to 419 CPU seconds and a search run 355 to 414, with up to six simulations on the machine.

An earlier set of these runs, made while the bias was being changed, started the new bias 9 to 54 mV under its level and is not kept. A run at 475 MHz, with the lower limit first planned at 5 % under 500 MHz, found the same codes as 500 MHz at these three corners on that bias, but its window is longer than the calibration rule allows.
