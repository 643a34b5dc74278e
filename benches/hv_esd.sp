MURAL tolerant pad, ESD path with the macro unpowered
* ----------------------------------------------------------------------
* hv_esd.sp   leakage, trip level and discharge of the ESD path
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_pad_choice_hv.spice
.param vdd=1.8

.option gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8

* ----------------------------------------------------------------------
* Unpowered pad network
* ----------------------------------------------------------------------
* The core side sees the buffer's output through 1 kohm and its load
vsupply vdd 0 0
ven en 0 0
rcore core 0 1k
ccore core 0 5p
xpad core pad en vdd 0 mural_pad

* ----------------------------------------------------------------------
* Tester and pulse
* ----------------------------------------------------------------------
* The DC runs hold the pad through vtester, and the slow ramp of vramp gives the trip and release. The pulse has the shape of benches/pad_zap.sp, and
* the edge is that of benches/hv_pad_edge.sp, each run at the tolerances of its bench.
.param zap=0 edge=0 ramp=0
vtester tester 0 dc 0 pwl(0 0 10u 0 10.1u {5.5 * edge} 14u {5.5 * edge})
vramp ramp tester pwl(0 0 20u {4 * ramp} 1020u {10 * ramp} 2020u {4 * ramp})
rtester ramp pad {50 + 1e15 * zap}
izap 0 pad pwl(0 0 10n 0 20n {1.33 * zap} 159n {1.33 * zap} 171n 0)
ctester pad 0 10p

.control
set num_threads=1
set missed = 0

* ----------------------------------------------------------------------
* Pad current from 0 V to 5.5 V
* ----------------------------------------------------------------------
* Each level is solved at two values of gmin
alter rtester = 1e-3
let levels = vector(12) * 0.5
let current_low = vector(12)
let current_high = vector(12)
let k = 0
while k < 12
  let level = levels[k]
  alter vtester dc = $&level
  option gmin=1e-15
  op
  let current_low[k] = -i(vtester)
  option gmin=1e-12
  op
  let current_high[k] = -i(vtester)
  destroy all
  let k = k + 1
end
option gmin=1e-12
* The currents are taken at gmin = 1e-12. Below 85 C the solution at 1e-15 may not converge, and
* gmin_shift_na then shows it.
let pad_current = vecmax(abs(current_high)) * 1e9
let gmin_shift = vecmax(abs(current_low - current_high)) * 1e9
let idle_current = abs(current_high[11]) * 1e9
set pad_current_text = "$&pad_current"
set gmin_shift_text = "$&gmin_shift"
set idle_current_text = "$&idle_current"
print col levels current_low current_high

* ----------------------------------------------------------------------
* Trip level
* ----------------------------------------------------------------------
* The pad is raised in 50 mV steps until the clamp's twelve instances carry 1 uA
set trip_text = 0
let level = 5.5
while level < 11
  alter vtester dc = $&level
  op
  let clamp_current = @m.xpad.xhv.xclamp1.msky130_fd_pr__nfet_g5v0d10v5[id] * 12
  let rail = v(xpad.xhv.esd_rail)
  if clamp_current > 1e-6
    set trip_text = "$&rail"
    break
  end
  destroy all
  let level = level + 0.05
end
if $trip_text = 0
  echo "the clamp did not reach 1 uA below 11 V on the pad"
  set missed = 1
end

* ----------------------------------------------------------------------
* Trip and release
* ----------------------------------------------------------------------
* The pad ramps from 4 V to 10 V and back in 1 ms each way, slowly enough for esd_sense to
* follow its DC level. The clamp is taken as on while its gate is above half the rail.
alterparam ramp = 1
reset
alter vtester dc = 0
alter rtester = 1e-3
option gmin=1e-12 abstol=1e-12 reltol=1e-4 vntol=1e-6
save xpad.xhv.esd_rail xpad.xhv.esd_gate
tran 0.5u 2020u 0 1u
let half_rail = v(xpad.xhv.esd_rail) / 2
let ramp_trip = 1e99
let ramp_release = 1e99
meas tran ramp_trip    find v(xpad.xhv.esd_rail) when v(xpad.xhv.esd_gate)=half_rail td=20u rise=1
meas tran ramp_release find v(xpad.xhv.esd_rail) when v(xpad.xhv.esd_gate)=half_rail td=1020u fall=1
if ramp_trip > 1e98 | ramp_release > 1e98
  echo "the clamp did not fire and release on the slow ramp"
  set missed = 1
