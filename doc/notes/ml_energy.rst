=====================================================
Match-line energy over the limit of 0.65
=====================================================

1 What failed
=============

The specification limits the match-line energy of a search, every word missing by one bit, to 0.65 of a precharge-high NOR baseline on the same array and key. Counted in full, the ``energy`` bench gives a ratio of 1.165 at tt (code 3, schematic, the CI run on commit 40aa8e5). The canmatch side draws 961.4 fC against 825.3 fC for the baseline. With the clamp bias of 24 boost copies, which drew 2.7 uA outside calibration, the same count gave 1.121; the one-chain bias draws 11.5 uA at all times. The figure of 0.771 given before left out the drivers of ``en``, ``en_b``, ``repf_b`` and ``laen``, which only the rows' sensing needs, and the baseline's precharge driver. The row is not met.

2 How the ratio is counted
==========================

Every part of the comparison has a supply of its own on the bench, and its charge is read over one 5 ns cycle from 0.5 ns before ``se`` rises. The clamp bias counts with its static current over that cycle. The search-line drivers sit on a shared supply and count on neither side. Both arrays have their own copy of ``search_ctrl``, each driving 16 ``sl_driver`` inputs, a 10 fF wire on ``se_i`` and 17 dummy cells on ``dsl``, so the difference of the two copies leaves ``en``, ``en_b`` and the code lines. The baseline's copy has ``dsl_far`` tied high, because the baseline needs no ``en``. With its ``en`` path switching as well, that copy would take the ``en`` driver's own 96 fC off the canmatch side, and the ratio would read 1.001.

The supplies and what each one feeds are listed below.

.. list-table::
   :header-rows: 1

   * - Supply
     - Side
     - Feeds
   * - ``vrows``
     - canmatch
     - 16 word rows (cells and ``ml_sense``)
   * - ``vrep``
     - canmatch
     - replica row
   * - ``vbias``
     - canmatch
     - ``ml_bias``
   * - ``vctrl`` less ``vbctrl``
     - canmatch
     - ``en``, ``en_b`` and code lines of ``search_ctrl``
   * - ``vlaen``
     - canmatch
     - ``laen_buffer`` (``repf_b``, ``laen``)
   * - ``vbase``
     - baseline
     - 16 precharge-high rows
   * - ``vbpre``
     - baseline
     - precharge driver (OR2 and buffer)

3 Where the charge goes
=======================

The split below comes from the same run (tt, code 3, schematic). The rows' phases end at the replica's fire (1.178 ns after ``se``), at the cut of row 0's gated PMOS (161 ps later), at the fall of ``se`` and at the end of the cycle. The last column is each part's share of the ratio.

.. list-table::
   :header-rows: 1

   * - Part
     - Charge (fC)
     - Ratio
   * - 16 missing rows, up to the replica's fire
     - 330.4
     - 0.400
   * - 16 missing rows, from the fire to the cut
     - 85.7
     - 0.104
   * - 16 missing rows, turn-off up to the fall of ``se``
     - 45.2
     - 0.055
   * - 16 missing rows, closing
     - 48.5
     - 0.059
   * - replica row
     - 52.4
     - 0.064
   * - clamp bias (11.5 uA)
     - 57.6
     - 0.070
   * - ``en``, ``en_b`` and code lines
     - 174.8
     - 0.212
   * - ``repf_b`` and ``laen``
     - 166.7
     - 0.202
   * - canmatch side
     - 961.4
     - 1.165
   * - baseline rows
     - 759.7
     -
   * - baseline precharge driver
     - 65.6
     -

Up to the fire, each missing row passes its segment current (about 26 uA at code 3) into its one-bit pull-down, with its line held at 0.066 V. That charge is the current times the replica's time to trip, so it is close to C_rep times the trip level (0.27 V at tt on the one-row bench) for every row. The cut phase is the same current for 161 ps plus the switching of the gated PMOS gate. The turn-off phase is mostly the segment node's recharge. Of the 48.6 fC of closing, about 25 fC is the rows' local ``laen_b`` rising when ``laen`` falls, and about 22 fC comes as ``en`` falls.

Shared control is 37 % of the canmatch side. The ``en`` path draws 119.0 fC up to the fire and 71.8 fC in the close, and gets 16.2 fC back in between, when the rows' gated PMOS gates and segment nodes couple into ``en`` and the code lines. ``laen_buffer`` draws 80.3 fC at the fire and 87.7 fC at the close. A copy of the deck with 0 V sources in series with the four nets (tt, code 3) gave the charge into each net below. Each includes 9.6 fC for its 8 fF of wire, and the rest is the gates of 17 rows. The drivers' own stages take about 77 fC (``en`` path) and 80 fC (``laen_buffer``) on top.

