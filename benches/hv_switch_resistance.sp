MURAL tolerant pad, resistance from pad to core side against level, switch closed
* ----------------------------------------------------------------------
* hv_switch_resistance.sp   series resistor and switch, pad to core side
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_pad_choice_hv.spice
.param vdd=1.8

* ----------------------------------------------------------------------
* Pad network alone, test mode
* ----------------------------------------------------------------------
* The buffer holds the core side in the macro, so a source holds it here. The pad sits 1 mV
* above it, and the current through the 1 mV source gives the resistance.
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcore core 0 0.5
vstep step core 1m
vmeter step pad 0
xpad core pad en vdd 0 mural_pad

* A DC sweep here needs no gmin stepping, because no loop is closed
.control
set num_threads=1
let top = @vsupply[dc] - 0.1
dc vcore 0.1 $&top 0.01
let resistance = 1m / i(vmeter)
let worst = 0
let worst_level = 0
let k = 0
let points = length(resistance)
while k < points
  if resistance[k] > worst
    let worst = resistance[k]
    let worst_level = v(core)[k]
  end
  let k = k + 1
end
let worst_kohm = worst / 1000
let worst_level_v = worst_level
print worst_kohm worst_level_v
set width=200
print col v(core) resistance > resistance.txt
.endc
.end
