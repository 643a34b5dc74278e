* ----------------------------------------------------------------------
* mural_analog.spice   every analog block of MURAL, loop closed
* ----------------------------------------------------------------------
.include mural_core.spice
.include mural_bias.spice
* The configuration chooses the pad network, the schematic of mural_pad
.include mural_pad_choice_esd.spice
.include mural_rail_clamp.spice

.subckt mural_analog node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd vss

* ----------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------
* The loop closes at the core side of the pad network, where stability benches break it
xcore node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7
+ connect force mute mux core core ibias en vdd vss mural_core
xwells node0 node1 node2 node3 node4 node5 node6 node7
+ middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7 mux vdd vss mural_core_wells
xpad core pad en vdd vss mural_pad

* ----------------------------------------------------------------------
* Bias and supply protection
* ----------------------------------------------------------------------
xbias ibias en vdd vss mural_bias
xclamp vdd vss mural_rail_clamp

* estimated wire loads
Cwire_core    core    vss 20f
Cwire_ibias   ibias   vss 10f
Cwire_en      en      vss 15f
Cwire_connect connect vss 15f
Cwire_force   force   vss 15f
Cwire_mute    mute    vss 15f
.ends mural_analog