.. list-table::
   :header-rows: 1

   * - Net
     - Into the net (fC)
     - Gates per row (fC)
   * - ``en``
     - 61.1
     - 3.0
   * - ``en_b``
     - 36.9
     - 1.6
   * - ``repf_b``
     - 42.0
     - 1.9
   * - ``laen``
     - 44.1
     - 2.0

A missing row with its share of the control draws 53.2 fC, against 47.5 fC for a baseline row and 4.1 fC for its share of the precharge driver. The limit leaves 536.4 fC for the canmatch side, so 425 fC must go.

4 Levers for a redesign
=======================

No cell was changed for this note. The savings below are estimates from the split at tt, except the closing sequence, which was run. One fC is 0.0012 of the ratio.

.. list-table::
   :header-rows: 1

   * - Lever
     - Saving (fC)
     - Ratio
   * - Half the control gate width in each row (``en``, ``en_b``, ``repf_b``, ``laen``), with both drivers scaled to the load
     - about 150
     - 0.18
   * - NAND3 cut input from the row's own ``laen_b``, so ``repf_b`` and its driver chain go, less 11 fC for about 20 ps of later cut
     - about 65
     - 0.08
   * - ``en_b`` made in each row from ``en``, so one shared net switches instead of two
     - about 20
     - 0.02
   * - Cut 80 ps earlier (at 0.55 fC per ps for 16 rows)
     - about 44
     - 0.05
   * - Clamp level 30 mV lower at tt (about 1.3 fC per mV for the rows up to the fire and the replica)
     - about 40
     - 0.05
   * - Initialise devices on before the search lines fall (review finding RV14)
     - 0.4, measured
     - 0.000
   * - One copy of the bias chain instead of four, with a reset hold of about 2 us
     - about 43
     - 0.05

The closing sequence was run on a copy of the deck whose search lines fell 0.4 ns after ``en_b`` rose. The undershoot of ``ml`` shrank from -0.26 V to -0.07 V, but the rows' closing charge only went from 48.2 to 47.8 fC, because the initialise devices restore the lines from ground. The lower clamp level is bounded by the miss margin at ss, which is 92.2 mV against its limit of 100 mV. The first two levers overlap, so the control levers together save about 180 fC.

With every lever, the ratio would still be near 0.8. The rows' charge up to the fire, 0.40 of the ratio on its own, scales with the replica's line capacitance and the trip level, so meeting 0.65 also needs that charge cut by more than a third. The row stays unmet and listed.

5 Earlier attempts
==================

The sense path was redesigned three times on the schematic before this count. A clamp NMOS between the gated PMOS and the line, with a shared bias, replaced a sense NMOS on the line, and the miss margin at ss then set the clamp level. The ratios below counted the rows, the replica and the bias against the baseline rows only.

.. list-table::
   :header-rows: 1

   * - Design
     - Ratio at tt
   * - Sense NMOS on the line
     - 1.22
   * - Clamped sense node, clamp 3/0.13 um, bias of eight boost copies (attempt 3)
     - 0.919
   * - Compare devices 0.6/0.13 um, segment unit 0.4/1 um
     - 0.727
   * - Bias of 24 boost copies, benches started at its settled level
     - 0.771
   * - Same design, with the control drivers and the baseline's precharge driver counted
     - 1.121

The figure of 0.727 was read with ``vb`` short of its level, so every row was cut early. Counted the old way, the bench now reads 0.768, since the baseline's ``se_i`` was given the same 10 fF of wire as canmatch's.

On the extracted core
---------------------

With every row on the extracted core and the wire loads of the drawn pitch, the ``energy`` bench gives 1.382 at tt (code 3, CI run on commit 98ff635): 1182.0 fC on the canmatch side against 855.2 fC. The rows draw 619.2 fC (38.7 fC a row against 31.9 fC on the schematic), and the drivers of ``en`` and ``en_b`` 209.5 fC and of ``repf_b`` and ``laen`` 226.0 fC, against 174.8 and 166.7 fC. The control lines now carry the wire that the drawn sense amplifier puts on them in every row (``en`` 2.11 fF, ``en_b`` 0.93 fF, ``laen`` 2.33 fF and ``repf_b`` 0.97 fF a row, with ``laen`` coupled by 0.92 fF to ``laen_b``), where the estimate had 8 fF for a whole column. The levers named above stand, and the layout adds two: shorter Metal2 pieces of the control lines in the sense amplifier, and ``laen`` kept apart from ``laen_b``. Moving the clamp beside the cells would shorten ``ml`` but lengthen ``gp`` or the sense node, which cost more (review of the drawn core, MC6).
