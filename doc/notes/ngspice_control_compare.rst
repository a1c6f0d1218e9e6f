=========================================
Comparisons in ngspice control scripts
=========================================

What failed
-----------

The encoder bench printed ``ambiguous output redirect`` and its delay search kept crossings that it should have skipped.

Cause
-----

In a ``.control`` section the characters ``<`` and ``>`` are read as output redirection, even inside ``if`` and ``let`` expressions, and the line runs on with a wrong result.

Fix
---

The benches compare with ``lt``, ``gt`` and ``ne`` only.
