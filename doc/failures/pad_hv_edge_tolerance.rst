Pad current after an edge read from a 50 ohm tester
===================================================

The first run of benches/hv_pad_edge.sp gave 99.9 nA at ff, 85 C, 1 us after the 0 V to 5.5 V edge, with the current flowing out of the pad.

Cause
-----

The current was read from the source behind the 50 ohm tester, at the default tolerances (reltol 1e-4). At 5.5 V a node is solved to about 0.55 mV, which is 11 uA through 50 ohm, so the figure was numerical. The device currents at the pad summed to about 20 nA into the macro.

Fix
---

The edge and stress benches set reltol = 1e-6, vntol = 1e-10 and abstol = 1e-15. The same run then gave 21 nA into the pad, and the bench takes 5 s a state.
