T-switch operating points that miss KCL
=======================================

Cause
-----

A kit diode on the middle node, placed there for the p-well to deep n-well
junction, made ngspice accept operating points that break KCL on that node.
Both diode_pw2nd_05v5 and the kit's parasitic p-well to deep n-well model
did it. A selected channel with both sides at 1.0 V drew 0.79 uA from its
sources at ff, 85 C, although every device current on the middle node was in
the picoampere range. The resistance from a 10 mV DC drop read 229 kohm at
1.0 V at ss, 0 C, where a small AC signal on the same netlist gave 23 kohm.
SPARSE and KLU gave different answers, and neither tighter tolerances nor
nobypass moved them.

Fix
---

The p-well junction is left out of the cell, and its estimate (about 9 pA at
85 C into a selected node) is carried in the cell's comment. The n-well
diodes on in and out and the deep n-well diode on vdd stay, and the leakage
of the mux matches the sum of single-channel figures within 1 pA. The
resistance bench reads the channel from a small AC signal at each level, so
the reading does not depend on the DC tolerance. The leakage bench sets gmin
to 1e-15 S, because the default 1e-12 S adds a few pA for each junction.
