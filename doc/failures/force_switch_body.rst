Force switch body diodes between the mux node and out
=====================================================

The first force switch was one transmission gate between the mux node and out
with both bodies tied to out, the NMOS in its own p-well in deep n-well. With
the switch open, the model bench's slew run (a 1 V step on the mux node
through 10 kohm) left the mux node 0.76 V away from out while the output
slewed. The input recovery fit of tools/model_bench.py then gave 1.96 pF and
1.39 pF with tau at the end of its grid (10 ns), against 0.81 pF, 0.39 pF and
141 ns before, and the model bench stopped because the mux capacitance less
the recovery branch was negative.

Cause
-----

A body tied to one terminal is a diode to the other. Once out was 0.6 V above
the mux node, the p-well on out forward-biased into the NMOS's mux-side
diffusion, and once the mux node was 0.6 V above out, the PMOS's mux-side
diffusion forward-biased into its n-well on out. The open switch clamped the
mux node to within about 0.6 V of the output, so a large step on a selected
node drew current from out through the node's own channel. The settling row
did not show it (1.02 us at ss), because the channel and the 10 kohm source
limit that current.

Fix
---

The force switch is a T-switch like the channels: two gates with their NMOS
in a p-well on a middle node, each PMOS well on its outer side, and a shunt
that holds the middle node at vss while the switch is open. No junction then
lies between the mux node and out. The model bench gave back 0.81 pF, 0.39 pF
and 141 ns at tt, and a settling error of 5.8 %.
