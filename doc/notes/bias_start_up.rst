=================================================
Clamp bias start-up measured against its own level
=================================================

What failed
-----------

The bias bench (``make block-ml_bias``) reported a start-up of 38.6 ns at ss and at most that elsewhere, and the datasheet therefore asked for 40 ns of reset after power-up. That figure was the last time ``vb`` lay more than 5 mV from its own value at 39.5 ns, so a bias still rising at 39.5 ns passed. Held in its boost mode for 300 ns instead, with the eight boost copies of that design, ``vb`` settled to within 5 mV of its final level only after the times below (schematic, nominal devices, the bench's supply ramp, no row kicks).

=========== ============ ============= =============================
Corner      Final (V)    At 39.5 ns    Start-up to 5 mV (ns)
=========== ============ ============= =============================
tt          0.789        0.776         48.0
ss          0.777        0.704         76.7
ff          0.805        0.804         28.0
sf          0.732        0.726         41.1
fs          0.698        0.692         40.4
ss_hot      0.748        0.741         42.0
ff_cold     0.826        0.805         54.2
ff_hot_low  0.683        0.678         39.7
sf_cold     0.768        0.741         56.7
fs_cold     0.735        0.711         55.6
=========== ============ ============= =============================

The operating chain has the same level but an eighth of the current, so once ``cal_done`` rose ``vb`` kept climbing with a time constant of about 110 ns at ss (0.712 V 20 ns after the hand-over, 0.772 V after 360 ns). Every array bench started ``vb`` near the low value that it had reached in those first tens of nanoseconds (0.71 V in ``margin`` at ss), so calibration, margins and energy were all read with the bias up to 73 mV under the level at which the macro then runs.

Cause
-----

The bias node carries the 1 pF decoupling capacitor. With eight boost copies its time constant at ss and -40 C, where the ``rhigh`` resistors are largest, is about 14 ns, and reaching 5 mV from zero takes five of them. The bench compared the bias with itself and could not see that.

Fix
---

The bench now runs twice: first with the boost held for 300 ns, which gives ``vb_final`` and the start-up as the last time ``vb`` lies more than 5 mV from it before the row kicks, then with ``cal_done`` rising at 40 ns as before, which gives the hand-over, the kick and the drift, and ``boost_short_mv``, the distance of ``vb`` from its final level when ``cal_done`` rises.

The boost chain has 24 copies instead of eight, which brings the time constant at ss to about 5 ns. With only that change the hand-over at ss became a fall of 35 mV, which the slow start-up had hidden: the 2 um bottom switches of the boost branches stayed on for about a nanosecond after the top switches had opened, because a 0.15 um inverter drove their gates, and each branch then drew its current from ``vb`` alone, and afterwards their drains charged up from ``vb`` through the branch. The bottom switches and their always-on copy in the operating chain were made 0.5/0.13 um, the inverter 2 and 1 um, and a second inverter opens the top switches just after the bottom ones. With 0.5 um switches the CI run on commit 722bacf stopped in the ``pattern`` run at ff with "timestep too small" at 89.5 ns, after warnings of a singular matrix at the bottom node of the boost branches (``xbias.ndb``): once the branches are off that node is tied only through the off switches and the diodes, and 0.5 um left too little. The switches are now 1/0.13 um. That gives the node more junction and off-state conduction to hold it, not a driven path: once the boost is off it is still tied only through off devices. A switch placed next to ``vb``, which would leave the node tied to ground through its resistor, would cure the cause, but it changes the bias level and is not built. The ``pattern`` run at ff then gave 0 errors and 1.51 ns with no such warning, as did the same run with 2 um switches (1.50 ns). The boost was later removed, because calibration and search then ran on different levels (design note "Clamp bias with one level for calibration and search").

============================================ =============== ==================
Design (ss, -40 C)                           Start-up (ns)   Hand-over (mV)
============================================ =============== ==================
eight copies, 2 um bottom switches            76.7            fall hidden
24 copies, 2 um bottom switches               29.6            -35.2
24 copies, as above, second inverter          30.3            -11.0
24 copies, 0.5 um bottom switches            30.3            +1.1
24 copies, 1 um bottom switches (design)      30.5            -3.1
============================================ =============== ==================
