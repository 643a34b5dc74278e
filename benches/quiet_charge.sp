MURAL quiet selection charge, 10 nA nodes
* ----------------------------------------------------------------------
* quiet_charge.sp   node charge on a quiet selection
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.include ../cells/mural_register_rtl.spice
.include frames_quiet_charge.inc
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
* 100 kohm within a millivolt of its level, as in the selection charge benches.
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

* ----------------------------------------------------------------------
* Tester, 10 kohm source and 10 pF
* ----------------------------------------------------------------------
* The tester moves its level only after a select edge, so that it never drives against the
* output stage, and holds it while the pad is read. Each quiet selection forces the
* pad 20 mV off the node's level, once above and once below.
.param error=20m
.param up0={level0 + error} down0={level0 - error} up7={level7 + error} down7={level7 - error}
.param up4={level4 + error} down4={level4 - error}
vtester tester 0 pwl(0 0
+ 1.75u  0        1.76u  {up0}    15.5u {up0}   15.51u 0
+ 20.75u 0        20.76u {down0}  34.5u {down0} 34.51u 0
+ 39.0u  0        39.01u {level1}
+ 46.75u {level1} 46.76u {up7}    60.5u {up7}   60.51u {level1}
+ 64.75u {level1} 64.76u {down7}  78.5u {down7} 78.51u {level7}
+ 82.75u {level7} 82.76u {up4}    96.5u {up4}   96.51u {level7}
+ 100.75u {level7} 100.76u {down4})
rtester tester pad 10k
ctester pad 0 10p

* While a frame leaves power-down every channel is open and the mux node floats, as in the
* selection charge benches.
.option rshunt=1e12

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Six quiet selections, each a force frame {1,0,1,k} and 7 us later a sense frame {0,1,1,k}:
* channel 0 after power-down with the tester above and below its level, channel 7 (the
* highest level) after a plain selection of channel 1 (1.2 V to 1.4 V away), likewise, and
* channel 4 after a plain selection of channel 7, where the mux node starts far above the
* node. Channel 4 is not selected before, because a node that a plain selection has moved
* needs about 100 us to come back to its level. The
* window runs from the force frame's select edge, 0.65 us after it starts, to 5 us after the
* node-side gate closes, which is 0.85 us after the sense frame starts.
.control
save v(vdd) v(connect) v(force) v(mute) v(sel0) v(sel4) v(sel7)
save v(node0) v(node4) v(node7) v(source0) v(source4) v(source7) v(pad)
save i(vprobe0) i(vprobe4) i(vprobe7)
tran 20n 113u 0 20n

compose channels values 0 0 7 7 4 4
compose starts values 1 20 46 64 82 100
compose senses values 8 27 53 71 89 107
let nets = vector(6) * 0
let failed = 0
let k = 0
while k < 6
  let channel = channels[k]
  set c = "$&channel"
  let t_edge = (starts[k] + 0.65) * 1e-6
  let t_connect = (senses[k] + 0.85) * 1e-6
  let t_end = t_connect + 5e-6
  let t_before = t_connect - 1e-6

  * net charge out of the node through the channel
  let q_net = 1e99
  meas tran q_net integ i(vprobe$c) from=$&t_edge to=$&t_end
  if q_net > 1e90
    echo "selection $&k: the charge measure failed"
    let failed = failed + 1
  end
  let net_pc = q_net * 1e12

  * the mux-side gate closes with the force frame and the node-side gate with the sense frame
  let sel_force = 1e99
  let sel_end = 1e99
  let connect_force = 1e99
  let connect_end = 1e99
  let force_end = 1e99
  let mute_end = 1e99
  let supply_end = 1e99
  meas tran sel_force find v(sel$c) at=$&t_before
  meas tran connect_force find v(connect) at=$&t_before
  meas tran sel_end find v(sel$c) at=$&t_end
  meas tran connect_end find v(connect) at=$&t_end
  meas tran force_end find v(force) at=$&t_end
  meas tran mute_end find v(mute) at=$&t_end
  meas tran supply_end find v(vdd) at=$&t_end
  if supply_end > 1e90 | sel_force > 1e90 | connect_force > 1e90 | sel_end > 1e90 | connect_end > 1e90
    echo "selection $&k: a line measure failed"
    let failed = failed + 1
  else
    if sel_force < 0.9 * supply_end | connect_force > 0.1 * supply_end
      echo "selection $&k: channel $c was not held on its mux side alone before the sense frame"
      let failed = failed + 1
    end
    if sel_end < 0.9 * supply_end | connect_end < 0.9 * supply_end | force_end > 0.1 * supply_end | mute_end > 0.1 * supply_end
      echo "selection $&k: channel $c was not connected in sense mode at the end of its window"
      let failed = failed + 1
    end
  end

  echo "selection{$&k}_channel = $c"
  echo "selection{$&k}_net_pc = $&net_pc"
  let nets[k] = abs(net_pc)
  let k = k + 1
end

echo "checks_failed = $&failed"
if failed > 0
  echo "a selection failed its check, so no figure is printed"
else
  let channel0_pc = vecmax(nets[0,1])
  let channel7_pc = vecmax(nets[2,3])
  let channel4_pc = vecmax(nets[4,5])
  let net_pc = vecmax(nets)
  echo "channel0_pc = $&channel0_pc"
  echo "channel7_pc = $&channel7_pc"
  echo "channel4_pc = $&channel4_pc"
  echo "net_pc = $&net_pc"
end
.endc
.end
