MURAL whole-circuit settling, 1 V channel-to-channel steps
* ----------------------------------------------------------------------
* settling.sp   pad settling after the select edge
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.include ../cells/mural_register_rtl.spice
.include frames_settling.inc
.param vdd=1.8

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* ----------------------------------------------------------------------
* Stepped channels, 10 kohm sources
* ----------------------------------------------------------------------
.param low_level=0.4 high_level=1.4
vnode1 source1 0 {low_level}
vnode6 source6 0 {high_level}
rnode1 source1 node1 10k
rnode6 source6 node6 10k
cnode1 node1 0 1p
cnode6 node6 0 1p

* ----------------------------------------------------------------------
* Other nodes, nominal levels behind 100 kohm
* ----------------------------------------------------------------------
.param level0=1.2 level2=0.4 level3=0.6 level4=0.4 level5={vdd-0.65} level7={vdd-0.2}
vnode0 source0 0 {level0}
vnode2 source2 0 {level2}
vnode3 source3 0 {level3}
vnode4 source4 0 {level4}
vnode5 source5 0 {level5}
vnode7 source7 0 {level7}
rnode0 source0 node0 100k
rnode2 source2 node2 100k
rnode3 source3 node3 100k
rnode4 source4 node4 100k
rnode5 source5 node5 100k
rnode7 source7 node7 100k
cnode0 node0 0 1p
cnode2 node2 0 1p
cnode3 node3 0 1p
cnode4 node4 0 1p
cnode5 node5 0 1p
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

* While the first frame leaves power-down every channel is open, and the waking buffer pulls
* the floating mux node below vss. At tt, 0 C the step then falls to 1e-21 s near 2.07 us.
* A 1 Tohm shunt on every node, 2 pA at 2 V, lets the run pass.
.option rshunt=1e12

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Frames at 1 us (channel 1), 11 us (channel 6, step up) and 21 us (channel 1, step down).
* The select edge is the fifth rising sclk edge of a frame, 0.45 us after its start. The first
* frame leaves power-down and has 35 trailing edges, the second 5.
.control
save v(pad) v(sclk) v(vdd) v(sel1) v(sel6)
tran 2n 30u 0 2n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( supply_v up_edge_s down_edge_s sel6_on sel1_on sel6_off )
foreach name $measures
  let $name = 1e99
end

* Select edges
meas tran supply_v find v(vdd) at=10u
let half_v = supply_v / 2
meas tran up_edge_s   when v(sclk)=half_v rise=44
meas tran down_edge_s when v(sclk)=half_v rise=53
let up_edge_us = up_edge_s * 1e6
let down_edge_us = down_edge_s * 1e6

* Selection check
* The post script takes the select edges at 11.45 us and 21.45 us, so they are checked here too.
meas tran sel6_on  find v(sel6) at=20u
meas tran sel1_on  find v(sel1) at=29.9u
meas tran sel6_off find v(sel6) at=29.9u
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end
if missed = 0
  echo "up_edge_us = $&up_edge_us"
  echo "down_edge_us = $&down_edge_us"
end
let selected = 1
if sel6_on < 0.9 * supply_v
  let selected = 0
end
if sel1_on < 0.9 * supply_v
  let selected = 0
end
if sel6_off > 0.1 * supply_v
  let selected = 0
end
if abs(up_edge_us - 11.45) > 0.005 | abs(down_edge_us - 21.45) > 0.005
  let selected = 0
end
if missed > 0
  let selected = 0
end
echo "selections_ok = $&selected"

* Pad record for the post script
if selected > 0
  wrdata settling.dat v(pad)
else
  echo "a measure failed, or a select edge or a select line was not where the post script expects it, so no record is written"
end
.endc
.end
