=====================================================
Array benches searched with the clamp bias unsettled
=====================================================

What failed
-----------

The first ``energy`` run with the clamp bias (tt, schematic) gave a replica that fired 10 ps before row 0 was cut, because every row, the missing ones too, fired at once. ``vb`` was 0.04 V at 0.5 ns and 0.31 V when the search started, so no clamp device conducted and each sense node rose alone.

Cause
-----

The benches start from ``uic`` with the bias node set by ``.ic``, but the kit's MIM capacitor is a subcircuit with a 55 mOhm series resistor. Its inner plate node starts at 0 V, so it pulled ``vb`` to ground in the first picoseconds, and the bias, with its boost off in the measured search, took tens of nanoseconds to recover.

Fix
---

Each array bench (``energy``, ``array``, ``margin``, ``leakage``) and the macro benches of ``mk/macro.mk`` set both ``vb`` and the capacitor's inner node (``xbias.xcd.1``) to the bias level at the bench's own corner, and keep ``cal_done`` low before the first trial or search (10 ns from a bench source in ``energy`` and ``array``, 12 ns in the macro benches, and through the calibration logic in ``margin``), so that the boost chain settles the rest. The ``pattern`` bench needs neither, because it starts from a supply ramp with ``rst_n`` held for the 40 ns that the bias needs.
