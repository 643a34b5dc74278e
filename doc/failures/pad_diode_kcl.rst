Pad diodes that break KCL at the pad
====================================

Cause
-----

The six junction diodes of mural_pad_esd were written with ``pj=``. The kit's
pd2nw and pw2nd subcircuits take ``perim`` and drop ``pj`` without a word, so
each diode had 1 um of perimeter. Each also kept its default internal series
resistance (``rs_int``, near 1 nohm), which adds an internal node on which
ngspice accepts points that miss KCL by microamperes at a high-impedance
node. In the whole circuit this showed as ringing of about 15 mV at 20 MHz on
the pad and as thousands of rejected time steps, which the register in
d_cosim cannot undo. benches/sequence.sp ran for over 25 minutes at tt
without finishing.

Fix
---

Every pd2nw and pw2nd instance, in the cell and in the buffer benches, now
has ``perim=`` and ``rs_int=0``, as the kit's own ``_esd`` diodes do. The
whole 101 us sequence then ran at tt in 43 s of CPU time with a worst pad
error of 0.042 mV over the eight channels and the return from power-down
(``signoff sim signoff/mural.toml sequence --corner tt``, schematic).

The parasitic well diodes of mural_tswitch (ps2dn) keep a fixed series
resistance that the kit gives no parameter for. They were left in place,
because the sequence above ran with them in 43 s and within 0.05 mV.
