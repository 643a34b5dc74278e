* ----------------------------------------------------------------------
* mural_buffer.spice   rail-to-rail unity-gain buffer amplifier
* ----------------------------------------------------------------------

.subckt mural_buffer inp inn out ibias en force mute vdd vss

* ----------------------------------------------------------------------
* Bias from ibias
* ----------------------------------------------------------------------

xbias_diode    ibias      ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=10    l=2    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ unit, 2 uA at gm/ID 18 to 22 /V
xbias_pref_n   pbias      ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=10    l=2    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ unit, 2 uA into the PMOS reference
xbias_pref     pbias      pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=20    l=2    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ unit, gm/ID 14 to 17 /V
xbias_pcasc_n  pcasc      ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=10    l=2    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ unit
xbias_pcasc    pcasc      pcasc      vdd        vdd        sky130_fd_pr__pfet_01v8      w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ leaves 0.11 V (ss, 0 C) to 0.14 V (ff, 85 C) on the summing sources, 0.08 V Vdsat
xbias_ncasc_p  ncasc      pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=20    l=2    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ unit
xbias_ncasc    ncasc      ncasc      vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ Vgs 0.22 V above the cascodes
xref_top       vdd        handover   vss        sky130_fd_pr__res_high_po  w=0.35 l=500 $ 500 kohm, handover level at VDD/2
xref_bottom    handover   ref_tail   vss        sky130_fd_pr__res_high_po  w=0.35 l=500 $ as xref_top
xref_enable    ref_tail   en         vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ opens the divider in power-down

* ----------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------

* Bodies are tied to the common source, so the NMOS pair needs its own
* deep n-well in layout. Each tail is steered between its pair and a switch
* pair whose gates sit at VDD/2, so exactly one pair conducts away from the
* handover, the total gm stays flat, each fold node always carries half of
* each tail, and the tail of the idle pair stays in saturation. The input
* capacitance then changes once across the swing instead of twice.
xtail_n        ntail      ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=40    l=2    nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32  $ 4 units, 8 uA, Vdsat 0.06 V to 0.08 V
xin_n_plus     fold_pr    inp        ntail      ntail      sky130_fd_pr__nfet_01v8_lvt  w=40    l=3.2  nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32  $ 128 um2 for 0.48 mV sigma, gm/ID 19 to 23 /V
xin_n_minus    fold_pl    inn        ntail      ntail      sky130_fd_pr__nfet_01v8_lvt  w=40    l=3.2  nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32  $ as xin_n_plus
xswitch_n_l    fold_pl    handover   ntail      ntail      sky130_fd_pr__nfet_01v8_lvt  w=20    l=3.2  nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ takes the NMOS tail below the handover, half to each fold
xswitch_n_r    fold_pr    handover   ntail      ntail      sky130_fd_pr__nfet_01v8_lvt  w=20    l=3.2  nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ as xswitch_n_l
xtail_p        ptail      pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=80    l=2    nf=8  ad=23.2   as=23.2   pd=164.6  ps=164.6  $ 4 units, 8 uA, Vdsat 0.08 V to 0.09 V
xin_p_plus     fold_nr    inp        ptail      ptail      sky130_fd_pr__pfet_01v8_lvt  w=120   l=2.1  nf=12 ad=34.8   as=34.8   pd=247    ps=247    $ 252 um2 for 0.69 mV sigma, gm/ID 15 to 18 /V
xin_p_minus    fold_nl    inn        ptail      ptail      sky130_fd_pr__pfet_01v8_lvt  w=120   l=2.1  nf=12 ad=34.8   as=34.8   pd=247    ps=247    $ as xin_p_plus
xswitch_p_l    fold_nl    handover   ptail      ptail      sky130_fd_pr__pfet_01v8_lvt  w=60    l=2.1  nf=6  ad=17.4   as=17.4   pd=123.5  ps=123.5  $ takes the PMOS tail above the handover, half to each fold
xswitch_p_r    fold_nr    handover   ptail      ptail      sky130_fd_pr__pfet_01v8_lvt  w=60    l=2.1  nf=6  ad=17.4   as=17.4   pd=123.5  ps=123.5  $ as xswitch_p_l

