Buffer phase margin at ff with a 10 kohm source
===============================================

The stability bench breaks the loop of the macro level between the core
side of the pad network and the buffer's inn, with 10 pF on the pad, and
takes the least margin over eight cases (10 kohm and 100 kohm sources, at
0.3 V, VDD/2, the pair handover and VDD - 0.3 V). The row asks for 55 deg.
The schematic results are given below. Every worst case is the 10 kohm
source with both pairs conducting.

======  ======  ===============  ==========  ==========  ==================
Corner  Temp    Worst case       Margin      Crossover   Buffer alone (R5)
======  ======  ===============  ==========  ==========  ==================
tt      0 C     handover 1.01 V  59.1 deg    7.9 MHz
tt      85 C    handover 1.09 V  57.4 deg    8.8 MHz     67.8 deg at 27 C
ss      0 C     VDD/2 0.81 V     64.2 deg    6.4 MHz     72.4 deg
ss      85 C    handover 0.88 V  63.3 deg    7.2 MHz
ff      0 C     handover 1.22 V  52.5 deg    9.9 MHz
ff      85 C    handover 1.30 V  50.0 deg    10.4 MHz    60.0 deg
======  ======  ===============  ==========  ==========  ==================

At ff the crossover moves up to 10 MHz, because the input pairs' gm rises
and the low-resistance corner lowers the 13 kohm nulling resistors. The
buffer alone then has 60 deg against its 65 deg budget. The 10 kohm source
and the channel, with the input pairs' differential capacitance, place a
pole and a zero near crossover and take another 7 to 10 deg against a
budget of 5 deg. From 100 kohm the loop crosses near 4.9 MHz and keeps
60 deg or more.

A 10 mV step at the tt handover from 10 kohm overshoots by 8.6 % at the
core node, which a second-order loop gives at about 61 deg. This agrees with
the 58.8 deg that the probe gives for the same case at 27 C.

Rerun with the pad diode fix
----------------------------

The first cut gave 49.95 deg at ff, 85 C and 52.5 deg at ff, 0 C, both from
10 kohm at the handover (signoff sim signoff/mural.toml stability
--corner ff), so the case remained.

Fix
---

Two changes were made. The input tails are now steered at VDD/2
(buffer_gain_dip.rst), so the pairs no longer both conduct over a wide
range and the input gm no longer doubles at the handover. A MIM capacitor of
0.5 pF (cap_mim_m3_1, w=16 l=16) sits on inp inside mural_buffer, which keeps
the source, the channel and the input pairs' differential capacitance from
taking the margin at crossover. Without the capacitor the steered buffer gave
50.1 deg at ff, 0 C from 100 kohm at VDD - 0.3 V. A capacitor of 12 um by
12 um gave 56.2 deg at ff, 85 C with a switch on the NMOS tail alone, and 16 um by 16 um
was kept for 4 deg of margin. The selection charge grows by about 0.5 pC
for a 1 V step.

The schematic results of the phase_margin row (signoff sim
signoff/mural.toml stability --corner tt,ss,ff) are given below. Every worst
case is the 100 kohm source at VDD - 0.3 V.

======  ======  ==========
Corner  Temp    Margin
======  ======  ==========
tt      0 C     68.9 deg
tt      85 C    71.1 deg
ss      0 C     72.4 deg
ss      85 C    75.0 deg
ff      0 C     64.8 deg
ff      85 C    66.4 deg
======  ======  ==========
