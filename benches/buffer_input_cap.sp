MURAL buffer input capacitance against level
* ----------------------------------------------------------------------
* buffer_input_cap.sp   mux node and buffer capacitance against level
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_tswitch.spice
.include ../cells/mural_mux.spice
.include ../cells/mural_buffer.spice
.include ../cells/mural_bias.spice
.include ../cells/mural_pad_esd.spice
.include ../cells/mural_rail_clamp.spice
.param vdd=1.8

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
* Channel 0 is driven through 1 ohm so that its source current is the
* charge that the path draws. The others sit at their nominal levels.
vnode0     source0    0          dc 0.9 ac 1
rnode0     source0    node0      1
vnode1     source1    0          0.4
vnode2     source2    0          0.4
vnode3     source3    0          0.6
vnode4     source4    0          0.4
vnode5     source5    0          {vdd-0.65}
vnode6     source6    0          0.5
vnode7     source7    0          {vdd-0.2}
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
xmux       node0 node1 node2 node3 node4 node5 node6 node7
+          sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd mux vdd 0 mural_mux
xbuffer    inp        core       core       ibias      en         0          0          vdd        0          mural_buffer
xpad       core       pad        vdd        0          mural_pad_esd
xbias      ibias      en         vdd        0          mural_bias
xclamp     vdd        0          mural_rail_clamp
cwire_core  core      0          20f
cwire_ibias ibias     0          10f
cwire_en    en        0          15f

* 0 V sense in the mux-to-inp wire
vsense     mux        inp        0

ctester    pad        0          10p

* ----------------------------------------------------------------------
* Capacitance at 41 levels
* ----------------------------------------------------------------------
* The charge at 10 kHz is read from the imaginary part of each current.
.control
set num_threads=1
set wr_vecnames=false
save i(vnode0) i(vsense)
let supply = @vsupply[dc]
set supply = "$&supply"
set index = 0
set least = 1000
set most = 0
echo "level_v path_pf buffer_pf" > buffer_input_cap.txt
while $index < 41
  let level = 0.1 + $index * ($supply - 0.2) / 40
  set level = "$&level"
  alter vnode0 dc = $level
  ac lin 1 10k 10k
  let path = -imag(i(vnode0)) / (2 * pi * 10k) * 1e12
  let buffer = imag(i(vsense)) / (2 * pi * 10k) * 1e12
  echo "$level $&path $&buffer" >> buffer_input_cap.txt
  if buffer < $least
    set least = "$&buffer"
  end
  if buffer > $most
    set most = "$&buffer"
  end
  destroy all
  let next = $index + 1
  set index = "$&next"
end
echo "buffer_cap_min_pf = $least"
echo "buffer_cap_max_pf = $most"
.endc
.end
