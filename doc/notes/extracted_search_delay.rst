==========================================
Search delay over 3 ns on the extraction
==========================================

What failed
-----------

In the CI run on commit fb49c55, the first with every row on the extracted core, the search delay at ss was 3.007 ns against a limit of 3.0 ns (``pattern``, code 4). On the schematic it had been 2.73 ns at code 3 (CI run on commit 40aa8e5). The row had been met, so the run ended in ``SIGNOFF FAIL``.

Cause
-----

The stages of the slowest search, read from a copy of that run with the enables saved, were 0.475 ns from ``se`` to ``en``, 1.227 ns from ``en`` to the replica's fire, 0.226 ns from the fire to ``laen``, 0.519 ns from ``laen`` to the last ``match`` edge and 0.559 ns from there to the last edge of ``hit`` or ``addr``. The drawn row pitch of 4.21 um put more wire on every line than the estimates of 2.8 um rows had, and the extraction added wire inside the sense amplifier: ``x`` carries 1.75 fF, ``laen_b`` 2.11 fF and ``mb`` about 1 fF. On the ``core`` bench at ss the latch took 201 ps from ``laen`` to ``x``, 122 ps from ``x`` to ``mb`` and 142 ps from ``mb`` to ``match``.

Fix
---

The latch and its output stage were widened in the schematic and the layout alike: the pass gate from 0.3 to 0.45 um, the local ``laen`` inverter's n device from 0.15 to 0.3 um, the storage inverter from 0.3/0.45 to 0.6/0.6 um and the output inverter from 0.3/0.6 to 0.6/1.2 um, the p device in two fingers. The sense amplifier grew from 33.46 to 35.15 um. On the ``core`` bench at ss the latch path fell from 465 to 369 ps before the layout was redrawn (device widths changed in the extracted netlist), and ``pattern`` at ss on the redrawn core gave 2.893 ns (``signoff sim``, stages 0.475, 1.233, 0.233, 0.436 and 0.515 ns). The ``pattern`` bench now prints these stages of its slowest search.
