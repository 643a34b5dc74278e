Native branch of the tolerant pad conducts with vdd at 0 V
==========================================================

The first series element behind the native NMOS was a transmission gate of nfet_01v8 and pfet_01v8_lvt, off with en low. In a cell-level run with the buffer's output devices on the core side and vdd held at 0 V, the pad drew 1 uA to 3.9 uA at ff, 85 C for pad levels from 0.2 V to 5.5 V.

Cause
-----

With vdd at 0 V the PMOS of the gate had its gate at vss and its source on middle, so it conducted, and the buffer's output PMOS carried the current on into vdd. Middle then stayed near 0.15 V and the native, with its gate at vss, stayed on. Holding the PMOS gate up from the pad through a long native left 0.3 uA, because pfet_01v8_lvt at L = 1 still passes about 1 nA/um at Vgs = 0 at ff, 85 C.

Fix
---

The series element is one nfet_01v8_lvt, off whenever on is low, and middle rises to about 0.35 V, where the native pinches off (15 nA at ff, 85 C in the same run). Without a PMOS the native branch stops near 1 V at ss, 0 C, so the switch PMOS's n-well follows outer while the switch is on, which removes its body effect. The worst resistance of switch and series resistor is 1.79 kohm at 0.96 V at ss, 0 C, against 1 kohm budgeted; the rows that it enters are met (thd, settling, function).
