MURAL supply rejection from vdd to the pad in test mode
* ----------------------------------------------------------------------
* psrr.sp   vdd to pad rejection at mid-rail
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

* ----------------------------------------------------------------------
* Supply, enable and select
* ----------------------------------------------------------------------
* The register shares the macro's supply, so its outputs ride on the ripple too
vsupply    supply     0          dc {vdd} ac 1
rsupply    supply     vdd        0.5
vdeselect  sel_off    0          0
renable    supply     en         50
rconnect   supply     connect    50
rforce     sel_off    force      50
rmute      sel_off    mute       50
rsel0      supply     sel0       50
rsel1      sel_off    sel1       50
rsel2      sel_off    sel2       50
rsel3      sel_off    sel3       50
rsel4      sel_off    sel4       50
rsel5      sel_off    sel5       50
rsel6      sel_off    sel6       50
rsel7      sel_off    sel7       50

* ----------------------------------------------------------------------
* Monitored nodes
* ----------------------------------------------------------------------
* Channel 0 at mid-rail, every node held by its own quiet source
vnode0     source0    0          {vdd/2}
vnode1     source1    0          0.4
vnode2     source2    0          0.4
vnode3     source3    0          0.6
vnode4     source4    0          0.4
vnode5     source5    0          {vdd-0.65}
vnode6     source6    0          0.5
vnode7     source7    0          {vdd-0.2}
rnode0     source0    node0      100k
rnode1     source1    node1      100k
rnode2     source2    node2      100k
rnode3     source3    node3      100k
rnode4     source4    node4      100k
rnode5     source5    node5      100k
rnode6     source6    node6      100k
rnode7     source7    node7      100k

* ----------------------------------------------------------------------
* Macro and tester input
* ----------------------------------------------------------------------
xmacro     node0 node1 node2 node3 node4 node5 node6 node7
+          sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog

ctester    pad        0          10p

* ----------------------------------------------------------------------
* Rejection
* ----------------------------------------------------------------------
.control
set num_threads=1

* DC
tf v(pad) vsupply
let psrr_dc_db = -20 * log10(abs(transfer_function))
echo "psrr_dc_db = $&psrr_dc_db"

* Against frequency
save v(pad)
ac dec 20 1 10meg
let ripple = abs(v(pad))

* A failed meas keeps the value that its vector had, so each starts at 1e99
set measures = ( gain_1k gain_100k gain_1meg gain_worst )
foreach name $measures
  let $name = 1e99
end
meas ac gain_1k find ripple at=1k
meas ac gain_100k find ripple at=100k
meas ac gain_1meg find ripple at=1meg
meas ac gain_worst max ripple from=1 to=10meg
let missed = 0
foreach name $measures
  if $name > 1e98
    echo "the measure $name found nothing"
    let missed = missed + 1
  end
end
if missed > 0
  echo "a measure found nothing, so no figure against frequency is printed"
else
  let psrr_1khz_db = -20 * log10(gain_1k)
  let psrr_100khz_db = -20 * log10(gain_100k)
  let psrr_1mhz_db = -20 * log10(gain_1meg)
  let psrr_least_db = -20 * log10(gain_worst)
  echo "psrr_1khz_db = $&psrr_1khz_db"
  echo "psrr_100khz_db = $&psrr_100khz_db"
  echo "psrr_1mhz_db = $&psrr_1mhz_db"
  echo "psrr_least_db = $&psrr_least_db"
end
.endc
.end
