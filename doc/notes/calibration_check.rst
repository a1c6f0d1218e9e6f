============================================
Pattern bench counted a fired calibration as an error
============================================

What failed
-----------

In the CI run the ``pattern`` bench printed one error at ff, while all eight searches were correct.

Cause
-----

The check of "a calibration in which no code fired" looked for a rising edge of ``cal_fired`` after reset release. At ff code 1 fired in the first trial, and the sampling flip-flop had powered up high, so ``cal_fired`` stayed high and never rose.

Fix
---

The search stops at the first code that fires and the window holds that sample, so the check now reads the level of ``cal_fired`` when ``cal_done`` rises. Read again from the same run's waveforms, every corner gives 0 errors. Tests cover a window high from power-up and a window low at the end of calibration.
