============================================
Block benches at the crossings of the ranges
============================================

The CI corners put the skewed processes at 105 C and the fast process at 1.32 V. The shortest bench of each block was also run once at the crossings of the supply and temperature ranges that CI does not reach. The crossings are listed below.

=============== ======= ======= ======
Crossing        Process Supply  Temp
=============== ======= ======= ======
``ss``          ss      1.08 V  -40 C
``ss_hot``      ss      1.08 V  105 C
``ff_cold``     ff      1.32 V  -40 C
``ff_hot_low``  ff      1.08 V  105 C
``sf_cold``     sf      1.08 V  -40 C
``fs_cold``     fs      1.08 V  -40 C
=============== ======= ======= ======

``ss`` is also a CI corner and is run again here so that the table is complete.

1 Runs
======

``make crossings`` runs the eight benches below at the six crossings (48 runs in ``build/blocks/BENCH/CROSSING``) and judges every figure with ``canmatch.crossings``, which prints one line per figure and fails the target when any figure misses its budget. The last run, made after a write was made to clear the armed latch of ``search_ctrl``, took 1057 CPU seconds on one thread per run (8.9 minutes of wall time at ``make -j2``). The run before the change gave the same figures to the precision of the table below, except ``write_se_i_v`` at ``ff_hot_low`` (0.004 V before, 0.003 V after).

The budgets are those of the periphery and timing datasheets and the block table of the plan. Levels are judged as a share of the supply of the run. The encoder's budget is 0.50 ns at fs and 0.45 ns elsewhere. ``wl_rise_ps``, ``bl_rise_ps`` and ``bl_fall_ps`` have no budget of their own and are only bounded by the 1.0 ns write.

================= ===================== ======================================
Testbench         Figure                Budget
================= ===================== ======================================
``sl_driver``     ``sl_rise_ps``        at most 250 ps
``sl_driver``     ``idle_mv``           at most 5 % of the supply
``prio_enc``      ``enc_delay_ps``      at most 450 ps (500 ps at fs)
``prio_enc``      ``wrong_outputs``     0
``wl_decoder``    ``wl_idle_mv``        at most 5 % of the supply
``write``         ``write_ps``          at most 1.0 ns
``write``         ``neighbour_v``       at least 90 % of the supply
``search_ctrl``   ``se_to_en_ps``       at most 450 ps
``search_ctrl``   ``line_settle_ps``    positive
``search_ctrl``   ``close_margin_ps``   at least 50 ps
``search_ctrl``   ``reopen_order_ps``   positive
``search_ctrl``   ``held_se_i_v``,      at most 5 % of the supply
                  ``write_se_i_v``
``laen_buffer``   ``fire_to_laen_ps``   at most 150 ps
``cal_window``    ``window_ns``         1.85 to 2.15 ns
``cal_window``    ``cleared_v``,        below 10 % and above 90 % of the
                  ``captured_v``        supply
================= ===================== ======================================

The calibration logic's own bench (``cal_logic_tb.sp``) holds its corner inside the deck and was not run at the crossings.

2 Results
=========

The figures of ``make crossings`` are listed below. They come from the schematic netlists of the leaf cells as of commit 920bb6b, with ``search_ctrl`` changed as above, and the estimated loads of each testbench. A figure that misses its budget is marked.

=============== ===================== ========== ========== ========== ========== ========== ==========
Testbench       Figure                ss         ss_hot     ff_cold    ff_hot_low sf_cold    fs_cold
=============== ===================== ========== ========== ========== ========== ========== ==========
``sl_driver``   ``sl_rise_ps``        207        210        88         135        164        168
``sl_driver``   ``idle_mv``           1.2        1.2        1.5        1.3        1.2        1.2
``prio_enc``    ``enc_delay_ps``      528 miss   531 miss   220        335        428        416
``prio_enc``    ``wrong_outputs``     0          0          0          0          0          0
``wl_decoder``  ``wl_rise_ps``        362        364        156        237        289        296
``wl_decoder``  ``wl_idle_mv``        0.7        0.7        1.0        0.8        0.7        0.7
``bl_driver``   ``bl_rise_ps``        344        346        143        215        261        282
``bl_driver``   ``bl_fall_ps``        317        316        132        201        257        244
``write``       ``write_ps``          499        505        209        321        402        392
``write``       ``neighbour_v``       1.080      1.080      1.320      1.080      1.080      1.080
``search_ctrl`` ``se_to_en_ps``       422        424        178        272        338        339
``search_ctrl`` ``line_settle_ps``    75         68         24         39         62         52
``search_ctrl`` ``close_margin_ps``   670        655        261        394        503        517
``search_ctrl`` ``reopen_order_ps``   104        104        41         59         70         92
``search_ctrl`` ``held_se_i_v``       0.002      0.002      0.002      0.002      0.002      0.002
``search_ctrl`` ``write_se_i_v``      0.003      0.003      0.004      0.003      0.003      0.003
``laen_buffer`` ``fire_to_laen_ps``   196 miss   189 miss   77         115        149        160 miss
``cal_window``  ``window_ns``         1.957      1.966      1.992      1.984      1.967      1.975
``cal_window``  ``cleared_v``         1e-9       2e-7       5e-8       9e-6       7e-9       7e-9
``cal_window``  ``captured_v``        1.080      1.080      1.320      1.080      1.080      1.080
=============== ===================== ========== ========== ========== ========== ========== ==========

