==========================================
Drawing and extracting the match-line core
==========================================

The drawn core (``layout/ml_core.tcl``, ``make layout``) failed the kit's checks or the benches in five ways before it passed. Each is listed with its cause and fix.

Taps with a buried layer
------------------------

What failed: LVS found no p-channel device and one ``pnpMPA`` in the layout.

Cause: the well and substrate taps were painted as Magic's ``ntap`` and ``ptap``, which in the kit's technology file are the taps of isolated wells. Magic wrote nBuLay (32/0) under every n-well that held one, and SubCut (40/0) under the substrate taps, so the wells read back as the base of a vertical pnp.

Fix: the taps are ``nsubdiff`` and ``psubdiff`` with their contacts, which write plain Activ with nSD or pSD.

Poly ends beside a widened contact
----------------------------------

What failed: Magic's rules gave Gat.d (poly to Activ, 0.07 um) at each of the narrow devices (0.15 and 0.2 um wide) whose contacts sit in 0.30 um of diffusion.

Cause: the narrow part of the diffusion went on only 40 nm past the gate, so the poly's end ran 40 nm from the wider contact region.

Fix: the narrow part goes on 70 nm past the gate, and its contact lies 0.14 um from the gate. In the cell this moved the storage gates apart, and the cell pitch went from 2.60 to 2.74 um.

Tap to p-channel device
-----------------------

What failed: pSD.i with pSD.d1 (0.33 um from a p-channel gate to an n-tap) along the whole sense amplifier.

Fix: the p-channel row's upper edge was lowered from 3.58 to 3.55 um.

A dummy that was a device
-------------------------

What failed: LVS found 22 p-channel devices for 21, and the net ``seg`` split.

Cause: the dummy beside the gated PMOS shared the diffusion of ``seg`` on both sides with its gate on ``vdd``, which is no shorted device, so it stayed in the comparison. The dummy at the other end, with source, drain and gate on ``vdd``, is dropped as a shorted dummy.

Fix: that dummy is poly alone at the chain's pitch, off the diffusion, tied to ``vdd``.

Names of the extracted core
---------------------------

What failed: every sign-off bench stopped on ``.ic v(xmacro.xrow0.xcore.xcell0.d)``, because the extracted netlist is flat and names that net ``xcell0_d``.

Fix: ``make netlist`` writes ``build/netlist/ml_core.spice``, the core flattened from its hand-written level with the extracted names (``canmatch/flatten.py``). The benches and the sign-off configurations use it, so a probe names the same node on the schematic and on the extraction.

Wire loads of the drawn pitch
-----------------------------

The estimated wire loads had assumed rows of 2.8 um and cells of 3 um. The drawn row pitch is 4.21 um, and the extracted cell carries 0.674 fF on ``ml``, 1.089 fF on ``wl``, 1.117 fF on each search line and 0.963 fF on each bit line. The loads of the schematic cells outside the core now use these figures (14 cells a row on ``ml``, 17 rows on each search line and 16 on each bit line), the control lines along the rows are part of every drawn core, and columns 0 and 1 take their search and bit lines from the drawn cores.
