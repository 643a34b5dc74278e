MURAL pad output impedance in test mode
* ----------------------------------------------------------------------
* pad_output.sp   pad impedance seen by the tester, channel 0 selected
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8
.param level=0.9

* ----------------------------------------------------------------------
* Supply, enable and select
* ----------------------------------------------------------------------
vsupply    supply     0          {vdd}
rsupply    supply     vdd        0.5
venable    en_src     0          {vdd}
renable    en_src     en         50
rconnect   en_src     connect    50
rforce     sel_off    force      50
rmute      sel_off    mute       50
vselect    sel_on     0          {vdd}
vdeselect  sel_off    0          0
rsel0      sel_on     sel0       50
rsel1      sel_off    sel1       50
rsel2      sel_off    sel2       50
rsel3      sel_off    sel3       50
rsel4      sel_off    sel4       50
rsel5      sel_off    sel5       50
rsel6      sel_off    sel6       50
rsel7      sel_off    sel7       50

* ----------------------------------------------------------------------
* Monitored nodes
* ----------------------------------------------------------------------
vnode0     source0    0          {level}
vnode1     source1    0          0.4
vnode2     source2    0          0.4
vnode3     source3    0          0.6
vnode4     source4    0          0.4
vnode5     source5    0          {vdd-0.65}
vnode6     source6    0          0.5
vnode7     source7    0          {vdd-0.2}
rnode0     source0    node0      10k
rnode1     source1    node1      100k
rnode2     source2    node2      100k
rnode3     source3    node3      100k
rnode4     source4    node4      100k
rnode5     source5    node5      100k
rnode6     source6    node6      100k
rnode7     source7    node7      100k

* ----------------------------------------------------------------------
* Macro and test current
* ----------------------------------------------------------------------
* The tester's own 10 pF is left out, because the figure is what the tester looks into.
* The test current is the only AC source, so v(pad) is the impedance in ohms.
xmacro     node0 node1 node2 node3 node4 node5 node6 node7
+          sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog
itest      0          pad        dc 0 ac 1

* ----------------------------------------------------------------------
* Impedance
* ----------------------------------------------------------------------
.control
set num_threads=1

* DC at three levels
op
let supply_v = v(vdd)
let low = 0.1
let middle = supply_v / 2
let high = supply_v - 0.1
set levels = ( "$&low" "$&middle" "$&high" )
set names = ( low middle high )
set index = 1
foreach level $levels
  set name = $names[$index]
  let next = $index + 1
  set index = "$&next"
  alterparam level = $level
  reset
  tf v(pad) itest
  let ohm = transfer_function
  echo "rout_dc_{$name}_ohm = $&ohm"
  destroy all
end

* Against frequency at mid-rail, run past 10 MHz so that the last spot is inside
alterparam level = $levels[2]
reset
save v(pad)
ac dec 20 1 20meg
let zout = abs(v(pad))

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( z_100k z_1meg z_10meg )
foreach name $measures
  let $name = 1e99
end
meas ac z_100k find zout at=100k
meas ac z_1meg find zout at=1meg
meas ac z_10meg find zout at=10meg
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end
if missed > 0
  echo "a measure found nothing, so no impedance against frequency is printed"
else
  echo "zout_100khz_ohm = $&z_100k"
  echo "zout_1mhz_ohm = $&z_1meg"
  echo "zout_10mhz_ohm = $&z_10meg"
end
.endc
.end
