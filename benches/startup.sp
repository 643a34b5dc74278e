MURAL bias start-up after supply ramps and an enable edge
* ----------------------------------------------------------------------
* startup.sp   bias reference start-up, three cases
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8
.param level0=1.2

* ----------------------------------------------------------------------
* Case fast, 10 us supply ramp
* ----------------------------------------------------------------------
* en, sel0 and node0 rise with the supply, so the reference is enabled from the first millivolt.
vsupply_fast supply_fast 0 pwl(0 0 10u {vdd})
rsupply_fast supply_fast vdd_fast 0.5
vdrive_fast  drive_fast  0 pwl(0 0 10u {vdd})
ren_fast     drive_fast  en_fast   50
rconnect_fast drive_fast connect_fast 50
rsel_fast    drive_fast  sel_fast  50
vnode_fast   source_fast 0 pwl(0 0 10u {level0})
rnode_fast   source_fast node_fast 100k
xfast node_fast open1_fast open2_fast open3_fast open4_fast open5_fast open6_fast open7_fast
+ sel_fast 0 0 0 0 0 0 0 connect_fast 0 0 en_fast pad_fast vdd_fast 0 mural_analog
ropen1_fast open1_fast 0 100k
ropen2_fast open2_fast 0 100k
ropen3_fast open3_fast 0 100k
ropen4_fast open4_fast 0 100k
ropen5_fast open5_fast 0 100k
ropen6_fast open6_fast 0 100k
ropen7_fast open7_fast 0 100k
ctester_fast pad_fast 0 10p

* ----------------------------------------------------------------------
* Case slow, 1 ms supply ramp
* ----------------------------------------------------------------------
vsupply_slow supply_slow 0 pwl(0 0 1m {vdd})
rsupply_slow supply_slow vdd_slow 0.5
vdrive_slow  drive_slow  0 pwl(0 0 1m {vdd})
ren_slow     drive_slow  en_slow   50
rconnect_slow drive_slow connect_slow 50
rsel_slow    drive_slow  sel_slow  50
vnode_slow   source_slow 0 pwl(0 0 1m {level0})
rnode_slow   source_slow node_slow 100k
xslow node_slow open1_slow open2_slow open3_slow open4_slow open5_slow open6_slow open7_slow
+ sel_slow 0 0 0 0 0 0 0 connect_slow 0 0 en_slow pad_slow vdd_slow 0 mural_analog
ropen1_slow open1_slow 0 100k
ropen2_slow open2_slow 0 100k
ropen3_slow open3_slow 0 100k
ropen4_slow open4_slow 0 100k
ropen5_slow open5_slow 0 100k
ropen6_slow open6_slow 0 100k
ropen7_slow open7_slow 0 100k
ctester_slow pad_slow 0 10p

* ----------------------------------------------------------------------
* Case enable, supply up, en edge at 5 us
* ----------------------------------------------------------------------
vsupply_enable supply_enable 0 {vdd}
rsupply_enable supply_enable vdd_enable 0.5
venable_enable drive_enable  0 pwl(0 0 5u 0 5.001u {vdd})
ren_enable     drive_enable  en_enable  50
rconnect_enable select_enable connect_enable 50
vsel_enable    select_enable 0 {vdd}
rsel_enable    select_enable sel_enable 50
vnode_enable   source_enable 0 {level0}
rnode_enable   source_enable node_enable 100k
xenable node_enable open1_enable open2_enable open3_enable open4_enable open5_enable open6_enable open7_enable
+ sel_enable 0 0 0 0 0 0 0 connect_enable 0 0 en_enable pad_enable vdd_enable 0 mural_analog
ropen1_enable open1_enable 0 100k
ropen2_enable open2_enable 0 100k
ropen3_enable open3_enable 0 100k
ropen4_enable open4_enable 0 100k
ropen5_enable open5_enable 0 100k
ropen6_enable open6_enable 0 100k
ropen7_enable open7_enable 0 100k
ctester_enable pad_enable 0 10p

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* The bias state is read as the voltage of the buffer's ibias node, settled within 1% of its
* value at the end of the run. A case whose pad ends more than 10 mV from node0 never started,
* and its time is then the whole run after its event.

