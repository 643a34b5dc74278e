* ----------------------------------------------------------------------
* mural_pad_hv.spice   pad network tolerant of 5.5 V on the pad
* ----------------------------------------------------------------------
.subckt mural_pad_hv core pad en vdd vss

* Source and drain strips of the 5 V devices are taken as 0.5 um long.

* ----------------------------------------------------------------------
* Pad to ESD rail and to vss
* ----------------------------------------------------------------------
* 2 x 100 um2 into the rail, about 1.05 V of drop at 1.33 A
xdrail1 pad esd_rail sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=60 rs_int=0
xdrail2 pad esd_rail sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=60 rs_int=0
* 2 x 100 um2 from vss, the pad stays above -1 V under 1.33 A out of it
xdvss1 vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=60 rs_int=0
xdvss2 vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=60 rs_int=0
* The rail follows the pad through this PMOS, so a rising pad edge leaves no diode tail.
* 10 um keeps the rail within 0.1 V of the pad at 0.2 mA.
xfeed esd_rail vss pad esd_rail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=5 as=5 pd=21 ps=21

* ----------------------------------------------------------------------
* Level detector
* ----------------------------------------------------------------------
* Five PMOS diodes in one n-well on the rail. With separate wells the string's inner nodes carried
* femtoamperes at a low rail and the operating point at gmin = 1e-15 did not converge, and the body
* effect of the shared well lets five devices do the work of eight.
xstring1     esd_string1 esd_string1 esd_rail    esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4    nf=1 ad=0.5  as=0.5  pd=3    ps=3
xstring2     esd_string2 esd_string2 esd_string1 esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4    nf=1 ad=0.5  as=0.5  pd=3    ps=3
xstring3     esd_string3 esd_string3 esd_string2 esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4    nf=1 ad=0.5  as=0.5  pd=3    ps=3
xstring4     esd_string4 esd_string4 esd_string3 esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4    nf=1 ad=0.5  as=0.5  pd=3    ps=3
xstring5     esd_sense   esd_sense   esd_string4 esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4    nf=1 ad=0.5  as=0.5  pd=3    ps=3
* Two NMOS diodes at the foot of the string. xdetect sees both, so its current grows as the
* square of the string current and rises with the threshold at ss and at low temperature, which
* narrows the trip's spread over the corners.
xfoot2       esd_sense   esd_sense   esd_foot    vss         sky130_fd_pr__nfet_g5v0d10v5 w=8    l=1    nf=1  ad=4     as=4     pd=17    ps=17
xfoot1       esd_foot    esd_foot    vss         vss         sky130_fd_pr__nfet_g5v0d10v5 w=8    l=1    nf=1  ad=4     as=4     pd=17    ps=17    $ wide, so both stay in weak inversion up to the trip
* xcrail and xcsense divide the rail onto esd_sense in the ratio the string sets at 5.5 V. The
* wells and gates of the string alone lifted esd_sense to 1.1 V on a 5.5 V tester edge, above the
* trip, and the foot drained that charge only over microseconds.
xcrail       esd_rail    esd_sense   sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                              $ with the string's own coupling, about 8 % of the rail
xcsense      esd_sense   vss         sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                            $ 0.2 pF, swamps the string's own coupling

* Hold string
* While the clamp is on, xhold_switch joins a second string, eight times as strong, to esd_sense.
* esd_sense then settles within the pulse, and the clamp releases 0.4 V to 0.7 V below the trip. The
* switch sits at the foot because the string's coupling through its wells reached esd_sense on
* tester edges when the switch was at the rail.
xhold1       esd_hold1   esd_hold1   esd_rail    esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2    nf=1  ad=2     as=2     pd=9     ps=9     $ W/L 8 times the string's, sets the hysteresis
xhold2       esd_hold2   esd_hold2   esd_hold1   esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2    nf=1  ad=2     as=2     pd=9     ps=9
xhold3       esd_hold3   esd_hold3   esd_hold2   esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2    nf=1  ad=2     as=2     pd=9     ps=9
xhold4       esd_hold4   esd_hold4   esd_hold3   esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2    nf=1  ad=2     as=2     pd=9     ps=9
xhold5       esd_hold5   esd_hold5   esd_hold4   esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2    nf=1  ad=2     as=2     pd=9     ps=9
xhold_switch esd_hold5   esd_gate    esd_sense   vss         sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1    nf=1  ad=1     as=1     pd=5     ps=5     $ about 2 kohm when on, against the string's megohms

