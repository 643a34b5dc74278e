Core side of the pad network under a pad discharge
==================================================

The pad discharge bench (benches/pad_zap.sp) drives 1.33 A for 150 ns into and
out of the pad of the unpowered macro and prints the worst core-side voltage.
The first run, with the series resistor at l = 2 um (270 ohm at tt), gave the
figures below against the 3.3 V limit of the stretch row pad_zap.

======  ===========  ===========  ====
Corner  Core side    Pad          Rail
======  ===========  ===========  ====
tt      3.214 V      3.502 V      2.42 V
ss      3.275 V      3.543 V      2.45 V
ff      3.190 V      3.491 V      2.51 V
======  ===========  ===========  ====

Cause
-----

The primary diodes hold the pad near 3.5 V, and the core side settles about
0.76 V above the rail, where the buffer's output PMOS conducts the resistor's
current of about 1.2 mA. At tt the secondary diode to vdd carried only 18 uA of
it. Four times the secondary diode area lowered the core side by 6 mV and
sixteen times by 14 mV, while twice and four times the resistor length lowered
it by 69 mV and 149 mV.

Fix
---

The series resistor is three times as long (l = 6 um, 590 ohm at tt). The core
side then peaks at 3.098 V at tt, 3.162 V at ss and 3.089 V at ff. The secondary
diodes were left at their size.