Every block works at every crossing. Five figures miss a budget:

* ``prio_enc`` takes 528 ps at ss and 531 ps at ss and 105 C against 450 ps. This is the miss already open at the ss corner, and the crossing adds 3 ps.
* ``laen_buffer`` takes 196 ps at ss, 189 ps at ss and 105 C and 160 ps at fs and -40 C against 150 ps. The fs crossing is slower than the CI fs corner at 105 C (152 ps), because the replica ``fire`` node is pulled up by a PMOS, which is slowest at fs and cold, and the first ``laen`` stage follows its edge. The fix named in the timing datasheet (a stronger ``fire`` driver in the sense amplifier with this buffer) is needed at this crossing as well.

Neither miss was mended here. The structure of ``prio_enc`` needs a four-level redesign, and ``laen_buffer`` waits for the sense amplifier's ``fire`` driver.

3 Core benches at the crossings
===============================

The one-row energy bench and the clamp bias bench were run at the five crossings other than ``ss`` by ``make crossings-core``, with the clamped sense path, the 0.6/0.13 um compare devices, the 0.4/1 um segment units and the clamp bias of 24 boost copies (schematic). Their figures are listed below, and ``vb`` is the level that the bias reaches with its boost held for 300 ns. The slow row is the bench's second matching row, never cut and carrying 400 fF, whose line rises 4.9 to 6 times slower at the trip; its trip level less the missing row's highest line is the miss margin. The row bench finds its code by the calibration rule at each crossing. The lowest ``c1`` is that of the missing row during the search, as a share of the supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - ``en`` to replica fire (ps)
     - Replica lag (ps)
     - Peak of the matching line (V)
     - Miss level (V)
     - Trip level, slow row (V)
     - Miss margin, slow row (mV)
     - Lowest ``c1`` (%)
     - ``vb`` (V)
     - Bias start-up to 5 mV (ns)
     - Bias current (uA)
   * - ``ss_hot``
     - 4
     - 1225
     - 66
     - 0.332
     - 0.071
     - 0.218
     - 147
     - 99.5
     - 0.748
     - 17.3
     - 2.6
   * - ``ff_cold``
     - 2
     - 852
     - 58
     - 0.391
     - 0.064
     - 0.281
     - 217
     - 99.7
     - 0.827
     - 21.3
     - 2.8
   * - ``ff_hot_low``
     - 3
     - 1064
     - 85
     - 0.337
     - 0.071
     - 0.234
     - 162
     - 99.6
     - 0.684
     - 16.2
     - 3.2
   * - ``sf_cold``
     - 3
     - 960
     - 51
     - 0.298
     - 0.074
     - 0.185
     - 111
     - 99.4
     - 0.768
     - 22.7
     - 1.8
   * - ``fs_cold``
     - 3
     - 1147
     - 72
     - 0.314
     - 0.054
     - 0.205
     - 151
     - 99.6
     - 0.735
     - 22.4
     - 2.0

Every crossing fires, holds the missing row's ``c1`` at 99 % of the supply or more, and settles the bias to within 5 mV of its level within the 40 ns of reset that the datasheet requires (22.7 ns at most). The least margin against the slow row is at ``sf_cold`` (111 mV, nominal devices). With the eight-copy bias, measured against its own value at 39.5 ns, the same runs had given 88 mV there, because the row bench then searched with the bias still short of its level (design note on the clamp bias start-up). The periphery tables of section 2 were made with the first sense path and have not been repeated, and ``laen_buffer`` still misses its 150 ps at ``ss``, ``ss_hot`` and ``fs_cold`` there, which is listed as open.
