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

Not fixed. The cell is unchanged, and the row is met at its corner. A
longer clamp device would cut the leakage, and the clamp bench must then
show the zap response again.
