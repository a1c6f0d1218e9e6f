=====================================================
One-bit miss matched above the calibrated code
=====================================================

What failed
-----------

With the first clamp device of the new sense path (1/0.13 um) and a sense NMOS of 1 um, a row missing by one bit fired as a match at ss and at sf when the code was two steps above the one that calibration chose. On the one-row bench (``make block-row_energy`` with the code forced, schematic) the missing row's ``c1`` fell to ground at ss and sf with code 5 and 6, and to 65% of vdd at ss with code 4. At the calibrated code the same rows held ``c1`` above 97% of vdd, so the bench's own figures did not show the hazard.

Cause
-----

A missing row holds its match line at the miss level, about the segment current times the pull-down resistance of one compare stack. The clamp device must pass that current with its source at the miss level and its gate at ``vb``. At ss (high threshold, 1.08 V) and at sf (slow NMOS at 105 C) the narrow device saturated at code 4 and above, so the sense node rose to 0.7 to 0.86 V and turned the sense NMOS on. A higher code raises the miss level and the current together, so the margin closes from both sides.

Fix
---

The clamp device is 3/0.13 um and the sense NMOS 0.5/0.13 um. With code two steps above calibration the missing row's ``c1`` now stays at 96% of vdd or more with one step and at 82% or more with two steps, at ss and sf. The wider device raises the clamp level at tt from 0.27 V to 0.32 V, which costs about 3 fC per missing row. The trade is kept, because a code above the calibrated one follows from any drift of supply or temperature after calibration.
