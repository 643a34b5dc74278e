T-switch mux with vdd held at 0 V and node0 live
* ----------------------------------------------------------------------
* tswitch_unpowered.sp   node0 current with the supply off
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_tswitch.spice
.include ../cells/mural_mux.spice

.option gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8

* ----------------------------------------------------------------------
* Supply, held at 0 V on purpose
* ----------------------------------------------------------------------
* The rail is off while the harvester charges node0
vsupply supply 0 0
rsupply supply vdd 1k
csupply vdd 0 1n

* ----------------------------------------------------------------------
* Select lines from the unpowered register
* ----------------------------------------------------------------------
vselect select 0 0
rsel0 select sel0 1k
rsel1 select sel1 1k
rsel2 select sel2 1k
rsel3 select sel3 1k
rsel4 select sel4 1k
rsel5 select sel5 1k
rsel6 select sel6 1k
rsel7 select sel7 1k
rconnect select connect 1k

* ----------------------------------------------------------------------
* Nodes
* ----------------------------------------------------------------------
* node0 charges to 0.6 V, then to 1.2 V, each in 10 us. The other circuits are off, so their nodes
* sit at vss through 100 kohm.
vnode0 level0 0 pwl(0 0 10u 0.6 100u 0.6 110u 1.2 200u 1.2)
rnode0 level0 node0 10k
rnode1 node1 0 100k
rnode2 node2 0 100k
rnode3 node3 0 100k
rnode4 node4 0 100k
rnode5 node5 0 100k
rnode6 node6 0 100k
rnode7 node7 0 100k

* ----------------------------------------------------------------------
* Mux and buffer input
* ----------------------------------------------------------------------
xmux node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect out vdd 0 mural_mux
cmux    out 0 1p
cbuffer out 0 3p

.control
tran 100n 200u 0 100n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( node0_low_a node0_high_a out_high_v vdd_high_v )
foreach name $measures
  let $name = 1e99
end
meas tran node0_low_a  avg i(vnode0) from=80u  to=100u
meas tran node0_high_a avg i(vnode0) from=180u to=199u
meas tran out_high_v   find v(out) at=199u
meas tran vdd_high_v   find v(vdd) at=199u
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end
let unpowered_low_pa = abs(node0_low_a) * 1e12
let unpowered_high_pa = abs(node0_high_a) * 1e12
let unpowered_leak_pa = unpowered_low_pa
if unpowered_high_pa > unpowered_leak_pa
  let unpowered_leak_pa = unpowered_high_pa
end
if missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  echo "unpowered_leak_pa = $&unpowered_leak_pa"
  echo "unpowered_low_pa = $&unpowered_low_pa"
  echo "unpowered_high_pa = $&unpowered_high_pa"
  echo "unpowered_out_v = $&out_high_v"
  echo "unpowered_vdd_v = $&vdd_high_v"
end
.endc

.end
