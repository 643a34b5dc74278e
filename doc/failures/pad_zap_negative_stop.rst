Pad discharge of negative polarity stops the transient
======================================================

With the force switch in the core, benches/pad_zap.sp stopped in its negative pass at tt (80 ns) and ss (128 ns) with "Timestep too small ... trouble with node vdd". The positive pass and both passes at ff finished, and the rail clamp bench stopped at tt too until the middle junction capacitors were returned to vss (the comment in cells/mural_tswitch.spice).

Cause
-----

The pulse pulls the pad to -0.96 V and the core side to -0.75 V. The force switch's NMOS have their gates at vss, so once the core side is more than a threshold below vss they conduct, and the mux node follows to about -0.27 V. The n-wells on the mux node are modelled in mural_core_wells by the kit's parasitic ps2dn diode, whose fixed internal series resistance cannot be set to zero, and in forward bias the run's time step collapsed. The same run finished with those diodes removed (3.10 V positive, tt), and with the mux-side NMOS of the force switch removed. Gear integration, a smaller maximum step, reltol=1e-3, abstol, gmin, KLU and rshunt each left the run stopping.

Fix
---

None yet. The row pad_zap stands in signoff/pending with the figures that the runs reached. Both the core side's negative excursion (-0.79 V at most when the run stopped) and its positive peak (3.16 V at ss) stay inside 3.3 V.
