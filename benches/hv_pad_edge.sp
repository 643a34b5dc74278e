MURAL pad current after a 0 V to 5.5 V pad edge, in power-down and unpowered
* ----------------------------------------------------------------------
* hv_pad_edge.sp   pad current 1 us after a tester edge
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

* The pad current is tens of nanoamperes behind a 50 ohm tester at 5.5 V, and a 5 V gate sits
* within millivolts of its limit, so node voltages must be exact to a few microvolts.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
* Held at the corner's supply for power-down, then at 0 V, then left open behind 1e15 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cboard vdd 0 2p

* ----------------------------------------------------------------------
* Register outputs, power-down
* ----------------------------------------------------------------------
vlogic logic 0 0
rsel0 logic sel0 50
rsel1 logic sel1 50
rsel2 logic sel2 50
rsel3 logic sel3 50
rsel4 logic sel4 50
rsel5 logic sel5 50
rsel6 logic sel6 50
rsel7 logic sel7 50
ren   logic en   50
rconnect logic connect 50
rforce logic force 50
rmute logic mute 50

* ----------------------------------------------------------------------
* Nodes behind 100 kohm, at vss
* ----------------------------------------------------------------------
rnode0 node0 0 100k
rnode1 node1 0 100k
rnode2 node2 0 100k
rnode3 node3 0 100k
rnode4 node4 0 100k
rnode5 node5 0 100k
rnode6 node6 0 100k
rnode7 node7 0 100k

* ----------------------------------------------------------------------
* Macro and tester
* ----------------------------------------------------------------------
* The edge ends at 10.1 us, and the pad current is read 1 us later
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog
vtester tester 0 pwl(0 0 10u 0 10.1u 5.5 14u 5.5)
rtester tester pad 50

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
.control
set num_threads=1
save i(vtester) v(pad) v(vdd)
set missed = 0
let worst = 0

* States 1 to 3: power-down, vdd held at 0 V, vdd open
foreach state 1 2 3
  if $state = 2
    alter vsupply dc = 0
  end
  if $state = 3
    alter rsupply = 1e15
  end
  tran 1n 14u 0 20n

  * A failed meas keeps the value that its vector had, so each starts at 1e99
  let after = 1e99
  let pad_end = 1e99
  meas tran after   find i(vtester) at=11.1u
  meas tran pad_end find v(pad)     at=14u
  if after > 1e98
    echo "the measure after found nothing in the $state run"
    set missed = 1
  end
  if pad_end > 1e98
    echo "the run in state $state stopped before 14 us"
    set missed = 1
  end
  if $missed = 0
    let current_na = abs(after) * 1e9
    echo "state $state: pad current $&current_na nA 1 us after the edge"
    if current_na > worst
      let worst = current_na
    end
  end
end

if $missed = 0
  let edge_current_na = worst
  print edge_current_na
end
.endc
.end
