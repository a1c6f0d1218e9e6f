=====================================================
Match-line energy over the limit of 0.65
=====================================================

What failed
-----------

The specification limits the match-line energy of a search, every word missing by one bit, to 0.65 of a precharge-high NOR baseline on the same array. The one-row bench (``make block-row_energy``, tt, code 3 by the calibration rule) gives 40.1 fJ for a missing canmatch row against 42.6 fJ for a baseline row, a ratio of 0.94. The ``energy`` bench of the whole array, in the CI run of the sign-off (tt, code 3 found through the transistor window), gives 786 fJ for 16 rows and the replica against 642 fJ for the baseline, a ratio of 1.22. Both are from the schematic.

Cause
-----

A missing row draws its segment current until the replica fires and the cut reaches its gated PMOS. At any code that charge is close to the charge that fires the replica, C_rep times V_fire, while a baseline row draws C_ml times ``vdd``. The ratio is therefore about (C_rep / C_ml) times (V_fire / ``vdd``). With these devices both factors are worse than the plan assumed:

* the sense NMOS conducts a few microamperes only above about 0.45 V at tt, and the line overshoots to 0.62 V before the cut, so V_fire / ``vdd`` is about 0.5;
* the match line is charged near ground, where the cell junctions carry about 1.5 times the capacitance they have at ``vdd``, and each matching cell adds its inner stack node, so C_rep is about 45 fF against an effective 30 fF for the baseline line.

The baseline of the bench is precharged by a signal that turns off before the search lines rise and on after they fall, so it never fights a cell stack. An earlier bench let the precharge overlap the search lines and gave the baseline about 12 % more energy.

Attempts
--------

The attempts below were made on the schematic, each on the one-row bench at tt unless stated.

============================================================== ===================================
Change                                                         Result
============================================================== ===================================
segment units 0.6/4 um, gated PMOS 0.6 um, keeper 0.15/1.5 um  ``energy`` bench ratio 1.53, with a
                                                               trim fault that chose a code that
                                                               never fired (see the trim note)
units 0.3/1 um, gated PMOS 0.4 um, keeper 0.15/3 um, first     row ratio 0.94 at code 3
delay inverter 1.2/0.3 um
as above, compare devices 0.22 um instead of 0.30 um           row ratio 0.96
as above, sense NMOS 3 um and keeper 0.15/5 um                 row ratio 0.98
============================================================== ===================================

The design keeps the second line. Narrower compare devices lower both lines alike and raise the miss level from 0.12 V to 0.15 V, and a weaker keeper with a wider sense device moves the trip point by less than the extra gate load adds.

The row stays unmet and listed. A lower trip point (a sense device of lower threshold or a biased sense stage) is the remaining direction, and it changes the sense amplifier of the plan.
