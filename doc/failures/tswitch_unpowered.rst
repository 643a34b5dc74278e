T-switch channels with vdd at 0 V
=================================

Cause
-----

With the select inverter on vdd, an unpowered register leaves sel and the
inverter output at 0 V, so both PMOS of every channel are on and every shunt
is off. At ff, 85 C, node0 at 1.2 V behind 10 kohm then fed 19.7 uA into the
mux, which rose to 0.8 V and reached the other nodes. At 0.6 V node0 still
gave 58 nA.

Fix
---

Each channel has its own supply, the higher of vdd and its node, which feeds
the select inverter. Without vdd the PMOS gates follow the live node and the
shunt is on, so the channel stays open. The same bench then drew 52 pA from
node0 at 0.6 V and 58 pA at 1.2 V at ff, 85 C. With vdd present this supply
adds about 1 pA to the node through its node-side device at L = 1 um. At
L = 0.25 um that device leaked 49 pA.
