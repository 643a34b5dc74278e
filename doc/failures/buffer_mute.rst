Buffer mute that left the output stage on
=========================================

Mute must turn both output devices off while the bias, the input pairs and
the summing stage keep running. The first version pulled only gate_p to vdd
and gate_n to vss, through two small switches and a local inverter.

Cause
-----

The class-AB pair (xab_n, xab_p) sits between gate_p and gate_n with its
gates held by the stacked replicas, so pulling the two output gates apart
turned both class-AB devices hard on. In a scratch operating point at tt,
with the buffer closed through the pad network and its mux node at 0.9 V,
gate_p stayed at 0.36 V and gate_n at 0.16 V, the core side went to 1.79 V
and the buffer drew 321 uA.

The gate switches were then drawn at the minimum length, 0.15 um, as the
power-down switches are. At ff, 85 C their off-state conductance on the two
high-impedance summing outputs lowered the least open-loop gain of
buffer_operating_point from 69.8 dB to 69.4 dB.

Fix
---

Mute also pulls ab_p to vdd and ab_n to vss, as power-down does, so the
class-AB pair is off and the replica currents (4 uA each) flow through the
two extra switches. The same operating point then gave gate_p at 1.79 V,
gate_n at 2 mV, the core side at the tester's 0.9 V and 46 uA. The two gate
switches are 0.5 um long, and the least gain at ff is 69.8 dB again
(``signoff sim signoff/mural.toml buffer_operating_point --corner ff``).