* Detector stage
* xload holds esd_detect at the rail whenever xdetect is off, at any rail level. xcdetect carries
* esd_detect up with the rail on tester edges, and is kept small so that xdetect pulls the node
* down within a few nanoseconds of the trip.
xdetect      esd_detect  esd_sense   vss         vss         sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2    nf=1  ad=1     as=1     pd=5     ps=5     $ about 4 nA at 5.5 V and 85 C (ff)
xload        esd_rail    esd_detect  vss         sky130_fd_pr__res_high_po   w=0.35 l=940                                                     $ about 1 Mohm, so esd_detect is back at the rail 1 us after a tester edge
xcdetect     esd_rail    esd_detect  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                              $ 0.1 pF, esd_detect lags about 0.8 V on a 20 ns tester edge
* xdetect_hold doubles xdetect while the clamp is on, for the same hysteresis as the hold string
xdetect_hold esd_detect  esd_sense   esd_detect_hold vss     sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2    nf=1  ad=1     as=1     pd=5     ps=5
xhold_detect esd_detect_hold esd_gate vss       vss         sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1    nf=1  ad=1     as=1     pd=5     ps=5

* ----------------------------------------------------------------------
* Clamp driver
* ----------------------------------------------------------------------
* xlevelp turns on once esd_detect is a threshold below the rail, so the detector swings about 1 V
xlevelp      esd_level   esd_detect  esd_rail    esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=20   l=1    nf=2  ad=5     as=10    pd=21    ps=42    $ lifts esd_level against xleveln at ss, 0 C with 1.3 V of detector swing
xleveln      esd_level   vss         vss         sky130_fd_pr__res_high_po   w=0.35 l=28                                                      $ about 30 kohm, holds esd_level under 0.25 V on a 20 ns tester edge
xdrivep      esd_drive   esd_level   esd_rail    esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.6  nf=1  ad=2     as=2     pd=9     ps=9     $ small, its gate capacitance to the rail coupled esd_level up at 20 um
xdriven      esd_drive   esd_level   vss         vss         sky130_fd_pr__nfet_g5v0d10v5 w=20   l=0.6  nf=2  ad=5     as=10    pd=21    ps=42    $ pulls xgatep's 1 pF of gate down in about 0.3 ns
* 600 um charges the clamp's 15 pF of gate in under a nanosecond. 300 um let the rail overshoot
* to 9.6 V at tt, 85 C, against 9.1 V.
xgatep       esd_gate    esd_drive   esd_rail    esd_rail    sky130_fd_pr__pfet_g5v0d10v5 w=600  l=0.6  nf=60 ad=150   as=155   pd=630   ps=651
xgaten       esd_gate    esd_drive   vss         vss         sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.6  nf=1  ad=2     as=2     pd=9     ps=9     $ holds the gate under 0.25 V on a tester edge
xrgate       esd_gate    vss         vss         sky130_fd_pr__res_high_po   w=0.35 l=100                                                     $ holds the gate at vss below a threshold of rail

* ----------------------------------------------------------------------
* Clamp, 2400 um of nfet_g5v0d10v5 at L = 2 um
* ----------------------------------------------------------------------
* 1.33 A at about 7.9 V (0 C) to 8.4 V (85 C) of rail with the gate at the rail. L = 2 leaks 3.3 pA/um at
* 5.5 V and 85 C (ff), 5 nA in all, against 9 pA/um at L = 1. Twelve instances of 200 um
* in ten fingers each.
xclamp1 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp2 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp3 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp4 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp5 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp6 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp7 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp8 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp9 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp10 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp11 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246
xclamp12 esd_rail esd_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=50 as=60 pd=205 ps=246

* ----------------------------------------------------------------------
* Series resistor and secondary diode
* ----------------------------------------------------------------------
* About 200 ohm of res_high_po at tt. The switch behind it is open whenever the macro is
* unpowered, so the resistor only limits what a discharge drives into the switch's junctions.
xrs          pad        outer      vss        sky130_fd_pr__res_high_po   w=4    l=2
xds          vss        outer      sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=26 rs_int=0

* ----------------------------------------------------------------------
* Enable and switch control, 1.8 V
* ----------------------------------------------------------------------
* on = en and pass, where pass falls once the pad is above vdd. Every node here stays within the rails.
xen_p        en_n       en         vdd        vdd        sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xen_n        en_n       en         vss        vss        sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
* on_n is driven hard at both rails, and its capacitor slows the edges that reach on through xon_n
xcap_on_n    on_n       vss        sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xnand_p_en   on_n       en         vdd        vdd        sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnand_p_ok   on_n       pass       vdd        vdd        sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnand_n_en   on_n       en         nand_mid   vss        sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnand_n_ok   nand_mid   pass       vss        vss        sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xon_p        on         on_n       vdd        vdd        sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ holds on at vdd against the series NMOS's gate capacitance as core steps
xon_n        on         on_n       vss        vss        sky130_fd_pr__nfet_01v8      w=32   l=0.15 nf=8  ad=4.64  as=4.64  pd=40.2  ps=40.2  $ holds on within 0.3 mV of vss against the native's gate capacitance on a 5.5 V pad edge of 100 ns

