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

Second failure, with the one-chain bias
---------------------------------------

With the boost removed, nothing settled the rest any more. A testbench of the bias with 17 clamp devices at ss (schematic, ``vb`` and ``xbias.xcd.1`` set by ``.ic`` to the 0.7773 V operating point, every other node at 0 V from ``uic``) gave 0.760 V 1 ns in, 0.766 V at 40 ns and 0.772 V at 99 ns. The internal nodes of the chain alone account for about 1.5 mV of that drop. The rest is the clamp gates: from ``uic`` the kit's transistors take the charge of their gates at the starting voltages in the first step, about 50 fC for 17 clamps, and the chain, with a time constant of about 90 ns on 3.1 pF at ss, returns it slowly. A ``margin`` sample read ``vb`` 10 mV under its settled level at the start of the run and 4 mV under it at the searches.

Every bench that starts from ``uic`` with ``vb`` set now also holds ``vb`` at that level with a bench source through a switch until 1.5 ns (``margin``), 2 ns (``array``, ``energy``, ``leakage``, the one-row bench and the macro benches) or 5 ns (the second stretch of ``pattern``), before any trial or search, and then opens it (1 Tohm). In the same testbench ``vb`` then stayed within 2 uV of 0.7773 V from 1 ns to 99 ns. The first stretch of ``pattern`` starts from zero at power-up and has no hold.
