=====================================
Priority encoder slow at ss
=====================================

What failed
-----------

The first ``prio_enc`` took 627 ps at ss (1.08 V, -40 C) from a match bit to the last output, against a budget of 450 ps. Every step of the bench was between 500 and 630 ps.

Cause
-----

At ss a fan-out-of-one inverter already takes 44 ps, so a NOR2 or NAND2 costs 80 to 110 ps even at a fan-out of two. The first sizing kept the group gates small, so ``clear01`` drove four gates through two series PMOS of 1.2 um and every level ran at a stage effort of five or more.

Fix
---

The gates were resized level by level against the bench at ss, devices of 0.6 um and wider got two fingers, and ``local1`` was rebuilt from ``clear01`` through an inverter so that ``m0`` and ``m1`` drive one gate fewer. The delay fell to 528 ps at ss, and 414 ps at fs against 500 ps. The ss budget is still missed, because the structure has five gate levels on every address bit, and the open item stays in the periphery datasheet.
