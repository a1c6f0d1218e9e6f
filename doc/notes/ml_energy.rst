=====================================================
Match-line energy over the limit of 0.65
=====================================================

What failed
-----------

The specification limits the match-line energy of a search, every word missing by one bit, to 0.65 of a precharge-high NOR baseline on the same array. The first design, whose sense NMOS had its gate on the match line, gave 1.22 on the ``energy`` bench (tt, code 3, schematic) and 0.94 on the one-row bench. The sense path was then redesigned in three recorded attempts. The design that also keeps a one-bit miss safe two codes above calibration and 100 mV of miss margin at ss gives 0.919 on the ``energy`` bench (``signoff sim signoff/canmatch.toml energy --corner tt``, code 3, schematic). The row stays unmet and listed.

Cause
-----

A missing row draws its segment current until the replica fires and the cut reaches its gated PMOS. That charge is close to the charge that brings the replica's line to its trip point, C_rep times V_trip, so the ratio goes as (C_rep / C_base) times (V_trip / vdd), plus the switching of each row at the cut and at the close. The line is charged near ground, where the cell junctions carry about 1.5 times the capacitance they have at ``vdd``, so C_rep is about 45 fF against an effective 28 fF for a baseline line. With a sense NMOS on the line the replica had to reach 0.55 to 0.64 V before it fired (23.7 fC to the fire), because that device conducts a few microamperes only above about 0.45 V.

Attempts
--------

The three attempts below were made on the schematic. The one-row figures come from ``make block-row_energy`` at tt, with the array's control loads on ``repf_b``, ``en``, ``en_b``, ``laen`` and ``vb``, and split the charge of one missing row into the phases up to the replica's fire, from the fire to the cut, from the cut to the close, and the close.

.. list-table::
   :header-rows: 1

   * - Change
     - One-row figures at tt
     - Result
   * - 1. Sense node ``sn`` behind a clamp NMOS (1/0.13 um) with its gate at a shared bias ``vb`` (ideal source at its operating point), sense NMOS on ``sn``
     - missing row 19.7 fC (11.0, 4.0, 2.2, 3.0), replica 52.3 fC, baseline row 35.5 fC, row ratio 0.55, line stopped at 0.27 V
     - array estimate 0.69; the review of the change found the shared bias kicked by 0.3 V when every row matches, a false match of a one-bit miss one or two codes above calibration, and 30 ps of fire-time spread from the clamp's offset
   * - 2. As 1, with the keeper's pull-down released by ``en``, a keeper of 0.3 um length, a first delay inverter of 0.6 um and the replica's latch held as a search leaves it
     - missing row 19.2 fC, replica 36.6 fC, row ratio 0.54; a shared ``laen_b`` driver drew 26.5 fC against 20 fC saved in the rows, so it was dropped
     - array estimate 0.655 with an ideal bias; a one-bit miss still fired at ss and sf two codes above calibration
   * - 3. Real bias (resistor and diode chain with a boost copy while ``cal_done`` is low and 1 pF of decoupling), clamp NMOS 3/0.13 um, sense NMOS 0.5 um; a bias with a second diode that tracks the threshold was tried and dropped, because it moved the weak corner from ss to the hot corners
     - missing row 24.5 fC (14.1, 4.7, 2.7, 3.0), replica 40.8 fC, bias 3.3 uA, baseline row 35.0 fC, row ratio 0.70, line stopped at 0.32 V, with the lower resistor of the bias at 15 um
     - ``energy`` bench 0.853 with the lower resistor at 15 um, but a nominal miss margin of 96 mV at ss; 0.919 with it at 28 um, where the miss margin holds: rows 26.6 fC each (16.3, 4.9, 2.4, 3.0), replica 47.4 fC, bias 14.6 fC, baseline 33.2 fC a row

Attempt 3 is the design. The wider clamp device raised the line at tt from 0.27 V to 0.32 V, and the real bias adds its static current, about 15 fC a search at 200 MHz. Both were needed: the narrow device let a one-bit miss fire at ss and sf two codes above calibration, and an ideal bias hides the kick that 17 rows give a shared node. The lower resistor of the bias then sets the clamp level. The nominal margin run at ss (``signoff sim signoff/canmatch.toml margin --corner ss --samples 0``), the mismatch run and the energy bench gave the figures below, and 28 um was kept.

