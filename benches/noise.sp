MURAL buffered-path noise in test mode, 10 kohm and 100 kohm sources
* ----------------------------------------------------------------------
* noise.sp   pad noise density and integrated noise
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8
.param rsource=100k quiet=1

* KLU gives wrong noise densities, so the sparse solver is forced for this deck
.option sparse

* ----------------------------------------------------------------------
* Supply, enable and select
* ----------------------------------------------------------------------
vsupply    supply     0          {vdd}
rsupply    supply     vdd        0.5
venable    en_src     0          {vdd}
renable    en_src     en         50
rconnect   en_src     connect    50
rforce     sel_off    force      50
rmute      sel_off    mute       50
vselect    sel_on     0          {vdd}
vdeselect  sel_off    0          0
rsel0      sel_on     sel0       50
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
* Channel 0 sits at mid-rail. Its source resistor is made silent in the
* second run of each source, which leaves the macro's own noise.
vnode0     source0    0          dc {vdd/2} ac 1
vnode1     source1    0          0.4
vnode2     source2    0          0.4
vnode3     source3    0          0.6
vnode4     source4    0          0.4
vnode5     source5    0          {vdd-0.65}
vnode6     source6    0          0.5
vnode7     source7    0          {vdd-0.2}
rnode0     source0    node0      {rsource} noisy={1-quiet}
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
* Noise runs
* ----------------------------------------------------------------------
* 20 points a decade from 10 Hz put 1 kHz, 10 kHz and 100 kHz on points 40, 60
* and 80, and the total covers exactly 10 Hz to 1 MHz. ngspice gives the spectra
* in V/sqrt(Hz) and the totals in V.
.control
set num_threads=1

foreach resistance 100k 10k
  foreach quiet 0 1
    alterparam rsource = $resistance
    alterparam quiet = $quiet
    reset
    noise v(pad) vnode0 dec 20 10 1meg
    if $quiet = 0
      set tag = r$resistance
    else
      set tag = r{$resistance}_own
    end

    * Spot densities
    setplot previous
    let grid_miss = abs(frequency[40] / 1e3 - 1) + abs(frequency[60] / 1e4 - 1) + abs(frequency[80] / 1e5 - 1)
    let out_1k = onoise_spectrum[40] * 1e9
    let out_10k = onoise_spectrum[60] * 1e9
    let out_100k = onoise_spectrum[80] * 1e9
    let in_1k = inoise_spectrum[40] * 1e9
    let in_10k = inoise_spectrum[60] * 1e9
    let in_100k = inoise_spectrum[80] * 1e9
    if grid_miss > 1e-6
      echo "the noise grid missed a spot frequency, so no density is printed"
    else
      echo "{$tag}_out_1khz_nv = $&out_1k"
      echo "{$tag}_out_10khz_nv = $&out_10k"
      echo "{$tag}_out_100khz_nv = $&out_100k"
      echo "{$tag}_in_1khz_nv = $&in_1k"
      echo "{$tag}_in_10khz_nv = $&in_10k"
      echo "{$tag}_in_100khz_nv = $&in_100k"
    end

    * Integrated noise
    setplot next
    let total_uv = onoise_total * 1e6
    echo "{$tag}_out_total_uv = $&total_uv"
    destroy all
  end
end
.endc
.end
