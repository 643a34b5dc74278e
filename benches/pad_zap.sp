MURAL pad network, 1.33 A 150 ns pulse of each polarity into the pad of the unpowered macro
* ----------------------------------------------------------------------
* pad_zap.sp   core side of the pad network under a pad discharge
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

* ----------------------------------------------------------------------
* Pulse into the pad, supply open
* ----------------------------------------------------------------------
* The shape of benches/clamp.sp: 10 ns rise, 12 ns fall and 150 ns between the half-current
* points. polarity = -1 draws the same current out of the pad.
.param polarity=1
izap 0 pad pwl(0 0 10n 0 20n {1.33 * polarity} 159n {1.33 * polarity} 171n 0)
ctester pad 0 10p
cboard vdd 0 2p

* ----------------------------------------------------------------------
* Pins of the unpowered macro
* ----------------------------------------------------------------------
vlow low 0 0
rnode0 low node0 100k
rnode1 low node1 100k
rnode2 low node2 100k
rnode3 low node3 100k
rnode4 low node4 100k
rnode5 low node5 100k
rnode6 low node6 100k
rnode7 low node7 100k
rsel0  low sel0  50
rsel1  low sel1  50
rsel2  low sel2  50
rsel3  low sel3  50
rsel4  low sel4  50
rsel5  low sel5  50
rsel6  low sel6  50
rsel7  low sel7  50
ren    low en    50
rconnect low connect 50
rforce low force 50
rmute  low mute  50
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* The core side is the buffer's output and the inverting input, xmacro.core.
.control
set num_threads=1
save pad vdd xmacro.core
set measures = ( core_high core_low pad_high pad_low rail_high pad_end )
set missed = 0

foreach polarity 1 -1
  alterparam polarity = $polarity
  reset
  tran 0.5n 400n 0 1n

  * A failed meas keeps the value that its vector had, so each starts at 1e99
  foreach name $measures
    let $name = 1e99
  end
  meas tran core_high max v(xmacro.core) from=0 to=400n
  meas tran core_low  min v(xmacro.core) from=0 to=400n
  meas tran pad_high  max v(pad)         from=0 to=400n
  meas tran pad_low   min v(pad)         from=0 to=400n
  meas tran rail_high max v(vdd)         from=0 to=400n

  * max and min take a run that stopped early, and this find does not
  meas tran pad_end   find v(pad)        at=400n

  foreach name $measures
    if $name > 1e98
      echo "the measure $name found nothing in the pass with polarity $polarity"
      set missed = 1
    end
  end
  if $polarity > 0
    set core_positive = "$&core_high"
    set pad_positive = "$&pad_high"
    set rail_positive = "$&rail_high"
  else
    set core_negative = "$&core_low"
    set pad_negative = "$&pad_low"
  end
  destroy all
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if $missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  let core_positive_peak_v = $core_positive
  let core_negative_peak_v = $core_negative
  let pad_positive_peak_v = $pad_positive
  let pad_negative_peak_v = $pad_negative
  let rail_peak_v = $rail_positive
  let core_peak_v = max(core_positive_peak_v, -core_negative_peak_v)
  let pad_peak_v = max(pad_positive_peak_v, -pad_negative_peak_v)
  print core_positive_peak_v core_negative_peak_v pad_positive_peak_v pad_negative_peak_v rail_peak_v
  print pad_peak_v core_peak_v
end
.endc
.end
