MURAL rail clamp current on 1 us and 10 us supply ramps
* ----------------------------------------------------------------------
* clamp_ramp.sp   rail clamp current on supply ramps
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_rail_clamp.spice
.param vdd=1.8

* ----------------------------------------------------------------------
* Ramps, each into its own clamp
* ----------------------------------------------------------------------
* The supply current is the clamp's own, trigger and driver chain included. 2 pF of board
* capacitance stands on each rail, as in the clamp bench.
vfast supply_fast 0 pwl(1u 0 2u {vdd})
rfast supply_fast vdd_fast 0.5
cfast vdd_fast 0 2p
xfast vdd_fast 0 mural_rail_clamp

vslow supply_slow 0 pwl(1u 0 11u {vdd})
rslow supply_slow vdd_slow 0.5
cslow vdd_slow 0 2p
xslow vdd_slow 0 mural_rail_clamp

* Settled rail for the off-current
vsteady supply_steady 0 {vdd}
rsteady supply_steady vdd_steady 0.5
csteady vdd_steady 0 2p
xsteady vdd_steady 0 mural_rail_clamp

.option method=gear

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
.control
save i(vfast) i(vslow) i(vsteady) vdd_fast vdd_slow xfast.gate xslow.gate xfast.trig xslow.trig
tran 1n 40u 0 10n

* peak current, charge and gate of each ramp
let fast_a = -i(vfast)
let slow_a = -i(vslow)

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( fast_peak slow_peak fast_charge slow_charge fast_gate slow_gate fast_rail_min )
set measures = ( $measures slow_rail_at_peak steady_a fast_end_a )
foreach name $measures
  let $name = 1e99
end
meas tran fast_peak max fast_a from=1u to=40u
meas tran slow_peak max slow_a from=1u to=40u
meas tran fast_charge integ fast_a from=1u to=30u
meas tran slow_charge integ slow_a from=1u to=30u
meas tran fast_gate max v(xfast.gate) from=1u to=40u
meas tran slow_gate max v(xslow.gate) from=1u to=40u
meas tran fast_rail_min min v(vdd_fast) from=2u to=40u
meas tran slow_rail_at_peak find v(vdd_slow) when slow_a=slow_peak*0.999 rise=1
meas tran steady_a avg i(vsteady) from=30u to=40u
meas tran fast_end_a avg i(vfast) from=30u to=40u
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end

if missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  let fast_peak_ma = fast_peak * 1e3
  let slow_peak_ma = slow_peak * 1e3
  let fast_charge_nc = fast_charge * 1e9
  let slow_charge_nc = slow_charge * 1e9
  let off_na = -steady_a * 1e9
  let fast_end_na = -fast_end_a * 1e9
  print fast_peak_ma slow_peak_ma fast_charge_nc slow_charge_nc fast_gate slow_gate
  print fast_rail_min slow_rail_at_peak off_na fast_end_na
end
.endc
.end
