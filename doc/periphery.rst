=========================
Periphery leaf cells
=========================

1 Design
========

The periphery of canmatch is four static CMOS leaf cells: one search-line driver (``sl_driver``) per column, one bit-line driver (``bl_driver``) per column, the word-line decoder (``wl_decoder``) and the priority encoder (``prio_enc``). Every gate is drawn from single devices of the kit (``sg13_lv_nmos``, ``sg13_lv_pmos``, L = 0.13 um) and sized for the load it drives, because the kit's standard cells are about twice as slow as the search budget at the slow corners.

Devices of 0.6 um and wider are drawn with two fingers (``ng=2``). The kit models then take a shared drain, which lowers the output capacitance of a gate by about 15 % at ss. Junction areas are left to the models everywhere.

Only the start edges of a search are timed. The closing edges of the search lines have several hundred picoseconds of slack, so the search-line drivers are skewed towards their rising edge.

2 Ports
=======

The ports of each cell are listed below in netlist order. Every cell ends with ``vdd`` and ``vss``.

=============== ================================ ========= ============================================================
Cell            Port                             Direction Function
=============== ================================ ========= ============================================================
``sl_driver``   ``key``                          in        key bit of the column, held from ``se`` rising until it falls
``sl_driver``   ``se_i``                         in        internal search enable
``sl_driver``   ``sl``                           out       ``key`` and ``se_i``, low while idle
``sl_driver``   ``slb``                          out       not ``key`` and ``se_i``, low while idle
``prio_enc``    ``m15`` to ``m0``                in        latched match bits
``prio_enc``    ``hit``                          out       high when any match bit is high
``prio_enc``    ``a3`` to ``a0``                 out       lowest index whose match bit is high, 0 when none is
``wl_decoder``  ``wa3`` to ``wa0``               in        write address
``wl_decoder``  ``we``                           in        write enable, active high
``wl_decoder``  ``wl15`` to ``wl0``              out       word lines, only ``wl`` of ``wa`` high while ``we`` is high
``bl_driver``   ``wd``                           in        write data of the column
``bl_driver``   ``bl``                           out       equal to ``wd``, always driven
``bl_driver``   ``blb``                          out       complement of ``wd``, always driven
=============== ================================ ========= ============================================================

3 Circuits
==========

3.1 Search-line driver
----------------------

Each line is a NAND2 followed by an inverter, and ``key`` is inverted once for ``slb``. In each NAND2 the ``se_i`` device sits next to the output, so the node below it has already settled through the ``key`` device when ``se_i`` rises. The column loads ``se_i`` with two NMOS and two PMOS gates only, which keeps the 16 columns under 3 fF each. The ``se_i`` PMOS only restores the idle level, so it is small, and the closing edge of a line is slow (0.61 ns at ss).

The device sizes are given below. A dummy search line that times ``en`` must copy them.

================================ ========== ==========
Device                           NMOS (um)  PMOS (um)
================================ ========== ==========
``key`` inverter                 0.3        0.5
NAND2, ``se_i`` input            0.7        0.25
NAND2, ``key`` input             1.0        0.3
line inverter (``sl``, ``slb``)  0.7        3.6
================================ ========== ==========

3.2 Priority encoder
--------------------

The 16 match bits form four groups of four, and each group is encoded on its own before the groups are combined. Inside group g (bits x0 to x3 = m[4g] to m[4g+3]) the following signals are formed:

- ``clear01_g`` and ``clear23_g``, NOR2 of each pair;
- ``any_g``, the NAND2 of the two, high when the group holds a match;
- ``local1_g``, high when the lowest match of the group is x2 or x3, from ``clear23_g`` and the inverse of ``clear01_g``;
- ``local0_g``, high when the lowest match is x1 or x3, as NOR2(x0, AOI21(x1, x3 and not x2)).

The top level repeats the same scheme on ``any0`` to ``any3``. ``hit`` is NAND2 of ``clear01`` and ``clear23``, ``a3`` and ``a2`` come from a complex gate and an output inverter, and ``a1`` and ``a0`` are NAND2 of a term for groups 0 and 1 and a term for groups 2 and 3. Every local bit is low in an empty group, so no further masking is needed. With no match bit high, ``hit`` and every address bit are low.

Every address bit is reached through five gates and ``hit`` through four. The sizes below are the base widths of each gate. In the complex gates a single device in parallel with a stack is drawn at half width, and the lower two devices of a three-high stack at one and a half times, as the schematic shows.

