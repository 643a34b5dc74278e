=====================================
MURAL design review of the plan
=====================================

1 Findings
==========

The plan was reviewed against the specification before design work, and a second set of cases was raised later. The table below keeps each failing case, its severity, the fix, and the test or run that covers it with its status in this tree.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Regular PMOS and body-biased NMOS leave a window of several Mohm near mid-rail at ss, 0 C, 1.62 V.
     - serious
     - Changed after simulation. The plan's pfet_01v8_lvt leaks 205 nA/um at Vgs = 0 (ff, 85 C), which missed the leakage row by a factor of about eight. The gates use regular pfet_01v8 with wells on their outer sides and NMOS in a p-well tied to the middle node, which removes body effect.
     - make record-r1 (doc/records/r1_channel_resistance.txt, schematic): 18.97 kohm peak at 0.97 V at ss, 0 C, 1.62 V, off-leakage 387 pA selected and 49 pA open at ff, 85 C. Row core_channel_resistance of signoff/mural_core.toml on the extracted core: 18.6 kohm at ss. thd row met (section 2, F4).
   * - R2
     - 50 um2 input devices give 2.44 mV sigma of pair-offset difference and miss INL.
     - serious
     - About 125 um2 per NMOS and 250 um2 per PMOS input device (128 um2 and 252 um2 drawn).
     - inl row, ten samples at each corner, met (0.78 mV worst, ff, extracted). make record-r2 (doc/records/r2_offset_spread.txt, 300 samples at tt, schematic): offset sigma 1.46 mV at VDD/2 to 2.39 mV at 0.3 V, and a pair step of 1.17 mV sigma with 36 samples beyond 3 mV, which the untrimmed offset allows. See also S2 in section 3.
   * - R3
     - The low-threshold pairs barely overlap at ss, 0 C, 1.62 V.
     - serious
     - Bodies tied to common sources, tails at 0.1 V or less.
     - The tails are now steered at VDD/2 (section 2, F3), so one pair works at a time and the overlap no longer sets the gain. Row buffer_operating_point: least open-loop gain 80.4, 84.7 and 69.8 dB at tt, ss and ff with the common mode held, pending at ff near the rails. make record-r3 now reads the slope of the systematic offset (67.7 dB at ss, 60.7 dB at ff). inl row met at every corner.
   * - R4
     - No point to break the loop.
     - serious
     - inn port, loop closed in mural_analog at the core side of the pad network.
     - stability bench, Tian probe in the core-to-inn wire; checked at tt against the 8.6 % overshoot of a 10 mV step (about 61 deg, probe 58.8 deg).
   * - R5
     - Source impedance costs phase margin.
     - serious
     - 65 deg budgeted alone, 60 deg through 10 kohm and 100 kohm.
     - A 0.24 pF MIM capacitor on the mux node. phase_margin row met, 67.0 deg worst (ff, 85 C, 100 kohm source at VDD - 0.3 V), extracted. make record-r5 (doc/records/r5_buffer_alone_pm.txt, schematic): buffer alone 76.6, 79.2 and 72.1 deg at tt, ss and ff.
   * - R6
     - THD budget missed the pair step and the input-capacitance current.
     - serious
     - Both terms budgeted at -60 dB.
     - thd row met, -61.8 dB worst (ss, sample 4), extracted. make record-r6 (doc/records/r6_input_capacitance.txt, schematic, with the former 0.5 pF) gives the input capacitance against level and thd from 1 ohm and 100 kohm.
   * - R7, second review case 1
     - Live node with VDD absent reaches VDD and other nodes. At a cold start the harvester node is live before VDD exists.
     - serious
     - Fixed in the circuit. Each channel has a local supply, the higher of VDD and its node, that feeds its select inverter, so the PMOS gates follow a live node and the shunt stays on.
     - Row unpowered_leakage of the project's own configuration (benches/unpowered.sp, whole macro, 85 C): 52.3 pA worst at ff against 500 pA, met, extracted. make record-r7 (doc/records/r7_live_nodes.txt, schematic): every node live, at most 61.5 pA a node with VDD held at 0 (ff, 85 C), and up to 2.2 uA for a moment while a 10 us VDD ramp passes a node's level.
   * - R8
     - Power-down current with sclk running, and no current from d_cosim.
     - serious
     - sclk held low in power-down. The supply bench runs the register as its gate netlist on the kit's standard cells.
     - test_current and powerdown_current rows met at tt (103.4 uA, 14.8 nA, extracted, the latter with 1 Tohm simulator shunts that add about 7 nA). make record-r8 (doc/records/r8_powerdown_clocked.txt): 3.92 uA with sclk running at 10 MHz on the register with force mode, so the rule stands.
   * - R9
     - A stalled selection read back as connected.
     - serious
     - connected bit in the readback.
     - tb/mural_test_register_tb.sv, run by the bench register of signoff/mural.toml in Icarus: logic_bench row met (0 failures). The planted fault tests/faults/register_early_select.patch makes it fail.
   * - R10
     - Reset did not abort a frame.
     - serious
     - rst_n clears every flop.
     - tb/mural_test_register_tb.sv resets after bits 1, 2 and 3 and in the open interval: logic_bench row met, and logic_reset row met (0 unknown outputs).
   * - Second review case 4
     - First frame after reset release with sclk stopped is lost.
     - serious
     - Fixed in the logic. The frame stage leaves reset at once, which is safe because its next state with cs_n high is its reset state, and only the select stage waits for the synchroniser, which a frame completes by its second bit.
     - tb/mural_test_register_tb.sv sends a frame at once and after two idle edges, both pass.
   * - R11
     - A decoded sel line could glitch.
     - minor
     - One-hot sel register.
     - Row register_sel_glitches (bench flow): the routed netlist of the stock flow in Icarus with SDF at ss 100 C 1.60 V (maximum RC) and ff -40 C 1.95 V (minimum RC), 26 frames including 3 to 4, 7 to 0, every channel and power-down, gave 0 glitches at both corners, met. make record-register-gatesim (doc/records/register_gatesim.txt): sel decoded from the next channel gives 66 glitches at each corner and is the planted fault tests/faults/register_decoded_next_sel.patch, which the register testbench misses. Decoders of the channel register behind a selected flop or gated by the open counter gave no glitch in this placement, because their races are shorter than the gate delays, which Icarus filters.
   * - R12
     - A fast ramp fires the rail clamp.
     - minor
     - 10 us ramp rule.
     - Fixed in the circuit as well: the clamp's first stage switches near mid-rail and its off PMOS are L = 0.25 um (doc/failures/clamp_ramp_conduction.rst). make record-r12 (doc/records/r12_clamp_ramps.txt, schematic): at most 1.8 uA on 10 us ramps at tt, ss and ff, 0 C and 85 C, 435 mA to 712 mA on 1 us ramps, 30.5 nA off at ff, 85 C, and 2.82 V worst under the 1.33 A pulse with a 10 ns rise (ss).
   * - R13
     - Selection draws charge from a node.
     - minor
     - Datasheet figure.
     - make record-r13 (doc/records/r13_selection_charge.txt, extracted core): a plain change between channels moves up to 1.61 pC net (channel 1 to 7, tt), 1.45 pC at ss and 1.79 pC at ff, against 0.4 pC to 0.7 pC in the plan. A 10 nA node needs up to about 180 us to recover (charge over current), and the run's 100 us window ends before every channel has recovered, which the record prints as failed checks. The mux node's capacitance on the extracted core (wiring, the 0.24 pF capacitor and the buffer input before it follows) sets this figure. The quiet selection of section 5 (L2) brings the charge down to 41 fC at most. The first selection after power-down is in section 2, F2.
   * - R14, second review case 3
     - Wiring decides isolation, and each channel pair couples differently.
     - minor
     - Right-angle crossings, vss tracks, and all 56 pairs on the extracted netlist.
     - The extracted core couples 0.110 fF from each node wire to the mux node and nothing between node wires (signoff extract signoff/mural_core.toml mural_core). isolation row 87.7 dB worst (ff), extracted. make record-isolation-pairs (doc/records/isolation_pairs.txt, extracted core, 56 pairs at tt, ss and ff): 86.7 dB worst (ss, channel 5 selected, aggressor on channel 1), 87.5 dB at tt and 87.3 dB at ff (channel 4 selected, aggressor on channel 1).
   * - Second review case 2
     - Leakage checked only up to VDD - 0.1 V.
     - serious
     - vss and VDD added to the levels. This case showed the low-threshold PMOS leakage behind the R1 change.
     - leakage row, selected and open nodes at vss, 0.1 V, VDD/2, VDD - 0.1 V and VDD: 387 pA worst at ff, 85 C, met.

