T-switch mux leakage into selected and open nodes
* ----------------------------------------------------------------------
* tswitch_leakage.sp   node leakage of the eight-channel mux
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_tswitch.spice
.include ../cells/mural_mux.spice

* Picoampere currents need a smaller gmin and abstol than the defaults, which alone add a few pA
.option gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1

* ----------------------------------------------------------------------
* Select lines, channel 3 selected
* ----------------------------------------------------------------------
vselect_on  select_on  0 {vdd}
vselect_off select_off 0 0
rsel0 select_off sel0 1k
rsel1 select_off sel1 1k
rsel2 select_off sel2 1k
rsel3 select_on  sel3 1k
rsel4 select_off sel4 1k
rsel5 select_off sel5 1k
rsel6 select_off sel6 1k
rsel7 select_off sel7 1k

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
* Mux and buffer input
* ----------------------------------------------------------------------
xmux node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd out vdd 0 mural_mux
cmux    out 0 1p
cbuffer out 0 3p

* ----------------------------------------------------------------------
* Level grid
* ----------------------------------------------------------------------
* The selected level also sets the mux node, so the open nodes see it anywhere from vss to vdd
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
    let o0 = abs(i(vnode0))
    let o1 = abs(i(vnode1))
    let o2 = abs(i(vnode2))
    let o4 = abs(i(vnode4))
    let o5 = abs(i(vnode5))
    let o6 = abs(i(vnode6))
    let o7 = abs(i(vnode7))
    let open_now = o0
    if o1 > open_now
      let open_now = o1
    end
    if o2 > open_now
      let open_now = o2
    end
    if o4 > open_now
      let open_now = o4
    end
    if o5 > open_now
      let open_now = o5
    end
    if o6 > open_now
      let open_now = o6
    end
    if o7 > open_now
      let open_now = o7
    end
    let open_now = open_now * 1e12
    set sel_text = "$&sel_now"
    set open_text = "$&open_now"
    destroy
    setplot const
    if $sel_text > selected_pa[i]
      let selected_pa[i] = $sel_text
    end
    if $open_text > open_pa[k]
      let open_pa[k] = $open_text
    end
    let k = k + 1
  end
  let i = i + 1
end
let leak_selected_pa = vecmax(selected_pa)
let leak_open_pa = vecmax(open_pa)
let s0 = selected_pa[0]
let s1 = selected_pa[1]
let s2 = selected_pa[2]
let s3 = selected_pa[3]
let s4 = selected_pa[4]
let o0 = open_pa[0]
let o1 = open_pa[1]
let o2 = open_pa[2]
let o3 = open_pa[3]
let o4 = open_pa[4]
echo "leak_selected_pa = $&leak_selected_pa"
echo "leak_open_pa = $&leak_open_pa"
echo "leak_selected_vss_pa = $&s0"
echo "leak_selected_low_pa = $&s1"
echo "leak_selected_half_pa = $&s2"
echo "leak_selected_high_pa = $&s3"
echo "leak_selected_vdd_pa = $&s4"
echo "leak_open_vss_pa = $&o0"
echo "leak_open_low_pa = $&o1"
echo "leak_open_half_pa = $&o2"
echo "leak_open_high_pa = $&o3"
echo "leak_open_vdd_pa = $&o4"
.endc

.end
