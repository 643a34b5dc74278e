MURAL whole-circuit sequence, eight channels, power-down and back
* ----------------------------------------------------------------------
* sequence.sp   all channels in turn through the serial register
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.include ../cells/mural_register_rtl.spice
.include frames_sequence.inc
.param vdd=1.8

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* ----------------------------------------------------------------------
* Monitored nodes, nominal levels behind 100 kohm
* ----------------------------------------------------------------------
.param level0=1.2 level1=0.4 level2=0.4 level3=0.6 level4=0.4 level5={vdd-0.65} level6=0.5 level7={vdd-0.2}
vnode0 source0 0 {level0}
vnode1 source1 0 {level1}
vnode2 source2 0 {level2}
vnode3 source3 0 {level3}
vnode4 source4 0 {level4}
vnode5 source5 0 {level5}
vnode6 source6 0 {level6}
vnode7 source7 0 {level7}
rnode0 source0 node0 100k
rnode1 source1 node1 100k
rnode2 source2 node2 100k
rnode3 source3 node3 100k
rnode4 source4 node4 100k
rnode5 source5 node5 100k
rnode6 source6 node6 100k
rnode7 source7 node7 100k
cnode0 node0 0 1p
cnode1 node1 0 1p
cnode2 node2 0 1p
cnode3 node3 0 1p
cnode4 node4 0 1p
cnode5 node5 0 1p
cnode6 node6 0 1p
cnode7 node7 0 1p

* ----------------------------------------------------------------------
* Register and macro
* ----------------------------------------------------------------------
xregister sclk rst_n cs_n sdi sdo sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en connect force mute vdd 0 mural_register_rtl
csdo sdo 0 5p
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog

* Tester input, 10 pF
ctester pad 0 10p

* While a frame leaves power-down every channel is open, and the waking buffer pulls the
* floating mux node below vss, where the step can fall to 1e-21 s (ss, and tt at 0 C).
* A 1 Tohm shunt on every node, 2 pA at 2 V, lets the run pass.
.option rshunt=1e12

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Each window is the last 0.5 us of a 10 us slot after the channel's frame.
.control
save v(pad) v(node0) v(node1) v(node2) v(node3) v(node4) v(node5) v(node6) v(node7)
tran 5n 101u 0 5n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 pad_back )
set measures = ( $measures src0 src1 src2 src3 src4 src5 src6 src7 src_back )
foreach name $measures
  let $name = 1e99
end

* pad and node in each window
meas tran pad0 avg v(pad) from=10.5u to=11u
meas tran pad1 avg v(pad) from=20.5u to=21u
meas tran pad2 avg v(pad) from=30.5u to=31u
meas tran pad3 avg v(pad) from=40.5u to=41u
meas tran pad4 avg v(pad) from=50.5u to=51u
meas tran pad5 avg v(pad) from=60.5u to=61u
meas tran pad6 avg v(pad) from=70.5u to=71u
meas tran pad7 avg v(pad) from=80.5u to=81u
meas tran pad_back avg v(pad) from=100.5u to=101u
meas tran src0 avg v(node0) from=10.5u to=11u
meas tran src1 avg v(node1) from=20.5u to=21u
meas tran src2 avg v(node2) from=30.5u to=31u
meas tran src3 avg v(node3) from=40.5u to=41u
meas tran src4 avg v(node4) from=50.5u to=51u
meas tran src5 avg v(node5) from=60.5u to=61u
meas tran src6 avg v(node6) from=70.5u to=71u
meas tran src7 avg v(node7) from=80.5u to=81u
meas tran src_back avg v(node5) from=100.5u to=101u
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end

* pad error against the node
let errors = vector(9)
let errors[0] = abs(pad0 - src0)
let errors[1] = abs(pad1 - src1)
let errors[2] = abs(pad2 - src2)
let errors[3] = abs(pad3 - src3)
let errors[4] = abs(pad4 - src4)
let errors[5] = abs(pad5 - src5)
let errors[6] = abs(pad6 - src6)
let errors[7] = abs(pad7 - src7)
let errors[8] = abs(pad_back - src_back)

* pad error of each channel and after power-down, in mV
let channel0_error_mv = errors[0] * 1000
let channel1_error_mv = errors[1] * 1000
let channel2_error_mv = errors[2] * 1000
let channel3_error_mv = errors[3] * 1000
let channel4_error_mv = errors[4] * 1000
let channel5_error_mv = errors[5] * 1000
let channel6_error_mv = errors[6] * 1000
let channel7_error_mv = errors[7] * 1000
let return_error_mv = errors[8] * 1000
let error_mv = vecmax(errors) * 1000
if missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  print channel0_error_mv channel1_error_mv channel2_error_mv channel3_error_mv
  print channel4_error_mv channel5_error_mv channel6_error_mv channel7_error_mv
  print return_error_mv error_mv
end
.endc
.end
