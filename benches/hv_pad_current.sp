MURAL pad current with the pad from 0 V to 5.5 V, in power-down and unpowered
* ----------------------------------------------------------------------
* hv_pad_current.sp   pad current and supply lift, pad held by the tester
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

.option gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8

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
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog
vtester pad 0 0

* ----------------------------------------------------------------------
* Levels and states
* ----------------------------------------------------------------------
* One operating point for each pad level. Power-down takes 0 V to 5.5 V in 0.5 V steps and vdd to
* vdd + 1.2 V in 50 mV steps, and both unpowered states take 0.2 V to 5.5 V. A failed operating
* point is an ngspice error, which voids the run.
.control
set num_threads=1
let supply = @vsupply[dc]
let steps = vector(12) * 0.5
let window = supply + vector(25) * 0.05
let powerdown = vector(37)
let powerdown[0] = 0
let k = 0
while k < 12
  let powerdown[k] = steps[k]
  let k = k + 1
end
let k = 0
while k < 25
  let powerdown[k + 12] = window[k]
  let k = k + 1
end
let unpowered = vector(16)
let unpowered[0] = 0.2
let unpowered[1] = 0.3
let unpowered[2] = 0.4
let unpowered[3] = 0.6
let unpowered[4] = 0.8
let k = 0
while k < 11
  let unpowered[k + 5] = 0.5 + 0.5 * k
  let k = k + 1
end

let worst_powerdown = 0
let worst_held = 0
let worst_floating = 0
let level_powerdown = 0
let level_held = 0
let level_floating = 0
let lift = 0
let level_lift = 0
let current_powerdown = vector(37)
let current_held = vector(16)
let current_open = vector(16)
let vdd_open = vector(16)

let k = 0
while k < 37
  let level = powerdown[k]
  alter vtester dc = $&level
  op
  let current = abs(i(vtester))
  let current_powerdown[k] = -i(vtester)
  if current > worst_powerdown
    let worst_powerdown = current
    let level_powerdown = level
  end
  destroy all
  let k = k + 1
end

alter vsupply dc = 0
let k = 0
while k < 16
  let level = unpowered[k]
  alter vtester dc = $&level
  op
  let current = abs(i(vtester))
  let current_held[k] = -i(vtester)
  if current > worst_held
    let worst_held = current
    let level_held = level
  end
  destroy all
  let k = k + 1
end

alter rsupply = 1e15
let k = 0
while k < 16
  let level = unpowered[k]
  alter vtester dc = $&level
  op
  let current = abs(i(vtester))
  let rail = v(vdd)
  let current_open[k] = -i(vtester)
  let vdd_open[k] = rail
  if current > worst_floating
    let worst_floating = current
    let level_floating = level
  end
  if rail > lift
    let lift = rail
    let level_lift = level
  end
  destroy all
  let k = k + 1
end

* Curves for the datasheet, current into the pad positive
set width=200
print col powerdown current_powerdown > pad_current_powerdown.txt
print col unpowered current_held > pad_current_held.txt
print col unpowered current_open vdd_open > pad_current_open.txt

let powerdown_na = worst_powerdown * 1e9
let held_na = worst_held * 1e9
let floating_na = worst_floating * 1e9
let pad_current_na = max(powerdown_na, max(held_na, floating_na))
let vdd_lift_v = lift
echo "worst pad levels: power-down $&level_powerdown V, vdd held $&level_held V, vdd open $&level_floating V, largest vdd at $&level_lift V"
print powerdown_na held_na floating_na pad_current_na vdd_lift_v
.endc
.end
