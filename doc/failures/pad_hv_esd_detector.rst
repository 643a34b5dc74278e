ESD detector of the tolerant pad undefined at a low rail and timed under a pulse
===============================================================================

With the slew-triggered clamp of cells/mural_pad_hv.spice, benches/hv_pad_current.sp gave 0.5 uA to 3.1 uA at pad levels of 0.5 V to 1.5 V at tt and ss, 85 C (ff 37 nA), and the figure moved with gmin. In benches/pad_zap.sp the clamp released about 90 ns into the 1.33 A pulse and the pad reached 14.05 V at ff, 0 C, and the run at ss stopped at 12 ns with a time step too small at esd_level_foot.

Cause
-----

Below about 2 V of rail, esd_detect, esd_level, esd_level_n, esd_trigger and esd_level_foot were set only by the ratio of leakage currents, so the clamp's gate driver could half-conduct. The driver was held by a capacitor that xkeep discharged, which made it a timer. The level-triggered replacement first kept its string of eight PMOS diodes in separate n-wells. Its inner nodes then carried femtoamperes at a low rail, and the operating point at gmin = 1e-15 did not converge at pad levels of 0.4 V to 0.6 V (tt, 85 C). ngspice fell back to a transient operating point and printed 59 uA to 86 uA of pad current there.

Fix
---

The slew trigger and the held driver are removed. Five PMOS diodes in one n-well on the rail feed two NMOS diodes, xdetect drives esd_detect against 3.4 Mohm of res_high_po to the rail, and esd_level, esd_drive and esd_gate are each pulled to a rail by a resistor or a conducting device at every rail level. The clamp stays on for as long as the rail is above the trip. benches/hv_esd.sp runs the pad network alone, unpowered. Its figures are listed below.

============  ===========  ======  ==========  ============  =================
Corner        Pad current  Trip    Rail peak   Rail, 159 ns  Core side, peak
============  ===========  ======  ==========  ============  =================
tt, 85 C      11.9 nA      6.85 V  9.10 V      8.33 V        1.68 V
ff, 85 C      27.8 nA      6.67 V  8.69 V      8.26 V        1.78 V
ss, 0 C       2.3 nA       7.30 V  9.11 V      7.39 V        1.45 V
============  ===========  ======  ==========  ============  =================

The pad current is that of the whole pad network at 5.5 V. At ss, 0 C the operating point at gmin = 1e-15 still fails from 0.5 V to 2.0 V of pad, and at gmin = 1e-12 the figures at 5.5 V differ by 7.5 nA, which is the current of gmin itself.
