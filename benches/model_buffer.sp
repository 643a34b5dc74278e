MURAL model parameters, buffer offset, open-loop gain and poles
* ----------------------------------------------------------------------
* model_buffer.sp   open-loop buffer at nine levels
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
venable    en_src     0          {vdd}
renable    en_src     en         50
vdeselect  sel_off    0          0
rsel0      sel_off    sel0       50
rsel1      sel_off    sel1       50
rsel2      sel_off    sel2       50
rsel3      sel_off    sel3       50
rsel4      sel_off    sel4       50
rsel5      sel_off    sel5       50
rsel6      sel_off    sel6       50
rsel7      sel_off    sel7       50

* ----------------------------------------------------------------------
* Open channels at their nominal levels behind 100 kohm
* ----------------------------------------------------------------------
vnode0     source0    0          1.2
vnode1     source1    0          0.4
vnode2     source2    0          0.4
vnode3     source3    0          0.6
vnode4     source4    0          0.4
vnode5     source5    0          {vdd-0.65}
vnode6     source6    0          0.5
vnode7     source7    0          {vdd-0.2}
rnode0     source0    node0      100k
rnode1     source1    node1      100k
rnode2     source2    node2      100k
rnode3     source3    node3      100k
rnode4     source4    node4      100k
rnode5     source5    node5      100k
rnode6     source6    node6      100k
rnode7     source7    node7      100k

* ----------------------------------------------------------------------
* Mux node held, probe in the feedback wire
* ----------------------------------------------------------------------
* The AC drive in the wire from core to inn leaves the loop closed at DC and
* the input common mode still, so the gain is -v(core) / v(inn).
vmux       mux        0          dc {level} ac 0
vprobe     core       inn        dc 0 ac 1

* ----------------------------------------------------------------------
* Macro level, wired as in mural_analog
* ----------------------------------------------------------------------
xcore      node0 node1 node2 node3 node4 node5 node6 node7
+          sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7
+          vdd 0 0 mux inn core ibias en vdd 0 mural_core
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
* Each level writes the DC output less the input and the open-loop
* response from 10 mHz to 1 GHz, as frequency, real and imaginary part.
.control
set wr_vecnames=false
set prefix = model_gain_
set extension = .txt
save v(vdd) v(mux) v(inn) v(core)
op
let supply_v = v(vdd)
setplot const
let supply_v = op1.supply_v
echo "level_v error_v" > model_error.txt
let k = 0
while k < 9
  let level = 0.1 + k * (supply_v - 0.2) / 8
  set level_text = "$&level"
  set index_text = "$&k"
  alterparam level = $level_text
  reset
  op
  let error = v(core) - v(mux)
  echo "$level_text $&error" >> model_error.txt
  ac dec 20 10m 1g
  let gain = -v(core) / v(inn)
  wrdata $prefix$index_text$extension real(gain) imag(gain)
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
