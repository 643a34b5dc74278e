* ----------------------------------------------------------------------
* cells.spice   cells of the stress measure test deck
* ----------------------------------------------------------------------

* Level 1
.subckt macro pad vdd vss
xcore core vdd vss core_cell
.if (hv_pad == 1)
xpad core pad en vdd vss pad_hv
.else
xpad core pad vdd vss pad_std
.endif
rsense core vss 1k
.ends macro

* Level 2, core side
.subckt core_cell out vdd vss
XN1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 out in src vdd sky130_fd_pr__pfet_01v8_lvt w={2 * 1} l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
rsrc vdd src 1k
.ends

* Level 2, pad side
.subckt pad_hv core pad en vdd vss
xsw core pad gate vdd vss switch
xdiode pad rail sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 rs_int=0
xrail rail vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xclamp rail trig vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends

* Level 3
.subckt switch a b gate vdd vss
xn a gate b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xthin mid gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* A second definition, which ngspice ignores
.subckt switch a b gate vdd vss
xn a gate b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xthin b gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* The standard pad, which hv_pad = 0 would choose
.subckt pad_std core pad vdd vss
xesd pad vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Outside the macro
.subckt spare pad vdd vss
xm pad vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt load vdd vss
rload vdd vss 10k
cload vdd vss 1p
.ends
