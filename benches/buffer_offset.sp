MURAL buffer offset at each pair and at the handover
* ----------------------------------------------------------------------
* buffer_offset.sp   input offset of mural_buffer at three levels
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_buffer.spice
.include ../cells/mural_bias.spice
.include ../cells/mural_pad_esd.spice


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

* 1 Mohm and 20 pF close the loop as in buffer_operating_point.sp
vinject    out        inject     0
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
save v(out) v(level)
let supply = @vsupply[dc]
let middle = supply / 2
let high = supply - 0.3
set levels = ( 0.3 "$&middle" "$&high" )
set names = ( low middle high )
set index = 1
foreach level $levels
  alterparam level = $level
  reset
  op
  let offset = (v(out) - v(level)) * 1000
  echo "offset_$names[$index]_mv = $&offset"
  if $index = 1
    let first = offset
    set low_offset = "$&first"
  end
  if $index = 3
    let step = abs(offset - $low_offset)
    echo "step_mv = $&step"
  end
  let next = $index + 1
  set index = "$&next"
  destroy all
end
.endc

.end