xcap_on      on         vss        sky130_fd_pr__cap_mim_m3_1 w=45 l=45                                                            $ about 4 pF, so the Miller charge of xon_n and the pad's edges through the native's gate move on under 0.5 mV
* xwell_out's gate has a driver of its own, strong against the pad's edges through its gate
* capacitance
xwell_gate_p well_gate  on         vdd        vdd        sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xwell_gate_n well_gate  on         vss        vss        sky130_fd_pr__nfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Over-voltage comparator
* ----------------------------------------------------------------------
* xsense compares the pad with vdd through the same Vsg as xref, so it turns the switch off once
* the pad is 35 mV to 45 mV above vdd. It senses the pad itself, ahead of the series resistor,
* because the switch current would hold outer down while the tester overdrives the pad. Its
* n-well is its source, as xref's is, so the two match without body effect.
xref_p       ref        ref        vdd        vdd        sky130_fd_pr__pfet_g5v0d10v5 w=10   l=1    nf=1  ad=5     as=5     pd=21    ps=21    $ weak inversion, so the trip offset is about n Vt ln 2
xref_r       ref        ref_bot    vss        sky130_fd_pr__res_high_po   w=0.35 l=1000                                                      $ about 1 uA in test mode
xref_en      ref_bot    en         vss        vss        sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  nf=1  ad=0.5   as=0.5   pd=3     ps=3     $ no bias current in power-down. A pad edge lifts ref to vdd + 0.6 V through xsense_p, so a 5 V device
xmirror_p    bias_n     ref        vdd        vdd        sky130_fd_pr__pfet_g5v0d10v5 w=10   l=1    nf=1  ad=5     as=5     pd=21    ps=21    $ as xref_p
xmirror_n    bias_n     bias_n     vss        vss        sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2    nf=1  ad=1     as=1     pd=5     ps=5
xsense_p     sense      ref        pad        pad        sky130_fd_pr__pfet_g5v0d10v5 w=10   l=1    nf=1  ad=5     as=5     pd=21    ps=21    $ as xref_p
* The native cascode holds trip to about vdd, so the sinks and xtrip_n never see the pad. With trip at
* the pad level, a sink's gate 1 mV below vss would already exceed 5.5 V.
xsense_n     sense      vdd        trip       vss        sky130_fd_pr__nfet_05v0_nvt  w=2    l=1    nf=1  ad=1     as=1     pd=5     ps=5     $ native, so trip still reaches about vdd - 0.3 V at ss, 0 C
xsink_n1     trip       bias_n     vss        vss        sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2    nf=1  ad=1     as=1     pd=5     ps=5     $ with xsink_n2, twice the reference current
xsink_n2     trip       bias_n     vss        vss        sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2    nf=1  ad=1     as=1     pd=5     ps=5
* The enable sits above xtrip_n, so xtrip_n's source is vss and its drain is held at vss whenever
* trip is high. With the enable below, a weakly held node sat under a gate at the pad level.
xtrip_en     pass       en         trip_mid   vss        sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  nf=1  ad=1     as=1     pd=5     ps=5     $ a pad edge lifts trip_mid to vdd in power-down, so a 5 V device
xtrip_n      trip_mid   trip       vss        vss        sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  nf=1  ad=1     as=1     pd=5     ps=5     $ trip passes vdd by up to 0.1 V in power-down, so a 5 V gate
xpass_p      pass       ref        vdd        vdd        sky130_fd_pr__pfet_g5v0d10v5 w=10   l=1    nf=1  ad=5     as=5     pd=21    ps=21    $ the reference current, so xtrip_n wins once tripped
xpass_off    pass       en         vdd        vdd        sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ holds pass high in power-down

* ----------------------------------------------------------------------
* Tracking n-well of the switch PMOS
* ----------------------------------------------------------------------
* With the switch on, xwell_top opens and the well follows outer, so xswitch_p has no body effect.
* Otherwise the well is the higher of vdd and outer. Between vdd and vdd + |Vtp| neither PMOS
* conducts, and xwell_diode holds the well within about 0.1 V of outer at nanoamperes.
xwell_out    well       well_gate  outer      well       sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  nf=1  ad=2     as=2     pd=9     ps=9
xwell_vdd    well       outer      well_top   well       sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  nf=1  ad=2     as=2     pd=9     ps=9
xwell_top    well_top   on         vdd        vdd        sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  nf=1  ad=2     as=2     pd=9     ps=9
xwell_diode  outer      well       sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40 rs_int=0