2 Review of the first cut
=========================

The first cut was read and simulated at tt before the corner runs, including a sequence bench shortened to 13 us, the same circuit with PWL select lines, with the register's outputs disconnected and with changed pad diodes. The table below keeps its five findings with the fix and the run that shows it. Figures marked extracted come from `signoff run signoff/mural.toml`, where the drawn core is simulated as its extracted netlist and the bias, pad and clamp as their schematics.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - F1
     - The pad network's kit diodes carried `pj=`, which the kit drops, and their default internal series resistance. The pad network alone left 11 uA flowing into nothing at tt, the whole circuit rang at 20 MHz, and 13 us of the sequence bench took 18 minutes with a 2.35 mV pad error.
     - serious
     - `perim=` and `rs_int=0` on the six pad diodes, and the maximum step set in every transient (doc/failures/pad_diode_kcl.rst). The buffer's failure cases were run again with the fix, and each note under doc/failures/buffer_*.rst gives the rerun.
     - function_typical 0.261 mV at tt, extracted, with the whole 101 us sequence and the register in d_cosim. No kit diode in cells/ or benches/ is left without `perim=` and `rs_int=0`.
   * - F2
     - The first selection after power-down kicked the selected node. The channel closed two sclk cycles after the enable, before the bias had started, so the buffer slewed down from VDD with the node connected. Node0 fell to 0.59 V and rose to 1.62 V.
     - serious
     - A frame that leaves power-down keeps every channel open for 32 sclk edges (3.2 us), and the tester gives 35 trailing edges after it (doc/failures/register_wake_kick.rst). The testbench checks the rule and fails on the former register.
     - make record-r13 (doc/records/r13_selection_charge.txt, before the fix r13_selection_charge_before.txt): node0 at tt moved 1.96 pC out and 1.40 pC back before, and 1.62 pC out and 0.38 pC back after, on the extracted core of that time. The present record gives 1.67 pC out and 0.37 pC back (1.29 pC net) for node0 and 1.50 pC net for node7 at tt, because the extracted mux node carries about 0.27 pF of wiring beside the buffer input and the 0.24 pF capacitor. A plain selection after power-down still starts from a mux node near vss. A quiet selection (L2) leaves 38 fC for node0 and 40 fC for node7 at tt.
   * - F3
     - The buffer needed gmin stepping at nearly every DC point, failed levels at ss, dipped to 55 dB of loop gain at ff near 0.35 V and had its PMOS cascode in triode at ff.
     - serious
     - Each input tail is steered between its pair and a switch pair whose gates sit at VDD/2, so the class-AB branch current no longer moves with the handover. The PMOS cascode diode is w=3 l=2. The dip at ff was the change of systematic offset, not lost gain (doc/failures/buffer_gain_dip.rst).
     - Row buffer_operating_point of the project: 41 of 41 levels converge by Newton alone at every corner, with gmin stepping, source stepping and the transient operating point forbidden, and make record-op shows the same deck failing without its starting guess. The least open-loop gain is 80.4, 84.7 and 69.8 dB at tt, ss and ff against the 80 dB budget, pending at ff with four recorded attempts (doc/records/buffer_open_loop_gain.rst).
   * - F4
     - The thd row missed at ss (-54.8 dB nominal with the pad fix, -53.08 dB worst sample).
     - serious
     - The steered tails change the input capacitance once across the swing, not twice, and keep the input gm flat. make record-r6 separates the terms: at ss, nominal, -70.2 dB from a 1 ohm source and -67.4 dB from 100 kohm (with the former 0.5 pF on the mux node).
     - thd row met at every corner over ten samples, extracted: -61.8 dB worst (ss, sample 4). settling 1.02 us worst (ss, 0 C).
   * - F5
     - The README gave no figure for function_typical, and the VDD = 0 case was said to be listed but was not on the pending list.
     - minor
     - The README's tables give every figure with its corner, source and run. The VDD = 0 case is the row unpowered_leakage of the project.
     - README section 1. unpowered_leakage 52.3 pA worst (ff, 85 C), extracted.

