MURAL force mode, mux node against the pad
* ----------------------------------------------------------------------
* force_error.sp   mux node in force mode, 10 kohm tester
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.include ../cells/mural_register_rtl.spice
.include frames_force_error.inc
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

* ----------------------------------------------------------------------
* Tester, 10 kohm source and 10 pF
* ----------------------------------------------------------------------
* The tester forces the level of the selected channel's node, as a quiet selection does, and
* moves 0.1 us after each force frame's select edge.
vtester tester 0 pwl(0 0
+ 1.75u  0        1.76u  {level7}
+ 8.75u  {level7} 8.76u  {level1}
+ 15.75u {level1} 15.76u {level5}
+ 22.0u  {level5} 22.01u {level0}
+ 25.75u {level0} 25.76u {level3})
rtester tester pad 10k
ctester pad 0 10p

* While a frame leaves power-down every channel is open and the mux node floats.
.option rshunt=1e12

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Force frames {1,0,1,k} at 1 us (channel 7, leaving power-down), 8 us (channel 1), 15 us
* (channel 5), and at 25 us (channel 3) after a plain selection of channel 0 at 22 us. Each is
* read 5 us after its select edge, which comes 0.65 us after the frame starts.
.control
save v(vdd) v(pad) v(connect) v(force) v(mute) v(sel1) v(sel3) v(sel5) v(sel7) xmacro.mux
tran 5n 31u 0 5n

compose channels values 7 1 5 3
compose starts values 1 8 15 25
let errors = vector(4) * 0
let failed = 0
let k = 0
while k < 4
  let channel = channels[k]
  set c = "$&channel"
  let t_read = (starts[k] + 0.65 + 5) * 1e-6

  let mux_v = 1e99
  let pad_v = 1e99
  let sel_v = 1e99
  let force_v = 1e99
  let mute_v = 1e99
  let connect_v = 1e99
  let supply_v = 1e99
  meas tran mux_v find v(xmacro.mux) at=$&t_read
  meas tran pad_v find v(pad) at=$&t_read
  meas tran sel_v find v(sel$c) at=$&t_read
  meas tran force_v find v(force) at=$&t_read
  meas tran mute_v find v(mute) at=$&t_read
  meas tran connect_v find v(connect) at=$&t_read
  meas tran supply_v find v(vdd) at=$&t_read
  if mux_v > 1e90 | pad_v > 1e90 | sel_v > 1e90 | force_v > 1e90 | mute_v > 1e90 | connect_v > 1e90 | supply_v > 1e90
    echo "case $&k: a measure failed"
    let failed = failed + 1
  else
    if sel_v < 0.9 * supply_v | force_v < 0.9 * supply_v | mute_v < 0.9 * supply_v | connect_v > 0.1 * supply_v
      echo "case $&k: channel $c was not in force mode with its node-side gate open"
      let failed = failed + 1
    end
  end
  let error_mv = abs(mux_v - pad_v) * 1000
  echo "case{$&k}_channel = $c"
  echo "case{$&k}_pad_v = $&pad_v"
  echo "case{$&k}_error_mv = $&error_mv"
  let errors[k] = error_mv
  let k = k + 1
end

echo "checks_failed = $&failed"
if failed > 0
  echo "a case failed its check, so no figure is printed"
else
  let error_mv = vecmax(errors)
  echo "error_mv = $&error_mv"
end
.endc
.end
