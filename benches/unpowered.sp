MURAL whole circuit with vdd held at 0 V and node0 live
* ----------------------------------------------------------------------
* unpowered.sp   node0 current before the supply exists
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

.option gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8

* ----------------------------------------------------------------------
* Supply, held at 0 V on purpose
* ----------------------------------------------------------------------
* The rail is off while the harvester charges node0
vsupply supply 0 0
rsupply supply vdd 1k
csupply vdd 0 1n

* ----------------------------------------------------------------------
* Register outputs, unpowered
* ----------------------------------------------------------------------
vlogic logic 0 0
rsel0 logic sel0 1k
rsel1 logic sel1 1k
rsel2 logic sel2 1k
rsel3 logic sel3 1k
rsel4 logic sel4 1k
rsel5 logic sel5 1k
rsel6 logic sel6 1k
rsel7 logic sel7 1k
ren   logic en   1k
rconnect logic connect 1k
rforce logic force 1k
rmute logic mute 1k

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
* Macro and tester input
* ----------------------------------------------------------------------
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog
ctester pad 0 10p

.control
save i(vnode0) v(vdd) v(pad) v(xmacro.mux) v(node1)
tran 100n 200u 0 100n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( node0_low_a node0_high_a mux_high_v vdd_high_v pad_high_v node1_high_v )
foreach name $measures
  let $name = 1e99
end
meas tran node0_low_a  avg i(vnode0)   from=80u  to=100u
meas tran node0_high_a avg i(vnode0)   from=180u to=199u
meas tran mux_high_v   find v(xmacro.mux) at=199u
meas tran vdd_high_v   find v(vdd)    at=199u
meas tran pad_high_v   find v(pad)    at=199u
meas tran node1_high_v find v(node1)  at=199u
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end
let low_pa = abs(node0_low_a) * 1e12
let high_pa = abs(node0_high_a) * 1e12
let leak_pa = max(low_pa, high_pa)
if missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  echo "low_pa = $&low_pa"
  echo "high_pa = $&high_pa"
  echo "mux_v = $&mux_high_v"
  echo "vdd_v = $&vdd_high_v"
  echo "pad_v = $&pad_high_v"
  echo "node1_v = $&node1_high_v"
  echo "leak_pa = $&leak_pa"
end
.endc
.end
