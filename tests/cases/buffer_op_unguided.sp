MURAL buffer operating point by Newton alone, without a starting guess
* ----------------------------------------------------------------------
* buffer_op_unguided.sp   expected to fail without nodesets
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/mural_buffer.spice
.include ../../cells/mural_bias.spice
.include ../../cells/mural_pad_esd.spice

* No gmin or source stepping, so a level that needs either one fails the run
.option gminsteps=0 srcsteps=0 itl1=200

.param level = 0.9

* ----------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------

vsupply    vdd        0          {vdd}
venable    en_src     0          {vdd}
xen_res    en_src     en         0          sky130_fd_pr__res_high_po  w=1 l=3

xbias      ibias      en         vdd        0          mural_bias

* ----------------------------------------------------------------------
* Input source and mux node
* ----------------------------------------------------------------------

vlevel     level      0          {level}
xsource    level      channel    0          sky130_fd_pr__res_high_po  w=1 l=30
xchannel   channel    mux        0          sky130_fd_pr__res_high_po  w=1 l=30
xmux_cap   mux        0          sky130_fd_pr__cap_mim_m3_1  w=22 l=22

* ----------------------------------------------------------------------
* Buffer, DC feedback and pad load
* ----------------------------------------------------------------------

xdut       mux        feedback   out        ibias      en         0          0          vdd        0          mural_buffer

* 1 Mohm and 20 pF close the loop at DC only. The AC drive sits in series
* with the feedback resistor, so the input common mode stays put and out
* over the differential input is the open-loop gain.
vinject    out        inject     dc 0 ac 1
xfeedback  inject     feedback   0          sky130_fd_pr__res_high_po  w=1 l=3000
xhold      feedback   0          sky130_fd_pr__cap_mim_m3_1  w=100 l=100

xpad       out        pad        vdd        0          mural_pad_esd
ctester    pad        0          10p

* ----------------------------------------------------------------------
* Starting guess
* ----------------------------------------------------------------------

* The starting guess of buffer_operating_point.sp is left out on purpose.
* Every level then needs gmin stepping, which the options forbid, so this
* run must fail.

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
set num_threads=1
* optran would take over a failed operating point, so it is deselected
optran 1 0 0 0 1u 0
save v(out) v(mux) v(feedback)
let supply = @vsupply[dc]
set supply = "$&supply"
set index = 0
set converged = 0
set gain_floor = 1000
set floor_level = 0
echo "level_v gain_db" > buffer_operating_point.txt

while $index < 41
  let next_level = 0.1 + $index * ($supply - 0.2) / 40
  set level = "$&next_level"
  alterparam level = $level
  reset
  op
  let points = length(v(out))
  if points = 1
    let count = $converged + 1
    set converged = "$&count"
  end
  ac lin 1 10m 10m
  let gain = db(v(out)/(v(mux) - v(feedback)))
  echo "$level $&gain" >> buffer_operating_point.txt
  if gain < $gain_floor
    set gain_floor = "$&gain"
    set floor_level = $level
  end
  destroy all
  let following = $index + 1
  set index = "$&following"
end

echo "converged_levels = $converged"
echo "gain_min_db = $gain_floor"
echo "gain_min_level_v = $floor_level"
.endc

.end
