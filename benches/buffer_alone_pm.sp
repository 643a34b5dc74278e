MURAL buffer alone, loop gain into the pad network
* ----------------------------------------------------------------------
* buffer_alone_pm.sp   loop gain of mural_buffer into the pad load
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_buffer.spice
.include ../cells/mural_bias.spice
.include ../cells/mural_pad_esd.spice

.option itl1=500 itl2=500 rshunt=1e12

.param rsource_l = 1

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

* rsource_l = 1 is the buffer alone, 30 adds 10 kohm and 307 adds 100 kohm
vlevel     level      0          0.9
xsource    level      channel    0          sky130_fd_pr__res_high_po  w=1 l={rsource_l}
xchannel   channel    mux        0          sky130_fd_pr__res_high_po  w=1 l=30
xmux_cap   mux        0          sky130_fd_pr__cap_mim_m3_1  w=22 l=22

* ----------------------------------------------------------------------
* Buffer, probe and pad load
* ----------------------------------------------------------------------

xdut       mux        feedback   out        ibias      en         0          0          vdd        0          mural_buffer

* loop broken by a 0 V source with AC injection, in the out-to-inn wire
vprobe     feedback   out        dc 0 ac 1

xpad       out        pad        vdd        0          mural_pad_esd
ctester    pad        0          10p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(mux) v(out) v(feedback) @m.xdut.xin_n_plus.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xin_p_plus.msky130_fd_pr__pfet_01v8_lvt[id]
op
set supply = "$&v(vdd)"

* handover level, where both pairs carry equal current
let sweep_top = v(vdd) - 0.4
set sweep_top = "$&sweep_top"
dc vlevel 0.4 $sweep_top 0.01
let pair_n = @m.xdut.xin_n_plus.msky130_fd_pr__nfet_01v8_lvt[id]
let pair_p = @m.xdut.xin_p_plus.msky130_fd_pr__pfet_01v8_lvt[id]

* A failed meas keeps the value that its vector had, so each starts at 1e99
let handover_v = 1e99
meas dc handover_v when pair_n=pair_p
if handover_v > 1e98
  echo "the pair currents never became equal, so no level is run and no figure is printed"
  set levels = ( )
else
  echo "handover_v = $&handover_v"
  let top = v(vdd)[0] - 0.3
  set levels = ( 0.3 "$&handover_v" "$&top" )
end

* loop gain at each level
foreach level $levels
  alter vlevel dc = $level
  ac dec 40 10 1g
  let loop = -v(out)/v(feedback)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let ugb_hz = 1e99
  let phase_at_ugb = 1e99
  meas ac ugb_hz when loop_db=0 fall=1
  meas ac phase_at_ugb find loop_phase at=ugb_hz
  echo "level_v = $level"
  if ugb_hz > 1e98 | phase_at_ugb > 1e98
    echo "the loop gain never fell through 0 dB, so no margin is printed at this level"
  else
    let margin = 180 + phase_at_ugb
    echo "ugb_hz = $&ugb_hz"
    echo "phase_margin_deg = $&margin"
  end
  destroy all
end
.endc

.end
