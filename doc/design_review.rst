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
     - make record-r1 (doc/records/r1_channel_resistance.txt): 18.9 kohm peak at 0.97 V at ss, 0 C, 1.62 V, off-leakage 387 pA selected and 49 pA open at ff, 85 C. The thd row misses at ss (pending).
   * - R2
     - 50 um2 input devices give 2.44 mV sigma of pair-offset difference and miss INL.
     - serious
     - About 125 um2 per NMOS and 250 um2 per PMOS input device (128 um2 and 252 um2 drawn).
     - inl row, ten samples at each corner, met (2.03 mV worst, ff). The 300-sample offset run is not built yet.
   * - R3
     - The low-threshold pairs barely overlap at ss, 0 C, 1.62 V.
     - serious
     - Bodies tied to common sources, tails at 0.1 V or less.
     - make record-r3 (doc/records/r3_open_loop_gain.txt): least open-loop gain 80.8 dB at ss and 58.3 dB at ff, which misses 80 dB from 0.1 V to 0.525 V and from 1.62 V to 1.88 V. inl row met at ss.
   * - R4
     - No point to break the loop.
     - serious
     - inn port, loop closed in mural_analog at the core side of the pad network.
     - stability bench, Tian probe in the core-to-inn wire; checked at tt against the 8.6 % overshoot of a 10 mV step (about 61 deg, probe 58.8 deg).
   * - R5
     - Source impedance costs phase margin.
     - serious
     - 65 deg budgeted alone, 60 deg through 10 kohm and 100 kohm.
     - make record-r5 (doc/records/r5_buffer_alone_pm.txt): buffer alone 67.8, 72.4 and 60.0 deg at tt, ss and ff. phase_margin row misses at ff (49.95 deg at 85 C, 10 kohm source at the handover), pending.
   * - R6
     - THD budget missed the pair step and the input-capacitance current.
     - serious
     - Both terms budgeted at -60 dB.
     - thd row misses at ss (-53.1 dB worst sample), pending. The runs from 0 ohm and 100 kohm that separate the terms are not built yet.
   * - R7, second review case 1
     - Live node with VDD absent reaches VDD and other nodes. At a cold start the harvester node is live before VDD exists.
     - serious
     - Fixed in the circuit. Each channel has a local supply, the higher of VDD and its node, that feeds its select inverter, so the PMOS gates follow a live node and the shunt stays on.
     - Row unpowered_leakage of the project's own configuration (benches/unpowered.sp, whole macro, 85 C): 58.3 pA worst at ff against 500 pA, met.
   * - R8
     - Power-down current with sclk running, and no current from d_cosim.
     - serious
     - sclk held low in power-down. The supply bench runs the register as its gate netlist on the kit's standard cells.
     - test_current and powerdown_current rows met at tt (94.4 uA, 10.8 nA). make record-r8 (doc/records/r8_powerdown_clocked.txt): 2.52 uA with sclk running at 10 MHz, so the rule stands.
   * - R9
     - A stalled selection read back as connected.
     - serious
     - connected bit in the readback.
     - tb/mural_test_register_tb.sv in make test, passes. The logic_bench row is not built yet.
   * - R10
     - Reset did not abort a frame.
     - serious
     - rst_n clears every flop.
     - tb/mural_test_register_tb.sv in make test, passes. The logic_reset row is not built yet.
   * - Second review case 4
     - First frame after reset release with sclk stopped is lost.
     - serious
     - Fixed in the logic. The frame stage leaves reset at once, which is safe because its next state with cs_n high is its reset state, and only the select stage waits for the synchroniser, which a frame completes by its second bit.
     - tb/mural_test_register_tb.sv sends a frame at once and after two idle edges, both pass.
   * - R11
     - A decoded sel line could glitch.
     - minor
     - One-hot sel register.
     - Gate-level simulation of the routed register, not built yet (pending).
   * - R12
     - A fast ramp fires the rail clamp.
     - minor
     - 10 us ramp rule.
     - startup row met on the 10 us ramp, but the clamp conducts 5.9 mA to 11 mA on that ramp at 85 C (doc/failures/clamp_ramp_conduction.rst). The 1 us and 10 us clamp-current record is not built yet.
   * - R13
     - Selection draws charge from a node.
     - minor
     - Datasheet figure.
     - Hand run at tt: 5.9 pC for a 1.8 V to 0.4 V step with the buffer input load, 0.31 pC for the mux alone. The recorded run with a 10 nA source is not built yet.
   * - R14, second review case 3
     - Wiring decides isolation, and each channel pair couples differently.
     - minor
     - Right-angle crossings, vss tracks, and all 56 pairs on the extracted netlist.
     - isolation row met on the schematic (103.0 dB worst, tt), which has no wire coupling. The all-pairs run on the extracted core is pending with the layout.
   * - Second review case 2
     - Leakage checked only up to VDD - 0.1 V.
     - serious
     - vss and VDD added to the levels. This case showed the low-threshold PMOS leakage behind the R1 change.
     - leakage row, selected and open nodes at vss, 0.1 V, VDD/2, VDD - 0.1 V and VDD: 387 pA worst at ff, 85 C, met.
