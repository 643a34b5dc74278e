Rail clamp conduction on the 10 us supply ramp at 85 C
======================================================

The startup bench (benches/startup.sp) ramps the supply of one macro from
0 V to VDD in 10 us, the fastest ramp that the operating conditions allow,
and prints the peak current of the clamp device as clamp_peak_ua. At 0 C
the clamp stays off. At 85 C it conducts several milliamperes while the
rail is still low, as the table below shows (schematic, signoff sim of the
startup bench).

=======  =======  ================
Corner   Temp     Clamp peak
=======  =======  ================
tt       0 C      2.6 nA
tt       85 C     8.3 mA
ss       0 C      2.3 nA
ss       85 C     11.0 mA
ff       0 C      2.9 nA
ff       85 C     5.9 mA
=======  =======  ================

Cause
-----

At tt, 85 C the peak came 4 us into the ramp, with the rail at 0.71 V and
the trigger node 0.19 V below it, which is the ramp rate times the 1 us
trigger time constant. The first inverter is skewed high (8 um PMOS
against a 0.5 um by 0.5 um NMOS) so that it fires on a rail above a charged
trigger node. The probable cause is that in weak inversion at 85 C that skew
is enough for 0.19 V of lag to switch it, and the chain then drives the
clamp gate to the rail.
The clamp conducts with its gate at 0.7 V until the rail is high enough
for the trigger to hold the first stage off.

Fix
---

The first stage switches near mid-rail (4 um / 0.25 um PMOS against
3 um / 0.5 um NMOS), so the 0.18 V lag of the trigger on a 10 us ramp never
turns it over, and the trigger time constant stays at 1 us for the pulse. A
zap on the unpowered macro starts with the trigger at vss and fires the
chain at any threshold. The ramp record (make record-r12) gave a clamp peak
of 1.4 uA to 1.8 uA on the 10 us ramp at tt, ss and ff, at 0 C and 85 C,
with the clamp gate below 0.16 V, and the startup bench gave
clamp_peak_ua = 0.048 at tt, 85 C. A 1 us ramp still turns the clamp on
(435 mA to 712 mA), which the 10 us ramp rule covers. The pulse peak rose
from 2.42 V to 2.82 V at ss, because the chain turns the clamp on a little
later, and stays under 3.3 V at every corner and crossing.
