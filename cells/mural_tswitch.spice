* ----------------------------------------------------------------------
* mural_tswitch.spice   T-switch channel with local supply
* ----------------------------------------------------------------------
.subckt mural_tswitch in out sel connect vdd vss

* ----------------------------------------------------------------------
* Local supply, higher of vdd and in
* ----------------------------------------------------------------------
* Without vdd the inverter and the sense stage run from in through xsupply_node, so the PMOS gates
* follow a live node and the shunt stays on. xsense turns xsupply_vdd fully on whenever vdd is up,
* because a gate tied to in would leave local floating for a node at vdd.
xsupply_vdd  local vdd_b vdd   local sky130_fd_pr__pfet_01v8 w=1    l=0.25 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* L = 1 keeps its off-current into in near 1 pA at ff, 85 C (0.42 um at L = 0.25 leaks 49 pA)
xsupply_node local vdd   in    local sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_p     vdd_b vdd   local local sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_n     vdd_b vdd   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Select inverter
* ----------------------------------------------------------------------
* Drives about 20 fF of gate, xgate2_p and the shunt
xinv_p       sel_b sel   local local sky130_fd_pr__pfet_01v8 w=1    l=0.25 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xinv_n       sel_b sel   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Node-side gate drive, sel and connect
* ----------------------------------------------------------------------
* On local, as the select inverter is, so a live node without vdd holds gate1_b at the node and
* gate1 at vss. gate1_b and gate1 cross mid-rail 0.2 ns to 1.6 ns apart, so the two gates' charges
* largely cancel at in: 4 fC to 10 fC into a 10 pF node as gate1 closes and 10 fC to 16 fC as it
* opens, at tt, ss and ff with mux and middle at the node's level.
xnand_p_sel     gate1_b sel      local    local sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, L = 0.25 as xinv_p, leaks only while vdd feeds local
xnand_p_connect gate1_b connect  local    local sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnand_p_sel
xnand_n_sel     gate1_b sel      nand_mid vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the stack still pulls 20 fF down in 0.2 ns
xnand_n_connect nand_mid connect vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnand_n_sel
xdrive_p        gate1   gate1_b  local    local sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 as xsupply_node, a live node without vdd loses 1.4 pA to it against 27 pA at L = 0.25
xdrive_n        gate1   gate1_b  vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 12 fF of xgate1_n

* ----------------------------------------------------------------------
* Series gates
* ----------------------------------------------------------------------
* Regular PMOS, not pfet_01v8_lvt: the low-threshold device leaks 205 nA/um at Vgs = 0 (ff, 85 C),
* which an off gate sees whenever its node or the mux node sits at vdd.
* Each PMOS well is tied to its outer side and each NMOS sits in a p-well on middle inside a deep
* n-well on vdd, so neither has body effect when selected. The channel then peaks at 19.0 kohm
* near 0.97 V at ss, 0 C, 1.62 V.
* NMOS at L = 0.3 conducts best near 0.9 V in this bin (34 kohm um against 53 kohm um at L = 0.18)
* and leaks 6.8 pA/um at ff, 85 C, 1.98 V. Width is set by the 40 pA budget of an open second gate.
xgate1_n     in    gate1   middle middle sky130_fd_pr__nfet_01v8 w=4 l=0.3  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
* PMOS at L = 0.25 leaks only 5 pA/um, mostly junction, against 2.5 nA/um at L = 0.18.
* Width sets the resistance peak near 1.0 V, where the NMOS is nearly off.
xgate1_p     in    gate1_b middle in     sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate2_n     out   sel     middle middle sky130_fd_pr__nfet_01v8 w=4 l=0.3  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xgate2_p     out   sel_b   middle out    sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------
* L = 0.18 leaks 4 pA at 1.98 V against 47 pA at L = 0.15.
xshunt       middle sel_b vss  vss   sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------
* Areas estimated for wells around the devices above. The kit has no n-well to substrate model, so the deep n-well
* diode stands in.
xnwell_in    vss in    sky130_fd_pr__model__parasitic__diode_ps2dn area=15 perim=21
xnwell_out   vss out   sky130_fd_pr__model__parasitic__diode_ps2dn area=15 perim=21
xnwell_local vss local sky130_fd_pr__model__parasitic__diode_ps2dn area=6  perim=10
xdnwell      vss vdd   sky130_fd_pr__model__parasitic__diode_ps2dn area=28 perim=22
* The p-well on middle in the deep n-well on vdd is an estimated capacitor, because the kit's pw2dn
* diode has a fixed series resistance that makes the operating point miss KCL on middle, and a pw2nd
* stand-in of the same charge leaks 29 pA at ff, 85 C where the junction leaks 1.5 pA. 34.5 fF holds
* the pw2dn charge at tt over 0 V to 1.8 V of reverse bias for the drawn pocket (81.4 um2, 36.5 um),
* as layout/mural_core.py computes it for mural_core_wells. It returns to vss, the same while vdd
* is steady, because on vdd it stopped the time step at the edges of a 1.33 A pulse into the
* unpowered macro.
Cwell_middle middle vss 34.5f

.ends mural_tswitch
