MURAL selection charge, change between channels, 10 nA nodes
* ----------------------------------------------------------------------
* charge_change.sp   node charge on a change between channels
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.include ../cells/mural_register_rtl.spice
.include frames_charge_change.inc
.param vdd=1.8

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* ----------------------------------------------------------------------
* Monitored nodes, 10 nA sources into 10 pF
* ----------------------------------------------------------------------
* Each node is 10 pF fed by a source that delivers at most 10 nA either way and looks like
* 100 kohm within a millivolt of its level, so a node recovers at 1 mV/us like a nanoamp node.
.param level0=1.2 level1=0.4 level2=0.4 level3=0.6 level4=0.4 level5={vdd-0.65} level6=0.5 level7={vdd-0.2}
vlevel0 source0 0 {level0}
vlevel1 source1 0 {level1}
vlevel2 source2 0 {level2}
vlevel3 source3 0 {level3}
vlevel4 source4 0 {level4}
vlevel5 source5 0 {level5}
vlevel6 source6 0 {level6}
vlevel7 source7 0 {level7}
bnode0 source0 node0 i = 10n * tanh(v(source0, node0) / 1m)
bnode1 source1 node1 i = 10n * tanh(v(source1, node1) / 1m)
bnode2 source2 node2 i = 10n * tanh(v(source2, node2) / 1m)
bnode3 source3 node3 i = 10n * tanh(v(source3, node3) / 1m)
bnode4 source4 node4 i = 10n * tanh(v(source4, node4) / 1m)
bnode5 source5 node5 i = 10n * tanh(v(source5, node5) / 1m)
bnode6 source6 node6 i = 10n * tanh(v(source6, node6) / 1m)
bnode7 source7 node7 i = 10n * tanh(v(source7, node7) / 1m)
cnode0 node0 0 10p
cnode1 node1 0 10p
cnode2 node2 0 10p
cnode3 node3 0 10p
cnode4 node4 0 10p
cnode5 node5 0 10p
cnode6 node6 0 10p
cnode7 node7 0 10p

* Current into each channel
vprobe0 node0 pin0 0
vprobe1 node1 pin1 0
vprobe2 node2 pin2 0
vprobe3 node3 pin3 0
vprobe4 node4 pin4 0
vprobe5 node5 pin5 0
vprobe6 node6 pin6 0
vprobe7 node7 pin7 0

* ----------------------------------------------------------------------
* Register and macro
* ----------------------------------------------------------------------
xregister sclk rst_n cs_n sdi sdo sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en connect force mute vdd 0 mural_register_rtl
csdo sdo 0 5p
xmacro pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog

* Tester input, 10 pF
ctester pad 0 10p

* While a frame leaves power-down every channel is open, and the waking buffer pulls the
* floating mux node below vss, where the step can fall to 1e-21 s. With the extracted core a
* 10 Tohm shunt on every node no longer lets the run pass, so 1 Tohm is used. On the schematic
* it moved the first-selection charge by about 10 % against 10 Tohm.
.option rshunt=1e12


* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Each measured channel is selected from a channel at least 0.6 V away, which leaves that level
* on the mux node: 1 to 7, 7 to 2, 3, 4 and 6, 7 to 1, 1 to 0 and 1 to 5. The window runs from
* the select edge, 0.45 us after the frame starts, to 0.1 us before the next frame.
.control
save v(vdd) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
save v(node0) v(node1) v(node2) v(node3) v(node4) v(node5) v(node6) v(node7)
save v(source0) v(source1) v(source2) v(source3) v(source4) v(source5) v(source6) v(source7)
save i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7)
tran 20n 861u 0 20n

compose channels values 7 2 3 4 6 1 0 5
compose starts values 11 111 221 331 441 551 651 761
compose ends values 111 211 321 431 541 651 751 861
let nets = vector(8) * 0
let recoveries = vector(8) * 0
let failed = 0

* Each channel's measures reuse one set of vectors, which a failed meas would leave at the last channel's value
set measures = ( q_out q_in level sel_end supply_end )
let k = 0
while k < 8
  let channel = channels[k]
  set c = "$&channel"
  foreach name $measures
    let $name = 1e99
  end
  let t_edge = (starts[k] + 0.45) * 1e-6
  let t_end = (ends[k] - 0.1) * 1e-6
  let window = (time ge t_edge) * (time le t_end)

  * charge out of and into the node through the channel
  let flow = i(vprobe$c)
  let flow_out = flow * (flow gt 0)
  let flow_in = -flow * (flow lt 0)
  meas tran q_out integ flow_out from=$&t_edge to=$&t_end
  meas tran q_in integ flow_in from=$&t_edge to=$&t_end
  let out_pc = q_out * 1e12
  let in_pc = q_in * 1e12
  let net_pc = (q_out - q_in) * 1e12

  * excursion and recovery to 1 mV
  meas tran level avg v(source$c) from=$&t_edge to=$&t_end
  let deviation = (v(node$c) - level) * window
  let low_mv = vecmin(deviation) * 1000
  let high_mv = vecmax(deviation) * 1000
  let outside = (abs(v(node$c) - level) gt 1m) * window
  let t_last = vecmax(outside * time)
  let recovery_us = (t_last - t_edge) * 1e6
  if t_last < t_edge
    let recovery_us = 0
  end

  * the channel must be selected at the end of its window
  meas tran sel_end find v(sel$c) at=$&t_end
  meas tran supply_end find v(vdd) at=$&t_end
  let missed = 0
  foreach name $measures
    if $name > 1e98
      echo "the measure $name found nothing for channel $c"
      let missed = missed + 1
    end
  end
  if missed > 0
    let failed = failed + 1
  end
  if sel_end < 0.9 * supply_end
    echo "channel $c was not selected at the end of its window"
    let failed = failed + 1
  end
  if t_last > t_end - 0.5e-6
    echo "channel $c had not recovered to 1 mV at the end of its window"
    let failed = failed + 1
  end

  if missed = 0
    echo "channel{$c}_out_pc = $&out_pc"
    echo "channel{$c}_in_pc = $&in_pc"
    echo "channel{$c}_net_pc = $&net_pc"
    echo "channel{$c}_low_mv = $&low_mv"
    echo "channel{$c}_high_mv = $&high_mv"
    echo "channel{$c}_recovery_us = $&recovery_us"
  end
  let nets[k] = abs(net_pc)
  let recoveries[k] = recovery_us
  let k = k + 1
end

let worst_net_pc = vecmax(nets)
let worst_recovery_us = vecmax(recoveries)
echo "checks_failed = $&failed"
if failed > 0
  echo "a channel failed its check, so no worst figure is printed"
else
  echo "worst_net_pc = $&worst_net_pc"
  echo "worst_recovery_us = $&worst_recovery_us"
end
.endc
.end