* ----------------------------------------------------------------------
* Folded summing stage
* ----------------------------------------------------------------------

xsrc_l         fold_pl    pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=120   l=2    nf=12 ad=34.8   as=34.8   pd=247    ps=247    $ 6 units, 12 uA
xsrc_r         fold_pr    pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=120   l=2    nf=12 ad=34.8   as=34.8   pd=247    ps=247    $ 6 units, 12 uA
xcasc_pl       mirror     pcasc      fold_pl    vdd        sky130_fd_pr__pfet_01v8      w=40    l=1    nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32  $ gm/ID 14 to 17 /V at 8 uA
xcasc_pr       gate_p     pcasc      fold_pr    vdd        sky130_fd_pr__pfet_01v8      w=40    l=1    nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32  $ as xcasc_pl
xcasc_nl       mirror     ncasc      fold_nl    vss        sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ gm/ID 18 to 21 /V at 8 uA
xcasc_nr       gate_n     ncasc      fold_nr    vss        sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ as xcasc_nl
xmirror_l      fold_nl    mirror     vss        vss        sky130_fd_pr__nfet_01v8      w=80    l=2    nf=8  ad=23.2   as=23.2   pd=164.6  ps=164.6  $ up to 16 uA at 0.08 V Vdsat
xmirror_r      fold_nr    mirror     vss        vss        sky130_fd_pr__nfet_01v8      w=80    l=2    nf=8  ad=23.2   as=23.2   pd=164.6  ps=164.6  $ as xmirror_l

* ----------------------------------------------------------------------
* Class-AB control
* ----------------------------------------------------------------------

xab_n          gate_p     ab_n       gate_n     vss        sky130_fd_pr__nfet_01v8      w=8     l=1    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ matches xstack_n_top
xab_p          gate_n     ab_p       gate_p     vdd        sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ matches xstack_p_bot
xstack_n_src   ab_n       pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=40    l=2    nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32  $ 2 units, 4 uA
xstack_n_top   ab_n       ab_n       stack_n    vss        sky130_fd_pr__nfet_01v8      w=8     l=1    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ replica of xab_n at 4 uA
xstack_n_bot   stack_n    stack_n    vss        vss        sky130_fd_pr__nfet_01v8      w=8     l=1    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ xout_n / 10, so 40 uA quiescent
xstack_p_snk   ab_p       ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=20    l=2    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ 2 units, 4 uA
xstack_p_bot   ab_p       ab_p       stack_p    vdd        sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ replica of xab_p at 4 uA
xstack_p_top   stack_p    stack_p    vdd        vdd        sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ xout_p / 10, so 40 uA quiescent

* ----------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------

* The output PMOS is low-threshold because the regular PMOS needs 1.06 V
* of Vsg at ss, 0 C, which leaves no room for the class-AB pair.
xout_p         out        gate_p     vdd        vdd        sky130_fd_pr__pfet_01v8_lvt  w=200   l=1    nf=20 ad=58     as=58     pd=411.6  ps=411.6  $ 40 uA at gm/ID 13 to 16 /V
xout_n         out        gate_n     vss        vss        sky130_fd_pr__nfet_01v8      w=80    l=1    nf=8  ad=23.2   as=23.2   pd=164.6  ps=164.6  $ 40 uA at gm/ID 17 to 21 /V

xmux_cap       inp        vss        sky130_fd_pr__cap_mim_m3_1  w=11 l=11 $ 0.24 pF, 67.0 deg at ff from 100 kohm at VDD - 0.3 V on the extracted core against 63.6 deg at 0.07 pF
xcomp_p        comp_p     out        sky130_fd_pr__cap_mim_m3_1  w=27 l=27 $ 1.47 pF, half of the Miller capacitance
xcomp_n        comp_n     out        sky130_fd_pr__cap_mim_m3_1  w=27 l=27 $ as xcomp_p
xnull_p        gate_p     comp_p     vss        sky130_fd_pr__res_high_po  w=1 l=40 $ 13 kohm, 74 deg at the tt handover against 48 deg at 2 kohm
xnull_n        gate_n     comp_n     vss        sky130_fd_pr__res_high_po  w=1 l=40 $ as xnull_p

