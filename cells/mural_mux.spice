* ----------------------------------------------------------------------
* mural_mux.spice   eight T-switch channels on one mux node
* ----------------------------------------------------------------------
.subckt mural_mux node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect out vdd vss

* ----------------------------------------------------------------------
* Channels
* ----------------------------------------------------------------------
xchannel0 node0 out sel0 connect vdd vss mural_tswitch
xchannel1 node1 out sel1 connect vdd vss mural_tswitch
xchannel2 node2 out sel2 connect vdd vss mural_tswitch
xchannel3 node3 out sel3 connect vdd vss mural_tswitch
xchannel4 node4 out sel4 connect vdd vss mural_tswitch
xchannel5 node5 out sel5 connect vdd vss mural_tswitch
xchannel6 node6 out sel6 connect vdd vss mural_tswitch
xchannel7 node7 out sel7 connect vdd vss mural_tswitch

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
* Mux bus, about 60 um past eight channels
Cwire_out     out     vss 12f  $ estimated wire load
* Node wires, about 20 um each from the channel to the block edge
Cwire_node0   node0   vss 4f   $ estimated wire load
Cwire_node1   node1   vss 4f   $ estimated wire load
Cwire_node2   node2   vss 4f   $ estimated wire load
Cwire_node3   node3   vss 4f   $ estimated wire load
Cwire_node4   node4   vss 4f   $ estimated wire load
Cwire_node5   node5   vss 4f   $ estimated wire load
Cwire_node6   node6   vss 4f   $ estimated wire load
Cwire_node7   node7   vss 4f   $ estimated wire load
* Connect line, down the outer side of each column and over the top (134 fF extracted)
Cwire_connect connect vss 130f $ estimated wire load

.ends mural_mux
