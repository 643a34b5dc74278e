Buffer PMOS cascode headroom at ff
==================================

The output PMOS is pfet_01v8_lvt, so the gate of the output PMOS sits only
0.33 V below vdd at ff, 85 C, 1.98 V. The PMOS cascode of the summing stage
then has 0.09 V across it against a saturation voltage of 0.11 V and works in
triode, because its bias diode (pfet_01v8, w=2 l=4) leaves 0.25 V across the
summing source.

A wider diode (w=3 l=2) put both devices in saturation (0.13 V and 0.22 V)
but deepened the gain dip at the NMOS pair turn-on, and it was taken back.

Rerun with the pad diode fix
----------------------------

The first cut was run again at ff, 85 C, 1.98 V in a closed-loop DC sweep
with mural_pad_esd (perim= and rs_int=0) and mural_bias. The right PMOS
cascode still had 0.082 V to 0.095 V across it against a saturation voltage
of 0.145 V from the model, and the summing source 0.24 V, so the case
remained.

Fix
---

The drain of the right cascode sits one output-PMOS gate drive below vdd,
so the source and the cascode share that gate drive (0.36 V at ff, 0.62 V at
ss). The diode is now w=3 l=2, which leaves the source 0.14 V at ff and
0.20 V at ss and gives the cascode the rest. Both devices stay in saturation
at every corner (cascode 0.21 V against 0.11 V at ff). The gain dip that
this diode once deepened came from the input pairs' handover, which is now
a steered tail (buffer_gain_dip.rst), and it no longer depends on the
diode. A replica stack of the output PMOS and the cascode was not needed,
because the split only has to leave the source above its own saturation
voltage, which a diode sets by the ratio of current densities at every
corner.
