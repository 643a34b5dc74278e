MURAL force switch resistance and leakage, and supply current with mute
* ----------------------------------------------------------------------
* force_switch.sp   force switch and output-stage mute of mural_buffer
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_buffer.spice
.include ../cells/mural_bias.spice
.include ../cells/mural_pad_esd.spice

* Picoampere currents need a smaller gmin and abstol than the defaults
.option gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8 itl1=500 itl2=500

* ----------------------------------------------------------------------
* Switch under test, output stage muted
* ----------------------------------------------------------------------
* The tester drives the pad, through 1 kohm for the resistance and leakage passes and through
* 10 kohm for the step, and the mux node returns to its own level through rhold. A 1 Mohm hold
* leaves the switch current to the AC drive, and 1 ohm holds the mux node for the leakage pass.
vsupply    vdd        0          {vdd}
venable    en         0          {vdd}
vforce     force      0          {vdd}
vmute      mute       0          {vdd}
xbias      ibias      en         vdd        0          mural_bias

vlevel     level_dc   0          0.9 ac 1
vstep      level      level_dc   0
rsource    level      pad        1k
ctester    pad        0          10p
xpad       out        pad        vdd        0          mural_pad_esd
vhold      hold       0          0.9
rhold      hold       load       1meg
vprobe     mux        load       0
cmux       mux        0          1p
xdut       mux        out        out        ibias      en         force      mute       vdd        0          mural_buffer

* ----------------------------------------------------------------------
* Buffer in sense mode, closed through the pad network
* ----------------------------------------------------------------------
* The second DUT has its own supply, so that its current is read alone.
vsupply_l  vdd_l      0          {vdd}
venable_l  en_l       0          {vdd}
vforce_l   force_l    0          0
vmute_l    mute_l     0          pwl(0 0 20u 0 20.01u {vdd} 40u {vdd} 40.01u 0)
xbias_l    ibias_l    en_l       vdd_l      0          mural_bias

vsource_l  source_l   0          {vdd/2}
rsource_l  source_l   mux_l      10k
cmux_l     mux_l      0          1p
xloop      mux_l      core_l     core_l     ibias_l    en_l       force_l    mute_l     vdd_l      0          mural_buffer
xpad_l     core_l     pad_l      vdd_l      0          mural_pad_esd
ctester_l  pad_l      0          10p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(out) v(mux) v(level) i(vprobe) i(vsupply_l) v(core_l)
op
let supply_v = v(vdd)
setplot const

* series resistance from 0.1 V to vdd - 0.1 V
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
  alter vhold dc = $&v
  ac lin 1 1k 1k
  let r_now = real((v(out) - v(mux)) / i(vprobe))
  set r_text = "$&r_now"
  destroy
  setplot const
  let resistance[k] = $r_text
  let k = k + 1
end
let r_max_ohm = vecmax(resistance)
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

* leakage into the mux node, switch open, 3 mV either way across it
alter vforce dc = 0
alter rhold r = 1
let marks = vector(5)
let marks[0] = 0
let marks[1] = 0.1
let marks[2] = op1.supply_v / 2
let marks[3] = op1.supply_v - 0.1
let marks[4] = op1.supply_v
let leak = vector(10) * 0
let k = 0
while k < 10
  let v = marks[floor(k / 2)]
  let across = v + 0.003 - 0.006 * (k % 2)
  alter vhold dc = $&v
  alter vlevel dc = $&across
  op
  let leak_now = abs(i(vprobe)) * 1e12
  set leak_text = "$&leak_now"
  destroy
  setplot const
  let leak[k] = $leak_text
  let k = k + 1
end
let leak_pa = vecmax(leak)
echo "leak_pa = $&leak_pa"

* tester step through 10 kohm with the switch closed, and in the second DUT the supply current
* in sense mode and muted, and the return after mute falls
let low = 0.1
let rise = op1.supply_v - 0.2
alter vforce dc = $&op1.supply_v
alter rhold r = 1e12
alter rsource r = 10k
alter vhold dc = $&low
alter vlevel dc = $&low
alter @vstep[pulse] = [ 0 $&rise 1u 10n 10n 20u 60u ]
tran 10n 60u 0 20n
let sense_a = 1
let mute_a = 1
let core_before_v = -1
meas tran sense_a avg i(vsupply_l) from=15u to=20u
meas tran mute_a avg i(vsupply_l) from=35u to=40u
meas tran core_before_v find v(core_l) at=20u
let up_end_v = -1
let down_end_v = -1
meas tran up_end_v find v(mux) at=20.9u
meas tran down_end_v find v(mux) at=40.9u
meas tran up_level_v find v(level) at=20.9u
meas tran down_level_v find v(level) at=40.9u
let outside_up = (abs(v(mux) - up_end_v) gt 1m) * (time ge 1u) * (time lt 21u)
let outside_down = (abs(v(mux) - down_end_v) gt 1m) * (time ge 21u) * (time lt 41u)
let up_s = vecmax(outside_up * time)
let down_s = vecmax(outside_down * time)
let moved = (up_s ge 1u) * (down_s ge 21u)
if up_end_v < 0 or down_end_v < 0 or up_s > 20u or down_s > 40u or moved = 0
  echo "the mux node did not settle to 1 mV within a step"
else
  let follow_us = (up_s - 1u) * 1e6
  if down_s - 21u > up_s - 1u
    let follow_us = (down_s - 21u) * 1e6
  end
  let follow_offset_mv = abs(up_end_v - up_level_v) * 1000
  if abs(down_end_v - down_level_v) * 1000 > follow_offset_mv
    let follow_offset_mv = abs(down_end_v - down_level_v) * 1000
  end
  echo "follow_us = $&follow_us"
  echo "follow_offset_mv = $&follow_offset_mv"
end

let outside = (abs(v(core_l) - core_before_v) gt 1m) * (time ge 40u)
let back_s = vecmax(outside * time)
if sense_a > 0 or mute_a > 0
  echo "a supply measure failed, so no supply figure is printed"
else
  let supply_sense_ua = -sense_a * 1e6
  let supply_mute_ua = -mute_a * 1e6
  echo "supply_sense_ua = $&supply_sense_ua"
  echo "supply_mute_ua = $&supply_mute_ua"
end
if core_before_v < 0 or back_s > 59u
  echo "the core side had not returned to 1 mV by the end of the run"
else
  let mute_recovery_us = (back_s - 40u) * 1e6
  if back_s < 40u
    let mute_recovery_us = 0
  end
  echo "mute_recovery_us = $&mute_recovery_us"
end
.endc

.end
