Tolerant pad leaks just above vdd in power-down
===============================================

With the pad between vdd and vdd + |Vtp| in power-down, neither PMOS of the cross-coupled pair drives the switch's n-well, and a cell-level run at ff, 85 C drew 1.87 uA at 2.0 V against vdd = 1.98 V. An earlier arrangement, which opened xwell_out with on_n so that the well follows outer in test mode, drew 9 uA at 0.5 V at ss, 0 C in test mode.

Cause
-----

The floating well settled where the switch PMOS's own drain junction fed the leakage of the gate driver, 0.35 V below the pad, and the gate follows the well, so the 600 um PMOS saw 0.37 V of Vsg. In the second case, xwell_vdd (gate on outer) and xwell_out (gate at vss) were both on at low outer, a path from vdd through the well to outer.

Fix
---

A diode of 100 um2 from outer to the well (xwell_diode) holds the well within about 0.1 V of outer, and xgate_n is 1 um by 2 um, so the diode carries picoamperes. xwell_top in series with xwell_vdd opens with on, so the well cannot reach vdd while the switch is on. The pad-current row gives 27 nA at ff, 85 C.
