MURAL live nodes with vdd held at 0 V and with vdd ramped
* ----------------------------------------------------------------------
* unpowered_live.sp   node currents of live nodes without vdd
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

.option gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8

* ----------------------------------------------------------------------
* Nodes, live from the start
* ----------------------------------------------------------------------
* Nominal levels at a 1.8 V radio supply, which is up while the macro's own vdd is not.
.param level0=1.2 level1=0.4 level2=0.4 level3=0.6 level4=0.4 level5=1.15 level6=0.5 level7=1.6
vlevel0 level0 0 {level0}
vlevel1 level1 0 {level1}
vlevel2 level2 0 {level2}
vlevel3 level3 0 {level3}
vlevel4 level4 0 {level4}
vlevel5 level5 0 {level5}
vlevel6 level6 0 {level6}
vlevel7 level7 0 {level7}

* ----------------------------------------------------------------------
* Case held, vdd held at 0 V
* ----------------------------------------------------------------------
* vdd held at 0 V through 1 kohm, as an unpowered rail would be
vsupply_held supply_held 0 0
rsupply_held supply_held vdd_held 1k
csupply_held vdd_held 0 1n
vlogic_held logic_held 0 0
rsel0_held logic_held sel0_held 1k
rsel1_held logic_held sel1_held 1k
rsel2_held logic_held sel2_held 1k
rsel3_held logic_held sel3_held 1k
rsel4_held logic_held sel4_held 1k
rsel5_held logic_held sel5_held 1k
rsel6_held logic_held sel6_held 1k
rsel7_held logic_held sel7_held 1k
ren_held logic_held en_held 1k
rconnect_held logic_held connect_held 1k
rforce_held logic_held force_held 1k
rmute_held logic_held mute_held 1k
vprobe0_held level0 source0_held 0
vprobe1_held level1 source1_held 0
vprobe2_held level2 source2_held 0
vprobe3_held level3 source3_held 0
vprobe4_held level4 source4_held 0
vprobe5_held level5 source5_held 0
vprobe6_held level6 source6_held 0
vprobe7_held level7 source7_held 0
rnode0_held source0_held node0_held 100k
rnode1_held source1_held node1_held 100k
rnode2_held source2_held node2_held 100k
rnode3_held source3_held node3_held 100k
rnode4_held source4_held node4_held 100k
rnode5_held source5_held node5_held 100k
rnode6_held source6_held node6_held 100k
rnode7_held source7_held node7_held 100k
xheld node0_held node1_held node2_held node3_held node4_held node5_held node6_held node7_held
+ sel0_held sel1_held sel2_held sel3_held sel4_held sel5_held sel6_held sel7_held connect_held force_held mute_held en_held pad_held vdd_held 0 mural_analog
ctester_held pad_held 0 10p

