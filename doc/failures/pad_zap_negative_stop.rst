Pad discharge of negative polarity stops the transient
======================================================

With the force switch in the core, benches/pad_zap.sp stopped in its negative pass at tt (80 ns) and ss (128 ns) with "Timestep too small ... trouble with node vdd". The positive pass and both passes at ff finished, and the rail clamp bench stopped at tt too until the middle junction capacitors were returned to vss (the comment in cells/mural_tswitch.spice).

Cause
-----

The pulse pulls the pad to -0.96 V and the core side to -0.75 V. The force switch's NMOS have their gates at vss, so once the core side is more than a threshold below vss they conduct, and the mux node follows to about -0.27 V. The n-wells on the mux node are modelled in mural_core_wells by the kit's parasitic ps2dn diode, whose fixed internal series resistance cannot be set to zero, and in forward bias the run's time step collapsed. The same run finished with those diodes removed (3.10 V positive, tt), and with the mux-side NMOS of the force switch removed. Gear integration, a smaller maximum step, reltol=1e-3, abstol, gmin, KLU and rshunt each left the run stopping.

Fix
---

The secondary diode from vss to the core side grew from 10 um2 to 160 um2 (16 um by 10 um). It holds the core side at -0.70 V at tt, -0.73 V at ss and -0.62 V at ff, the force switch's NMOS stay nearly off, and the run completes at every corner (3.10 V, 3.16 V and 3.09 V positive). 40 um2 still stopped at tt, and 80 um2 stopped at tt but not at ss, so the size has little margin against this stop. The larger diode adds about 0.15 pF at the core side at mid-rail (from the kit's junction parameters), inside the loop, where phase_margin at ff moved from 67.5 deg to 68.6 deg and settling at ss from 1.021 us to 1.025 us.
