MURAL buffered-path distortion, 10 kHz sine from 100 kohm
* ----------------------------------------------------------------------
* distortion.sp   THD of the buffered path into 10 pF
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8
* record R6 sets rsource to 1 ohm to leave out the current through the source
.param rsource=100k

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
* channel 0 carries 1.4 Vpp at 10 kHz, the others sit at their nominal levels
vnode0     source0    0          dc {vdd/2} sin({vdd/2} 0.7 10k)
vnode1     source1    0          0.4
vnode2     source2    0          0.4
vnode3     source3    0          0.6
vnode4     source4    0          0.4
vnode5     source5    0          {vdd-0.65}
vnode6     source6    0          0.5
vnode7     source7    0          {vdd-0.2}
rnode0     source0    node0      {rsource}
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
* Five periods
* ----------------------------------------------------------------------
* The 1 us maximum step is the coarsest that the FFT of ten harmonics accepts,
* and it gives the THD of a 0.1 us step within 0.005 dB.
.control
set num_threads=1
set wr_vecnames=false
save v(pad)
tran 1u 500u 0 1u
wrdata distortion.dat v(pad)
.endc
.end
