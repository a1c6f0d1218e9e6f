=====================
canmatch design review
=====================

1 Findings
==========

The plan was reviewed before design work began, by hand calculation and from the kit's model cards, with no simulation. Each finding below is given with its failing case, its severity, the fix taken into the design and the test or run that covers it. The last column says whether that test or run exists in the project today.

================ ========= ====================================================== ====================================================== ==================================================== ================================
Finding          Severity  Failing case                                           Fix                                                    Covered by                                           Status
================ ========= ====================================================== ====================================================== ==================================================== ================================
DR1              serious   Replica with a schematic sense amplifier while word    The replica row uses the same ``ml_core`` as every     ``margin`` bench, 20 samples at ss on the            bench runs on the schematic;
                           rows use the extracted core, so extraction slows only  word row, with its two cells masked, plus 16            extracted core                                       core not drawn yet
                           the word rows and eats about 60 ps of lag              ``replica_cell``
DR2              serious   Match-line energy counted as C·V_trip·VDD, while a     Static segment gates, one gated PMOS at ``ml``,        ``energy`` bench at tt, with ``search_ctrl``,        bench exists
                           missing row really draws until the cut                 ``repf_b`` straight from the replica, replica counted  ``laen_buffer`` and ``cal_window``
DR3              serious   A code typed into a deck goes stale when sizes or      Every bench that needs a code finds it by the          ``array``, ``margin`` and ``energy`` print ``code``  benches exist
                           extraction move a fire time                            calibration rule through the transistor window
DR4              serious   A window in Verilator is 0.4 to 0.6 ns longer than in  ``cal_window`` in transistors (kit flip-flops, a       ``cal_window`` block bench at five corners, and      both exist
                           silicon                                                sampling clock delayed by a copy of the launch path)   ``pattern`` printing ``code``
DR5              serious   Kit gates at fs and 105 C take 2.0 ns outside the      Custom periphery gates sized for their loads, budgets  block benches at ss and fs, ``pattern`` delay        both exist
                           match line, so no code fires and the search takes      at ss and fs
                           3.1 to 3.3 ns
DR6              serious   Slow NMOS at 105 C leaves about 140 mV of nominal      ``sf`` corner at 1.08 V and 105 C, one-bit-miss stack  ``pattern`` and ``array`` at sf, ``margin`` at the   pattern and array exist;
                           miss margin, and the CI corners never reach it         sized there for 200 mV                                 ss and 105 C crossing                                crossing run not made yet
DR7              serious   Fault reruns were left out of the CI time              Circuit faults aim at single-corner rows or block      CPU time of each bench printed by CI                 printed; faults not built yet
                                                                                  benches
DR8              minor     ``se`` held high while ``cal_done`` rises starts a     ``se_i`` is armed only after ``se`` is seen low with   ``pattern`` bench holds ``se`` high across the rise  exists
                           search that no edge timed                              ``cal_done`` high, code written one cycle earlier      of ``cal_done``
DR9              minor     Reset released in a flip-flop's recovery window lets   Reset synchroniser, clock required until ``cal_done``  ``logic`` and ``reset`` benches, flow slack          RTL exists; benches and flow
                           the first trial run at code 0                                                                                                                                                   not built yet
DR10             minor     Latch enable taken at the farthest latch overstates    Each row's margin uses its own latch enable, worst of  ``margin`` bench                                     exists
                           near rows' margin                                      16
DR11             minor     Threshold taken on a fast ramp overstates the miss     Threshold taken on a ramp at code 1 in the same        ``margin`` bench                                     exists
                           margin by 20 to 50 mV                                  sample
C1               serious   A chip reset at 1.32 V keeps its code when the supply A recalibration rule in the datasheet: reset after a    run calibrating at one end of supply and             not built yet, listed
                           falls to 1.08 V, and the search then takes about       supply or temperature change beyond the stated         temperature and searching at the other
                           3.5 ns                                                 drift
C2               serious   ``repf_b`` cuts a matching row that has not fired      ``le_margin_ps`` is taken to the earlier of the cut    ``margin`` bench and its tests                       fixed
                           before ``laen`` rises, so a margin measured to         (``repf_b`` falling) and ``laen`` rising at each row
                           ``laen`` overstates the real one
C3               serious   A short ``se`` pulse ends before the replica fires, so Minimum ``se`` high and low times in the datasheet     ``pattern`` at both limits at every corner           rule stated; runs not built yet,
                           ``laen`` never rises and the previous result stays                                                                                                                              listed
================ ========= ====================================================== ====================================================== ==================================================== ================================

The findings C1 to C3 came from a second reading of the plan and the specification, again with no simulation.
