Core layout, n-well area of the series gates
============================================

The first layout of the T-switch channel drew each PMOS n-well over the
whole footprint of its device, including the met2 straps and the riser
slots beside the diffusion. The well of xgate1_p (body on the node) and of
xgate2_p (body on the mux node) then covered 55.7 um2 with 32.8 um of
perimeter, against the 15 um2 and 21 um that mural_tswitch estimates.

Cause
-----

A well on a signal net leaks to the substrate in proportion to its area.
An operating point of the kit's diode_ps2dn alone, in a one-off ngspice deck
with the ff models at 85 C and 1.88 V (not kept in the project), gave
34.7 pA for the drawn well against 22.0 pA for the estimate. The mux node
carries eight such wells and the selected node one, so the leakage into a
selected node would have grown by about 115 pA, from 387 pA to about
500 pA against the limit of 500 pA. The planted fault
tests/faults/layout_channel_well_footprint.patch draws that well again, and
the leakage bench on the extracted core then gives 503.4 pA at ff, 85 C
(`signoff sim signoff/mural.toml leakage --corner ff` on the patched copy).

Fix
---

Every PMOS n-well now encloses only its diffusion and an n-tap as wide as
the diffusion, by 0.3 um. The straps and riser slots stay outside the well.
The well on the node and on the mux node is 16.6 um2 with 24.4 um of
perimeter in each channel, and cells/mural_core.spice gives these drawn
figures in mural_core_wells. In a trial copy where mural_analog placed
mural_core and mural_core_wells, the leakage bench on the extracted core
gave 417.7 pA into the selected node at ff, 85 C (signoff sim
signoff/mural.toml leakage --corner ff), against 387 pA on the schematic.
