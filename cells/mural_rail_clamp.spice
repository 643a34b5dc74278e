* ----------------------------------------------------------------------
* mural_rail_clamp.spice   RC-triggered NMOS rail clamp
* ----------------------------------------------------------------------
.subckt mural_rail_clamp vdd vss

* ----------------------------------------------------------------------
* Trigger, tau near 1 us
* ----------------------------------------------------------------------
* 250 kohm of res_high_po with 4 pF of MIM. A supply ramp slower than about 7 us leaves the clamp off.
xrt vdd trig vss sky130_fd_pr__res_high_po w=0.35 l=270
xct trig vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* ----------------------------------------------------------------------
* Driver chain
* ----------------------------------------------------------------------
* The first stage switches near mid-rail, so the lag of the trigger on a 10 us supply ramp
* (0.18 V) never turns it over, even in weak inversion at 85 C. A zap on the unpowered macro
* starts with the trigger at vss and fires it at any threshold.
xi1p d1 trig vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xi1n d1 trig vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* The last stage drives 60 fingers of gate. Its PMOS is off whenever the rail is up, and at
* L = 0.25 it leaks under 1 nA at ff, 85 C, against 3.7 uA for 80 um at L = 0.15.
xi3p gate d2 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xi3n gate d2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ----------------------------------------------------------------------
* Clamp device, 1800 um of nfet_01v8
* ----------------------------------------------------------------------
* L = 0.18 um, 3.7 nA each off at ff, 85 C. Six instances of 300 um in 60 fingers each.
xm1 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=45 pd=322 ps=332
xm2 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=45 pd=322 ps=332
xm3 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=45 pd=322 ps=332
xm4 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=45 pd=322 ps=332
xm5 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=45 pd=322 ps=332
xm6 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=45 pd=322 ps=332

* estimated wire loads
Cwire_gate gate vss 100f
.ends mural_rail_clamp
