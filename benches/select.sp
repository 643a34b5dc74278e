MURAL whole-circuit select, two channel changes
* ----------------------------------------------------------------------
* select.sp   two channel changes through the serial register
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.include ../cells/mural_register_rtl.spice
.include frames_select.inc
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
* Frames at 1 us (channel 7), 11 us (channel 2) and 21 us (channel 0).
* Each window is the last 0.5 us of the 10 us slot after its frame.
.control
save v(pad) v(vdd) v(node7) v(node2) v(node0) v(sel7) v(sel2) v(sel0)
tran 5n 31u 0 5n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( pad7 pad2 pad0 src7 src2 src0 )
set measures = ( $measures sel7_on sel2_on sel7_off sel0_on sel2_off supply_v )
foreach name $measures
  let $name = 1e99
end

meas tran pad7 avg v(pad)   from=10.5u to=11u
meas tran pad2 avg v(pad)   from=20.5u to=21u
meas tran pad0 avg v(pad)   from=30.5u to=31u
meas tran src7 avg v(node7) from=10.5u to=11u
meas tran src2 avg v(node2) from=20.5u to=21u
meas tran src0 avg v(node0) from=30.5u to=31u

* Selection check
* Each slot must end with its own select line high and the previous one low.
meas tran sel7_on  find v(sel7) at=10.9u
meas tran sel2_on  find v(sel2) at=20.9u
meas tran sel7_off find v(sel7) at=20.9u
meas tran sel0_on  find v(sel0) at=30.9u
meas tran sel2_off find v(sel2) at=30.9u
meas tran supply_v find v(vdd)  at=30.9u
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end
let selected = 1
if missed > 0
  let selected = 0
end
if sel7_on < 0.9 * supply_v
  let selected = 0
end
if sel2_on < 0.9 * supply_v
  let selected = 0
end
if sel0_on < 0.9 * supply_v
  let selected = 0
end
if sel7_off > 0.1 * supply_v
  let selected = 0
end
if sel2_off > 0.1 * supply_v
  let selected = 0
end
echo "selections_ok = $&selected"

* Pad error
let error7_mv = abs(pad7 - src7) * 1000
let error2_mv = abs(pad2 - src2) * 1000
let error0_mv = abs(pad0 - src0) * 1000
if missed = 0
  echo "channel7_error_mv = $&error7_mv"
  echo "channel2_error_mv = $&error2_mv"
  echo "channel0_error_mv = $&error0_mv"
end
let error_mv = error7_mv
if error2_mv > error_mv
  let error_mv = error2_mv
end
if error0_mv > error_mv
  let error_mv = error0_mv
end
if selected < 1
  echo "a measure found nothing or a select line was wrong at the end of a slot, so no figure is printed"
else
  echo "error_mv = $&error_mv"
end
.endc
.end
