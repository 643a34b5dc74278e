MURAL model parameters, buffer slew rate and input recovery
* ----------------------------------------------------------------------
* model_slew.sp   closed-loop buffer, 1 V steps on the mux node
* ----------------------------------------------------------------------
.include header.spice
.include cells.spice
.include hierarchy.spice
.option rshunt=1e12

* ----------------------------------------------------------------------
* Supply, enable and select
* ----------------------------------------------------------------------
vsupply    supply     0          {vdd}
rsupply    supply     vdd        0.5
venable    en_src     0          {vdd}
renable    en_src     en         50
vdeselect  sel_off    0          0
rsel0      sel_off    sel0       50
rsel1      sel_off    sel1       50
rsel2      sel_off    sel2       50
rsel3      sel_off    sel3       50
rsel4      sel_off    sel4       50
rsel5      sel_off    sel5       50
rsel6      sel_off    sel6       50
rsel7      sel_off    sel7       50

* ----------------------------------------------------------------------
* Open channels at their nominal levels behind 100 kohm
* ----------------------------------------------------------------------
vnode0     source0    0          1.2
vnode1     source1    0          0.4
vnode2     source2    0          0.4
vnode3     source3    0          0.6
vnode4     source4    0          0.4
vnode5     source5    0          {vdd-0.65}
vnode6     source6    0          0.5
vnode7     source7    0          {vdd-0.2}
rnode0     source0    node0      100k
rnode1     source1    node1      100k
rnode2     source2    node2      100k
rnode3     source3    node3      100k
rnode4     source4    node4      100k
rnode5     source5    node5      100k
rnode6     source6    node6      100k
rnode7     source7    node7      100k

* ----------------------------------------------------------------------
* Mux node stepped between the settling levels
* ----------------------------------------------------------------------
* 10 kohm, as the settling case drives each node, still puts the mux node's
* own edge far inside the slew time, and the mux node shows the current
* that the input draws while it recovers.
vstep      step       0          pwl(0 0.4 1u 0.4 1.001u 1.4 4u 1.4 4.001u 0.4)
rstep      step       mux        10k

* ----------------------------------------------------------------------
* Macro level, wired as in mural_analog
* ----------------------------------------------------------------------
xcore      node0 node1 node2 node3 node4 node5 node6 node7
+          sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7
+          vdd 0 0 mux core core ibias en vdd 0 mural_core
xwells     node0 node1 node2 node3 node4 node5 node6 node7
+          middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7 mux vdd 0 mural_core_wells
xpad       core       pad        vdd        0          mural_pad_esd
xbias      ibias      en         vdd        0          mural_bias
xclamp     vdd        0          mural_rail_clamp
cwire_core  core      0          20f
cwire_ibias ibias     0          10f
cwire_en    en        0          15f
ctester    pad        0          10p

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
.control
set wr_vecnames=false
save v(core) v(mux)
tran 1n 7u 0 1n
wrdata model_slew.txt v(core) v(mux)
.endc
.end
