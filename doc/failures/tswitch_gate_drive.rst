T-switch gate drive leakage without vdd
=======================================

The node-side gate of each channel is driven by a NAND of sel and connect and
an inverter, both on the channel's local supply, so that a live node without
vdd still holds gate1 off.

Cause
-----

Without vdd, local follows the live node and the inverter input sits at
local, so its PMOS is off with the node's level across it. At the minimum
length of 0.25 um this 0.42 um device leaked from the node to vss through the
inverter's NMOS. In benches/tswitch_unpowered.sp at ff, 85 C the current
drawn from node0 at 1.2 V rose from 60.4 pA to 87.2 pA.

Fix
---

The inverter's PMOS is 1 um long, as xsupply_node is. The same bench then gave
61.7 pA at 1.2 V and 55.0 pA at 0.6 V, with the mux side at 2.5 mV, so gate1
stays off. The slower rise of gate1 (1.2 ns at tt) leaves the charge that
gate1 puts into the node unchanged.
