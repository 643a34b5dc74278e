MURAL rail clamp, 1.33 A 150 ns pulse into the unpowered macro
* ----------------------------------------------------------------------
* clamp.sp   rail clamp under a 1.33 A, 150 ns pulse
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

* ----------------------------------------------------------------------
* Pulse into VDD, supply open
* ----------------------------------------------------------------------
* 10 ns rise, 12 ns fall and 150 ns between the half-current points. With a 10 ns fall the
* extracted run stops at its end at tt (time step too small at 170 ns).
izap 0 vdd pwl(0 0 10n 0 20n 1.33 159n 1.33 171n 0)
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
.control
set num_threads=1
save vdd xmacro.xclamp.gate
tran 0.5n 400n 0 1n

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( vdd_peak vdd_plateau gate_peak vdd_end )
foreach name $measures
  let $name = 1e99
end
meas tran vdd_peak max v(vdd) from=0 to=400n
meas tran vdd_plateau avg v(vdd) from=100n to=150n
meas tran gate_peak max v(xmacro.xclamp.gate) from=0 to=400n
meas tran vdd_end find v(vdd) at=400n
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end

* Figures
if missed > 0
  echo "a measure found nothing, so no figure is printed"
else
  let vdd_peak_v = vdd_peak
  let vdd_plateau_v = vdd_plateau
  let gate_peak_v = gate_peak
  let vdd_end_v = vdd_end
  print vdd_peak_v vdd_plateau_v gate_peak_v vdd_end_v
end
.endc
.end
