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

``reltol`` is back at 1e-4 with ``method=gear``, the largest step is 100 ps, and the wait for calibration covers five trials instead of seven. A calibration that needs six or seven trials then ends after the first search, and the bench counts the searches it misses as errors.
