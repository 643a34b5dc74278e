MURAL power-down supply current with sclk running, register as gates
* ----------------------------------------------------------------------
* supply_clocked.sp   power-down current, sclk at 10 MHz
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* Standard cells for a run by hand. signoff drops this copy and supplies the cells that the deck uses.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/mural_analog.spice
.include ../build/register/mural_register_gates.spice
.param vdd=1.8

* ----------------------------------------------------------------------
* Supply, shared by the macro and the register
* ----------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* ----------------------------------------------------------------------
* Serial port
* ----------------------------------------------------------------------
* sclk runs without a break from 1.05 us, with its rising edges where the frame generator puts them.
* Frames at 1 us (channel 0) and 6 us (power-down), MSB first, data changing on the falling edge.
vsclk  sclk_source  0 pulse(0 {vdd} 1050n 1n 1n 49n 100n)
rsclk  sclk_source  sclk  50
vcs_n  cs_n_source  0 pwl(0 {vdd} 1000n {vdd} 1001n 0 1400n 0 1401n {vdd}
+                         6000n {vdd} 6001n 0 6400n 0 6401n {vdd})
rcs_n  cs_n_source  cs_n  50
vsdi   sdi_source   0 pwl(0 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0)
rsdi   sdi_source   sdi   50
vrst_n rst_n_source 0 pwl(0 0 200n 0 201n {vdd})
rrst_n rst_n_source rst_n 50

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
xregister sclk rst_n cs_n sdi sdo sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en connect force mute vdd 0 mural_register_gates
csdo sdo 0 5p
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog

* Tester input, 10 pF
ctester pad 0 10p

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Each window holds 50 whole sclk periods, the first from 4 us after the power-down frame.

* Gear damps the step-to-step ringing that trapezoidal integration gives on a 0.5 ohm supply
.option method=gear

* The first frame leaves power-down with every channel open, and the floating mux node then
* collapses the time step with the extracted core, as in benches/supply.sp. A 1 Tohm shunt on
* every node lets the run pass and adds about 7 nA at tt, small beside the clocked figure.
.option rshunt=1e12

.control
set num_threads=1
save vsupply#branch en sel0
tran 5n 20u 0 20n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( supply_early supply_late en_test sel0_test en_down )
foreach name $measures
  let $name = 1e99
end
meas tran supply_early avg i(vsupply) from=10u to=15u
meas tran supply_late avg i(vsupply) from=15u to=20u
meas tran en_test find v(en) at=5u
meas tran sel0_test find v(sel0) at=5u
meas tran en_down find v(en) at=20u
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end
if missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  let powerdown_clocked_ua = -supply_late * 1e6
  let powerdown_clocked_early_ua = -supply_early * 1e6
  print powerdown_clocked_ua powerdown_clocked_early_ua en_test sel0_test en_down
end
.endc
.end
