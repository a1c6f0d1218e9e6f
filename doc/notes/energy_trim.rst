========================================
Energy bench trimmed to a code that never fired
========================================

What failed
-----------

The first ``energy`` run at tt chose code 2 and gave a ratio of 1.53 (983 fJ against 641 fJ for the baseline).

Cause
-----

The trim loop compared ``cal_fired`` with half of ``v(vdd)`` at the first time point, which was 0 V while the supply ramped, so every trial counted as fired and code 1 was taken. At code 2 the replica had not fired when ``se`` fell, so no row was cut and every missing row drew its segment current for the whole search.

Fix
---

The comparison uses the supply at the end of the trial. The trim is now a bisection over codes 1 to 7, which gives the same code because a stronger code never fires later, and costs three or four trials instead of up to seven.