3 Review of the steered buffer
==============================

The steered tails, the capacitor on the mux node and the new cascode diode changed the plan, so they were reviewed in the same way by a reviewer who had no part in them, with hand calculation and short simulations of the schematic. The table below keeps its findings.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - The start-up pull-ups of mural_bias (pfet_01v8 w=0.42 l=20) stop a plain `.lib` run at ss with a BSIM4 parameter check (Pclm not positive). signoff's own runs at ss were not stopped by it.
     - serious
     - Five pull-ups of L = 16 um in series. L = 10 um to 18 um pass the check at tt, ss and ff in a one-device deck.
     - startup row, 0.94 us worst (ss, 0 C).
   * - S2
     - The switch pairs' mismatch adds to the step between the pairs. The step's sigma is 1.84 mV against the plan's 1.2 mV, and the worst of ten samples at ss steps 4.10 mV.
     - minor
     - None. The inl and thd rows hold over ten samples at every corner, and the 300-sample run gives the spread.
     - inl 0.78 mV worst (ff, sample 5), extracted. make record-r2 (doc/records/r2_offset_spread.txt, 300 samples at tt, with the former 0.5 pF): pair step 1.21 mV mean magnitude, up to 5.65 mV (doc/failures/buffer_offset_spread.rst).
   * - S3
     - The 0.5 pF capacitor on the mux node nearly doubled the selection charge (1.29 pC against 0.77 pC for a 1.2 V step into 10 pF at tt).
     - minor
     - 0.24 pF (w=11 l=11), which the 100 kohm source at VDD - 0.3 V needs at ff.
     - phase_margin row, 67.0 deg worst (ff, 85 C), extracted. make record-r13 gives the charge.
   * - S4
     - Two device comments in mural_buffer did not reproduce (the summing sources' headroom and the capacitor's reason).
     - minor
     - Both comments rewritten from the runs.
     - cells/mural_buffer.spice.

