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
     - Changed after simulation. The plan's pfet_01v8_lvt leaks 205 nA/um at Vgs = 0 (ff, 85 C), which missed the leakage row by a factor of about eight. The gates now use regular pfet_01v8 with wells on their outer sides and NMOS in a p-well tied to the middle node, which removes body effect. Peak 18.9 kohm at 0.97 V.
     - benches/tswitch_resistance.sp (schematic, recorded); thd row pending
   * - R2
     - 50 um2 input devices give 2.44 mV sigma of pair-offset difference and miss INL.
     - serious
     - About 125 um2 per NMOS and 250 um2 per PMOS input device.
     - inl row with ten samples, pending
   * - R3
     - The low-threshold pairs barely overlap at ss, 0 C, 1.62 V.
     - serious
     - Bodies tied to common sources, tails at 0.1 V or less.
     - benches/buffer_open_loop.sp (recorded); inl row pending
   * - R4
     - No point to break the loop.
     - serious
     - inn port, loop closed in mural_analog at the core side of the pad network.
     - phase_margin row, pending
   * - R5
     - Source impedance costs phase margin.
     - serious
     - 65 deg alone, 60 deg through 10 kohm and 100 kohm.
     - benches/buffer_alone_pm.sp; phase_margin row pending
   * - R6
     - THD budget missed the pair step and the input-capacitance current.
     - serious
     - Both terms budgeted at -60 dB.
     - thd row, pending
   * - R7, second review case 1
     - Live node with VDD absent reaches VDD and other nodes. At a cold start the harvester node is live before VDD exists.
     - serious
     - Fixed in the circuit. Each channel has a local supply, the higher of VDD and its node, that feeds its select inverter, so the PMOS gates follow a live node and the shunt stays on. Node0 draws 57.6 pA at 1.2 V and ff, 85 C (was 19.7 uA).
     - benches/tswitch_unpowered.sp (schematic); row of the project's own configuration still to be added, listed
   * - R8
     - Power-down current with sclk running, and no current from d_cosim.
     - serious
     - sclk held low; supply bench on the gate netlist (85 cells, 1.52 nA with sclk low, 2.69 uA at 10 MHz, hand runs at tt).
     - test_current and powerdown_current rows, pending
   * - R9
     - A stalled selection read back as connected.
     - serious
     - connected bit in the readback.
     - tb/mural_test_register_tb.sv, passes
   * - R10
     - Reset did not abort a frame.
     - serious
     - rst_n clears every flop.
     - tb/mural_test_register_tb.sv, passes
   * - Second review case 4
     - First frame after reset release with sclk stopped is lost.
     - serious
     - Fixed in the logic. The frame stage leaves reset at once, which is safe because its next state with cs_n high is its reset state, and only the select stage waits for the synchroniser, which a frame completes by its second bit.
     - tb/mural_test_register_tb.sv sends a frame at once and after two idle edges, both pass
   * - R11
     - A decoded sel line could glitch.
     - minor
     - One-hot sel register.
     - gate-level simulation of the routed register, pending
   * - R12
     - A fast ramp fires the rail clamp.
     - minor
     - 10 us ramp rule.
     - startup row, pending
   * - R13
     - Selection draws charge from a node.
     - minor
     - Datasheet figure. 5.9 pC for a 1.8 V to 0.4 V step with the buffer input load, 0.31 pC for the mux alone (tt, schematic).
     - recorded hand run
   * - R14, second review case 3
     - Wiring decides isolation, and each channel pair couples differently.
     - minor
     - Right-angle crossings, vss tracks, and all 56 pairs on the extracted netlist.
     - isolation row and its all-pairs bench, pending with the layout
   * - Second review case 2
     - Leakage checked only up to VDD - 0.1 V.
     - serious
     - vss and VDD added to the levels. This case showed the low-threshold PMOS leakage behind the R1 change.
     - benches/tswitch_leakage.sp, 387 pA selected and 49 pA open at ff, 85 C
