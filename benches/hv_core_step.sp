MURAL tolerant pad, core side stepped while the tester holds the pad at 5.5 V in test mode
* ----------------------------------------------------------------------
* hv_core_step.sp   switch well and gate above an overdriven pad
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_pad_choice_hv.spice
.param vdd=1.8

.option reltol=1e-6 vntol=1e-10 abstol=1e-15

* ----------------------------------------------------------------------
* Pad network alone, test mode, pad overdriven
* ----------------------------------------------------------------------
* The buffer's output is a source behind 500 ohm that steps the core side from vss to vdd and
* back, in 1 us, 300 ns and 100 ns. xgate_p and xgate_n have their gates near vss, so any rise of
* the switch's well or gate above the pad is a 5 V gate above 5.5 V.
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtester tester 0 5.5
rtester tester pad 50
vdrive drive 0 pwl(0 0
+ 2u 0 3u {vdd} 5u {vdd} 6u 0
+ 8u 0 8.3u {vdd} 10u {vdd} 10.3u 0
+ 12u 0 12.1u {vdd} 14u {vdd} 14.1u 0 16u 0)
rdrive drive core 500
xpad core pad en vdd 0 mural_pad

.control
set num_threads=1
save pad core xpad.xhv.well xpad.xhv.gate_p
tran 1n 16u 0 2n
let well_over = v(xpad.xhv.well) - v(pad)
let gate_over = v(xpad.xhv.gate_p) - v(pad)
* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( well_1us gate_1us well_300ns gate_300ns well_100ns gate_100ns )
foreach name $measures
  let $name = 1e99
end
meas tran well_1us   max well_over from=2u  to=8u
meas tran gate_1us   max gate_over from=2u  to=8u
meas tran well_300ns max well_over from=8u  to=12u
meas tran gate_300ns max gate_over from=8u  to=12u
meas tran well_100ns max well_over from=12u to=16u
meas tran gate_100ns max gate_over from=12u to=16u
set missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    set missed = 1
  end
end
if $missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  let over_1us_mv = max(well_1us, gate_1us) * 1000
  let over_300ns_mv = max(well_300ns, gate_300ns) * 1000
  let over_100ns_mv = max(well_100ns, gate_100ns) * 1000
  print over_1us_mv over_300ns_mv over_100ns_mv
end
.endc
.end