* ----------------------------------------------------------------------
* Switch PMOS
* ----------------------------------------------------------------------
xgate_p      gate_p     on         well       well       sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  nf=1  ad=2     as=2     pd=9     ps=9     $ gate_p follows the well whenever the switch is off
xgate_n      gate_p     on         vss        vss        sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2    nf=1  ad=0.5   as=0.5   pd=3     ps=3     $ long, so its leakage leaves the well diode a few picoamperes
* 1500 um in 50 fingers, two instances because the kit's model stops at 1.01 mm. The PMOS carries
* the top of the range and, with no body effect, reaches down to about 1 V at ss, 0 C, where the
* native branch gives out. Both branches are weak near 0.97 V, which sets the width.
xswitch_p1   core       gate_p     outer      well       sky130_fd_pr__pfet_g5v0d10v5 w=750  l=0.5  nf=25 ad=206   as=206   pd=825   ps=825
xswitch_p2   core       gate_p     outer      well       sky130_fd_pr__pfet_g5v0d10v5 w=750  l=0.5  nf=25 ad=206   as=206   pd=825   ps=825

* ----------------------------------------------------------------------
* Native branch
* ----------------------------------------------------------------------
* The native NMOS carries the lower part of the range and limits middle to about vdd, so that the
* 1.8 V devices behind it never see the pad. It conducts at Vgs = 0, so xseries_n, off whenever on
* is low (en low, vdd at 0 or the pad above vdd), stops it, and middle then rises until the native
* pinches off, near 0.35 V. Both gates follow on: with xseries_n on en, middle stayed at the core
* level through a trip, and on rising again coupled it 0.58 V above vdd.
xnative      outer      on         middle     vss        sky130_fd_pr__nfet_05v0_nvt  w=100  l=0.9  nf=5  ad=30    as=30    pd=112   ps=112
xseries_n    middle     on         core       vss        sky130_fd_pr__nfet_01v8_lvt  w=400  l=0.18 nf=40 ad=58    as=58    pd=488   ps=488   $ low threshold, it reaches about 1 V at ss, 0 C. L = 0.18 halves the branch's leakage at ff, 85 C

* ----------------------------------------------------------------------
* Core side in power-down
* ----------------------------------------------------------------------
* Holds core at vss in power-down, so that the off-current of the buffer's output PMOS
* (up to 234 nA at ff, 85 C) never reaches the switch or the pad.
xcore_off    core       en_n       vss        vss        sky130_fd_pr__nfet_01v8      w=80   l=0.15 nf=8  ad=11.6  as=11.6  pd=91.6  ps=91.6  $ about 25 ohm. A 5.5 V pad edge through the switch PMOS's drain capacitance pulled core 7 mV below vss at 500 ohm, against a force-switch gate at vdd

* ----------------------------------------------------------------------
* Keepers
* ----------------------------------------------------------------------
* Without vdd these gates float, and pad edges couple them below vss, where a 5 V gate with the pad
* at 5.5 V on its other side would exceed 5.5 V. A native NMOS with its gate and source at vss holds
* each near vss in both directions. At L = 4 it draws 0.4 nA at ss, 0 C to 28 nA at ff, 85 C from a
* driven node. well_gate and pass, whose gates see the pad through the smallest capacitance, take
* L = 1 and a capacitor each, and bias_n takes a capacitor too.
xkeep_pass   pass       vss        vss        vss        sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=1    nf=1  ad=0.21  as=0.21  pd=1.84  ps=1.84
xkeep_on     on         vss        vss        vss        sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=4    nf=1  ad=0.21  as=0.21  pd=1.84  ps=1.84
xkeep_well   well_gate  vss        vss        vss        sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=1    nf=1  ad=0.21  as=0.21  pd=1.84  ps=1.84
xcap_well    well_gate  vss        sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcap_pass    pass       vss        sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xkeep_ref    ref        vss        vss        vss        sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=4    nf=1  ad=0.21  as=0.21  pd=1.84  ps=1.84
xkeep_bias   bias_n     vss        vss        vss        sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=4    nf=1  ad=0.21  as=0.21  pd=1.84  ps=1.84
xcap_bias    bias_n     vss        sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* estimated wire loads
Cwire_pad pad vss 50f
Cwire_rail esd_rail vss 50f
Cwire_outer  outer      vss        50f
Cwire_core   core       vss        40f
Cwire_gate   gate_p     vss        20f
.ends mural_pad_hv
