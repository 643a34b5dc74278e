Drawn core, channel 0 resistance against input level
* ----------------------------------------------------------------------
* core_channel.sp   channel resistance through the extracted core
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_core.spice

* ----------------------------------------------------------------------
* Supply, selection and buffer
* ----------------------------------------------------------------------
* Channel 0 is selected and the buffer is powered down with its loop closed, so the mux
* node carries only the channels, the buffer input and the external load.
vsupply supply 0 {vdd}
rsupply supply vdd 1
vselect select 0 {vdd}
rselect select sel0 1k
rdeselect sel1 0 1k
rdeselect2 sel2 0 1k
rdeselect3 sel3 0 1k
rdeselect4 sel4 0 1k
rdeselect5 sel5 0 1k
rdeselect6 sel6 0 1k
rdeselect7 sel7 0 1k
renable en 0 1k
ribias ibias 0 100meg

* ----------------------------------------------------------------------
* Node sources, core and mux load
* ----------------------------------------------------------------------
* The channel current is read from a small AC signal at each level, because a DC drop of a
* few millivolts is below the operating-point tolerance. Open nodes sit at mid-rail.
vlevel level 0 0.9 ac 1
rsource level node0 1k
vidle idle 0 0.9
ridle1 idle node1 10k
ridle2 idle node2 10k
ridle3 idle node3 10k
ridle4 idle node4 10k
ridle5 idle node5 10k
ridle6 idle node6 10k
ridle7 idle node7 10k
xcore node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 middle0 middle1 middle2 middle3 middle4 middle5 middle6 middle7
+ vdd 0 0 mux pad pad ibias en vdd 0 mural_core
cmux mux 0 10p
cpad pad 0 10p

.control
op
let supply_v = v(supply)
setplot const
let start = 0.1
let stop = op1.supply_v - 0.1
let step = 0.01
let count = floor((stop - start) / step + 0.5) + 1
let levels = vector(count) * step + start
let resistance = vector(count) * 0
let k = 0
while k < count
  let v = levels[k]
  alter vlevel dc = $&v
  alter vidle dc = $&v
  ac lin 1 1k 1k
  let r_now = real((v(node0) - v(mux)) / ((v(level) - v(node0)) / 1k))
  set r_text = "$&r_now"
  destroy
  setplot const
  let resistance[k] = $r_text
  let k = k + 1
end
let r_max_ohm = vecmax(resistance)
let r_min_ohm = vecmin(resistance)
let r_max_level_v = 0
let k = 0
while k < count
  if resistance[k] >= r_max_ohm
    let r_max_level_v = levels[k]
  end
  let k = k + 1
end
echo "r_max_ohm = $&r_max_ohm"
echo "r_max_level_v = $&r_max_level_v"
echo "r_min_ohm = $&r_min_ohm"
.endc

.end
