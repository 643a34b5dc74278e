MURAL isolation at 1 MHz for every pair of selected and aggressor channel
* ----------------------------------------------------------------------
* isolation_pairs.sp   56 pairs of selected and aggressor channel
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* ----------------------------------------------------------------------
* Register outputs
* ----------------------------------------------------------------------
* Each select line has its own source, so that the loop below can move the selection
vsel0 drive0 0 {vdd}
vsel1 drive1 0 0
vsel2 drive2 0 0
vsel3 drive3 0 0
vsel4 drive4 0 0
vsel5 drive5 0 0
vsel6 drive6 0 0
vsel7 drive7 0 0
ven   drive_en 0 {vdd}
vlow  logic_low 0 0
rsel0 drive0 sel0 50
rsel1 drive1 sel1 50
rsel2 drive2 sel2 50
rsel3 drive3 sel3 50
rsel4 drive4 sel4 50
rsel5 drive5 sel5 50
rsel6 drive6 sel6 50
rsel7 drive7 sel7 50
ren   drive_en en 50
rconnect drive_en connect 50
rforce logic_low force 50
rmute logic_low mute 50

* ----------------------------------------------------------------------
* Monitored nodes, nominal levels behind 100 kohm
* ----------------------------------------------------------------------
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
save v(pad) v(node0) v(node1) v(node2) v(node3) v(node4) v(node5) v(node6) v(node7) v(supply)

op
let vdd_value = v(supply)
set vdd_text = "$&vdd_value"
destroy
setplot const
let worst_db = 1000
let worst_selected = -1
let worst_aggressor = -1
let following = 1

let selected = 0
while selected < 8
  alter vsel0 dc = 0
  alter vsel$&selected dc = $vdd_text

  * The buffer must follow the selected node, or the figure would be read through a dead path
  op
  let follow_now = abs(v(pad) - v(node$&selected)) * 1000
  set follow_text = "$&follow_now"
  destroy
  setplot const
  let follow_mv = $follow_text
  echo "follow_ch{$&selected}_mv = $follow_text"
  if follow_mv > 5
    let following = 0
  end

  let aggressor = 0
  while aggressor < 8
    if aggressor <> selected
      alter rnode$&aggressor = 50
      alter vnode$&aggressor ac = 1
      ac lin 1 1Meg 1Meg
      let ratio_db = db(v(node$&aggressor)) - db(v(pad))
      set ratio_text = "$&ratio_db"
      destroy
      setplot const
      echo "isolation_sel{$&selected}_agg{$&aggressor}_db = $ratio_text"
      let ratio_now = $ratio_text
      if ratio_now < worst_db
        let worst_db = ratio_now
        let worst_selected = selected
        let worst_aggressor = aggressor
      end
      alter vnode$&aggressor ac = 0
      alter rnode$&aggressor = 100k
    end
    let aggressor = aggressor + 1
  end

  alter vsel$&selected dc = 0
  let selected = selected + 1
end

if following > 0
  echo "worst_selected = $&worst_selected"
  echo "worst_aggressor = $&worst_aggressor"
  echo "isolation_db = $&worst_db"
else
  echo "the pad does not follow a selected node within 5 mV, so no figure is printed"
end
.endc
.end
