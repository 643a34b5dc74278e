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

The fix is not yet in the cell. The candidate is a current switch on the NMOS
tail (a device pair with its gate at a fixed level, drains on both top fold
nodes), which keeps the class-AB branch current constant across the range.

Record R3 was run again after the pad diodes were given their perimeters and
rs_int=0, with mural_pad_esd as the load and mural_bias as the reference.
At ss the least gain is 80.8 dB at 0.425 V, so the dip there now meets
80 dB. At ff it is 58.3 dB at 0.35 V, and the gain stays below 80 dB from
0.1 V to 0.525 V and from 1.62 V to 1.88 V, so the dip at ff remains.
