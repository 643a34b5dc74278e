Level-triggered ESD clamp of the tolerant pad conducts after a pad edge
=======================================================================

benches/hv_pad_edge.sp on the macro with the level-triggered clamp gave 22.3 mA at tt, 85 C and 16.8 mA at ff, 85 C, 1 us after the 0 V to 5.5 V pad edge of 100 ns, against 100 nA. benches/hv_esd.sp gave the same figure on the pad network alone, with the clamp's gate at 1.6 V after the edge.

Cause
-----

The five PMOS diodes of the string share one n-well on the rail, so their gates and junctions couple the rail onto the string. On the edge the inner nodes followed the rail and esd_sense rose to 1.1 V, above its trip level of 0.78 V (tt, 85 C). xdetect then pulled esd_detect 0.6 V to 0.9 V below the rail, xlevelp conducted, and the clamp fired 80 ns after the end of the edge. The collapsed rail cut the string off, and the foot diodes, at a few nanoamperes, left esd_sense near 0.79 V for more than 4 us, so the detector stayed at its trip point while the clamp and both inverters drew milliamperes.

The lag of esd_detect on the edge is a capacitive divider of xcdetect with about 50 fF to vss, most of it the capacitance of xload to the substrate in the kit model. It gave 0.53 V of lag with xcdetect at 0.45 pF. The rail did not overshoot the pad through xfeed. It stayed 0.4 V to 0.6 V below the pad through the edge.

Fix
---

xcrail (2 um by 2 um) and xcsense (0.2 pF) divide the rail onto esd_sense in about the ratio the string sets at 5.5 V, so a tester edge leaves esd_sense at 0.40 V (tt and ff, 85 C). xcdetect is raised to 1.25 pF, which cuts the lag of esd_detect on the edge to 0.23 V. The trip levels and the pad current at 5.5 V are unchanged. In benches/hv_esd.sp each transient now sets the tester's resistance, because an altered device keeps its value through reset.

The table lists the figures of the macro after the fix. The edge and the pad current are taken at 85 C, and pad_zap at the corner's own temperature.

=======  ================  ============  =============  ============
Corner   Edge, 1 us after  Pad at 5.5 V  pad_zap, core  pad_zap, pad
=======  ================  ============  =============  ============
tt       37.8 nA           17.0 nA       2.18 V         9.96 V
ss       46.1 nA           8.85 nA       2.10 V         10.16 V
ff       41.5 nA           39.2 nA       2.20 V         9.82 V
=======  ================  ============  =============  ============

benches/hv_esd.sp at tt, 85 C gives 26.3 nA for the edge on the pad network alone, with the clamp's gate at most 0.19 V, a trip of 6.85 V and a rail peak of 9.09 V.

On the pad network alone, with the rail at 9 V, esd_sense reaches only about 0.52 V in the first 1.5 ns and 0.63 V to 0.70 V after 150 ns. The string does not take esd_sense above the trip within the pulse, so the clamp is held by the charge on esd_level and esd_gate. At ss, 0 C the gate fell to 5.7 V by 150 ns while the rail stayed at 8.97 V. In benches/hv_esd.sp at tt, 85 C the rail rises from 8.42 V to 8.86 V between 60 ns and 159 ns for the same reason.
