Core layout, gap between the compensation capacitor plates
==========================================================

The two Miller capacitors of the buffer (cap_mim_m3_1, 27 um by 27 um)
were stacked east of the buffer with 2 um between their capm layers. Each
had its own met3 bottom plate, 0.5 um larger than its capm, and one met3
bar on the west joined both plates to the out track.

Cause
-----

The plates and the bar formed one met3 shape with a 1 um slot between the
plates. Magic's full rules flagged its inner corners as met3.3c, the spacing
of metal attached to wide met3.

Fix
---

Both capacitors share one met3 bottom plate, with the gap between them
filled. Both plates are on out in the schematic, so nothing else changes.

The capacitors have since moved into the band under the buffer's NMOS row,
side by side and 2 um apart. Each has its own bottom plate that rises to
out on a met3 riser, so no bar joins them and no slot forms.
