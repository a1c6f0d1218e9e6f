==========================================
Calibration window short by the setup time
==========================================

What failed
-----------

With the sampling clock taken straight from a copy of the launch path and one kit buffer, the window came out at 1.871 ns at ss, 1.931 ns at tt and 1.951 ns at ff. The ss figure was 129 ps short of 2.0 ns and near the 0.15 ns tolerance.

Cause
-----

The sampling flip-flop needs its data ahead of its clock by the setup time, which was measured at 250 ps at ss, 143 ps at tt and 101 ps at ff with the slow edge of the replica ``fire`` node. The copy path matched the launch path, so the window was the period less the setup time.

Fix
---

A second ``sg13g2_buf_1`` was added to the sampling clock. Its delay scales with the corner like the setup time does, and the window is now within 45 ps of 2.0 ns at every corner.
