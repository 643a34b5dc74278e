Switching of the tolerant pad lifts 1.8 V nodes above vdd
=========================================================

benches/hv_stress.sp at ff (vdd = 1.98 V, the limit of a 1.8 V device) gave, in turn, 2.45 V and 2.76 V on middle as the switch closed again after a trip, 2.10 V on core during a test-mode pad edge, 2.03 V (core below vss) on a power-down edge, and 1.984 V to 1.988 V on on, on_n and well_gate.

Cause
-----

Every node that moves with the switch is coupled to the pad or to core. The native's gate capacitance carried on's rise into middle while middle floated at the core level. With the native's gate on en instead, middle followed the native to vdd + 0.16 V once the pad was high. A tester edge onto the pad that the buffer drives lifts core above vdd before the comparator trips. In power-down the switch PMOS's drain capacitance pulled core below vss through the 500 ohm hold, and the Miller charge of the inverters lifted weakly held logic nodes a few millivolts past the rails.

Fix
---

The native and the series NMOS both follow on, so middle sits near 0.35 V while the switch is open and starts low when it closes. The core hold in power-down is 80 um wide (about 25 ohm). on has 4 pF and drivers of 2 um and 32 um, on_n and pass have capacitors, and xwell_out has its own driver. The test-mode edge is an operating rule rather than a run of the stress bench (doc/records/hv_device_stress.rst). The row still gives 1.983 V at ff, on a channel's gate driver in the core as the switch closes again (pending).