.. list-table::
   :header-rows: 1

   * - Lower resistor
     - ``vb`` at ss (V)
     - Miss margin at ss (mV)
     - ``ml_ratio`` at tt
   * - 15 um
     - 0.684
     - 96 (nominal)
     - 0.853
   * - 19 um
     - 0.695
     - 111 (nominal)
     - 0.868
   * - 24 um
     - 0.705
     - 102 to 115 (the first 5 mismatch samples)
     - 0.889
   * - 28 um
     - 0.712
     - see the datasheet (20 samples)
     - 0.919

The ratios at 15 to 24 um came from benches whose bias started from 0.69 V, about 60 mV below its level at tt, and settled only partly before the search, so they read low by an amount not measured apart. The figure at 28 um comes from a start at the bias level.

The first design's array drew 15 % more a row than its one-row bench. With the clamp, the array bench starts its search 10 ns after the supply, with the bias settled and the replica's latch as a previous search leaves it, and at the same bias (lower resistor 15 um) the array's 24.4 fC a row equalled the one-row bench's 24.5 fC. The first design's array bench searched 3 ns after a cold start from zero on every node, with the replica's latch switching for the first time, which added charge that a search in use does not draw. That bench was not run again, so the share of each cause is not measured.

Analysis
--------

The array's limit leaves 345 fC for a search at tt (0.65 of 531 fC). Less the replica (47.4 fC) and the bias (14.6 fC), each missing row may draw 17.7 fC, against 26.6 fC measured. Of those, 10.4 fC is drawn after the replica's fire: the segment current for the 164 ps until the cut reaches the row, and then the switching of the gated PMOS gate and NAND nodes, the segment node's recharge and the latch's local ``laen_b``, which the row draws whatever its line does. The charge up to the replica's fire, 16.3 fC, is C_rep times the clamp level with the replica's lag. Meeting 17.7 fC would need the clamp near 0.2 V at tt together with half of that switching, while the clamp must stay about 0.23 V or more at ss for 100 mV of miss margin after mismatch, and the clamp device must stay wide enough that a miss two codes above calibration leaves ``c1`` high. This bias raises the clamp about 2.5 times as much at tt as at ss for a given change, so both cannot hold at once, and the row is shown out of reach with this architecture. It is printed as unmet with its figure, 0.919.

After the compare stacks were widened
-------------------------------------

The miss margin later needed a stronger one-bit-miss stack (design note on the miss margin against the trip level of a slow line): the compare devices went from 0.3/0.13 um to 0.6/0.13 um and the segment unit from 0.3/1 um to 0.4/1 um. That was not an attempt at this row, but it moves it. The ``energy`` bench at tt (code 3) then gave a ratio of 0.727: the 16 rows, the replica and the bias drew 658.7 fJ against 906.0 fJ for the baseline array, which uses the same cells. A missing row drew 30.2 fC (18.9 fC up to the replica's fire, 5.5 fC to its cut, 2.8 fC to the fall of ``se`` and 3.0 fC closing), the replica 50.5 fC and the bias 14.6 fC. The ratio fell because the baseline's lines, which swing rail to rail, gained more charge from the wider devices than the canmatch lines, which stop near their trip level; the canmatch array itself draws 12 % more than before (585.6 fJ). The limit now leaves 26.6 fC a row, against 30.2 fC measured, so the row stays unmet, with 0.727 as its best figure.

After the clamp bias was made to settle
---------------------------------------

The clamp bias was then found to settle far later than its bench had reported (design note on the clamp bias start-up), and its boost chain was made three times stronger. The ``energy`` bench now starts ``vb`` at its settled level at tt (0.791 V) and keeps the boost on for 10 ns before the search, as before, so the search runs at the level that the macro holds in use. The CI run on commit 0fefe62 (``energy`` at tt, code 3, schematic) then gave a ratio of 0.771: 698.6 fJ against 906.0 fJ. A missing row drew 32.2 fC (20.9 fC up to the replica's fire, 5.5 fC to its cut, 2.8 fC to the fall of ``se`` and 3.0 fC closing), the replica 52.5 fC and the bias 13.7 fC, with the replica firing 1.186 ns after ``en``. The figure of 0.727 had been read with ``vb`` short of its level, so the clamp tripped lower and every row was cut earlier than it is in use. The limit leaves 26.5 fC a row against the 32.2 fC measured, and the row stays unmet with 0.771.