end
set ramp_trip_text = "$&ramp_trip"
set ramp_release_text = "$&ramp_release"
alterparam ramp = 0

* ----------------------------------------------------------------------
* Discharge of 1.33 A
* ----------------------------------------------------------------------
* An altered device keeps its value through reset, so the tester is set back to 0 V and its
* resistance to that of the run.
* The tolerances are those of benches/pad_zap.sp.
alterparam zap = 1
reset
alter vtester dc = 0
alter rtester = 1e15
option gmin=1e-12 abstol=1e-12 reltol=1e-4 vntol=1e-6
save pad xpad.xhv.esd_rail xpad.xhv.esd_gate xpad.xhv.esd_sense core
tran 0.1n 400n 0 0.2n
let rail_peak = 1e99
let rail_end = 1e99
let rail_low = 1e99
let rail_high = 1e99
let core_peak = 1e99
meas tran rail_peak max v(xpad.xhv.esd_rail) from=0 to=400n
meas tran rail_end  find v(xpad.xhv.esd_rail) at=159n
meas tran rail_low  min v(xpad.xhv.esd_rail) from=60n to=159n
meas tran rail_high max v(xpad.xhv.esd_rail) from=60n to=159n
meas tran core_peak max v(core) from=0 to=400n
let sense_low = 1e99
let gate_low = 1e99
meas tran sense_low min v(xpad.xhv.esd_sense) from=30n to=159n
meas tran gate_low  min v(xpad.xhv.esd_gate) from=30n to=159n
if rail_peak > 1e98 | rail_end > 1e98 | rail_low > 1e98 | rail_high > 1e98 | core_peak > 1e98 | sense_low > 1e98 | gate_low > 1e98
  echo "a measure of the discharge found nothing"
  set missed = 1
end
let rail_swing = rail_high - rail_low
set rail_peak_text = "$&rail_peak"
set rail_end_text = "$&rail_end"
set rail_swing_text = "$&rail_swing"
set core_peak_text = "$&core_peak"
set sense_low_text = "$&sense_low"
set gate_low_text = "$&gate_low"

* ----------------------------------------------------------------------
* Pad edge of 5.5 V in 100 ns
* ----------------------------------------------------------------------
alterparam zap = 0
alterparam edge = 1
reset
alter vtester dc = 0
alter rtester = 50
option gmin=1e-12 abstol=1e-15 reltol=1e-6 vntol=1e-10
save i(vtester) xpad.xhv.esd_gate
tran 1n 14u 0 20n
let after = 1e99
let gate_edge = 1e99
meas tran after     find i(vtester) at=11.1u
meas tran gate_edge max v(xpad.xhv.esd_gate) from=10u to=14u
if after > 1e98 | gate_edge > 1e98
  echo "a measure of the edge found nothing"
  set missed = 1
end
let edge_current = abs(after) * 1e9
set edge_current_text = "$&edge_current"
set edge_gate_text = "$&gate_edge"

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if $missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  let trip_v = $trip_text
  let pad_current_na = $pad_current_text
  let idle_current_na = $idle_current_text
  let gmin_shift_na = $gmin_shift_text
  let rail_peak_v = $rail_peak_text
  let rail_end_v = $rail_end_text
  let rail_swing_v = $rail_swing_text
  let core_peak_v = $core_peak_text
  let edge_current_na = $edge_current_text
  let edge_gate_v = $edge_gate_text
  let ramp_trip_v = $ramp_trip_text
  let ramp_release_v = $ramp_release_text
  let sense_low_v = $sense_low_text
  let gate_low_v = $gate_low_text
  print pad_current_na idle_current_na gmin_shift_na trip_v ramp_trip_v ramp_release_v
  print rail_peak_v rail_end_v rail_swing_v core_peak_v sense_low_v gate_low_v
  print edge_current_na edge_gate_v
end
.endc
.end
