# MURAL

MURAL is an analog test-access macro on SKY130. It brings any of eight nanoamp nodes of a battery-less sensor radio to one ESD-protected pad for the production tester. Each node reaches a shared mux node through a T-switch channel, two complementary transmission gates in series with a grounded NMOS shunt between them, the complementary switch of the low-voltage passive mixers in "Research on Battery-less Wireless Communication IC Systems" (Tokyo Institute of Technology doctoral thesis, 2015), Section 4.1.4. A rail-to-rail unity-gain buffer copies the mux node to the pad. A serial SystemVerilog test register selects the channel and keeps every channel open for two sclk cycles between selections, and for 32 sclk edges after a frame that leaves power-down, so that the bias and the buffer have settled before a node is connected. The tester therefore gives at least 35 sclk edges with cs_n high after such a frame.

```
 node0 ─┤ T-switch 0 ├─┐                   ┌──┤ force switch ├──┐
   ...                 ├── mux ──┬─────────┘                    │
 node7 ─┤ T-switch 7 ├─┘         └─┤+ buffer ├──┬───────────────┴── core ──┤ pad ESD ├── PAD ── tester, 10 pF
              ▲ sel[7:0], connect  ┤-  mute   │  │
                                   └──────────┼──┘
 sclk, sdi, cs_n, rst_n ─┤ test register ├── en, force, mute ──┤ bias reference ├── ibias
 vdd ──┤ RC rail clamp ├── vss
```

Selection moves charge between the mux node and a nanoamp node. For a quiet selection the register also has a force mode and a connect line. Each channel's select line closes its mux-side gate and releases its shunt, and its node-side gate closes only while the global connect line is high too. In force mode the buffer's output stage is off with its bias on, and a force switch, itself a T-switch, joins the core side of the pad network to the mux node. A 6-bit force frame {1, 0, 1, k} lets the tester charge the mux node and channel k's middle node to node k's level while node k stays isolated, and a 6-bit sense frame {0, 1, 1, k} then switches only the node-side gate. The output stage and the force switch are never on together, and both are off for two sclk cycles at every change of mode. The 4-bit frames keep their meaning. doc/datasheet.rst gives the frames, the procedure and its figures.

The buffer steers each input tail between its pair and a switch pair whose gates sit at VDD/2, so exactly one pair conducts away from mid-rail, the input gm stays flat and the input capacitance changes once across the swing. A 0.24 pF MIM capacitor on the mux node holds the phase margin from 10 kohm and 100 kohm sources.

