T-switch channel resistance against input level
* ----------------------------------------------------------------------
* tswitch_resistance.sp   selected channel resistance against level
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_tswitch.spice

* ----------------------------------------------------------------------
* Supply and select
* ----------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
vselect select 0 {vdd}
rselect select sel 1k

* ----------------------------------------------------------------------
* Node source, channel and mux load
* ----------------------------------------------------------------------
* The channel current is read from a small AC signal at each level, because a DC drop of a few
* millivolts is below the operating-point tolerance.
vlevel level 0 0.9 ac 1
rsource level in 1k
xchannel in out sel vdd vdd 0 mural_tswitch
vprobe out load 0
cmux load 0 1p
cbuffer load 0 3p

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
  ac lin 1 1k 1k
  let r_now = real((v(in) - v(out)) / i(vprobe))
  set r_text = "$&r_now"
  destroy
  setplot const
  let resistance[k] = $r_text
  let level_mv = floor(v * 1000 + 0.5)
  if level_mv % 100 = 0
    set level_text = "$&level_mv"
    echo "r_{$level_text}mv_ohm = $r_text"
  end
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
