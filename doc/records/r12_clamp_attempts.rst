R12 rail clamp attempts
=======================

The rail clamp is 1800 um of nfet_01v8 at L = 0.18 um, driven by three
inverters from a 250 kohm and 4 pF trigger. Each attempt below was run
from the schematic with the commands that follow, and make record-r12
writes the printout of the present cell to r12_clamp_ramps.txt.

::

    signoff sim benches/records.toml clamp_ramp --corner C --at temp=0,85   (C = tt, ss, ff)
    signoff sim signoff/mural.toml clamp --corner C                          (C = tt, ss, ff)

1 Attempts
----------

The table below gives the change made in each attempt.

=======  ==================================================================
Attempt  Change to cells/mural_rail_clamp.spice
=======  ==================================================================
0        none, the cell of commit 351cedc
1        first stage 1.5 um / 0.25 um PMOS against 1 um / 0.5 um NMOS in
         place of 8 um / 0.15 um against 0.5 um / 0.5 um, last-stage PMOS
         120 um at L = 0.25 um in place of 80 um at L = 0.15 um
2        first stage 4 um / 0.25 um against 3 um / 0.5 um, last-stage PMOS
         160 um at L = 0.25 um (the cell as committed)
=======  ==================================================================

2 Figures
---------

The table below gives the peak clamp current on each ramp (the worst of
0 C and 85 C), the clamp's off-current at 85 C and the VDD peak under the
1.33 A, 150 ns pulse. The pulse figures of attempt 0 are the .ci/run
figures in README.md.

=======  ======  ===============  ================  ===============  ==============
Attempt  Corner  10 us ramp peak  1 us ramp peak    Off at 85 C      Pulse VDD peak
=======  ======  ===============  ================  ===============  ==============
0        tt      8.49 mA          565 mA            240 nA           2.42 V
0        ss      11.1 mA          432 mA            28.3 nA          2.42 V
0        ff      5.92 mA          705 mA            2849 nA          2.52 V
1        tt      1.78 uA          565 mA            18.4 nA          3.09 V
1        ss      1.73 uA          433 mA            12.3 nA          3.23 V
1        ff      1.71 uA          709 mA            30.5 nA          2.91 V
2        tt      1.78 uA          569 mA            18.4 nA          2.70 V
2        ss      1.71 uA          435 mA            12.3 nA          2.82 V
2        ff      1.76 uA          712 mA            30.5 nA          2.58 V
=======  ======  ===============  ================  ===============  ==============

On the 10 us ramp the peak of attempts 1 and 2 is the displacement
current of the trigger and the gates, at 0 C and 85 C alike, and the clamp
gate stays below 0.16 V. The 1 us ramp still turns the clamp fully on
(gate at 1.4 V to 1.7 V), which the 10 us ramp rule covers. The off-current
of attempt 2 at ff, 85 C is the clamp device itself (6 x 3.7 nA), against
3.7 uA in the 80 um last-stage PMOS of attempt 0.

Attempt 1 raised the pulse peak, because the weaker first stage and the
longer last-stage PMOS turn the clamp on later. Attempt 2 widened both and
keeps 0.48 V of margin to 3.3 V at ss. Its plateau (2.41 V tt, 2.41 V ss,
2.51 V ff) is that of attempt 0.
