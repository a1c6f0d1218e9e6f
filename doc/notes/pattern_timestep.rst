====================================================
Pattern bench stopped on a time step at 150 ns
====================================================

What failed
-----------

The first ``pattern`` run at tt took 30 minutes and was stopped by its time limit. The second, with ``reltol=1e-3`` and a 200 ps largest step, reached 150.7 ns and stopped with ``Timestep too small`` in the fourth search. Up to that point calibration had kept code 4 and the first three searches were correct.

Cause
-----

The run had been made faster by loosening ``reltol`` from 1e-4 to 1e-3. The kit's PSP models then lose Newton convergence at some points of a search, and the step is cut until it fails. About 70 ns of the run was spent holding ``se`` high with the clock running, waiting for the longest calibration.

Fix
---

``reltol`` went back to 1e-4 with ``method=gear``, the largest step became 100 ps, and the wait for calibration was cut to five trials instead of seven. A calibration that needed six or seven trials then ended after the first search, and the bench counted the searches it missed as errors.

Later state
-----------

The deck that runs now is not the one that failed. Calibration is a successive-approximation search of three trials, so its length no longer depends on the code, and the deck runs with KLU and ``xtrtol=7`` at ``reltol=1e-3`` (set in ``benches/pattern.sp`` after the sign-off line of ``method=gear reltol=1e-4``). That setting was chosen from the pairs of runs in the design note on the solver tolerance, where no ``pattern`` figure moved by more than 1 % and no run stopped at any of the five corners. The CI runs on commits c113464, 41bec08 and 0fefe62 completed the ``pattern`` bench at ``reltol=1e-3`` with 0 errors at the five corners. If a ``pattern`` run stops on a time step again, the first step is to return this deck to ``reltol=1e-4`` and record the run.