4 Findings of the model and the register flow
=============================================

The model and the register's flow were built after the steered buffer. The table below keeps what their first runs showed.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - M1
     - A two-pole, slew-limited model settled 35% early at tt (0.571 us and 0.627 us against 0.883 us and 0.880 us on the whole circuit), because the handover node of the steered pairs relaxes over about 150 ns after a large step and draws current from the source through the input capacitance.
     - serious
     - A recovery branch (c_slow, tau_slow) and a differential input capacitance (c_diff) in the model, fitted at each corner from benches/model_slew.sp (doc/failures/model_settling_tail.rst).
     - model_settling row, met at every corner (doc/model.rst).
   * - M2
     - The register's sel lines can be decoded combinationally from the next channel without any failure of the register testbench, which samples only at sclk edges.
     - minor
     - The routed netlist is simulated with SDF at the slow and fast corners, and any sel transition outside its window counts as a glitch.
     - register_sel_glitches row, 0 at both corners, and the planted fault tests/faults/register_decoded_next_sel.patch, which gives 66 glitches at each corner (doc/records/register_gatesim.txt).
   * - M3
     - With pins on its sides in met3, a copy of the register stalled the detailed router on two met3 spacing violations against VDD for 21 passes.
     - minor
     - Pins on the top and bottom edges in met2, and at most 20 router passes (doc/failures/flow_pin_spacing.rst).
     - flow_violations row, 0.

5 Review of the later work
==========================

