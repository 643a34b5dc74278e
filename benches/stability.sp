MURAL buffer loop gain, Tian probe at the pad network core side
* ----------------------------------------------------------------------
* stability.sp   closed-loop buffer phase margin, eight cases
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_core.spice
.include ../cells/mural_bias.spice
.include ../cells/mural_pad_choice_esd.spice
.include ../cells/mural_rail_clamp.spice
.param vdd=1.8
.param rsource=10k level=0.9 inject=0

* ----------------------------------------------------------------------
* Supply, enable and select
* ----------------------------------------------------------------------
vsupply    supply     0          {vdd}
rsupply    supply     vdd        0.5
venable    en_src     0          {vdd}
renable    en_src     en         50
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
* Channel 0 has no node capacitance, which leaves the whole source
* resistance in the loop at crossover.
vnode0     source0    0          dc {level}
vnode1     source1    0          0.4
vnode2     source2    0          0.4
vnode3     source3    0          0.6
vnode4     source4    0          0.4
vnode5     source5    0          {vdd-0.65}
vnode6     source6    0          0.5
vnode7     source7    0          {vdd-0.2}
rnode0     source0    node0      {rsource}
rnode1     source1    node1      100k
rnode2     source2    node2      100k
rnode3     source3    node3      100k
rnode4     source4    node4      100k
rnode5     source5    node5      100k
rnode6     source6    node6      100k
rnode7     source7    node7      100k

* ----------------------------------------------------------------------
* Macro level, wired as in mural_analog
* ----------------------------------------------------------------------
xcore      node0 node1 node2 node3 node4 node5 node6 node7
+          sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7
+          vdd 0 0 mux inn core ibias en vdd 0 mural_core
xwells     node0 node1 node2 node3 node4 node5 node6 node7
+          middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7 mux vdd 0 mural_core_wells
xpad       core       pad        en         vdd        0          mural_pad
xbias      ibias      en         vdd        0          mural_bias
xclamp     vdd        0          mural_rail_clamp
cwire_core  core      0          20f
cwire_ibias ibias     0          10f
cwire_en    en        0          15f

* Tian probe in the core-to-inn wire, a voltage run and a current run
vprobe     core       inn        dc 0 ac {1-inject}
iprobe     0          core       dc 0 ac {inject}

ctester    pad        0          10p

* ----------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames=false
save v(vdd)
op
let middle = v(vdd) / 2
let high = v(vdd) - 0.3
set middle = "$&middle"
set high = "$&high"

* Handover level
* The tails are steered at the level of the buffer's handover node, which the
* extracted netlist keeps under its schematic name, so no device current is probed.
save v(xcore.xbuffer.handover)
op
let handover_v = v(xcore.xbuffer.handover)
echo "handover_v = $&handover_v"

set levels = ( 0.3 $middle "$&handover_v" $high )
set names = ( low middle handover high )
set sep = _
set suffix = _level_v
set extension = .dat
save v(core) i(vprobe)

* Every reset clears the vectors, so the case index is a variable.
foreach resistance 10k 100k
  set index = 1
  foreach level $levels
    set tag = r$resistance$sep$names[$index]
    let next = $index + 1
    set index = "$&next"

    alterparam rsource = $resistance
    alterparam level = $level
    alterparam inject = 0
    reset
    ac dec 40 10m 1g
    let v1 = v(core)
    let i1 = i(vprobe)
    set voltage_run = $curplot

    alterparam inject = 1
    reset
    ac dec 40 10m 1g
    let v2 = v(core)
    let i2 = i(vprobe)
    let v1 = {$voltage_run}.v1
    let i1 = {$voltage_run}.i1
    echo $tag$suffix = $level
    wrdata $tag$extension re(v1) im(v1) re(i1) im(i1) re(v2) im(v2) re(i2) im(i2)
  end
end
.endc
.end
