MURAL supply current in test mode and power-down, register as gates
* ----------------------------------------------------------------------
* supply.sp   test-mode and power-down supply current
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* Standard cells for a run by hand. signoff drops this copy and supplies the cells that the deck uses.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/mural_analog.spice
.include ../build/register/mural_register_gates.spice
.include frames_supply.inc
.param vdd=1.8

* ----------------------------------------------------------------------
* Supply, shared by the macro and the register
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
xregister sclk rst_n cs_n sdi sdo sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en connect force mute vdd 0 mural_register_gates
csdo sdo 0 5p
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog

* Tester input, 10 pF
ctester pad 0 10p

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Frames at 1 us (channel 0), 6 us (channel 7) and 11 us (power-down), sclk low after 12 us.
* The test window holds the second frame, its open interval and the 0.4 V rise of the pad.

* Trapezoidal integration rings on the supply resistor and the rail capacitance with a
* swing of 1 uA from step to step, too much for a nanoampere average, so gear is used.
.option method=gear

* While the frame leaves power-down every channel is open, and the waking buffer pulls the
* floating mux node below vss, where the step falls to 1e-20 s with the extracted core. A 1 Tohm
* shunt on every node lets the run pass. It adds about 7 nA to the power-down figure at tt,
* which stays in it (schematic: 10.8 nA with 1 Tohm, 4.0 nA with 10 Tohm, which still fails extracted).
.option rshunt=1e12

.control
set num_threads=1
save vsupply#branch pad en sel7
tran 5n 35u 0 50n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( supply_test supply_early supply_late en_test sel7_test pad_test en_down )
foreach name $measures
  let $name = 1e99
end
meas tran supply_test avg i(vsupply) from=5.5u to=8.5u
meas tran supply_early avg i(vsupply) from=25u to=30u
meas tran supply_late avg i(vsupply) from=30u to=35u
meas tran en_test find v(en) at=8u
meas tran sel7_test find v(sel7) at=8u
meas tran pad_test find v(pad) at=8.5u
meas tran en_down find v(en) at=35u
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
  let test_ua = -supply_test * 1e6
  let powerdown_na = -supply_late * 1e9
  let powerdown_early_na = -supply_early * 1e9
  print test_ua powerdown_na powerdown_early_na en_test sel7_test pad_test en_down
end
.endc
.end
