====================================
Block benches found no kit models
====================================

What failed
-----------

The first periphery runs stopped with ``Could not find library file cornerMOSlv.lib``, and the log showed the OSDI files of another kit being loaded.

Cause
-----

The shell held ``PDK=sky130A``. The Makefile sets ``PDK`` with a conditional assignment, so the value from the environment was kept and exported, and the kit's ``.spiceinit`` built its model path from it.

Fix
---

``mk/periphery.mk`` starts every ngspice run with ``PDK=ihp-sg13g2`` on its command line. The conditional assignment in the Makefile is left as it is, so other targets still depend on the environment.