The mux and buffer core (mural_core, 380 um by 241 um) is drawn by layout/mural_core.py with gdstk from the device lines of cells/mural_tswitch.spice and cells/mural_buffer.spice, so a changed size or an added device only needs `make layout`. The script also writes cells/mural_core.spice, the device-only netlist that LVS compares with, and mural_core_wells, the well junctions that extraction leaves out (the n-wells on signal nets and each channel's p-well on its middle node). The input pairs are interdigitated in common-centroid units with shorted end dummies, and every NMOS whose body is not vss sits in its own p-well in deep n-well. Eight channels face outwards from one shielded mux bus, so node wires cross it at right angles, and the connect line runs down the outer side of each column of channels, where node wires cross it at right angles too. doc/layout.png shows the drawn core (`make layout-png`).

The test register is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd (scripts/flow_register.sh), 193 cells and 2152 um2. Its routed netlist is timed in OpenSTA with its own extracted parasitics at a slow and a fast corner with a 5 % derate, and then simulated in Icarus with each corner's SDF, where any sel transition outside its window counts as a glitch. A Verilog-A model of the buffered path (model/mural_path.va, doc/model.rst) takes its parameters from simulations of the drawn core, the bias reference and the pad network at each corner, and gives the long THD spectra.

## 1 Results

The table below gives the worst figure of each row of the specification at each corner from one `signoff run signoff/mural.toml` (tt 1.80 V 27 C, ss 1.62 V 0 C, ff 1.98 V 85 C, and both 0 C and 85 C where a row names a temperature). In that run the drawn core (the eight channels, the mux node and the buffer) is simulated as its extracted netlist with capacitance only, and the bias reference, the pad network and the rail clamp as their schematics with estimated wire loads. Rows with samples give the worst of ten fixed-seed mismatch samples. The row model_settling compares the Verilog-A model of the buffered path (doc/model.rst) with the whole circuit, and the register's rows come from Icarus and from the stock OpenROAD flow. doc/datasheet.rst gives these figures with the others that a user of the macro needs.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_typical, worst pad error over eight channels, power-down and back | 5 mV | 0.261 mV | | | met |
| function, two channel changes | 5 mV | 0.261 mV | 0.154 mV | 0.435 mV | met |
| inl, 0.1 V to VDD - 0.1 V from 100 kohm, ten samples | 3 mV | 1.37 mV | 1.33 mV | 1.49 mV | met |
| thd, 10 kHz 1.4 Vpp from 100 kohm into 10 pF, ten samples | -55 dB | -58.9 dB | -58.7 dB | -59.0 dB | met |
| isolation at 1 MHz, 50 ohm aggressor on each open channel, channel 0 selected | 60 dB | 88.2 dB | 88.4 dB | 87.9 dB | met |
| settling to 1 mV after the select edge, worst of 0 C and 85 C | 2 us | 0.92 us | 1.03 us | 0.90 us | met |
| phase_margin, 10 kohm and 100 kohm sources, four levels, worst of 0 C and 85 C | 55 deg | 71.3 deg | 73.3 deg | 68.6 deg | met |
| leakage into a monitored node at 85 C, levels vss to VDD | 500 pA | 348 pA | 305 pA | 426 pA | met |
| test_current | 150 uA | 103.4 uA | | | met |
| powerdown_current, sclk held low | 100 nA | 14.8 nA | | | met |
| startup after 10 us and 1 ms ramps and an enable edge, worst of 0 C and 85 C | 10 us | 0.65 us | 0.94 us | 0.81 us | met |
| unpowered_leakage (project row), node0 at 0.6 V and 1.2 V with VDD at 0 V, 85 C | 500 pA | 43.1 pA | 38.1 pA | 53.2 pA | met |
| buffer_operating_point (project row), levels of 41 whose operating point Newton finds alone, schematic buffer | 41 | 41 | 41 | 41 | met |
| buffer_open_loop_gain (project row), least over the 41 levels, schematic buffer | 80 dB | 80.4 dB | 84.7 dB | 69.8 dB | unmet at ff, pending |
| model_settling, Verilog-A model against the whole circuit, worse settling-time error of the two steps | 15 % | 6.0 % | 11.6 % | 8.8 % | met |
| logic_bench, failures in the register testbench (Icarus, RTL) | 0 | 0 | | | met |
| logic_reset, unknown outputs in the same testbench | 0 | 0 | | | met |
| flow_violations, routing DRC, antenna, unrouted nets, slew and capacitance of the routed register | 0 | 0 | | | met |
| flow_slack, worst setup, hold, recovery and removal slack at the flow's slow and fast corners, 5 % derate | 0 ns | 0.094 ns | | | met |
| register_sel_glitches (project row), transitions of sel, connect, force_on and mute outside their windows in the routed gate-level runs at the slow and fast corners | 0 | 0 | | | met |
| quiet_charge (project row), net charge into a 10 nA, 10 pF node on a quiet selection, tester within 20 mV | 0.1 pC | 0.040 pC | 0.041 pC | 0.038 pC | met |
| force_error (project row), mux node against the pad 5 us after a force frame's select edge, 10 kohm tester | 1 mV | 0.002 mV | 0.006 mV | 0.143 mV | met |
| esd_clamp (stretch), 1.33 A for 150 ns with a 10 ns rise into the unpowered macro | 3.3 V | 2.58 V | 2.69 V | 2.52 V | under the limit with a 10 ns rise, failing with a 2 ns rise |
| pad_zap (stretch, project row), core side under 1.33 A for 150 ns into and out of the pad of the unpowered macro | 3.3 V | 3.10 V | 3.16 V | 3.09 V | under the limit |

The power-down figure includes about 7 nA from the 1 Tohm simulator shunts that the supply bench needs (benches/supply.sp). The stretch rows gate nothing, and `signoff run` judges both at every corner, with the reason that their pulse strikes the unpowered macro. The inl and thd rows take the worst of ten fixed-seed mismatch samples. The devices added for force mode changed the order in which the samples are drawn, so the ten samples are not the same ones as before, and the worst sample moved from 0.78 mV to 1.49 mV of INL and from -61.8 dB to -58.7 dB of THD. A nominal THD run at ss (`signoff sim signoff/mural.toml distortion --corner ss --samples 0`) gave -67.4 dB, against -67.5 dB in record R6.

The drawn core is judged on its own by `signoff run signoff/mural_core.toml`: zero DRC errors in the KLayout deck and in Magic, an LVS match, and its row core_channel_resistance, the worst series resistance of channel 0 from 0.1 V to VDD - 0.1 V on the extracted core (3.69 kohm at tt, 18.6 kohm at ss, 1.79 kohm at ff, limit 20 kohm).

The macro with the pad tolerant of 5.5 V (cells/mural_pad_hv.spice, doc/datasheet.rst section 10) is judged by `signoff run signoff/mural_hv.toml`, with the same decks and corners. Its rows are listed below from one such run, with the drawn core extracted and the bias reference, the pad network and the rail clamp as schematics with estimated wire loads. The rows of the specification that do not pass through the pad network (leakage, startup, the register and the model) are judged in signoff/mural.toml alone.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_typical | 5 mV | 0.264 mV | | | met |
| function | 5 mV | 0.264 mV | 0.157 mV | 0.437 mV | met |
| inl, ten samples | 3 mV | 1.36 mV | 1.32 mV | 1.49 mV | met |
| thd, ten samples | -55 dB | -58.9 dB | -58.5 dB | -59.1 dB | met |
| isolation | 60 dB | 88.1 dB | 88.3 dB | 87.9 dB | met |
| settling, worst of 0 C and 85 C | 2 us | 0.92 us | 1.02 us | 0.89 us | met |
| phase_margin, worst of 0 C and 85 C | 55 deg | 67.9 deg | 70.1 deg | 64.8 deg | met |
| test_current | 150 uA | 105.3 uA | | | met |
| powerdown_current | 100 nA | 33.6 nA | | | met |
| quiet_charge (project row) | 0.1 pC | 0.039 pC | 0.041 pC | 0.037 pC | met |
| force_error (project row) | 1 mV | 0.003 mV | 0.006 mV | 0.082 mV | met |
| hv_pad_current (project row), pad 0 V to 5.5 V in power-down and unpowered, 85 C | 100 nA | 18.7 nA | 11.2 nA | 33.7 nA | met |
| hv_vdd_lift (project row), VDD open, 85 C | 0.3 V | 0.047 V | 0.045 V | 0.048 V | met |
| hv_pad_edge (project row), 1 us after a 5.5 V edge of 100 ns, 85 C | 100 nA | 76.2 nA | 66.4 nA | 65.5 nA | met |
| hv_device_stress (project row), 1.8 V devices | 1.98 V | 1.803 V | 1.622 V | 1.984 V | unmet at ff, pending |
| hv_gate_stress (project row), 5 V gates | 5.5 V | 5.500 V | 5.500 V | 5.500 V | met |
| hv_drain_stress (project row), 5 V drain to source | 10.5 V | 5.500 V | 5.500 V | 5.500 V | met |
| hv_pad_zap (stretch, project row), core side under 1.33 A for 150 ns | 3.3 V | 2.46 V | 2.40 V | 2.44 V | under the limit |

The row hv_device_stress misses its limit at ff by 4 mV, on a channel's gate driver as the switch opens while the tester ramps the pad through VDD in test mode. It stands in signoff/pending with six recorded attempts (doc/records/hv_device_stress.rst). The planted fault tests/faults/pad_hv_switch_well_on_vdd.patch ties the n-well of both switch PMOS instances to VDD, and the row hv_pad_current fails with it (14 mA to 18 mA at 85 C).

The recorded runs below are kept outside CI (make targets named in the table, results under doc/records). R1, R5, R8, R13, the force switch, the datasheet figures and the model's spectra and fault were recorded on the present cells. The others were recorded before force mode was added and have not been run again.

| Run | Target, source | Corner | Figure |
|---|---|---|---|
| channel resistance peak, 0.1 V to VDD - 0.1 V | record-r1, schematic | ss | 18.97 kohm at 0.97 V (budget 20 kohm) |
| channel off-leakage, selected and open node | record-r1, schematic | ff | 387 pA, 49 pA |
| offset of the buffered path, 300 samples | record-r2, schematic | tt | sigma 1.46 mV at VDD/2 to 2.39 mV at 0.3 V, pair step 1.17 mV sigma |
| buffer open-loop gain with the common mode moving (offset slope) | record-r3, schematic | ss, ff | 67.7 dB, 60.7 dB |
| buffer alone phase margin, least over four levels | record-r5, schematic | tt, ss, ff | 76.6, 79.2, 72.1 deg (budget 65 deg) |
| thd from 1 ohm and from 100 kohm, nominal | record-r6, drawn core extracted | ss | -70.1 dB, -67.5 dB |
| live nodes with VDD held at 0, worst node current | record-r7, schematic | ff, 85 C | 61.5 pA |
| power-down current with sclk running at 10 MHz | record-r8, schematic | tt | 3.92 uA (193-cell register) |
| rail clamp current on 10 us and 1 us ramps | record-r12, schematic | worst corner | 1.8 uA, 712 mA |
| selection charge of every channel, plain after power-down, plain on a change and quiet, 10 nA into 10 pF | record-r13, extracted core | tt, ss, ff | plain up to 1.50, 1.33 and 1.69 pC after power-down and 1.61, 1.45 and 1.79 pC on a change (channel 1 to 7), quiet 29 fC to 41 fC with the tester 20 mV above each node (doc/datasheet.rst section 5) |
| force switch resistance peak, follow time to 1 mV through 10 kohm, buffer current with mute | record-force-switch, schematic | tt, ss, ff | 14.7, 69.4 and 7.3 kohm, 1.32, 1.37 and 1.28 us, 46.3, 36.7 and 57.7 uA |
| isolation over all 56 pairs of selected and aggressor channel | record-isolation-pairs, extracted core | ss | 86.7 dB (channel 5 selected, aggressor on channel 1) |
| each block's shortest bench at the crossings of the ranges (ss 85 C, ff 0 C, ff 1.62 V 85 C, ss with low R and C, ff with high R and C) | record-crossings, drawn core extracted in select | five crossings | all met: channel 18.9 kohm and buffer alone 67.0 deg at ss with low R and C, leakage 387 pA at ff with high R and C, startup 1.11 us, function 0.47 mV, clamp 2.72 V |
| datasheet figures: noise (estimate from .noise), PSRR, pad impedance, pad in power-down and unpowered, leakage against node voltage, supply current in each mode | record-datasheet, drawn core extracted | tt, ss, ff | doc/records/datasheet_figures.txt, summarised in doc/datasheet.rst |
| long THD spectra, 64 coherent periods | record-model-thd, Verilog-A model | tt, ss, ff | -68.5 dB, -66.9 dB, -69.2 dB |
| model bench with half-area Miller capacitors | record-model-fault, model and extracted core | tt | unity-gain frequency 5.53 MHz to 8.36 MHz, settle_error_pct 6.0 % to 23.4 % |
| routed register with three planted sel decoders | record-register-gatesim, routed netlist with SDF | slow, fast | 0 glitches on the design, 66 at each corner with sel decoded from the next channel |
| tolerant pad, switch resistance from 0.1 V to VDD - 0.1 V | `signoff sim benches/records_hv.toml hv_switch_resistance --corner ss --at temp=0`, schematic | ss, 0 C | 0.852 kohm at 0.97 V (budget 1 kohm) |
| tolerant pad, core side stepped while the tester holds the pad at 5.5 V in test mode | `signoff sim benches/records_hv.toml hv_core_step --corner ff`, schematic | ff, 85 C | switch n-well and gate 3.3 mV above the pad for a step of 1 us, 32.6 mV for 100 ns, so the datasheet forbids selection changes in that state |
| tolerant pad, each block's shortest bench at ss 85 C, ff 0 C and ff 1.62 V 85 C | record-crossings-hv, drawn core extracted in select | three crossings | function at most 0.36 mV (ff, 1.62 V, 85 C), switch at most 0.437 kohm (ss, 85 C), pad current 11.2 nA and 33.3 nA at 85 C, ESD trip 6.75 V to 7.04 V and release 6.19 V to 6.53 V on a slow ramp, rail at most 9.16 V under 1.33 A, core side of the pad network alone up to 3.30 V (ff, 0 C). At ff, 0 C the pad-current bench had not finished its operating points after 30 minutes (doc/records/crossings_hv.txt) |

## 2 Use

The two commands below set up and run everything on a fresh machine of this kind. The first builds the register and runs the main job, the whole-circuit sequence at the typical corner, and prints the pad error of each channel (`channel0_error_mv` to `channel7_error_mv`, `return_error_mv` after power-down) and the worst as `error_mv`. The second installs what the tests need, runs them and the whole sign-off, as CI does, and prints signoff/pending.

```
make sequence
bash .ci/run
```

`make plots` runs the benches behind the datasheet's curves and writes the PNG files of doc/ with tools/plot_datasheet.py, `make flow` takes the register through the stock flow, and `make model` compiles the Verilog-A model.

The project needs `signoff`, the sign-off command installed on this machine. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. It also needs ngspice with XSPICE d_cosim, Icarus Verilog, Yosys, OpenVAF, OpenROAD with OpenSTA, OpenROAD-flow-scripts under $FLOW_HOME and the SKY130 PDK under $PDK_ROOT, which this kind of machine provides. Both commands install pytest, numpy, gdstk and matplotlib from PyPI (requirements.txt, `make packages`).

## 3 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and mural_analog, the level above |
| rtl/, tb/ | the test register, its self-checking testbench and the routed gate-level testbench |
| flow/ | stock-flow settings, SDC, extraction and OpenSTA scripts of the test register |
| model/ | Verilog-A model of the buffered path, compiled by OpenVAF |
| benches/ | ngspice decks that signoff runs, block benches, and benches/records.toml for the recorded runs |
| tools/ | sizing tables, measures, stimulus generator, gate-netlist converter, model bench and fit, flow report, datasheet plots |
| scripts/ | register synthesis for the gate netlist, the stock-flow script |
| signoff/ | the configuration, the locked limits and the pending list |
| layout/ | the gdstk script of the drawn core and its picture script |
| doc/ | datasheet, model description, design review, failure notes, recorded runs, plots |
| tests/ | pytest cases of the measures and the netlist converter, planted faults |
