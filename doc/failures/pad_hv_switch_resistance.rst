Switch of the tolerant pad above its resistance budget
======================================================

Switch and series resistor of cells/mural_pad_hv.spice are budgeted at 1 kohm from 0.1 V to vdd - 0.1 V at ss, 0 C. `signoff sim benches/records_hv.toml hv_switch_resistance --corner ss --at temp=0` gave 1.830 kohm at 0.96 V (0.384 kohm at tt).

Cause
-----

Near 0.97 V both branches are weak at ss, 0 C. The series NMOS (nfet_01v8_lvt, 100 um) has its gate only about 0.65 V above its source, against a threshold raised by body effect, and the switch PMOS (600 um) sees a source-gate voltage barely above its own threshold. The series resistor alone is 298 ohm at this corner (res high). In a cell-level sweep of the same bench, widening the series NMOS alone gave 1.20 kohm at 400 um and 1.00 kohm at 800 um.

Fix
---

The series NMOS is 400 um at L = 0.18 in 40 fingers, and the switch PMOS is 1500 um in 50 fingers, as two instances of 750 um because the model of pfet_g5v0d10v5 stops at 1.01 mm. The same run gives 0.852 kohm at 0.97 V (0.356 kohm at tt). The buffer sees the added capacitance on core, and its phase margin at ff falls from 65.1 deg to 64.7 deg (stability bench).
