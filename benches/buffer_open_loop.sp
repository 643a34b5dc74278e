MURAL buffer open-loop gain against input level
* ----------------------------------------------------------------------
* buffer_open_loop.sp   open-loop DC gain of mural_buffer against input level
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_buffer.spice
.include ../cells/mural_bias.spice
.include ../cells/mural_pad_esd.spice

.option itl1=500 itl2=500 rshunt=1e12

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

vlevel     level      0          dc 0.9 ac 1
xsource    level      channel    0          sky130_fd_pr__res_high_po  w=1 l=30
xchannel   channel    mux        0          sky130_fd_pr__res_high_po  w=1 l=30
xmux_cap   mux        0          sky130_fd_pr__cap_mim_m3_1  w=22 l=22

* ----------------------------------------------------------------------
* Buffer, DC feedback and pad load
* ----------------------------------------------------------------------

xdut       mux        feedback   out        ibias      en         0          0          vdd        0          mural_buffer

* 1 Mohm and 20 pF close the loop at DC only
xfeedback  out        feedback   0          sky130_fd_pr__res_high_po  w=1 l=3000
xhold      feedback   0          sky130_fd_pr__cap_mim_m3_1  w=100 l=100

xpad       out        pad        vdd        0          mural_pad_esd
ctester    pad        0          10p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

* Gain is out over the differential input at 10 mHz, which holds whether
* or not the DC feedback has opened at that frequency.
.control
set num_threads=1
save v(vdd) v(mux) v(out) v(feedback)
op
let first = 0.1
let last = v(vdd) - 0.1 + 1e-3
set level = "$&first"
set last = "$&last"
set gain_floor = 1000
set floor_level = 0
set points = 0
set failed = 0
echo "level_v gain_db" > buffer_open_loop.txt

while $level < $last
  alter vlevel dc = $level
  ac lin 1 10m 10m
  let gain = db(v(out)/(v(mux) - v(feedback)))
  set gain_now = "$&gain"
  echo "$level $gain_now" >> buffer_open_loop.txt
  * a failed operating point leaves no gain or a negative one
  if gain < 0
    let lost = $failed + 1
    set failed = "$&lost"
  else
    if gain < $gain_floor
      set gain_floor = "$&gain"
      set floor_level = $level
    end
  end
  let next = $level + 0.005
  set level = "$&next"
  let count = $points + 1
  set points = "$&count"
  destroy all
end

echo "points = $points"
echo "failed_points = $failed"
echo "gain_min_db = $gain_floor"
echo "gain_min_level_v = $floor_level"
.endc

.end
