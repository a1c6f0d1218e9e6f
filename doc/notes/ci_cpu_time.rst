=======================================
CPU time of the CI run and runs at once
=======================================

What failed
-----------

The CI run on commit c113464 printed 280.9 bench CPU minutes against the budget of 200, with 221 minutes in the 20 ``margin`` samples (11 to 12.5 CPU minutes each). ``signoff run`` started eight simulations at once on the machine's eight cores.

Cause
-----

The CPU time of one simulation depends on how many run beside it. The first 14 ns of one ``margin`` sample (ss, sample 18, ``reltol=1e-4``, the deck of that CI run ended by ``rusage everything`` after 14 ns) was run by ``ngspice -b`` in copies of its own folder:

========================= ==================================
Simulations running       Analysis time of each copy (s)
========================= ==================================
2 (one copy, one other)   93
4                         95 to 99
8                         266 to 274
========================= ==================================

Each run made the same 3873 iterations over 980 time points, with 243 s of matrix load out of 264 s when eight ran. Eight runs together took about 270 s in all, where two rounds of four would have taken about 195 s, so eight at once is both slower in all and close to three times the CPU time of each run. No copy was run alone. The steal time in ``/proc/stat`` stayed near zero, so the time is spent in the process and not taken by the host.

Other settings were tried on the same 14 ns with about fourteen simulations running on the machine, against 264 s for the unchanged deck in the same batch: ``abstol=1e-10 vntol=1e-5`` gave 3783 iterations against 3873 and no saving, ``trtol=20`` changed nothing, ``reltol=3e-4`` took 618 time points against 980 and 16 % less time, and an operating point in place of ``uic`` spent 77 s on the operating point to save 12 s of transient. A run of the whole sample at ``reltol=1e-3``, whole or only up to the searches, stopped at 10.78 ns with "timestep too small" on ``key0``, so the tolerance stays at 1e-4 for this bench.

Fix
---

``.ci/run`` and ``make signoff`` run ``signoff run -j 4``, four simulations at once, so each run's CPU time is close to that of a run alone. The CPU table that CI prints still reads each run's own CPU time. The ``margin`` bench also lost its two ramps at code 1 and gained two slow searches at the calibrated code (design note on the miss margin), so its transient is 66 ns against 64 ns.
