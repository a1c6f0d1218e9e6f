=======================================
Model constants from the probed current
=======================================

What failed
-----------

The first model took the segment current of each code from a probe core, whose match line a bench source holds at 0.2 V while ``en`` is high, and the match-line capacitance from that current over the slope of the replica's match line at 0.2 V. At tt the probe gave 10.7, 18.8, 24.9, 29.2 and 32.2 uA at codes 1 to 5, the capacitance came out at 75 to 85 fF, and the fixed part of the fire time that was left came out at -1.1 ns.

Cause
-----

The probe's current is set by the clamp as much as by the segments. With the match line held at 0.2 V and ``vb`` near 0.79 V the clamp device has only about 0.6 V of gate drive, so the current rises far less than the code, and at codes 6 and 7 the sense node rose past the trip level and the core cut its own gated PMOS. In a search the match line starts at ground, the clamp is fully on and the current follows the code much more closely: the replica's fire times at tt fit t_sense + tau / k within 1.6 % from code 1 to 5.

Fix
---

The model takes its two constants from the fire times of the two lowest segments alone, the unit (code 1) and the two-unit segment (code 2), which gives tau = 2 (t1 - t2) and t_sense = t1 - tau. The other five codes are not used by the fit, so they check the binary weighting of the segments. The probe at code 1 still gives the unit current, which splits tau into the effective capacitance and the current of the equation, and the trip level is read on the replica at code 1.
