MURAL quiet selection charge of every channel, 10 nA nodes
* ----------------------------------------------------------------------
* charge_quiet.sp   node charge of each channel, quiet selection
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.include ../cells/mural_register_rtl.spice
.include frames_charge_quiet.inc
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
* The tester forces each node's level plus the error, moving 0.1 us after each force frame's
* select edge, and holds it while the pad is read.
.param error=20m
vtester tester 0 pwl(0 0
+ 1.75u 0 1.76u {level7 + error}
+ 14.75u {level7 + error} 14.76u {level2 + error}
+ 27.75u {level2 + error} 27.76u {level3 + error}
+ 40.75u {level3 + error} 40.76u {level4 + error}
+ 53.75u {level4 + error} 53.76u {level6 + error}
+ 66.75u {level6 + error} 66.76u {level1 + error}
+ 79.75u {level1 + error} 79.76u {level0 + error}
+ 92.75u {level0 + error} 92.76u {level5 + error})
rtester tester pad 10k
ctester pad 0 10p

* While a frame leaves power-down every channel is open and the mux node floats, as in the
* selection charge benches.
.option rshunt=1e12

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Channels 7, 2, 3, 4, 6, 1, 0 and 5 in turn, each by a force frame {1,0,1,k} at 1 + 13 j us
* and a sense frame {0,1,1,k} 7 us later, so that each starts from the level of the one
* before (the first from power-down). The window runs from the force frame's select edge to
* 5 us after the node-side gate closes.
.control
save v(vdd) v(connect) v(force) v(mute) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
save i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7)
tran 20n 105u 0 20n

compose channels values 7 2 3 4 6 1 0 5
let nets = vector(8) * 0
let failed = 0
let k = 0
while k < 8
  let channel = channels[k]
  set c = "$&channel"
  let t_edge = (1 + 13 * k + 0.65) * 1e-6
  let t_connect = (8 + 13 * k + 0.85) * 1e-6
  let t_end = t_connect + 5e-6

  let q_net = 1e99
  let sel_end = 1e99
  let connect_end = 1e99
  let supply_end = 1e99
  meas tran q_net integ i(vprobe$c) from=$&t_edge to=$&t_end
  meas tran sel_end find v(sel$c) at=$&t_end
  meas tran connect_end find v(connect) at=$&t_end
  meas tran supply_end find v(vdd) at=$&t_end
  if q_net > 1e90 | sel_end > 1e90 | connect_end > 1e90 | supply_end > 1e90
    echo "channel $c: a measure failed"
    let failed = failed + 1
  else
    if sel_end < 0.9 * supply_end | connect_end < 0.9 * supply_end
      echo "channel $c was not connected at the end of its window"
      let failed = failed + 1
    end
  end
  let net_pc = q_net * 1e12
  echo "channel{$c}_quiet_net_pc = $&net_pc"
  let nets[k] = abs(net_pc)
  let k = k + 1
end

echo "checks_failed = $&failed"
if failed > 0
  echo "a channel failed its check, so no worst figure is printed"
else
  let worst_net_pc = vecmax(nets)
  echo "worst_quiet_net_pc = $&worst_net_pc"
end
.endc
.end
