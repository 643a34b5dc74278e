* ----------------------------------------------------------------------
* mural_bias.spice   beta-multiplier current reference with start-up
* ----------------------------------------------------------------------
.subckt mural_bias ibias en vdd vss

* ----------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Core, weak inversion
* ----------------------------------------------------------------------
* I = n Vt ln(K) / R with K = 8 and R = 40 kohm gives about 2 uA at tt.
* Lengths of 2 um keep the mirrors at 0.5 uA/um, where the tables give gm/ID near 20 /V for the NMOS.
xn1  vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2a vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2e vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2f vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2g vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2h vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40 kohm of res_high_po, 0.35 um wide, sets the current
xr1  vs vss vss sky130_fd_pr__res_high_po w=0.35 l=40
* Regular PMOS at L = 2 um, so the output mirror leaks nothing into the buffer in power-down
xp3 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------
* Output mirror, 1:1 into the buffer
* ----------------------------------------------------------------------
xp5 ibias vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------
* The weak pull-up is five 16 um devices in series, so the sense branch adds little when running.
* L = 20 is avoided, because its ss bin fails the BSIM4 parameter check (Pclm < 0) in a plain .lib run.
xsp0  su1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1  su2 enb su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2  su3 enb su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3  su4 enb su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4  sense enb su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn  sense vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu  vp sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------
xoffp vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffs sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cwire_vp vp vss 5f
Cwire_vn vn vss 5f
.ends mural_bias
