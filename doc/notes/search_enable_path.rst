==========================================
Search enable reached en late at ss
==========================================

What failed
-----------

The first ``search_ctrl`` took 579 ps from ``se`` to ``en`` at ss (1.08 V, -40 C), against a budget of 450 ps. The select was one complex gate with three NMOS in series (``we_b``, ``armed``, ``se``), and every gate on the path had the usual 2:1 ratio.

Cause
-----

At ss a fan-out-of-four inverter takes 83 ps, so the seven stages from ``se`` through the dummy search line to ``en`` leave about 64 ps each. The three-high stack and the balanced gates cost about 130 ps over that.

Fix
---

``armed`` and ``we`` are folded into the static enable ``ena_se`` ahead of the search, with ``ena_cal`` on the calibration side, so the select is an AOI22 with two devices in series. Every stage on the path is skewed for its start edge, because the closing edges have several hundred picoseconds of slack. With the dummy line driver copied from ``sl_driver``, the delay is now 422 ps at ss and 342 ps at fs.

Slack of the ``se`` low time
----------------------------

In the runs at the least ``se`` high and low times (``make se-limits``), the low time has its least margin at ss, where ``repf_b`` must rise before ``en`` does. That slack was 0.09 ns with the first sense path (commit 920bb6b), because the replica's line was restored later from its higher peak, 0.50 ns with the clamped sense path and the 0.3/0.13 um compare devices, 0.46 ns with the clamp bias of eight boost copies, and 0.47 ns with the 0.6/0.13 um compare devices and the bias of 24 boost copies.
