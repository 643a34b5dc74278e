* ----------------------------------------------------------------------
* mural_register_rtl.spice   test register RTL in Icarus through d_cosim
* ----------------------------------------------------------------------

.subckt mural_register_rtl sclk rst_n cs_n sdi sdo sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en connect force mute
+                          vdd vss

* Input threshold
* Follows the pins rather than the vdd parameter, so that a supply ramp
* moves the threshold with it. The source senses only and draws nothing.
Bhalf half vss V = 0.5 * V(vdd, vss)

* Power-up reset
* Icarus takes a level present at time zero as its initial value with no
* falling edge, so a reset held low from power-up would never clear the
* flops. The view of rst_n is held high for the first nanosecond to give
* the register that edge.
Breset reset_view vss V = time < 1n ? V(vdd, vss) : V(rst_n, vss)

Ainputs [%vd(sclk half) %vd(reset_view half) %vd(cs_n half) %vd(sdi half)]
+       [sclk_d rst_n_d cs_n_d sdi_d] input_bridge
.model input_bridge adc_bridge (in_low = 0 in_high = 0
+                               rise_delay = 50p fall_delay = 50p)

* Register in Icarus
* Built by the make target of the register, before any deck that uses it.
Aregister [sclk_d rst_n_d cs_n_d sdi_d]
+         [sdo_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d en_d connect_d force_d mute_d]
+         register_model
.model register_model d_cosim simulation = "ivlng"
+                     sim_args = ["$ROOT/build/register/mural_test_register.vvp"]

* Output bridges
Aoutputs [sdo_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d en_d connect_d force_d mute_d]
+        [sdo_l sel0_l sel1_l sel2_l sel3_l sel4_l sel5_l sel6_l sel7_l en_l connect_l force_l mute_l]
+        output_bridge
.model output_bridge dac_bridge (out_low = 0 out_high = 1 out_undef = 0.5
+                                input_load = 1f t_rise = 300p t_fall = 300p)

* Output levels
* The bridge swings 0 V to 1 V into ground, and these sources move that
* swing onto the pins, so that the buffers see the real supply.
Bsdo     sdo_a     vss V = V(sdo_l)     * V(vdd, vss)
Bsel0    sel0_a    vss V = V(sel0_l)    * V(vdd, vss)
Bsel1    sel1_a    vss V = V(sel1_l)    * V(vdd, vss)
Bsel2    sel2_a    vss V = V(sel2_l)    * V(vdd, vss)
Bsel3    sel3_a    vss V = V(sel3_l)    * V(vdd, vss)
Bsel4    sel4_a    vss V = V(sel4_l)    * V(vdd, vss)
Bsel5    sel5_a    vss V = V(sel5_l)    * V(vdd, vss)
Bsel6    sel6_a    vss V = V(sel6_l)    * V(vdd, vss)
Bsel7    sel7_a    vss V = V(sel7_l)    * V(vdd, vss)
Ben      en_a      vss V = V(en_l)      * V(vdd, vss)
Bconnect connect_a vss V = V(connect_l) * V(vdd, vss)
Bforce   force_a   vss V = V(force_l)   * V(vdd, vss)
Bmute    mute_a    vss V = V(mute_l)    * V(vdd, vss)

* Output drivers
* Kit cells drive every port, because the bridges are ideal sources.
Xsdo     sdo_a     vss vss vdd vdd sdo     sky130_fd_sc_hd__buf_2
Xsel0    sel0_a    vss vss vdd vdd sel0    sky130_fd_sc_hd__buf_2
Xsel1    sel1_a    vss vss vdd vdd sel1    sky130_fd_sc_hd__buf_2
Xsel2    sel2_a    vss vss vdd vdd sel2    sky130_fd_sc_hd__buf_2
Xsel3    sel3_a    vss vss vdd vdd sel3    sky130_fd_sc_hd__buf_2
Xsel4    sel4_a    vss vss vdd vdd sel4    sky130_fd_sc_hd__buf_2
Xsel5    sel5_a    vss vss vdd vdd sel5    sky130_fd_sc_hd__buf_2
Xsel6    sel6_a    vss vss vdd vdd sel6    sky130_fd_sc_hd__buf_2
Xsel7    sel7_a    vss vss vdd vdd sel7    sky130_fd_sc_hd__buf_2
Xen      en_a      vss vss vdd vdd en      sky130_fd_sc_hd__buf_2
Xconnect connect_a vss vss vdd vdd connect sky130_fd_sc_hd__buf_2
Xforce   force_a   vss vss vdd vdd force   sky130_fd_sc_hd__buf_2
Xmute    mute_a    vss vss vdd vdd mute    sky130_fd_sc_hd__buf_2

.ends mural_register_rtl
