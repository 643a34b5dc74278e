MURAL leakage into a monitored node against its voltage
* ----------------------------------------------------------------------
* leakage_sweep.sp   node0 current, selected and open, vss to vdd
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
* Register outputs
* ----------------------------------------------------------------------
* Channel 0 is selected in the first pass and channel 3 in the second
vlogic_high logic_high 0 {vdd}
vlogic_low  logic_low  0 0
vsel0 select0 0 {vdd}
vsel3 select3 0 0
rsel0 select0    sel0 50
rsel1 logic_low  sel1 50
rsel2 logic_low  sel2 50
rsel3 select3    sel3 50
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
* node0 is swept, the others sit at their nominal levels
vnode0 level0 0 0
vnode1 level1 0 0.4
vnode2 level2 0 0.4
vnode3 level3 0 0.6
vnode4 level4 0 0.4
vnode5 level5 0 {vdd-0.65}
vnode6 level6 0 0.5
vnode7 level7 0 {vdd-0.2}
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
* Sweep
* ----------------------------------------------------------------------
* The current drawn from node0 is positive. The sum of all source currents is the
* current that a solution loses, and a point that loses more than 1 pA is not converged.
.control
set num_threads=1
set wr_vecnames=false
op
let supply_v = v(supply)
setplot const
let steps = 20
let levels = vector(steps + 1) * op1.supply_v / steps
let selected_pa = levels * 0
let open_pa = levels * 0
let worst_loss_pa = 0
let worst_follow_mv = 0
let supply_v = op1.supply_v
destroy op1

let pass = 0
while pass < 2
  if pass = 0
    alter vsel0 dc = $&supply_v
    alter vsel3 dc = 0
  else
    alter vsel0 dc = 0
    alter vsel3 dc = $&supply_v
  end
  let k = 0
  while k <= steps
    let level_now = levels[k]
    alter vnode0 dc = $&level_now
    op
    let drawn_now = -i(vnode0) * 1e12
    let nodes_a = i(vnode0) + i(vnode1) + i(vnode2) + i(vnode3) + i(vnode4) + i(vnode5) + i(vnode6) + i(vnode7)
    let selects_a = i(vsel0) + i(vsel3)
    let loss_now = abs(nodes_a + selects_a + i(vsupply) + i(vreturn) + i(vlogic_high) + i(vlogic_low)) * 1e12
    let follow_now = abs(v(pad) - v(node0)) * 1000
    set drawn_text = "$&drawn_now"
    set loss_text = "$&loss_now"
    set follow_text = "$&follow_now"
    destroy
    setplot const
    if pass = 0
      let selected_pa[k] = $drawn_text
    else
      let open_pa[k] = $drawn_text
    end
    if $loss_text > worst_loss_pa
      let worst_loss_pa = $loss_text
    end
    if pass = 0 & levels[k] >= 0.1 & levels[k] <= supply_v - 0.1 & $follow_text > worst_follow_mv
      let worst_follow_mv = $follow_text
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* Figures
let selected_peak_pa = vecmax(abs(selected_pa))
let open_peak_pa = vecmax(abs(open_pa))
echo "kcl_loss_pa = $&worst_loss_pa"
echo "follow_error_mv = $&worst_follow_mv"
if worst_loss_pa > 1 | worst_follow_mv > 5
  echo "an operating point lost current or the pad did not follow, so no curve is written"
else
  echo "selected_peak_pa = $&selected_peak_pa"
  echo "open_peak_pa = $&open_peak_pa"
  setplot new
  let level_v = const.levels
  let selected = const.selected_pa
  let open = const.open_pa
  setscale level_v
  wrdata leakage_sweep.dat selected open
end
.endc
.end
