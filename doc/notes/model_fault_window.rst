==========================================
Model fault: unit segment slower than se
==========================================

What failed
-----------

In the CI run on commit 3c3f36a the planted fault that draws the unit segment 2 um long was caught by the ``model`` bench at tt, ss, ff and sf, with delay errors of 31.9 to 36.1 %, but not at fs. There the sweeps stopped with no value, so the sign-off found no row that went from pass to fail, and the run ended in ``SIGNOFF FAIL``.

Cause
-----

At fs the faulted unit segment alone fired 6.0 ns after ``en``, and the sweeps held ``se`` high for only 6 ns, so the replica at code 1 never fired within the search and the fit had no fire time.

Fix
---

The sweeps hold ``se`` high for 10 ns, so a unit segment up to about three times slower than the design's at fs still fires. The search of the whole macro is unchanged. The fix has not yet run in CI, and the fault stands in the pending list until it has.
