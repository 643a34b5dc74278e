MURAL buffered-path end-point linearity, slow ramp from 100 kohm
* ----------------------------------------------------------------------
* linearity.sp   end-point INL of the buffered path
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

* ----------------------------------------------------------------------
* Supply, enable and select
* ----------------------------------------------------------------------
vsupply    supply     0          {vdd}
rsupply    supply     vdd        0.5
venable    en_src     0          {vdd}
renable    en_src     en         50
rconnect   en_src     connect    50
rforce     sel_off    force      50
rmute      sel_off    mute       50
vselect    sel_on     0          {vdd}
vdeselect  sel_off    0          0
rsel0      sel_on     sel0       50
rsel1      sel_off    sel1       50
rsel2      sel_off    sel2       50
rsel3      sel_off    sel3       50
rsel4      sel_off    sel4       50
rsel5      sel_off    sel5       50
rsel6      sel_off    sel6       50
rsel7      sel_off    sel7       50

* ----------------------------------------------------------------------
* Monitored nodes
* ----------------------------------------------------------------------
* channel 0 is ramped, the others sit at their nominal levels
vnode0     source0    0          dc 0.1 pwl(0 0.1 10m {vdd-0.1})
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
* Macro and tester input
* ----------------------------------------------------------------------
xmacro     node0 node1 node2 node3 node4 node5 node6 node7
+          sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog

ctester    pad        0          10p

* ----------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------
* A 10 ms ramp stands in for a DC sweep. Under ngbehavior=hsa every point of
* the sweep needed gmin stepping (170 s a run), and the ramp gives the same
* curve within 0.02 mV in 5 s.
.control
set num_threads=1
set wr_vecnames=false
save v(source0) v(pad)
tran 10u 10m 0 10u
wrdata linearity.dat v(source0) v(pad)
.endc
.end
