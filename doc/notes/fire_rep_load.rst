=======================================
Replica fire to laen over budget at ss
=======================================

What failed
-----------

``laen`` rises 196 ps after ``fire_rep`` at ss and 152 ps at fs, against 150 ps. The cut (``repf_b``) takes 196 ps at ss and 143 ps at fs.

Cause
-----

``fire_rep`` is driven by the first delay-loop inverter of the replica's own sense amplifier, a 0.6 um PMOS. With the second loop inverter, the wire, the window flip-flop and the ``laen_buffer`` inputs (about 9 fF in all) its 20 to 80% rise is 140 ps at ss. At -40 C the first NAND2 cannot switch well before the 50% point, so most of that edge lands in the delay. Wider NAND2 inputs (NMOS of 2.5 to 3.5 um) brought ``laen`` down to 171 ps but slowed the cut to 204 to 234 ps, because ``fire_rep`` itself became slower.

Fix
---

Not fixed yet. The buffer was kept balanced between the cut and ``laen``, because widening its inputs only trades one for the other. With a 1.2 um PMOS and 0.6 um NMOS driving ``fire`` in the shared core the same buffer gives 156 ps at ss and 128 ps at fs, so the remaining step needs that driver and a small resizing here. The testbench gives the driver as the parameters ``fire_wp`` and ``fire_wn``, so the figure can be rerun once the sense amplifier is sized. The miss is listed in the timing datasheet.
