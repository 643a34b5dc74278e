Over-voltage comparator of the tolerant pad trips late or early
===============================================================

The switch of cells/mural_pad_hv.spice must open once the pad is above vdd. In a cell-level run with the core side held at 0.9 V through 100 ohm and the pad swept from 0 V to 5.5 V in test mode, the first comparator let the switch open only 1.28 V (ss, 0 C) to 3.08 V (ff, 85 C) above vdd. The next version opened 16 mV to 36 mV below vdd at ss, 0 C.

Cause
-----

The sensing PMOS had its source on outer, behind the series resistor. With the switch closed, the tester's current through the resistor held outer near the core level, so the comparator saw far less than the pad's overdrive. Moved to the pad, the sensing PMOS still had its body on the tracking well, which floats a diode drop below the pad just above vdd, so its forward body bias lowered its threshold against the reference PMOS, whose body is vdd.

Fix
---

xsense_p senses the pad itself, and its n-well is its own source, as xref_p's is. The pair is 10 um by 1 um in weak inversion with the sink at twice the reference current, and the switch opens 34 mV (ss, 0 C), 35 mV (tt) and 45 mV (ff, 85 C) above vdd in the same run.
