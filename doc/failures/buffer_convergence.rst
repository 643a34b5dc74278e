Buffer operating-point and transient convergence
================================================

In the first cut ngspice needed gmin stepping at nearly every point of a DC
sweep of the closed loop, and at a few input levels the operating point
failed and returned NaN at the node mirror (0.12 V and 1.015 V at ss, 0 C,
1.62 V). A transient at tt with a 0.3 V to 1.5 V input step through
10 kohm stopped at 4.28 us with a time step too small on the supply branch.

Failed levels
-------------

The pad diodes were then given perim= and rs_int=0, as the tool notes ask
for kit junction diodes. The open-loop bench (record R3) was rerun without
any other change, and again after its load and bias were made the cells
themselves (mural_pad_esd in place of a pad network of other sizes, and
mural_bias in place of an ideal 2 uA reference). No level failed in either
run. The table below gives the points of each run.

========================  ======  ============  ============  ==================
Open-loop bench           Corner  Levels        Failed        Gmin stepping
========================  ======  ============  ============  ==================
own pad network, ideal    ss      285           0             285
own pad network, ideal    ff      357           0             355
mural_pad_esd, mural_bias ss      285           0             284
mural_pad_esd, mural_bias ff      357           0             350
========================  ======  ============  ============  ==================

The failed levels are fixed by the diode change.

Gmin stepping
-------------

Gmin stepping remains, and its cause is the simulator mode. signoff starts
ngspice with ngbehavior=hsa. A DC sweep of the buffered path from 0.1 V to
0.3 V (41 points, tt, one mismatch sample, reltol=1e-4) needed gmin
stepping at every point in that mode and at 4 points without it. Raising
itl2 to 500 did not help and made each point slower, so a whole sweep took
9 minutes. With the default limits a sweep from 0.1 V to VDD - 0.1 V took
170 s against 5 s.

Not fixed. The linearity bench ramps the node source over 10 ms in a
transient instead, which gives the same curve as the DC sweep within
0.02 mV (tt, sample 1: 0.985 mV of INL against 0.997 mV) in 2.4 s a run.
The stability bench finds the pair handover on a 1 ms ramp for the same
reason. The open-loop and buffer-alone benches still sweep, and take 1.5 min
and 40 s a corner.

Transient step
--------------

The same 0.3 V to 1.5 V step through 10 kohm was run again at tt on the
macro level (mux, buffer, pad network, bias and rail clamp, 10 pF on the
pad) at reltol=1e-4 in ngbehavior=hsa. It ran to the end with no time step
too small. Between 0.6 V and 1.2 V the pad slewed at 4.7 V/us rising and
4.1 V/us falling, and it undershot by 12 mV after the falling step. The
earlier stop was not reproduced.

Operating point without stepping
--------------------------------

The bench
benches/buffer_operating_point.sp forbids gmin and source stepping
(gminsteps=0, srcsteps=0) and deselects the transient operating point,
which ngspice otherwise runs after both fail (optran 1 0 0 0 1u 0). A level
whose operating point needs any of them then ends the run with an error,
and signoff voids a run on any ngspice error.

From the default start, Newton failed at every level for the first cut and
for the present cell, at every corner and in both simulator modes, because
the first iterations drive the output of the high-gain loop to tens of volts.
The bench therefore
gives a starting guess (.nodeset) for every node of the buffer, fitted to
the operating points at tt, ss and ff with the supply as the only corner
term. The guesses are released after the first iterations, so the answer
is Newton's own.

The table below gives the schematic results of the row buffer_operating_point
(signoff sim signoff/mural.toml buffer_operating_point --corner tt,ss,ff,
ngbehavior=hsa).

======  ==================  ===============
Corner  Levels converged    Gmin stepping
======  ==================  ===============
tt      41 of 41            none
ss      41 of 41            none
ff      41 of 41            none
======  ==================  ===============

The same deck without the starting guess is kept as
tests/cases/buffer_op_unguided.sp, and make record-op requires that it fails
(doc/records/op_unguided.txt).
With the options line and the optran command taken out, the same unguided
deck converged at all 41 levels at tt after 82 rounds of dynamic gmin
stepping (one for each operating point and each AC run) and gave the same
figures, so the failure comes from the forbidden stepping alone.