* ----------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------

xen_inv_p      enb        en         vdd        vdd        sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xen_inv_n      enb        en         vss        vss        sky130_fd_pr__nfet_01v8      w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

xoff_ibias     ibias      enb        vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoff_ncasc     ncasc      enb        vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoff_mirror    mirror     enb        vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoff_gate_n    gate_n     enb        vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoff_ab_n      ab_n       enb        vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoff_pbias     pbias      en         vdd        vdd        sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoff_pcasc     pcasc      en         vdd        vdd        sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoff_gate_p    gate_p     en         vdd        vdd        sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoff_ab_p      ab_p       en         vdd        vdd        sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------
* Mute
* ----------------------------------------------------------------------

* The bias, the input pairs and the summing stage keep running. The class-AB pair sits between
* gate_p and gate_n, so its gates are pulled off as well. With only gate_p and gate_n pulled, it
* held gate_p at 0.36 V and the buffer drew 321 uA against 46 uA (tt).
xmute_inv_p    muteb      mute       vdd        vdd        sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as xen_inv_p
xmute_inv_n    muteb      mute       vss        vss        sky130_fd_pr__nfet_01v8      w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ as xen_inv_n
xmute_gate_p   gate_p     muteb      vdd        vdd        sky130_fd_pr__pfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ L = 0.5, because at L = 0.15 the two gate switches cost 0.4 dB of open-loop gain at ff
xmute_ab_p     ab_p       muteb      vdd        vdd        sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as xoff_ab_p, carries the 4 uA of xstack_p_snk
xmute_gate_n   gate_n     mute       vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as xmute_gate_p
xmute_ab_n     ab_n       mute       vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as xoff_ab_n, carries the 4 uA of xstack_n_src

* ----------------------------------------------------------------------
* Force switch
* ----------------------------------------------------------------------

* A T-switch, as in the channels. Each NMOS sits in a p-well on force_middle and each PMOS well
* is tied to its outer side, so neither gate has body effect once the mux node and out agree.
* While it is open the shunt holds force_middle at vss, so no well junction lies between the mux
* node and out: with both bodies on out, a single gate forward-biased them whenever the output
* slewed 0.6 V away from the mux node, and the mux node drew current from out.
xforce_inv_p   forceb     force      vdd        vdd        sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as xen_inv_p
xforce_inv_n   forceb     force      vss        vss        sky130_fd_pr__nfet_01v8      w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ as xen_inv_n
xforce_out_n   out        force      force_middle force_middle sky130_fd_pr__nfet_01v8  w=1     l=0.3  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum width at the channel's length, the tester's 10 kohm and 10 pF set the follow time
xforce_out_p   out        forceb     force_middle out        sky130_fd_pr__pfet_01v8      w=2     l=0.25 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS width, as in the channels
xforce_mux_n   inp        force      force_middle force_middle sky130_fd_pr__nfet_01v8  w=1     l=0.3  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as xforce_out_n, its off-leakage into the mux node is about 7 pA at ff, 85 C
xforce_mux_p   inp        forceb     force_middle inp        sky130_fd_pr__pfet_01v8      w=2     l=0.25 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as xforce_out_p
xforce_shunt   force_middle forceb   vss        vss        sky130_fd_pr__nfet_01v8      w=1     l=0.18 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as the channel shunt

* ----------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------

Cwire_out      out        vss        20f $ estimated wire load
Cwire_gate_p   gate_p     vss        5f  $ estimated wire load
Cwire_gate_n   gate_n     vss        5f  $ estimated wire load
Cwire_inp      inp        vss        5f  $ estimated wire load
Cwire_inn      inn        vss        5f  $ estimated wire load
Cwire_handover handover   vss        5f  $ estimated wire load

.ends mural_buffer