The later work (force mode and quiet selection, the pad variant tolerant of 5.5 V, and the remaining blocks drawn) was reviewed before it was built by one reviewer who had no part in it, with the requirement, the plan and the design as built. L1 was checked by one simulation with the kit's models (nfet_05v0_nvt of 10 um by 1 um with Vgs = 0 and 1.98 V across it conducts 92 nA at tt, 27 C and 1.1 uA at ff, 85 C), the others by hand from the figures given. The table below keeps its five findings.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - The native NMOS of the pad variant's switch leaks in power-down and unpowered. At ff, 85 C nfet_05v0_nvt has a threshold near -0.04 V, so with the pad at 0 V in power-down it passes the output PMOS's off-current (112 nA to 234 nA) to the pad, against 100 nA. Unpowered, with the pad between 0.2 V and 5.5 V, it lifts the core side until about 1.4 uA flows and charges a floating VDD.
     - serious
     - The native branch gets a series device that is off whenever en is low or VDD is 0.
     - hv_pad_current row of signoff/mural_hv.toml (benches/hv_pad_current.sp), with the pad at 0 V to 5.5 V in power-down and 0.2 V to 5.5 V with VDD held at 0 V and open, at every corner at 85 C: 18.7 nA, 11.2 nA and 33.7 nA at tt, ss and ff in the run of section 10.3 of the datasheet, met. The series device is nfet_01v8_lvt xseries_n on the line on, which is low whenever en is low, VDD is 0 or the pad is above VDD.
   * - L2
     - A whole channel's switching uses up the quiet-selection budget. On channel 7 (1.78 V) at ff, the two PMOS gates swinging 1.98 V draw about 55 fC to 60 fC, the middle node's p-well junction charging from vss 27 fC to 45 fC, and with the tester 20 mV off on 1.2 pF the node gives 95 fC to 115 fC against 0.1 pC.
     - serious
     - The force frame closes the channel's mux-side gate and releases its shunt with its node-side gate open, so the tester charges the middle node too, and the sense frame switches only the node-side gate. The middle node's p-well junction is modelled.
     - quiet_charge row (benches/quiet_charge.sp: channel 0 after power-down, channel 7 after channel 1 and channel 4 after channel 7, each with the tester 20 mV above and below the node) at every corner, 0.040, 0.041 and 0.038 pC at tt, ss and ff in the CI run, extracted core. The middle junction is an estimated 34.5 fF from the drawn pocket in mural_core_wells. make record-r13 gives the plain and quiet charge of every channel. The planted fault tests/faults/tswitch_gate1_on_select.patch (node-side gate on the select line alone) fails the row.
   * - L3
     - A slope-triggered clamp on the pad variant's ESD rail fires on tester edges. A 5.5 V edge of 1 us lags a 1 us trigger by about 3.5 V, so the 1.33 A clamp conducts for about a microsecond.
     - serious
     - The clamp is triggered by the rail's level, silent at 5.5 V and 85 C and conducting near 7 V.
     - hv_pad_edge row (benches/hv_pad_edge.sp), pad current 1 us after a 0 V to 5.5 V edge of 100 ns in power-down and with VDD held at 0 V and open, 85 C: 76.2 nA, 66.4 nA and 65.5 nA at tt, ss and ff, met. The clamp is level-triggered (section 7, V1 and V8).
   * - L4
     - Gate tracking leaves a band above VDD where the variant's switch still conducts. With the pad at 2.7 V in test mode at ff, 85 C the switch PMOS keeps its gate at vss and passes the pad to the core side, which overstresses the output NMOS and the input gates, and in power-down it passes microamperes.
     - serious
     - The switch is off for every pad level above VDD, for example by a nanoamp comparator on VDD that moves gate and n-well to the pad about 0.1 V above VDD.
     - hv_pad_current row with the pad from VDD to VDD + 1.2 V in 50 mV steps in power-down, and hv_device_stress, hv_gate_stress and hv_drain_stress rows (benches/hv_stress.sp) with slow pad ramps through that range in test mode, power-down and unpowered, at every corner: hv_gate_stress and hv_drain_stress give 5.500 V at every corner and are met, and hv_device_stress gives 1.803 V, 1.622 V and 1.984 V, unmet at ff by 4 mV and pending with six recorded attempts (doc/records/hv_device_stress.rst). The comparator (xref_p, xsense_p) opens the switch 35 mV to 45 mV above VDD.
   * - L5
     - A sense port on the pad side would put 5.5 V on thin oxide, because the input gates would see the overdriven pad behind only the series resistor.
     - serious
     - The loop stays closed on the core side, where 1 kohm of switch and resistor outside the loop costs under 0.5 mV of drop and leaves THD near -61 dB.
     - phase_margin, thd and settling rows of signoff/mural_hv.toml, with the same decks as signoff/mural.toml: 67.9 deg, 70.1 deg and 64.8 deg of phase margin, -58.9 dB, -58.5 dB and -59.1 dB of THD and 0.92 us, 1.02 us and 0.89 us of settling at tt, ss and ff, all met.

6 Findings of force mode and the quiet selection
================================================

