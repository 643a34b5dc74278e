MURAL buffer operating point by Newton alone, and open-loop gain
* ----------------------------------------------------------------------
* buffer_operating_point.sp   operating point and gain at 41 levels
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_buffer.spice
.include ../cells/mural_bias.spice
.include ../cells/mural_pad_esd.spice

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

* Newton from the default start runs the output to tens of volts, so every
* node of the buffer starts near its working level. The guesses follow the
* operating points found at tt, ss and ff with the supply as the only
* corner term, and the idle pair's tail sits off the VDD/2 handover.
.param gap = {vdd-1.62}
.nodeset v(out)={level} v(feedback)={level} v(inject)={level} v(xdut.handover)={vdd/2}
.nodeset v(xdut.gate_p)={vdd-0.62+0.72*gap} v(xdut.comp_p)={vdd-0.62+0.72*gap}
.nodeset v(xdut.stack_p)={vdd-0.62+0.72*gap} v(xdut.gate_n)=0.62 v(xdut.comp_n)=0.62
.nodeset v(xdut.fold_pl)={vdd-0.12} v(xdut.fold_pr)={vdd-0.12} v(xdut.fold_nl)=0.19 v(xdut.fold_nr)=0.19
.nodeset v(xdut.mirror)=0.56 v(xdut.ab_n)=1.35 v(xdut.ab_p)={0.23+2.64*gap} v(xdut.stack_n)=0.6
.nodeset v(xdut.pcasc)={vdd-1.18} v(xdut.ncasc)=0.83 v(xdut.pbias)={vdd-1.05} v(ibias)=0.57
.nodeset v(xdut.ntail)={max(level, vdd/2)-0.47} v(xdut.ptail)={min(level, vdd/2)+0.6-0.9*gap}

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
