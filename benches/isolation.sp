MURAL whole-circuit off-channel isolation at 1 MHz
* ----------------------------------------------------------------------
* isolation.sp   open-channel aggressors against the pad
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

* The schematic carries no coupling capacitance between node wires and the mux bus, so
* the figure covers the devices alone. The extracted layout decides this row.

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* ----------------------------------------------------------------------
* Register outputs, channel 0 selected and buffer enabled
* ----------------------------------------------------------------------
vlogic_high logic_high 0 {vdd}
vlogic_low  logic_low  0 0
rsel0 logic_high sel0 50
rsel1 logic_low  sel1 50
rsel2 logic_low  sel2 50
rsel3 logic_low  sel3 50
rsel4 logic_low  sel4 50
rsel5 logic_low  sel5 50
rsel6 logic_low  sel6 50
rsel7 logic_low  sel7 50
ren   logic_high en   50
rconnect logic_high connect 50
rforce logic_low force 50
rmute logic_low  mute 50

* ----------------------------------------------------------------------
* Monitored nodes, nominal levels behind 100 kohm
* ----------------------------------------------------------------------
* Each open node in turn becomes the aggressor: its source drops to 50 ohm and carries the AC signal.
.param level0=1.2 level1=0.4 level2=0.4 level3=0.6 level4=0.4 level5={vdd-0.65} level6=0.5 level7={vdd-0.2}
vnode0 source0 0 dc {level0} ac 0
vnode1 source1 0 dc {level1} ac 0
vnode2 source2 0 dc {level2} ac 0
vnode3 source3 0 dc {level3} ac 0
vnode4 source4 0 dc {level4} ac 0
vnode5 source5 0 dc {level5} ac 0
vnode6 source6 0 dc {level6} ac 0
vnode7 source7 0 dc {level7} ac 0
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
* Macro and tester input
* ----------------------------------------------------------------------
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog
ctester pad 0 10p

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
.control
save v(pad) v(node0) v(node1) v(node2) v(node3) v(node4) v(node5) v(node6) v(node7)

* Operating point check
* The buffer must follow the selected node, or the isolation would be read through a dead path.
op
let follow_now = abs(v(pad) - v(node0)) * 1000
set follow_text = "$&follow_now"
destroy
setplot const
let follow_mv = $follow_text
echo "follow_error_mv = $&follow_mv"
let following = 1
if follow_mv > 5
  let following = 0
end

let isolation = vector(8) * 0 + 1000
let aggressor = 1
while aggressor < 8
  alter rnode$&aggressor = 50
  alter vnode$&aggressor ac = 1
  ac lin 1 1Meg 1Meg
  let ratio_db = db(v(node$&aggressor)) - db(v(pad))
  set ratio_text = "$&ratio_db"
  set channel_text = "$&aggressor"
  echo "isolation_ch{$channel_text}_db = $ratio_text"
  destroy
  setplot const
  let isolation[aggressor] = $ratio_text
  alter vnode$&aggressor ac = 0
  alter rnode$&aggressor = 100k
  let aggressor = aggressor + 1
end

let isolation_db = vecmin(isolation)
if following > 0
  echo "isolation_db = $&isolation_db"
else
  echo "the pad does not follow node0 within 5 mV, so no figure is printed"
end
.endc
.end
