=====================================
Model sweeps: window state at start
=====================================

What failed
-----------

The first run of the block sweeps found no trial edge. Every calibration window had launched ``cal_se`` 0.17 ns after the start, long before ``cal_go`` rose, and its sample clock had already risen once.

Cause
-----

The window's kit flip-flops have no reset, and the transient starts from uic, so each one settles into either state in the first few picoseconds. The first clock edge came 1 ns in, after ``cal_go`` had risen, so the launch and copy flip-flops never passed through 0 before the trial.

Fix
---

The clock now has an edge at 0.5 ns with ``cal_go`` still low, which clears the launch flip-flop, and the next edge clears the copy. ``cal_go`` rises at 0.8 ns, so the trial launches on the edge at 2.5 ns and samples on the edge at 4.5 ns, as in the macro. The measurement reads each edge only inside the trial window, so the stray launch at the start is never taken for a trial.
