Buffer PMOS cascode headroom at ff
==================================

The output PMOS is pfet_01v8_lvt, so the gate of the output PMOS sits only
0.33 V below vdd at ff, 85 C, 1.98 V. The PMOS cascode of the summing stage
then has 0.09 V across it against a saturation voltage of 0.11 V and works in
triode, because its bias diode (pfet_01v8, w=2 l=4) leaves 0.25 V across the
summing source.

A wider diode (w=3 l=2) put both devices in saturation (0.13 V and 0.22 V)
but deepened the gain dip at the NMOS pair turn-on, and it was taken back.
The bias has to track the output PMOS, for example a diode stack made of a
replica of the output PMOS and a replica of the cascode.
