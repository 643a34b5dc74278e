Buffer open-loop gain dips at the pair transitions
==================================================

The open-loop gain falls where one input pair turns on or off. At ss, 0 C,
1.62 V it reaches 79.4 dB at 0.44 V, where the NMOS pair takes over its tail
current. At ff, 85 C, 1.98 V it falls to 55 dB at 0.345 V and stays below
80 dB from 0.11 V to 0.49 V and from 1.60 V to 1.88 V. At tt the least gain
is 81.1 dB, at 0.1 V.

The probable cause is that the current in the class-AB branch is the summing
source current minus half the NMOS pair current, so it moves with the input
level while the NMOS pair turns on. The quiescent split of the output devices
shifts with it, and the loop corrects that shift with a differential input,
which reads as lost gain. A tighter PMOS cascode bias (w=3 l=2 diode) lowered
the source drain-source voltage to 0.11 V and deepened the dip to 57.7 dB at
ss, so the output resistance of the summing sources is involved as well.


Record R3 was run again after the pad diodes were given their perimeters and
rs_int=0, with mural_pad_esd as the load and mural_bias as the reference.
At ss the least gain is 80.8 dB at 0.425 V, so the dip there now meets
80 dB. At ff it is 58.3 dB at 0.35 V, and the gain stays below 80 dB from
0.1 V to 0.525 V and from 1.62 V to 1.88 V, so the dip at ff remains.

Cause
-----

A current switch on the NMOS tail alone (gate at a diode level, drains on
both top fold nodes) held the class-AB branch current within 6 % across the
range at ff, yet the dip stayed at 58.7 dB. A replica of the floating class-AB
pair in the left branch did not move it either (59.1 dB). Both were scratch
runs of the open-loop bench at 20 mV steps.

The quantity that record R3 reads is the slope of the input offset against
the input level, because its AC drive moves the input common mode with the
output. The summing stage has a systematic imbalance of about 17 nA at ff
(its left branch ends at the mirror gate, its right branch one output gate
drive below vdd), and the input offset is that current over the input gm.
Where one pair turns on, the gm changes and so does the offset, by 0.25 mV
over 0.3 V at ff.

Fix
---

Each tail is now steered between its pair and a switch pair whose gates sit
at VDD/2 (a res_high_po divider, opened in power-down), with the switch
drains on both fold nodes of their side. Away from the handover exactly one
pair carries its whole tail, the fold nodes always carry half of each tail,
and the idle tail stays in saturation. The offset still changes once, at
the handover, so R3 still dips there (see doc/records/r3_open_loop_gain.txt).

Open-loop gain proper, with the input common mode held, is the figure of the
row buffer_open_loop_gain. Its schematic results (signoff sim
signoff/mural.toml buffer_operating_point --corner tt,ss,ff) are given below.

======  ============  ===========
Corner  Least gain    At level
======  ============  ===========
tt      80.4 dB       1.70 V
ss      84.7 dB       1.52 V
ff      69.8 dB       1.88 V
======  ============  ===========

At ff, 85 C the gain stays above 80 dB from 0.14 V to 1.80 V. Within about
0.12 V of either rail the output device carries the class-AB quiescent
current (65 uA) at a drain voltage of about three thermal voltages and leaves
saturation. The row is on signoff/pending with this figure.
