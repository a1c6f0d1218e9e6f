========================================
Model sweeps: shared drivers and restore
========================================

What failed
-----------

In the first sweeps at tt the replica at code 3 fired 1.115 ns after ``en``, against 0.987 ns in a search of the whole macro at the same code, and ``se`` to ``en`` took 357 ps against 299 ps. At ss the search phase found no rise of ``en`` at all. A model built on those sweeps would have been slow before any error of its own.

Cause
-----

Three things differed from the macro. All seven code groups and the baseline rows hung on one bench buffer for ``se``, which drove four search controls, so ``se`` rose slowly at every one of them. All 54 cores shared one clamp bias, about three times the macro's 17, and ``vb`` sagged by 11 mV while the match lines rose together. And the search began 1.35 ns after the trial's ``cal_se`` fell, less than the least ``se`` low time of 2.5 ns: at tt the cores had not finished restoring, and at ss, where ``cal_se`` falls 0.85 ns later, ``se_i`` fell for so short a time that ``en`` never fell between the trial and the search.

Fix
---

Each en domain (codes 1 to 3, 4 to 6 and 7) has its own ``se`` driver and its own ``ml_bias``, and the baseline rows have their own ``se`` driver. Every domain carries exactly 17 cores on ``en`` and ``vb``, as the macro does, with load cores where its groups leave room, and the stage delays of the cut, latch enable and latch are read in the code-7 domain, whose latch-enable buffer also drives 17 cores. The search now starts at 10.0 ns, 2.7 ns after the trial's ``cal_se`` falls at ss and 3.5 ns at tt. With the three changes the replica at code 3 fires 0.997 ns after ``en`` at tt (0.995 ns in the whole macro with the same tolerance, 0.987 ns at the sign-off's tolerance), and ``se`` to ``en`` takes 293 ps.
