MURAL whole-circuit leakage into selected and open nodes
* ----------------------------------------------------------------------
* leakage.sp   monitored node currents at five levels
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

* Picoampere currents need a smaller gmin and abstol than the defaults, which alone add a few pA
.option gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8

* ----------------------------------------------------------------------
* Supply and return
* ----------------------------------------------------------------------
* The macro returns its current through vreturn, so that every current into it is seen by a source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vreturn vss 0 0

* ----------------------------------------------------------------------
* Register outputs, channel 3 selected and buffer enabled
* ----------------------------------------------------------------------
vlogic_high logic_high 0 {vdd}
vlogic_low  logic_low  0 0
rsel0 logic_low  sel0 50
rsel1 logic_low  sel1 50
rsel2 logic_low  sel2 50
rsel3 logic_high sel3 50
rsel4 logic_low  sel4 50
rsel5 logic_low  sel5 50
rsel6 logic_low  sel6 50
rsel7 logic_low  sel7 50
ren   logic_high en   50
rconnect logic_high connect 50
rforce logic_low force 50
rmute logic_low  mute 50

* ----------------------------------------------------------------------
* Node sources
* ----------------------------------------------------------------------
vnode0 level0 0 0
vnode1 level1 0 0
vnode2 level2 0 0
vnode3 level3 0 0
vnode4 level4 0 0
vnode5 level5 0 0
vnode6 level6 0 0
vnode7 level7 0 0
rnode0 level0 node0 1k
rnode1 level1 node1 1k
rnode2 level2 node2 1k
rnode3 level3 node3 1k
rnode4 level4 node4 1k
rnode5 level5 node5 1k
rnode6 level6 node6 1k
rnode7 level7 node7 1k

* ----------------------------------------------------------------------
* Macro and tester input
* ----------------------------------------------------------------------
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd vss mural_analog
ctester pad 0 10p

* ----------------------------------------------------------------------
* Level grid
* ----------------------------------------------------------------------
* Every pair of selected and open level is solved. The sum of all source currents is the
* current that the solution loses, and a point that loses more than 1 pA is not converged.
.control
op
let supply_v = v(supply)
setplot const
let levels = vector(5)
let levels[0] = 0
let levels[1] = 0.1
let levels[2] = op1.supply_v / 2
let levels[3] = op1.supply_v - 0.1
let levels[4] = op1.supply_v
let selected_pa = vector(5) * 0
let open_pa = vector(5) * 0
let worst_loss_pa = 0
let worst_follow_mv = 0
let i = 0
while i < 5
  let k = 0
  while k < 5
    let vs = levels[i]
    let vo = levels[k]
    alter vnode3 dc = $&vs
    alter vnode0 dc = $&vo
    alter vnode1 dc = $&vo
    alter vnode2 dc = $&vo
    alter vnode4 dc = $&vo
    alter vnode5 dc = $&vo
    alter vnode6 dc = $&vo
    alter vnode7 dc = $&vo
    op
    let sel_now = abs(i(vnode3)) * 1e12
    let open_now = max(abs(i(vnode0)), abs(i(vnode1)))
    let open_now = max(open_now, abs(i(vnode2)))
    let open_now = max(open_now, abs(i(vnode4)))
    let open_now = max(open_now, abs(i(vnode5)))
    let open_now = max(open_now, abs(i(vnode6)))
    let open_now = max(open_now, abs(i(vnode7)))
    let open_now = open_now * 1e12
    let nodes_a = i(vnode0) + i(vnode1) + i(vnode2) + i(vnode3) + i(vnode4) + i(vnode5) + i(vnode6) + i(vnode7)
    let loss_now = abs(nodes_a + i(vsupply) + i(vreturn) + i(vlogic_high) + i(vlogic_low)) * 1e12
    let follow_now = abs(v(pad) - v(node3)) * 1000
    set sel_text = "$&sel_now"
    set open_text = "$&open_now"
    set loss_text = "$&loss_now"
    set follow_text = "$&follow_now"
    destroy
    setplot const
    if $sel_text > selected_pa[i]
      let selected_pa[i] = $sel_text
    end
    if $open_text > open_pa[k]
      let open_pa[k] = $open_text
    end
    if $loss_text > worst_loss_pa
      let worst_loss_pa = $loss_text
    end
    if i > 0 & i < 4 & $follow_text > worst_follow_mv
      let worst_follow_mv = $follow_text
    end
    let k = k + 1
  end
  let i = i + 1
end

* Figures
let leak_selected_pa = vecmax(selected_pa)
let leak_open_pa = vecmax(open_pa)
let leak_pa = max(leak_selected_pa, leak_open_pa)
echo "kcl_loss_pa = $&worst_loss_pa"
echo "follow_error_mv = $&worst_follow_mv"
set names = ( vss low half high vdd )
let k = 0
foreach name $names
  let s_now = selected_pa[k]
  let o_now = open_pa[k]
  echo "leak_selected_{$name}_pa = $&s_now"
  echo "leak_open_{$name}_pa = $&o_now"
  let k = k + 1
end
echo "leak_selected_pa = $&leak_selected_pa"
echo "leak_open_pa = $&leak_open_pa"
if worst_loss_pa > 1 | worst_follow_mv > 5
  echo "an operating point lost current or the pad did not follow, so no figure is printed"
else
  echo "leak_pa = $&leak_pa"
end
.endc
.end
