=========================================
Write raised during a search restarted it
=========================================

What failed
-----------

With ``we`` raised 1.0 ns into a search and dropped 0.7 ns before ``se`` fell, ``search_ctrl`` stopped the search and then started a second one when ``we`` fell. In ``make block-search_ctrl_modes`` at ss (1.08 V, -40 C, schematic) ``se_i`` went back to the full 1.08 V between the fall of ``we`` and the fall of ``se``. That second search had no ``se`` edge of its own and lasted 0.7 ns, far below the 2.5 ns that a search needs, so the replica could fire while the match lines were being restored, which can leave ``repf_b`` low into the next search.

Cause
-----

``ena_se`` was a NOR of ``armed_b`` and ``we`` alone. A write held ``se_i`` low only while ``we`` was high, and ``armed`` stayed set through the write, so ``se_i`` followed ``se`` again as soon as ``we`` fell.

Fix
---

A write now clears the armed latch as the end of calibration does: an inverter makes ``we_b``, one NMOS on ``we_b`` is added in series with the arming stack and one PMOS on ``we_b`` pulls ``armed_b`` high. After a write, ``se`` must be seen low before a rising edge starts a search, so a search cut by a write ends for good. The arming NMOS were widened from 0.3 um to 0.6 um to keep the re-arm short.

In the same testbench at ss, ``se_i`` now stays below 8 mV after ``we`` falls, ``ena_se`` rises 376 ps after ``we`` falls when ``se`` is low, and a search whose ``se`` rises 0.5 ns after ``we`` falls sees ``se_i`` 129 ps after ``se`` instead of 119 ps. The ``search_ctrl`` testbench gives the same figures as before the change at tt, ss and fs, because the select and the ``se_i`` driver are unchanged.

With the first sense path (commit 920bb6b), the whole-macro run of ``make write-mode`` at ss calibrated to code 5, and the search cut by the write kept the previous result, because its latches had not opened when ``se_i`` fell. With the clamped sense path the same run at ss uses code 4, and the datasheet gives its outputs.