* Gear damps the step-to-step ringing that trapezoidal integration gives on a 0.5 ohm supply
.option method=gear

.control
set num_threads=1
save xfast.ibias xslow.ibias xenable.ibias pad_fast pad_slow pad_enable node_fast node_slow node_enable
save @m.xfast.xclamp.xm1.msky130_fd_pr__nfet_01v8[id] @m.xfast.xclamp.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xfast.xclamp.xm3.msky130_fd_pr__nfet_01v8[id] @m.xfast.xclamp.xm4.msky130_fd_pr__nfet_01v8[id]
save @m.xfast.xclamp.xm5.msky130_fd_pr__nfet_01v8[id] @m.xfast.xclamp.xm6.msky130_fd_pr__nfet_01v8[id]
tran 10n 1.03m 0 100n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( final_fast final_slow final_enable pad_end_fast pad_end_slow pad_end_enable )
set measures = ( $measures node_end_fast node_end_slow node_end_enable )
foreach name $measures
  let $name = 1e99
end

* settled values
meas tran final_fast avg v(xfast.ibias) from=1.02m to=1.03m
meas tran final_slow avg v(xslow.ibias) from=1.02m to=1.03m
meas tran final_enable avg v(xenable.ibias) from=1.02m to=1.03m
meas tran pad_end_fast avg v(pad_fast) from=1.02m to=1.03m
meas tran pad_end_slow avg v(pad_slow) from=1.02m to=1.03m
meas tran pad_end_enable avg v(pad_enable) from=1.02m to=1.03m
meas tran node_end_fast avg v(node_fast) from=1.02m to=1.03m
meas tran node_end_slow avg v(node_slow) from=1.02m to=1.03m
meas tran node_end_enable avg v(node_enable) from=1.02m to=1.03m
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end

* last time outside the 1% band
let outside_fast = abs(v(xfast.ibias) - final_fast) gt (0.01 * final_fast)
let outside_slow = abs(v(xslow.ibias) - final_slow) gt (0.01 * final_slow)
let outside_enable = abs(v(xenable.ibias) - final_enable) gt (0.01 * final_enable)
let ramp_fast_us = (vecmax(outside_fast * time) - 10u) * 1e6
let ramp_slow_us = (vecmax(outside_slow * time) - 1m) * 1e6
let enable_us = (vecmax(outside_enable * time) - 5u) * 1e6
if ramp_fast_us < 0
  let ramp_fast_us = 0
end
if ramp_slow_us < 0
  let ramp_slow_us = 0
end
if enable_us < 0
  let enable_us = 0
end

* cases that never started
if abs(pad_end_fast - node_end_fast) > 0.01
  let ramp_fast_us = (1.03m - 10u) * 1e6
end
if abs(pad_end_slow - node_end_slow) > 0.01
  let ramp_slow_us = (1.03m - 1m) * 1e6
end
if abs(pad_end_enable - node_end_enable) > 0.01
  let enable_us = (1.03m - 5u) * 1e6
end

let cases = vector(3)
let cases[0] = ramp_fast_us
let cases[1] = ramp_slow_us
let cases[2] = enable_us
let startup_us = vecmax(cases)

* rail clamp on the 10 us ramp
let clamp_fast = @m.xfast.xclamp.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xfast.xclamp.xm2.msky130_fd_pr__nfet_01v8[id]
let clamp_fast = clamp_fast + @m.xfast.xclamp.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xfast.xclamp.xm4.msky130_fd_pr__nfet_01v8[id]
let clamp_fast = clamp_fast + @m.xfast.xclamp.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xfast.xclamp.xm6.msky130_fd_pr__nfet_01v8[id]
let clamp_peak_ua = vecmax(abs(clamp_fast)) * 1e6

if missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  print final_fast final_slow final_enable pad_end_fast pad_end_slow pad_end_enable
  print ramp_fast_us ramp_slow_us enable_us startup_us clamp_peak_ua
end
.endc
.end
