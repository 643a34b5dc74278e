MURAL pad capacitance and leakage in power-down and with vdd at 0 V
* ----------------------------------------------------------------------
* pad_off.sp   pad seen by the tester with the buffer off
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8
.param rail=1 level=0.9

* Nanoampere pad currents need a smaller abstol than the default
.option abstol=1e-14 reltol=1e-5 vntol=1e-8

* ----------------------------------------------------------------------
* Supply and register outputs
* ----------------------------------------------------------------------
* Power-down, every channel open and en low. The second pass holds vdd at 0 V.
vsupply    supply     0          {rail * vdd}
rsupply    supply     vdd        0.5
vlogic_low logic_low  0          0
renable    logic_low  en         50
rconnect   logic_low  connect    50
rforce     logic_low  force      50
rmute      logic_low  mute       50
rsel0      logic_low  sel0       50
rsel1      logic_low  sel1       50
rsel2      logic_low  sel2       50
rsel3      logic_low  sel3       50
rsel4      logic_low  sel4       50
rsel5      logic_low  sel5       50
rsel6      logic_low  sel6       50
rsel7      logic_low  sel7       50

* ----------------------------------------------------------------------
* Monitored nodes
* ----------------------------------------------------------------------
* Nominal levels, which follow vdd down in the unpowered pass as the operating rule asks
vnode0     source0    0          {rail * 1.2}
vnode1     source1    0          {rail * 0.4}
vnode2     source2    0          {rail * 0.4}
vnode3     source3    0          {rail * 0.6}
vnode4     source4    0          {rail * 0.4}
vnode5     source5    0          {rail * (vdd-0.65)}
vnode6     source6    0          {rail * 0.5}
vnode7     source7    0          {rail * (vdd-0.2)}
rnode0     source0    node0      100k
rnode1     source1    node1      100k
rnode2     source2    node2      100k
rnode3     source3    node3      100k
rnode4     source4    node4      100k
rnode5     source5    node5      100k
rnode6     source6    node6      100k
rnode7     source7    node7      100k

* ----------------------------------------------------------------------
* Macro and tester
* ----------------------------------------------------------------------
* The tester forces the pad. Its current gives the leakage, and at 1 MHz the capacitance.
xmacro     node0 node1 node2 node3 node4 node5 node6 node7
+          sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog
vpad       tester     0          dc {level} ac 1
rtester    tester     pad        1

* ----------------------------------------------------------------------
* Pad levels
* ----------------------------------------------------------------------
* With vdd at 0 V the pad's upper diode conducts above a few hundred millivolts,
* so that pass stops at 0.3 V.
.control
set num_threads=1
op
let supply_v = v(vdd)
let middle = supply_v / 2
let high = supply_v - 0.1
set powered = ( 0.1 "$&middle" "$&high" )
set powered_names = ( low middle high )
set unpowered = ( 0.1 0.2 0.3 )
set unpowered_names = ( pad100 pad200 pad300 )
destroy all

foreach rail 1 0
  alterparam rail = $rail
  if $rail = 1
    set mode = powerdown
    set levels = ( $powered )
    set names = ( $powered_names )
  else
    set mode = unpowered
    set levels = ( $unpowered )
    set names = ( $unpowered_names )
  end
  set index = 1
  foreach level $levels
    set name = $names[$index]
    let next = $index + 1
    set index = "$&next"
    alterparam level = $level
    reset

    * Current into the pad, and the rail that the pass really had
    op
    let leak_pa = -i(vpad) * 1e12
    let rail_v = v(vdd)
    echo "{$mode}_{$name}_leak_pa = $&leak_pa"
    echo "{$mode}_{$name}_vdd_v = $&rail_v"

    * Capacitance
    ac lin 1 1meg 1meg
    let cpad_pf = -imag(i(vpad)) / (2 * pi * 1e6) * 1e12
    echo "{$mode}_{$name}_cpad_pf = $&cpad_pf"
    destroy all
  end
end
.endc
.end
