Buffer offset spread and the pair step
======================================

Record R2 runs benches/buffer_offset.sp with 300 mismatch samples at tt
(make record-r2, doc/records/r2_offset_spread.txt). It reads the buffer's
offset at 0.3 V (PMOS pair alone), at VDD/2 (the handover) and at
VDD - 0.3 V (NMOS pair alone), and the difference of the two ends, which
appears as a step in the transfer at the handover. The schematic results
are given below.

===========================  ===========  ============
Figure                       Sigma        Range
===========================  ===========  ============
offset at 0.3 V              2.54 mV      -6.6 to 7.2 mV
offset at VDD/2              1.56 mV      -4.7 to 4.8 mV
offset at VDD - 0.3 V        2.04 mV      -6.7 to 6.2 mV
pair step, magnitude         1.21 mV      0.005 to 5.7 mV
===========================  ===========  ============

Against a 3 mV limit on the step, 36 of the 300 samples miss. The plan
budgets the step at 1.2 mV sigma from the input pairs alone. The offsets
are about three times the pairs' own 0.69 mV and 0.48 mV, so the summing
stage (sources, mirror and cascodes) and the steering pairs dominate. Its
current mismatch is referred to the input through the gm of whichever pair
conducts, and the two gm differ, so the summing stage adds to the step.

Longer steering devices (NMOS l=12.8, PMOS l=4.2, same widths) lowered the
step's spread from 1.19 mV to 1.01 mV over 60 samples (scratch run), which
is not enough to be worth the headroom they take from the idle tails at ss.

Not fixed. The inl row is met over its ten samples at every corner (1.64 mV
worst, tt), so the step is inside its row there. Longer summing sources and
mirrors, with the pair gm matched by the tail currents, are the candidates.
