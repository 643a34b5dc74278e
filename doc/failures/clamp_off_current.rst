Rail clamp off-current at 85 C
==============================

The clamp device is 1800 um of nfet_01v8 at L = 0.18 um, and the cell gives
its off-current as about 3 nA at 85 C. The supply bench
(benches/supply.sp, schematic, signoff sim) measured the power-down current
of the macro and the register at each corner, as the table below shows.
The row powerdown_current holds only at tt, where it is met.

=======  ======  =======  ==================
Corner   VDD     Temp     Power-down current
=======  ======  =======  ==================
tt       1.80 V  27 C     10.8 nA
ss       1.62 V  0 C      2.1 nA
ff       1.98 V  85 C     2960 nA
=======  ======  =======  ==================

Cause
-----

An operating point of the same deck at ff, 85 C, with a 0 V source in the
supply of each block, put 2.85 uA in the rail clamp with its gate at
0.2 mV, 25 nA in the buffer and 13 nA in the register. At tt, 85 C and
1.8 V the clamp took 240 nA. The clamp's off-current at 85 C is therefore
near 100 times the figure in the cell, and it sets the power-down current
of a hot part.

An operating point of the cell alone at ff, 85 C (schematic) then put
3.73 uA in the last-stage PMOS of the driver chain (80 um at L = 0.15 um,
off whenever the rail is up), 0.39 uA in the first-stage PMOS and 22 nA in
the clamp device, whose off-current is as the cell gives it.

Fix
---

Both PMOS of the chain that are off in operation moved to L = 0.25 um
(160 um and 4 um), where they leak a few pA/um. The clamp bench of the
ramp record (benches/clamp_ramp.sp, make record-r12) gave 30.5 nA at
ff, 85 C and 18.4 nA at tt, 85 C, and the supply bench gave 3.29 nA of
power-down current at tt and 143 nA at ff. doc/records/r12_clamp_attempts.rst
lists the attempts with their figures.
