==========================================
Margin sample stopped on a time step
==========================================

What failed
-----------

In the CI run on commit 64aaacd, sample 16 of the ``margin`` bench at ss stopped with "Timestep too small" at 35.54 ns, in the first search at the calibrated code, with ngspice naming row 0's match line (``xmacro.xrow0.ml``). The sample gave no value, so ``le_margin`` and ``miss_margin`` failed. The other 19 samples ran.

Cause
-----

A failure of the step control at one point of one sample, with nothing unusual in the circuit there. The run folder of that sample, run again by ``ngspice -b``, stopped at the same time. Four variants were run from it: with a second 1 Tohm switch to ground on each row's fixture capacitor, it stopped at the same point; without the bench source that holds ``vb`` for the first 1.5 ns, it ran through, but with ``vb`` starting low (design note on the clamp bias initial condition); with ``rshunt=1e12`` it ran through.

Fix
---

The ``margin`` deck gives every node 1 Tohm to ground (``.options rshunt=1e12``), which draws 0.3 pA at a line's peak. Samples 1 and 3 run again with it from the folders of that CI run gave latch-enable margins within 0.03 ps and miss margins within 0.05 mV of the run without it, and sample 16 gave code 3, 287.6 ps and 117.9 mV.
