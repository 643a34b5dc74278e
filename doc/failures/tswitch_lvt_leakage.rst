T-switch leakage with low-threshold PMOS gates
=============================================

Cause
-----

With each gate built from pfet_01v8_lvt (2 um at L = 0.35 um) beside the
regular NMOS, the channel met its resistance budget (10.8 kohm peak at ss,
0 C, 1.62 V) but leaked far past the node budgets at ff, 85 C and 1.98 V.
An off gate has its PMOS gate at vdd, so a node or mux node at vdd leaves the
low-threshold device at Vgs = 0, where it conducts about 0.2 uA to 0.4 uA per
um of width. The eight-channel mux drew the currents below.

============================  ==============  ==========
Level of the node             Selected node   Open node
============================  ==============  ==========
VDD/2                         307 pA          38 pA
VDD - 0.1 V                   0.99 uA         0.15 uA
VDD                           3.9 uA          0.72 uA
============================  ==============  ==========

Longer devices do not close the gap. At L = 4 um the device still leaks
about 420 pA per um at Vgs = 0.

Fix
---

Both gates use regular pfet_01v8 at L = 0.25 um. The mid-rail window that
regular devices open is closed with body ties instead of a lower threshold.
Each PMOS well is tied to the outer side of its gate, and both NMOS sit in a
p-well on the middle node inside a deep n-well on vdd. The channel peaks at
18.9 kohm near 0.97 V at ss, 0 C, 1.62 V, and the mux leaks at most 387 pA
into a selected node and 49 pA into an open node at ff, 85 C, 1.98 V.