Force mode, the split channel control and the quiet selection were built after the review of section 5. The table below keeps what their first runs showed.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - Q1
     - A force switch of one transmission gate with both bodies on out forward-biased its wells whenever the output slewed 0.6 V away from the mux node, so a large step on a selected node drew current from out, and the model's input recovery fit failed.
     - serious
     - The force switch is a T-switch with a grounded middle while open (doc/failures/force_switch_body.rst).
     - model_settling row and the model bench's fit (0.81 pF, 0.39 pF, 141 ns at tt). leakage row with the open switch's off-leakage.
   * - Q2
     - A quiet selection of a node far below the mux node put the old level on the channel's middle p-well, which forward-biased into the node (0.60 pC at ff for channel 2 after channel 7).
     - serious
     - The register closes the new channel's mux-side gate two sclk cycles after the force switch (doc/failures/quiet_selection_downward.rst).
     - quiet_charge row, whose bench now holds channel 4 after channel 7. make record-r13 (doc/records/r13_selection_charge.txt, before the fix r13_quiet_before_staging.txt). The register testbench checks the delay.
   * - Q3
     - The force port of the register is a Verilog keyword, and OpenROAD wrote the routed netlist without the escape, which Icarus refused.
     - minor
     - The port is force_on in the RTL (doc/failures/register_force_keyword.rst).
     - flow bench, register_sel_glitches row, which now counts connect, force_on and mute too.
   * - Q4
     - The middle junction capacitors, returned to vdd, stopped the rail clamp's transient at the end of the 1.33 A pulse at tt.
     - minor
     - Returned to vss, which is the same while vdd is steady.
     - esd_clamp row at every corner.
   * - Q5
     - The negative pad discharge pulled the core side to -0.75 V, the force switch's NMOS pulled the mux node below vss, and the kit's parasitic well diodes there stopped the transient at tt and ss.
     - minor
     - The secondary diode from vss to the core side grew from 10 um2 to 160 um2, which holds the core side at -0.70 V (doc/failures/pad_zap_negative_stop.rst).
     - pad_zap row at every corner. phase_margin and settling rows.

7 Review of the pad variant tolerant of 5.5 V
=============================================