======================================== ========= =========
Gate                                     NMOS (um) PMOS (um)
======================================== ========= =========
pair NOR2 (``clear01_g``, ``clear23_g``) 0.5       2.0
group NAND2 (``any_g``)                  1.3       1.3
``any01_g`` inverter                     0.4       0.8
``local1_g`` NOR2                        0.25      0.9
``local0_g`` NOR2                        0.3       1.1
AOI21 (``odd_b_g``) and its inverter     0.3       0.6
top inverters ``any_b0``, ``any_b2``     0.6       1.2
top NOR2 ``clear01``                     0.8       3.2
top NOR2 ``clear23``                     0.4       1.4
complex gates before the outputs         0.6       1.1
output NAND2 (``hit``, ``a1``, ``a0``)   1.1       1.1
output inverter (``a3``, ``a2``)         0.7       1.5
======================================== ========= =========

3.3 Word-line decoder
---------------------

``wa1`` and ``wa0`` are predecoded by four NAND2 and inverters, and ``wa3`` and ``wa2`` by four NAND3 that also take ``we``. Each word line is a NAND2 of one signal of each predecoder, followed by its driver. ``we`` sits next to the output of its NAND3, and the ``we``-gated select is next to the output of the word NAND2, so the path from ``we`` to a word line is four gates. Every word line is low while ``we`` is low, whatever the address.

=================================== ========== ==========
Gate                                NMOS (um)  PMOS (um)
=================================== ========== ==========
address inverter                    0.3        0.6
low predecode NAND2 and inverter    0.5        0.4, 1.2
high predecode NAND3                1.0        0.8
high predecode inverter             0.8        2.4
word NAND2                          1.2        1.1
word-line driver                    1.4        3.4
=================================== ========== ==========

3.4 Bit-line driver
-------------------

``wd`` goes through two small inverters, and each line has its own driver, ``bl`` from the first inverter and ``blb`` from the second. The driver NMOS (1.5 um) holds the low line against the cell being written, and the PMOS (2.0 um) charges the 15 fF line. The lines are driven at all times, and the column is written only where a word line is high.

4 Testbenches
=============

Each cell has a block testbench in ``benches/blocks/``, run by ``make block-NAME`` at tt, ss, ff, sf and fs. Every input is driven by a kit inverter or by a transistor stage of the driving block, through its own edge, and every output carries its stated load. The benches are listed below.

=================== ================================================== ===================================================
Testbench           Stimulus and load                                  Figures
=================== ================================================== ===================================================
``sl_driver.sp``    16 columns on ``se_i``, driven by a copy of the     ``sl_rise_ps`` (``se_i`` 50 % to line 90 %),
                    ``search_ctrl`` output stage (12 um / 2 um) and     ``sl_fall_ps`` (to 10 %), ``idle_mv`` (peak of the
                    12 fF of wire, 32 fF on every line, ``key`` 1 and   line that stays low), ``se_slew_ps``, ``se_cin_ff``
                    0 on alternate columns                              (``se_i`` charge per column, wire removed)
``prio_enc.sp``     34 steps, one match bit changing per step, each     ``enc_delay_ps`` (worst step, from the changed bit at
                    bit from a 0.5 um / 1 um inverter with 10 fF of     50 % to the last output crossing 50 %),
                    match pin, 10 fF on every output                    ``wrong_outputs``, ``m_cin_ff`` (charge into ``m0``)
``wl_decoder.sp``   writes to words 5, 10, 0 and 15, 30 fF on every     ``wl_rise50_ps`` and ``wl_rise_ps`` (``we`` 50 % to
                    word line                                           line 50 % and 90 %), ``wl_fall_ps`` (to 10 %),
                                                                        ``wl_idle_mv`` (peak of the lines never selected)
``bl_driver.sp``    ``wd`` from a kit inverter, 15 fF on each line      ``bl_rise_ps`` (to 90 %), ``bl_fall_ps`` (to 10 %)
``write.sp``        decoder, bit-line driver and two ``cam_cell`` on    ``write_flip_ps`` (``we`` 50 % to the cell nodes
                    words 5 and 4, word 5 written to 0 then to 1,       crossing), ``write_ps`` (to 90 % of the rising
                    15 fF per bit line, 30 fF per word line             node), ``wl_rise_ps``, ``neighbour_v`` (lowest high
                                                                        node of the cell on word 4)
=================== ================================================== ===================================================

``make block-bl_driver`` runs the write bench as well (``make block-write`` runs it alone), and ``make crossings-periphery`` runs every bench at the crossings.

5 Results
=========

Every figure below is from the schematic netlist (``build/netlist/CELL.spice``) with the estimated loads of the testbench. Each was made by ``make block-NAME`` and is kept in ``build/blocks/NAME/CORNER/figures.txt`` beside its ``run.log``. The budgets of the search apply at ss and fs. The search-line and write tables were made with the 0.6/0.13 um compare devices of the cell (32 fF a search line); the other tables and the crossings of section 6 were made with the earlier 0.3/0.13 um devices (25 fF a line), which load neither the encoder, the decoder nor the bit-line driver.

