* ----------------------------------------------------------------------
* mural_pad_esd.spice   dual-diode pad network with secondary clamp
* ----------------------------------------------------------------------
.subckt mural_pad_esd core pad vdd vss

* ----------------------------------------------------------------------
* Primary diodes at the pad
* ----------------------------------------------------------------------
* 2 x 100 um2 with 2 x 60 um of perimeter each way carries 1.33 A at about 1.5 V of drop.
xdp1 pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=60 rs_int=0
xdp2 pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=60 rs_int=0
xdn1 vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=60 rs_int=0
xdn2 vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=60 rs_int=0

* ----------------------------------------------------------------------
* Series resistor
* ----------------------------------------------------------------------
* About 590 ohm of res_high_po at tt. Under a 1.33 A pad discharge the core side rises about
* 0.7 V above the rail, where the buffer's output PMOS takes nearly all of the resistor's current
* and the secondary diodes little of it. l = 6 um, three times the first length (270 ohm), keeps
* the core side at 3.16 V at ss against 3.3 V (benches/pad_zap.sp). 4 um wide for that current.
xrs pad core vss sky130_fd_pr__res_high_po w=4 l=6

* ----------------------------------------------------------------------
* Secondary diodes at the core side
* ----------------------------------------------------------------------
xds1 core vdd sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=14 rs_int=0
* A negative discharge into the pad pulls the core side below vss until xds2 and the output NMOS's
* drain conduct. At 10 um2 the core side reached -0.75 V at tt, the force switch's NMOS then pulled
* the mux node below vss, and the transient stopped there. 160 um2 (16 um by 10 um) holds it at
* -0.70 V, and the run completes at tt and ss.
xds2 vss core sky130_fd_pr__diode_pw2nd_05v5 area=160 perim=52 rs_int=0

* estimated wire loads
Cwire_pad pad vss 50f
Cwire_core core vss 10f
.ends mural_pad_esd