* ----------------------------------------------------------------------
* Case ramp, vdd ramped
* ----------------------------------------------------------------------
* vdd ramps in 10 us from 20 us, with rst_n low so the register outputs stay at vss
vsupply_ramp supply_ramp 0 pwl(0 0 20u 0 30u {vdd})
rsupply_ramp supply_ramp vdd_ramp 0.5
csupply_ramp vdd_ramp 0 1n
vlogic_ramp logic_ramp 0 0
rsel0_ramp logic_ramp sel0_ramp 1k
rsel1_ramp logic_ramp sel1_ramp 1k
rsel2_ramp logic_ramp sel2_ramp 1k
rsel3_ramp logic_ramp sel3_ramp 1k
rsel4_ramp logic_ramp sel4_ramp 1k
rsel5_ramp logic_ramp sel5_ramp 1k
rsel6_ramp logic_ramp sel6_ramp 1k
rsel7_ramp logic_ramp sel7_ramp 1k
ren_ramp logic_ramp en_ramp 1k
rconnect_ramp logic_ramp connect_ramp 1k
rforce_ramp logic_ramp force_ramp 1k
rmute_ramp logic_ramp mute_ramp 1k
vprobe0_ramp level0 source0_ramp 0
vprobe1_ramp level1 source1_ramp 0
vprobe2_ramp level2 source2_ramp 0
vprobe3_ramp level3 source3_ramp 0
vprobe4_ramp level4 source4_ramp 0
vprobe5_ramp level5 source5_ramp 0
vprobe6_ramp level6 source6_ramp 0
vprobe7_ramp level7 source7_ramp 0
rnode0_ramp source0_ramp node0_ramp 100k
rnode1_ramp source1_ramp node1_ramp 100k
rnode2_ramp source2_ramp node2_ramp 100k
rnode3_ramp source3_ramp node3_ramp 100k
rnode4_ramp source4_ramp node4_ramp 100k
rnode5_ramp source5_ramp node5_ramp 100k
rnode6_ramp source6_ramp node6_ramp 100k
rnode7_ramp source7_ramp node7_ramp 100k
xramp node0_ramp node1_ramp node2_ramp node3_ramp node4_ramp node5_ramp node6_ramp node7_ramp
+ sel0_ramp sel1_ramp sel2_ramp sel3_ramp sel4_ramp sel5_ramp sel6_ramp sel7_ramp connect_ramp force_ramp mute_ramp en_ramp pad_ramp vdd_ramp 0 mural_analog
ctester_ramp pad_ramp 0 10p

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Currents are from each level into its node, so a positive figure is drawn from the node.
.control
save vdd_held vdd_ramp pad_held pad_ramp xheld.mux xramp.mux
save i(vprobe0_held) i(vprobe0_ramp) i(vprobe1_held) i(vprobe1_ramp) i(vprobe2_held) i(vprobe2_ramp) i(vprobe3_held) i(vprobe3_ramp) i(vprobe4_held) i(vprobe4_ramp) i(vprobe5_held) i(vprobe5_ramp) i(vprobe6_held) i(vprobe6_ramp) i(vprobe7_held) i(vprobe7_ramp)
tran 100n 60u 0 100n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( vdd_held_v mux_held_v pad_held_v mux_ramp_v )
foreach name $measures
  let $name = 1e99
end
meas tran vdd_held_v find v(vdd_held) at=19u
meas tran mux_held_v find v(xheld.mux) at=19u
meas tran pad_held_v find v(pad_held) at=19u
meas tran mux_ramp_v find v(xramp.mux) at=59u
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end
if missed > 0
  echo "a measure found nothing, so no level is printed"
else
  let vdd_held_mv = vdd_held_v * 1000
  print vdd_held_mv mux_held_v pad_held_v mux_ramp_v
end

* Each node's measures reuse one set of vectors, which a failed meas would leave at the last node's value
set measures = ( held_a before_a after_a ramp_max ramp_min )

let k = 0
while k < 8
  set n = "$&k"
  foreach name $measures
    let $name = 1e99
  end
  meas tran held_a avg i(vprobe{$n}_held) from=10u to=19u
  meas tran before_a avg i(vprobe{$n}_ramp) from=10u to=19u
  meas tran after_a avg i(vprobe{$n}_ramp) from=50u to=59u
  meas tran ramp_max max i(vprobe{$n}_ramp) from=19u to=40u
  meas tran ramp_min min i(vprobe{$n}_ramp) from=19u to=40u
  let missed = 0
  foreach name $measures
    if $name > 1e98
      echo "the measure $name found nothing for node $n"
      let missed = missed + 1
    end
  end
  let held_pa = held_a * 1e12
  let after_pa = after_a * 1e12
  if abs(ramp_min) > abs(ramp_max)
    let ramp_peak_na = ramp_min * 1e9
  else
    let ramp_peak_na = ramp_max * 1e9
  end
  if missed > 0
    echo "a measure found nothing, so no figure of node $n is printed"
  else
    echo "node{$n}_held_pa = $&held_pa"
    echo "node{$n}_ramp_peak_na = $&ramp_peak_na"
    echo "node{$n}_after_pa = $&after_pa"
  end
  let k = k + 1
end
.endc
.end
