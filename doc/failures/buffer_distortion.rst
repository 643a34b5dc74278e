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

Not fixed. A higher loop gain at 10 kHz or an input pair arrangement with
constant gm would reduce the dynamic term. The node term needs smaller
input capacitance changes at the mux node.
