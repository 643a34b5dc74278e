Comparator bias of the tolerant pad floats without vdd
======================================================

A schematic review of cells/mural_pad_hv.spice found 5.60 V on a 5 V gate after a pad edge had lifted bias_n, the gate of the comparator's sink (xsink_n1, xsink_n2), in power-down. In a cell-level run (the pad cell alone, 100 ns pad edges to 5.5 V, ff, 85 C), bias_n swung from -0.12 V to 0.26 V with vdd at 0 V or open and reached 0.76 V in power-down.

Cause
-----

bias_n was the only gate of the vdd domain without a keeper. The diode-connected xmirror_n holds it only upward, and only while the reference runs. The sinks' gate-drain capacitance carries the edges of trip, which follows the pad, into bias_n, so a rising edge lifts it and a falling edge pulls it below vss. With bias_n below vss and trip at the pad level, a sink's gate sees more than 5.5 V.

Fix
---

bias_n has a native keeper of 0.42 um by 1 um to vss (xkeep_bias) and 25 um2 of MIM capacitance (xcap_bias), as pass and well_gate do. The same run gives bias_n from -0.035 V to 0.061 V with vdd at 0 V or open and from -0.040 V to 0.39 V in power-down. The sinks' gate-drain voltage is then at most 5.5002 V, with trip at the pad level and bias_n within 0.2 mV of vss, which is the limit case of every 5 V gate held at vss.
