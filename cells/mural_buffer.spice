* ----------------------------------------------------------------------
* mural_buffer.spice   rail-to-rail unity-gain buffer amplifier
* ----------------------------------------------------------------------

.subckt mural_buffer inp inn out ibias en vdd vss

* ----------------------------------------------------------------------
* Bias from ibias
* ----------------------------------------------------------------------

* 2 uA reference, gm/ID 18 to 22 /V, Vdsat 0.06 V to 0.08 V
xbias_diode    ibias      ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=10    l=2    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58 
xbias_pref_n   pbias      ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=10    l=2    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58 
xbias_pref     pbias      pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=20    l=2    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16 

* cascode gates, diodes run 5x to 20x denser than the cascodes they bias
xbias_pcasc_n  pcasc      ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=10    l=2    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58 
xbias_pcasc    pcasc      pcasc      vdd        vdd        sky130_fd_pr__pfet_01v8      w=2   l=4  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  
xbias_ncasc_p  ncasc      pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=20    l=2    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16 
xbias_ncasc    ncasc      ncasc      vss        vss        sky130_fd_pr__nfet_01v8      w=1   l=4  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  

* ----------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------

* NMOS pair, 8 uA tail at 0.1 V Vdsat or less
xtail_n        ntail      ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=40    l=2    nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32 
xin_n_plus     fold_pr    inp        ntail      ntail      sky130_fd_pr__nfet_01v8_lvt  w=40    l=3.2  nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32 
xin_n_minus    fold_pl    inn        ntail      ntail      sky130_fd_pr__nfet_01v8_lvt  w=40    l=3.2  nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32 

* PMOS pair
xtail_p        ptail      pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=80    l=2    nf=8  ad=23.2   as=23.2   pd=164.6  ps=164.6 
xin_p_plus     fold_nr    inp        ptail      ptail      sky130_fd_pr__pfet_01v8_lvt  w=120   l=2.1  nf=12 ad=34.8   as=34.8   pd=247    ps=247   
xin_p_minus    fold_nl    inn        ptail      ptail      sky130_fd_pr__pfet_01v8_lvt  w=120   l=2.1  nf=12 ad=34.8   as=34.8   pd=247    ps=247   

* ----------------------------------------------------------------------
* Folded summing stage
* ----------------------------------------------------------------------

xsrc_l         fold_pl    pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=120  l=2    nf=12 ad=34.8   as=34.8   pd=247    ps=247   
xsrc_r         fold_pr    pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=120  l=2    nf=12 ad=34.8   as=34.8   pd=247    ps=247   
xcasc_pl       mirror     pcasc      fold_pl    vdd        sky130_fd_pr__pfet_01v8      w=40    l=1    nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32 
xcasc_pr       gate_p     pcasc      fold_pr    vdd        sky130_fd_pr__pfet_01v8      w=40    l=1    nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32 
xcasc_nl       mirror     ncasc      fold_nl    vss        sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16 
xcasc_nr       gate_n     ncasc      fold_nr    vss        sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16 
xmirror_l      fold_nl    mirror     vss        vss        sky130_fd_pr__nfet_01v8      w=80    l=2    nf=8  ad=23.2   as=23.2   pd=164.6  ps=164.6 
xmirror_r      fold_nr    mirror     vss        vss        sky130_fd_pr__nfet_01v8      w=80    l=2    nf=8  ad=23.2   as=23.2   pd=164.6  ps=164.6 

* ----------------------------------------------------------------------
* Class-AB control
* ----------------------------------------------------------------------

xab_n          gate_p     ab_n       gate_n     vss        sky130_fd_pr__nfet_01v8      w=8     l=1    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58 
xab_p          gate_n     ab_p       gate_p     vdd        sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16 

xstack_n_src   ab_n       pbias      vdd        vdd        sky130_fd_pr__pfet_01v8      w=40    l=2    nf=4  ad=11.6   as=11.6   pd=82.32  ps=82.32 
xstack_n_top   ab_n       ab_n       stack_n    vss        sky130_fd_pr__nfet_01v8      w=8     l=1    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58 
xstack_n_bot   stack_n    stack_n    vss        vss        sky130_fd_pr__nfet_01v8      w=8     l=1    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58 

xstack_p_snk   ab_p       ibias      vss        vss        sky130_fd_pr__nfet_01v8      w=20    l=2    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16 
xstack_p_bot   ab_p       ab_p       stack_p    vdd        sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16 
xstack_p_top   stack_p    stack_p    vdd        vdd        sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16 

* ----------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------

xout_p         out        gate_p     vdd        vdd        sky130_fd_pr__pfet_01v8_lvt  w=200   l=1    nf=20 ad=58     as=58     pd=411.6  ps=411.6 
xout_n         out        gate_n     vss        vss        sky130_fd_pr__nfet_01v8      w=80   l=1    nf=8 ad=23.2   as=23.2   pd=164.6  ps=164.6 

xcomp_p        comp_p     out        sky130_fd_pr__cap_mim_m3_1  w=27 l=27
xcomp_n        comp_n     out        sky130_fd_pr__cap_mim_m3_1  w=27 l=27
xnull_p        gate_p     comp_p     vss        sky130_fd_pr__res_high_po  w=1 l=40
xnull_n        gate_n     comp_n     vss        sky130_fd_pr__res_high_po  w=1 l=40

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
* Wiring
* ----------------------------------------------------------------------

* estimated wire load
Cwire_out      out        vss        20f
* estimated wire load
Cwire_gate_p   gate_p     vss        5f
* estimated wire load
Cwire_gate_n   gate_n     vss        5f
* estimated wire load
Cwire_inp      inp        vss        5f
* estimated wire load
Cwire_inn      inn        vss        5f

.ends mural_buffer
