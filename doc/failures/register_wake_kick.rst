First selection after power-down kicks the selected node
========================================================

In power-down the leakage of the buffer's output PMOS pulls the core and
the pad to vdd (1.799 V at tt), and the open channels leave the mux node
near vss. The frame that left power-down raised en and closed its channel
two sclk cycles later, before the bias had started, so the buffer slewed
down from vdd with the channel already closed. In a 13 us run of the
sequence bench at tt, node0 (1.2 V behind 100 kohm and 1 pF) fell to
0.59 V when its channel closed onto the mux node, rose to 1.62 V while the
output came down, and the pad came within 1 mV of the node 2.26 us after
sel0 rose.

Cause
-----

The slewing buffer draws charge through its input capacitance from the
node that is connected to its input. The charge bench
(benches/charge_wake.sp, 10 nA sources into 10 pF, schematic, make
record-r13) moved 1.96 pC out of node0 and 1.40 pC back into it at tt, for
a net 0.56 pC, and the node fell 182 mV.

Fix
---

A frame that leaves power-down keeps every channel open for 32 sclk edges
(3.2 us at 10 MHz) from its select edge, against 1.1 us for the bias to
start at ss and about 1 us for the buffer to slew from vdd. A frame that
arrives within that interval waits for its end, and a change between
channels keeps its two cycles. The tester gives 35 trailing edges after
such a frame. The table below gives node0 for the first selection after
reset, from doc/records/r13_selection_charge_before.txt and
r13_selection_charge.txt.

=======  ========  =======  ======  =====  ==========  ========
Corner   Register  Out      In      Net    Excursion   Recovery
=======  ========  =======  ======  =====  ==========  ========
tt       before    1.96 pC  1.40 pC 0.56   -182 mV     55 us
tt       after     1.03 pC  0.46 pC 0.57   -100 mV     59 us
ss       before    1.99 pC  1.13 pC 0.87   -188 mV     86 us
ss       after     1.41 pC  0.56 pC 0.85   -134 mV     87 us
=======  ========  =======  ======  =====  ==========  ========

The net charge is unchanged, because the mux node still starts near or
below vss, and it sets the recovery of a 10 nA node. Recovery is counted
from the select edge, so it now includes the 3.2 us of the open interval.

With every channel open the mux node floats while the buffer wakes, and
the buffer pulls it below vss (to -0.29 V at tt, 0 C, 2.07 us in the
settling bench). ngspice then cut its step to 1e-21 s and stopped at tt,
0 C and at ss. The select, sequence and settling benches carry
`.option rshunt=1e12` and the charge benches `.option rshunt=1e13`, which
let every run pass. The charge benches take the weaker shunt because the
level of the floating mux node, and with it the net charge of the first
selection after reset, moved by 10 % with 1 Tohm on every node. The supply
bench has no shunt and stops the same way at ss, where its rows do not
run.
