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

Not fixed. The cell is unchanged. Less skew in the first stage, or a
shorter trigger time constant that still holds the clamp on through the
150 ns pulse, would reduce it. Both move the zap response, which the clamp
bench must then show again.
