Buffered-path distortion at ss
==============================

The distortion bench drives channel 0 from 100 kohm with 1.4 Vpp at 10 kHz
centred on VDD/2, loads the pad with 10 pF, and takes the THD of the pad
over the last four of five periods. The row asks for -55 dB or less. The
schematic results over ten mismatch samples are given below.

======  ======================  =========================
Corner  THD, ten samples        Samples above -55 dB
======  ======================  =========================
tt      -56.8 dB to -54.3 dB    one (sample 6)
ss      -54.8 dB to -53.1 dB    all ten
ff      -63.1 dB to -58.8 dB    none
======  ======================  =========================

Sample 6 is the worst at every corner. In the worst run (ss, sample 6) the node
behind 100 kohm already carries -58.4 dB, mostly third harmonic, and the
pad -53.1 dB, with the second harmonic at -59.4 dB and the third at
-56.1 dB. The static transfer of the same sample from the linearity bench
gives -58.1 dB for the same sine, so about half of the buffer's share is
dynamic.

Three terms of similar size add up. The input capacitance changes with
level as one pair cuts off, and its current through 100 kohm distorts the
node itself. The offsets of the two pairs differ by mismatch, which puts a
step into the static transfer where the tail current moves over. The error
that drives the Miller capacitance at 10 kHz (about 1.6 mV peak with one
pair) halves where both pairs conduct, so it changes shape with level. At
ss the swing comes within 0.11 V of each rail, where only one pair works.

Rerun with the pad diode fix
----------------------------

The first cut gave -54.8 dB to -53.1 dB over ten samples at ss (signoff sim
signoff/mural.toml distortion --corner ss), as in the table above.

Cause
-----

The path was run at ss, 0 C, 1.62 V with nominal devices from 100 kohm and
from 1 ohm, and the THD of the source node and of the pad were taken apart.
The table below gives the schematic results of these scratch runs.

==========================  ==========  =========  ==========
Buffer                      Source      Node THD   Pad THD
==========================  ==========  =========  ==========
first cut                   100 kohm    -58.4 dB   -54.8 dB
NMOS tail switch only       100 kohm    -60.1 dB   -56.1 dB
NMOS tail switch only       1 ohm       --         -64.8 dB
steered at VDD/2            100 kohm    -66.8 dB   -67.4 dB
==========================  ==========  =========  ==========

The buffer alone, driven from 1 ohm, was already near -65 dB. The current
through 100 kohm and the channel dominated: it distorts the source node and
drops across the channel's nonlinear resistance. That current follows the
buffer's input capacitance, which is low where both pairs conduct (the
tail follows the gate) and high where one pair is cut off with its tail at
a rail. In the first cut the sine crossed two such edges.

Fix
---

Each tail is now steered between its pair and a switch pair whose gates
sit at VDD/2, so a single handover lies at mid-swing, the idle pair's tail
is held in saturation, and the input gm stays flat. The input capacitance
changes once, and its current through the source nearly cancels in the
third harmonic. Nominal THD is -67.4 dB at ss, -68.1 dB at tt and -68.7 dB
at ff (with 0.5 pF on inp, make record-r6 for the present figures).

With ten mismatch samples the row is met at every corner (signoff sim
signoff/mural.toml distortion --corner ss, tt, ff): worst -56.0 dB at ss,
-56.3 dB at tt and -56.9 dB at ff, all sample 4. The mismatch step between
the pairs' offsets at the single handover is now the largest term.
