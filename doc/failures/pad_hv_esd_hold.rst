ESD clamp of the tolerant pad held by stored charge under a discharge
=====================================================================

With the level-triggered clamp of commit 35c7d09, esd_sense reached about 0.52 V early in the 1.33 A pulse of benches/pad_zap.sp and 0.63 V to 0.70 V by 150 ns, below its trip of 0.78 V (tt, 85 C). The clamp fired only because the rail's rise coupled esd_level above the inverter's threshold, and it was then held by the charge on esd_level and esd_gate. At ss, 0 C the gate fell to 5.7 V by 150 ns. On the 5.5 V pad edge of 100 ns the same coupling took esd_level to 1.5 V and esd_drive to within 0.64 V of the rail.

1. Cause
--------

esd_level was held down only by 1.7 Mohm, and the drain of xlevelp sits in the n-well on the rail, so any rail edge lifted it. esd_sense and esd_detect were slow. The string charges the 0.2 pF of xcsense with about 1 uA at 8.5 V of rail, and xdetect had to discharge the 1.25 pF of xcdetect with a few microamperes. With esd_level pulled to vss by 50 kohm, the pad network alone (tt, 85 C) let the rail climb to 11.8 V before the level path fired, about 100 ns into the pulse.

2. Design
---------

Every node of the chain after esd_sense is now pulled by a kit resistor of at most 1 Mohm or by a driven device, and the detector is fast enough to take over from the first nanoseconds of the pulse.

* While the clamp's gate is high, xhold_switch joins a second string of five PMOS diodes (W/L eight times that of the string) to esd_sense, and xhold_detect adds xdetect_hold beside xdetect. esd_sense then settles within the pulse, and the clamp releases 0.4 V to 0.7 V below its trip.
* xload is 1 Mohm and xcdetect is 0.1 pF, so xdetect pulls esd_detect down within a few nanoseconds.
* xleveln is 30 kohm, and xlevelp is 20 um wide to lift esd_level against it at ss, 0 C.
* xdrivep is 4 um wide, because the gate capacitance of the 20 um device coupled esd_level up on tester edges.

The hold string is switched at the foot. With the switch at the rail, the string's wells coupled esd_sense to 0.74 V on a tester edge.

3. Results
----------

benches/hv_esd.sp now also ramps the pad from 4 V to 10 V and back in 1 ms each way, and reports the rail levels at which the clamp's gate crosses half the rail (trip and release), together with the lowest esd_sense and clamp gate between 30 ns and 159 ns of the pulse. The table lists its figures for the pad network alone, from `signoff sim benches/records_hv.toml hv_esd` at tt and ff with `--at temp=85` and at ss (0 C).

=========  ======  ========  =========  ===============  =================  ===========  ==========
Corner     Trip    Release   Rail peak  Rail, 60-159 ns  esd_sense, lowest  Pad at 5.5 V  Edge
=========  ======  ========  =========  ===============  =================  ===========  ==========
tt, 85 C   6.91 V  6.36 V    9.01 V     8.33 V           1.18 V             12.7 nA      23.6 nA
ff, 85 C   6.61 V  6.19 V    8.84 V     8.26 V           1.24 V             29.4 nA      62.0 nA
ss, 0 C    7.36 V  6.72 V    8.97 V     7.39 V           1.04 V             not solved   7.9 nA
=========  ======  ========  =========  ===============  =================  ===========  ==========

On a 5.5 V pad edge of 20 ns, cell-level probe decks, which are not kept in the project, gave at most 0.21 V on esd_level, 0.35 V between the rail and esd_drive, and 0.28 V on the clamp's gate, at tt and ff, 85 C and ss, 0 C.

The table below lists the rows of the macro after the fix, with the edge and the pad current at 85 C and pad_zap at the corner's own temperature.

=======  ================  ============  =============  ============
Corner   Edge, 1 us after  Pad at 5.5 V  pad_zap, core  pad_zap, pad
=======  ================  ============  =============  ============
tt       37.1 nA           17.8 nA       2.16 V         9.87 V
ss       30.5 nA           9.20 nA       2.00 V         10.07 V
ff       41.7 nA           40.8 nA       2.22 V         9.75 V
=======  ================  ============  =============  ============

4. Open points
--------------

The edge current of 62.0 nA at ff, 85 C in the block bench has not been traced to a device. The macro's edge row gives 41.7 nA there. The clamp's gate still rises by coupling in the first nanosecond of the pulse, where the rail climbs at several volts per nanosecond, and the level path holds it from about 20 ns on. Below 85 C the operating point at gmin = 1e-15 does not converge at some pad levels, and the block bench then prints the currents of the failed solution (about 10 uA of either sign), while gmin = 1e-12 gives 0.2 nA to 17 nA. The inner nodes of both strings carry only the leakage of thick-oxide devices there, which at ss, 0 C is comparable with 1e-15 S. benches/hv_esd.sp at tt, 27 C reports a gmin shift of 17 uA for that reason. Commit 35c7d09 also failed there, at 0.5 V and 1.0 V of pad. At 85 C the two values of gmin agree.
