============================================
Clock gate closed before cal_done could rise
============================================

What failed
-----------

In the first version of ``rtl/cal_search.sv`` the clock-gate enable was cleared as soon as the state reached FINISHED. ``cal_done`` is raised by the edge after that, and the gate had already closed, so ``cal_done`` would have stayed low for ever. The fault was found on reading the RTL, before any simulation.

Cause
-----

The enable was decoded from the state, one edge ahead of the output that it was meant to follow.

Fix
---

The enable is now the inverse of the ``cal_done`` flip-flop. The code is written on entry to FINISHED, ``cal_done`` rises one edge later, and the gate closes in the low phase after that edge. The block bench shows ``cal_done`` one period after the last code change at every corner.
