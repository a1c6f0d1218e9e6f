==========================================
Array benches stalled in power-up at -40 C
==========================================

What failed
-----------

The ``margin`` bench at ss (1.08 V, -40 C) had not finished its first 6.6 ns calibration trial after five minutes, and the ``array`` bench at ff reported 5 A from the supply in its first operating point. The same decks at ss and 27 C ran a 1.5 ns power-up in 34 s.

Cause
-----

Two causes were found. The stored words were set by ``.ic`` while the supplies ramped from zero, so the operating point held cell nodes at ``vdd`` against a supply at 0 V. With the ``.ic`` lines removed, the operating point with every supply at zero still did not converge in reasonable time at -40 C, where every device is far below threshold.

Fix
---

The array benches keep their supplies at ``vdd`` from the start, and every transient starts with ``uic``, so no operating point is solved and the cells start from their ``.ic`` words. The ``pattern`` bench keeps its supply ramp and also starts with ``uic``. A 1.5 ns start at ss and -40 C then took 45 s.