Once cells/mural_pad_hv.spice held its first complete ESD path (a level detector and a slope trigger into a driver held by a capacitor and a long NMOS), its schematic was reviewed by one reviewer who had no part in it, with the specification, the plan and the cell. The reviewer simulated the cell alone and the whole macro with the kit's models. The table below keeps each failing case that the review showed, with the fix and the run that covers it. Cases V8 to V10 were found later, by the variant's own runs.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - V1
     - The clamp released about 90 ns into the 1.33 A, 150 ns pulse, because the long NMOS drained the capacitor that held its driver. The pad then rose to 14.05 V at ff, 0 C, and the runs at tt and ss stopped.
     - serious
     - The timed driver and the slope trigger are gone. A level detector drives the clamp through three stages, and the clamp holds the rail for the whole pulse (doc/failures/pad_hv_esd_detector.rst).
     - hv_pad_zap row at every corner: 2.46 V, 2.40 V and 2.44 V on the core side at tt, ss and ff, with the pad at most 10.1 V, met. benches/hv_esd.sp gives the rail at the end of the pulse (make record-crossings-hv).
   * - V2
     - bias_n, the gate of the comparator's sinks, had no keeper. Without VDD a pad edge lifted it, and with trip at the pad level a sink's gate saw 5.60 V.
     - serious
     - A native cascode (xsense_n, gate on VDD) holds trip near VDD, so the sinks never see the pad, and bias_n has a native keeper and 25 um2 of MIM capacitance (doc/failures/pad_hv_bias_keeper.rst).
     - hv_gate_stress row at every corner: 5.500 V at every corner, met.
   * - V3
     - Switch and series resistor gave 1.73 kohm to 1.83 kohm at ss, 0 C against the plan's budget of 1 kohm.
     - minor
     - The series NMOS is 400 um at L = 0.18 and the switch PMOS 1500 um (doc/failures/pad_hv_switch_resistance.rst, pad_hv_series_leakage.rst).
     - benches/hv_switch_resistance.sp: 0.852 kohm at ss, 0 C and 0.356 kohm at tt (`signoff sim benches/records_hv.toml hv_switch_resistance`, schematic), and make record-crossings-hv at the crossings. phase_margin, settling and thd rows of signoff/mural_hv.toml.
   * - V4
     - A fast step of the core side, with the tester holding the pad at 5.5 V in test mode, couples the switch PMOS's n-well and gate above the pad through its 1500 um drain, so xgate_p and xgate_n, whose gates sit at vss, pass the 5.5 V gate limit. The reviewer reported 5.87 V on a 5 V gate after a fast step of the core side.
     - minor
     - An operating rule: with the pad overdriven above VDD in test mode, the tester does not change the selection (doc/datasheet.rst section 10). A 5 V gate at vss under a pad at 5.5 V sits exactly at its limit, so no sizing removes the case.
     - benches/hv_core_step.sp (benches/records_hv.toml) at ff, 85 C: 3.3 mV above the pad for a step of 1 us, 10.9 mV for 300 ns and 32.6 mV for 100 ns. Not a row, because the rule excludes the case.
   * - V5
     - A 100 ns tester edge onto the pad while the buffer drives it in test mode lifts the line on to 1.990 V, and the core side above VDD before the comparator trips.
     - minor
     - An operating rule: in test mode the tester does not step the pad (doc/datasheet.rst section 10). hv_stress steps the pad only in power-down and unpowered.
     - doc/records/hv_device_stress.rst, attempt 2 (2.083 V with a test-mode edge).
   * - V6
     - VDD of the open, unpowered macro rose to 0.269 V at ss, 0 C in a run of the cell alone, near the 0.3 V limit.
     - minor
     - None. The limit holds at 85 C, where the specification states it, and at ss, 0 C the cell-level figure is within it.
     - hv_vdd_lift row at 85 C at every corner: 0.047 V, 0.045 V and 0.048 V at tt, ss and ff, met.
   * - V7
     - The switch opens with a lag after the pad passes VDD (about 58 mV above VDD, 150 ns to 170 ns after the crossing on a ramp of 0.37 V/us), so the buffer briefly takes the tester's current.
     - minor
     - None beyond the comparator's offset of 35 mV to 45 mV. The stress that the lag leaves on a channel's gate driver is the worst case of hv_device_stress.
     - hv_device_stress row: 1.984 V at ff. The row stands in signoff/pending with six recorded attempts (doc/records/hv_device_stress.rst).
   * - V8
     - At low ESD-rail levels (pad 0.5 V to 1.5 V, tt and ss, 85 C) the detector's nodes were set by leakage ratios alone, the operating point depended on gmin, and the pad drew 0.5 uA to 3.1 uA.
     - serious
     - Every detector and driver node has a kit resistor or a conducting device to its rail, and the string shares one n-well (doc/failures/pad_hv_esd_detector.rst).
     - hv_pad_current row at every corner at 85 C: 18.7 nA, 11.2 nA and 33.7 nA at tt, ss and ff, met. Below 85 C the operating points at gmin = 1e-15 still fail to converge at some pad levels, while gmin = 1e-12 gives 0.2 nA to 17 nA (doc/failures/pad_hv_esd_hold.rst). benches/hv_esd.sp compares gmin = 1e-15 and 1e-12.
   * - V9
     - The first level-only detector fired the clamp on a 5.5 V tester edge of 100 ns (22.3 mA at tt, 16.8 mA at ff, 1 us after the edge), because the string's wells and gates carried the edge onto the sense node.
     - serious
     - MIM capacitors divide the rail onto the sense node (xcrail and xcsense), xload and xcdetect let esd_detect follow the rail within 1 us, and esd_level is held by 30 kohm (doc/failures/pad_hv_esd_edge.rst).
     - hv_pad_edge row at every corner at 85 C: 76.2 nA, 66.4 nA and 65.5 nA at tt, ss and ff, met.
   * - V10
     - With the sense node slowed against tester edges, the discharge fired the clamp only through the rail's coupling onto the driver, and the clamp held on stored charge.
     - serious
     - A second string, switched in by the clamp's gate, and a second detector NMOS hold the sense node above its trip for the rest of the pulse, so the clamp releases 0.4 V to 0.7 V below its trip, and every node of the driver is pulled by 1 Mohm or less (doc/failures/pad_hv_esd_hold.rst). The rail's coupling still lifts the gate in the first nanosecond, and the level path holds it from about 20 ns on.
     - hv_pad_zap row and benches/hv_esd.sp: the sense node stays above its trip from about 20 ns to the end of the pulse at tt and ff at 85 C and at ss, 0 C, and hv_pad_zap is met at every corner.
