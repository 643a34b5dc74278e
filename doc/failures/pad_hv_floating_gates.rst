Gates of the tolerant pad sit below vss with vdd at 0 V
=======================================================

benches/hv_stress.sp gave a gate voltage of 5.509 V on the native (gate on, drain outer) with vdd held at 0 V at ff, and after the first repairs 5.5145 V, then 5.501 V and 5.5007 V on other devices, against 5.5 V. It also gave 2.61 V on the comparator's enable NMOS in power-down.

Cause
-----

Unpowered, every node of the vdd domain floats, held only by junction leakage. The pad's ramps and edges couple the gates of the 5 V devices below vss through their gate capacitance, and with the pad at 5.5 V any dip adds to the 5.5 V across the oxide. A 5 V gate at vss with the pad at 5.5 V sits exactly at the limit. The enable NMOS sat under the reference node, which a pad edge lifts to vdd + 0.6 V through xsense_p.

Fix
---

A native NMOS with gate and source at vss holds each such gate near vss in both directions (xkeep_*), and capacitors slow the nodes that the pad reaches through the least capacitance (xcap_on, xcap_well, xcap_pass). xwell_out has a driver of its own. The comparator's output NMOS has its source at vss and the enable above it, so no weakly held node sits under a gate at the pad level. The reference's enable is a 5 V device. The row gives 5.500 V at every corner, where tools/stress.py gives figures to 1 mV.
