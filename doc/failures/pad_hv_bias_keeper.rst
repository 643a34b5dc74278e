Comparator bias of the tolerant pad floats without vdd
======================================================

A schematic review of cells/mural_pad_hv.spice found 5.60 V on a 5 V gate after a pad edge had lifted bias_n, the gate of the comparator's sinks (xsink_n1, xsink_n2). In a cell-level run (the pad cell alone, 100 ns pad edges to 5.5 V, ff, 85 C), bias_n swung from -0.12 V to 0.26 V with vdd at 0 V or open and reached 0.76 V in power-down. A first fix, a native keeper of 0.42 um by 1 um and 25 um2 of MIM capacitance on bias_n, held it within 40 mV of vss, but `signoff sim signoff/mural_hv.toml hv_stress --corner ff` then gave 5.501 V on xsink_n1 against 5.5 V (hv_gate_stress).

Cause
-----

bias_n was the only gate of the vdd domain without a keeper. The diode-connected xmirror_n holds it only upward, and the sinks' gate-drain capacitance carries the edges of trip into it. Without vdd, trip followed the pad to 5.5 V through xsense_p, so the sinks' gates sat at the 5.5 V limit whenever bias_n was at vss. With the keeper, bias_n sat 0.7 mV below vss after a rising pad edge with vdd open, while ref and vdd fell back through the sinks' and xmirror_p's capacitance.

Fix
---

A native NMOS (xsense_n, gate at vdd) now sits between xsense_p and trip, so trip stays within 0.1 V of vdd or below it (2.07 V at most at ff, 85 C in power-down), and the sinks and xtrip_n never see the pad. On a test-mode pad ramp of 0.37 V/us in the cell-level run, on falls 57.5 mV above vdd at ff, 85 C (58.0 mV before) and 57.7 mV above it at ss, 0 C. xsense_n's own gate sees the full pad with vdd held at 0 V, the same limit case as every 5 V gate held at vss. bias_n keeps a native keeper (0.42 um by 4 um, as on and ref) and 25 um2 of MIM capacitance. With 10 ns and 100 ns edges in the cell-level run, bias_n stays within 44 mV of vss without vdd, and the sinks see at most 2.01 V from gate to drain. The macro run gives 5.500 V, where the worst gate belongs to the ESD section.