5.1 Search-line driver
----------------------

The rise budget is 0.25 ns at ss and fs, and ``se_i`` may carry about 3 fF per column.

====== ============== ============== =========== ============== =============
Corner sl_rise (ps)   sl_fall (ps)   idle (mV)   se_i slew (ps) se_i (fF/col)
====== ============== ============== =========== ============== =============
tt     147            415            1.2         51             2.70
ss     227            667            1.0         69             2.63
ff     109            311            1.3         42             2.79
sf     181            540            1.1         61             2.66
fs     193            533            1.1         68             2.68
====== ============== ============== =========== ============== =============

5.2 Priority encoder
--------------------

The budget from a match bit to ``hit`` and the address is 0.45 ns at ss and 0.50 ns at fs. The encoder is 78 ps over its budget at ss (section 7).

====== ============== =============== ============
Corner delay (ps)     wrong outputs   m0 (fF)
====== ============== =============== ============
tt     333            0               5.8
ss     528            0               5.5
ff     243            0               6.1
sf     430            0               5.8
fs     414            0               5.7
====== ============== =============== ============

5.3 Word-line decoder
---------------------

The table gives the times from ``we`` to the selected word line.

====== ============= ============= ============= ============
Corner rise 50 (ps)  rise 90 (ps)  fall 10 (ps)  idle (mV)
====== ============= ============= ============= ============
tt     187           231           271           0.9
ss     301           362           428           0.7
ff     137           171           203           1.0
sf     238           288           350           0.8
fs     241           301           343           0.8
====== ============= ============= ============= ============

5.4 Bit-line driver and write
-----------------------------

A write must complete within 1.0 ns of ``we`` rising at sf. The bit-line times are from ``wd``, the write times from ``we``.

====== ============= ============= ============= ============= ==============
Corner bl rise (ps)  bl fall (ps)  flip (ps)     write (ps)    neighbour (V)
====== ============= ============= ============= ============= ==============
tt     218           196           285           333           1.20
ss     344           317           464           529           1.08
ff     158           147           207           248           1.32
sf     262           257           372           429           1.08
fs     286           247           360           429           1.08
====== ============= ============= ============= ============= ==============

The write timing of the datasheet follows from these figures. ``wd`` must be stable 0.35 ns before ``we`` rises, ``we`` must stay high for at least 0.5 ns, and ``wa`` and ``wd`` must be held for 0.45 ns after ``we`` falls. These values are derived from the ss figures and have not been simulated as setup and hold sweeps. The setup of ``wa`` to ``we`` has not been measured.

6 Crossings
===========

Each bench was also run once outside CI by ``make crossings-periphery``: ss at 1.08 V and 105 C (``ss_hot``), ff at 1.32 V and -40 C (``ff_cold``), and for the write sf at 1.08 V and -40 C (``sf_cold``). Every cell works at the crossings. The results below are from the schematic, in ``build/blocks/NAME/CROSSING/figures.txt``.

=================== ======================================= =======================================
Testbench           ss_hot                                  ff_cold
=================== ======================================= =======================================
``sl_driver``       rise 210 ps, fall 617 ps, 2.57 fF       rise 88 ps, fall 247 ps, 2.84 fF
``prio_enc``        531 ps, no wrong output                 220 ps, no wrong output, 6.1 fF
``wl_decoder``      rise 90 % 364 ps, fall 432 ps           rise 90 % 156 ps, fall 182 ps
``bl_driver``       rise 346 ps, fall 317 ps                rise 143 ps, fall 132 ps
``write``           505 ps, neighbour 1.08 V                209 ps, neighbour 1.32 V
=================== ======================================= =======================================

At sf, 1.08 V and -40 C the write completes in 402 ps (flip at 365 ps) and the neighbour keeps 1.08 V.

``make crossings`` runs the same benches at three more crossings as well: ff at 1.08 V and 105 C (``ff_hot_low``), and sf and fs at 1.08 V and -40 C (``sf_cold``, ``fs_cold``). Every cell works there and meets its budget, and the encoder's slowest crossing stays ss at 105 C. The figures are in the design note "Block benches at the crossings of the ranges".

7 Open items
============

The priority encoder takes 528 ps at ss against its 0.45 ns budget, and 531 ps at ss and 105 C. It meets its budget at fs (414 ps against 0.50 ns). At ss every gate of the five on each path costs 80 to 110 ps, so five two-input levels with the fan-out of the top level cannot reach 0.45 ns with a light load on the match bits. In the sizing search, wider input gates saved about 14 ps for each fF added to a match bit. A four-level structure, with a NOR4 on each group and inverted match bits for the local address, is the next candidate.

The encoder loads each match bit with about 6 fF, on top of the 10 fF of the match pin. The latch output inverter must be sized for both.
