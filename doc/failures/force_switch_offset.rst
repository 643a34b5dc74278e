Force mode offset from the muted output stage
=============================================

In force mode the tester drives the pad and the force switch joins the core
side of the pad network to the mux node. The mux node should follow a
10 kohm tester source to 1 mV within 5 us at every corner.

Cause
-----

With the output stage muted, gate_p sits at vdd and the low-threshold output
PMOS (200 um wide) still leaks. At ff, 85 C it sources 296 nA into the core
side at 0.1 V, which the tester's 10 kohm turns into a 3.0 mV offset between
the tester's source and the mux node (benches/force_switch.sp, figure
follow_offset_mv). No size of the force switch changes it. The step itself
settles to 1 mV of its final value in 1.3 us at ss and at ff, set by the
tester's 10 kohm and 10 pF.

The same leakage shows in benches/core_channel.sp, where the buffer is
powered down with its core side floating. At ff the core side rises to about
1.9 V. With the first force switch, whose bodies were tied to out, the force
NMOS's p-well then conducted into the mux node and the reading of channel 0
at ff moved from 1.79 kohm to 2.11 kohm (doc/failures/force_switch_body.rst).

Fix
---

None in the core. The offset stays inside the 20 mV that the quiet selection
allows the tester, and a tester with a lower source impedance reduces it in
proportion.
