MURAL model parameters, channel resistance and mux node capacitance
* ----------------------------------------------------------------------
* model_channel.sp   channel 0 admittance at nine levels
* ----------------------------------------------------------------------
.include header.spice
.include cells.spice
.include hierarchy.spice
.param level=0.9

* ----------------------------------------------------------------------
* Supply, enable and select
* ----------------------------------------------------------------------
vsupply    supply     0          {vdd}
rsupply    supply     vdd        0.5
venable    en_src     0          dc {vdd} ac 0
renable    en_src     en         50
vselect    sel_on     0          dc {vdd} ac 0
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
* Selected node held, mux node driven
* ----------------------------------------------------------------------
* Both ends sit at the level. The AC drive on the mux node sees the channel
* to an AC ground in parallel with every capacitance of the mux node.
vnode0     node0      0          dc {level} ac 0
vmux       mux        0          dc {level} ac 1

* Open channels at their nominal levels behind 100 kohm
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
xcore      node0 node1 node2 node3 node4 node5 node6 node7
+          sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7
+          vdd 0 0 mux core core ibias en vdd 0 mural_core
xwells     node0 node1 node2 node3 node4 node5 node6 node7
+          middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7 mux vdd 0 mural_core_wells
xpad       core       pad        vdd        0          mural_pad_esd
xbias      ibias      en         vdd        0          mural_bias
xclamp     vdd        0          mural_rail_clamp
cwire_core  core      0          20f
cwire_ibias ibias     0          10f
cwire_en    en        0          15f
ctester    pad        0          10p

* ----------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------
* The admittance at 100 kHz gives the channel as its real part and the mux
* node capacitance as its imaginary part, with the buffer's loop closed.
.control
set wr_vecnames=false
save v(vdd) i(vmux) i(vselect) i(venable)
op
let supply_v = v(vdd)
setplot const
let supply_v = op1.supply_v
echo "level_v resistance_ohm capacitance_f" > model_channel.txt
let k = 0
while k < 9
  let level = 0.1 + k * (supply_v - 0.2) / 8
  set level_text = "$&level"
  alterparam level = $level_text
  reset
  ac lin 1 100k 100k
  let admittance = -i(vmux)
  let resistance = 1 / real(admittance)
  let capacitance = imag(admittance) / (2 * pi * 100e3)
  echo "$level_text $&resistance $&capacitance" >> model_channel.txt
  destroy
  setplot const
  let k = k + 1
end

* Select and enable loads
* Channel 0 selected at VDD/2, each line driven alone through its 50 ohm.
let level = supply_v / 2
set level_text = "$&level"
alterparam level = $level_text
reset
alter vmux ac = 0
alter vselect ac = 1
ac lin 1 100k 100k
let select_capacitance = imag(-i(vselect)) / (2 * pi * 100e3)
set select_text = "$&select_capacitance"
alter vselect ac = 0
alter venable ac = 1
ac lin 1 100k 100k
let enable_capacitance = imag(-i(venable)) / (2 * pi * 100e3)
echo "select_capacitance_f enable_capacitance_f" > model_inputs.txt
echo "$select_text $&enable_capacitance" >> model_inputs.txt
.endc
.end
