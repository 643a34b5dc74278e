Wider series NMOS raises the pad current of the tolerant pad
============================================================

The first resized switch of cells/mural_pad_hv.spice had a series NMOS of 400 um at L = 0.15 and a switch PMOS of 1200 um. Its resistance met the budget (0.896 kohm at ss, 0 C), but `signoff sim signoff/mural_hv.toml hv_pad_current --corner ff --at temp=85` rose from 37.1 nA to 64.5 nA in power-down at 5.5 V (52.5 nA with vdd held at 0 V), against 100 nA, and the vdd of the open macro from 0.038 V to 0.076 V.

Cause
-----

With the switch open, the native branch settles where the native's current at pinch-off equals the leakage of the series NMOS, which is off with middle near 0.3 V. Four times the width of nfet_01v8_lvt at L = 0.15 pulled middle from 0.34 V to 0.30 V and let the native pass more. In cell-level operating points at ff, 85 C, power-down with the pad at 5.5 V and the keeper on bias_n in place, the pad drew 26 nA with the old sizes, 62 nA with only the NMOS widened and 27 nA with only the PMOS widened to 1000 um.

Fix
---

The series NMOS is drawn at L = 0.18, and the PMOS takes the rest of the resistance budget (1500 um). The same operating point gives 33 nA into the pad.
