==========================================
Segment node too heavy with long-channel units
==========================================

What failed
-----------

In the first ``energy`` run, with segment units of 0.6/4 um, the segment node of a row was still at -0.5 V 1.3 ns after the supply ramp and climbed back toward ``vdd`` at about 0.1 V/ns after a search (1.01 V and 1.11 V at 1.5 ns and 2.5 ns after ``en`` fell). Whatever charge the node lost at a search was drawn again from the supply, for every row.

Cause
-----

A unit that is on and close to ``vdd`` at its drain is in its linear region, so about half of its channel charge (about 18 fF for 0.6/4 um) hangs on the segment node. With two to five units on, the node carried over 50 fF against about 40 fF on the match line.

Fix
---

The units are 0.3/1 um, the same W/L ratio with an eighth of the gate area, and the gated PMOS is 0.4 um. The node now drops to about 0.76 V during a search and is restored within 0.4 ns of the cut. The one-row bench gave a unit current of about 8 uA at tt.
