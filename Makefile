# ----------------------------------------------------------------------
# Makefile   MURAL build, tests and sign-off
# ----------------------------------------------------------------------
PYTHON   ?= python3
PYTHON_EXE ?= python3
REGISTER_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
REGISTER_PORTS = sclk rst_n cs_n sdi sdo sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en connect force_on mute

.PHONY: all packages register layout model layout-png tables stimulus test register-bench sequence signoff clean record-r1 record-r3 record-r5 record-r8 \
        record-r2 record-r6 record-op
.PHONY: record-r7 record-r12 record-r13 record-crossings record-isolation-pairs record-force-switch
.PHONY: record-model-thd record-model-fault

all: register layout model

# ----------------------------------------------------------------------
# Test register
# ----------------------------------------------------------------------
register: build/register/mural_test_register.vvp build/register/mural_register_gates.spice

build/register/mural_test_register.vvp: rtl/mural_test_register.sv
	mkdir -p build/register
	iverilog -g2012 -o $@ $<

build/register/mural_test_register_tb.vvp: rtl/mural_test_register.sv tb/mural_test_register_tb.sv
	mkdir -p build/register
	iverilog -g2012 -o $@ $^

register-bench: build/register/mural_test_register_tb.vvp
	vvp -n $<

build/register/mural_test_register_gates.json: rtl/mural_test_register.sv scripts/synth_register.tcl
	mkdir -p build/register
	TMPDIR=/tmp yosys -q -l build/register/synth.log -c scripts/synth_register.tcl

build/register/mural_register_gates.spice: build/register/mural_test_register_gates.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< --cells $(REGISTER_CELLS) --top mural_test_register \
	    --subckt mural_register_gates --ports "$(REGISTER_PORTS)" -o $@

# ----------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------
# The script reads the channel and buffer schematics and also writes cells/mural_core.spice.
layout: build/layout/mural_core.gds

build/layout/mural_core.gds: layout/mural_core.py cells/mural_tswitch.spice cells/mural_buffer.spice
	$(PYTHON) layout/mural_core.py -o $@

layout-png: build/layout/mural_core.gds
	$(PYTHON_EXE) layout/plot_core.py $< -o doc/layout.png

# ----------------------------------------------------------------------
# Verilog-A model of the buffered path
# ----------------------------------------------------------------------
model: build/model/mural_path.osdi

build/model/mural_path.osdi: model/mural_path.va model/mural_table.vams
	mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------
# Sizing tables and stimulus
# ----------------------------------------------------------------------
tables:
	$(PYTHON) tools/tables.py

stimulus:
	$(PYTHON) tools/frames.py --frame 1:1:0 --frame 11:1:1 --frame 21:1:2 --frame 31:1:3 --frame 41:1:4 \
	    --frame 51:1:5 --frame 61:1:6 --frame 71:1:7 --frame 81:0:0 --frame 91:1:5 -o benches/frames_sequence.inc
	$(PYTHON) tools/frames.py --frame 1:1:7 --frame 11:1:2 --frame 21:1:0 -o benches/frames_select.inc
	$(PYTHON) tools/frames.py --frame 1:1:1 --frame 11:1:6 --frame 21:1:1 -o benches/frames_settling.inc
	$(PYTHON) tools/frames.py --frame 1:1:0 --frame 6:1:7 --frame 11:0:0 -o benches/frames_supply.inc
	$(PYTHON) tools/frames.py --frame 1:1:0 --frame 101:0:0 --frame 106:1:1 --frame 206:0:0 --frame 211:1:2 \
	    --frame 311:0:0 --frame 316:1:3 --frame 416:0:0 --frame 421:1:4 --frame 521:0:0 --frame 526:1:5 \
	    --frame 626:0:0 --frame 631:1:6 --frame 731:0:0 --frame 736:1:7 -o benches/frames_charge_wake.inc
	$(PYTHON) tools/frames.py --frame 1:1:1 --frame 11:1:7 --frame 111:1:2 --frame 211:1:7 --frame 221:1:3 \
	    --frame 321:1:7 --frame 331:1:4 --frame 431:1:7 --frame 441:1:6 --frame 541:1:7 --frame 551:1:1 \
	    --frame 651:1:0 --frame 751:1:1 --frame 761:1:5 -o benches/frames_charge_change.inc
	$(PYTHON) tools/frames.py --frame 1:1:0:1:0 --frame 8:1:0:0:1 --frame 15:0:0 --frame 20:1:0:1:0 --frame 27:1:0:0:1 \
	    --frame 34:0:0 --frame 39:1:1 --frame 46:1:7:1:0 --frame 53:1:7:0:1 --frame 60:1:1 --frame 64:1:7:1:0 \
	    --frame 71:1:7:0:1 --frame 78:1:7 --frame 82:1:4:1:0 --frame 89:1:4:0:1 --frame 96:1:7 --frame 100:1:4:1:0 \
	    --frame 107:1:4:0:1 -o benches/frames_quiet_charge.inc
	$(PYTHON) tools/frames.py --frame 1:1:7:1:0 --frame 8:1:1:1:0 --frame 15:1:5:1:0 --frame 22:1:0 --frame 25:1:3:1:0 \
	    -o benches/frames_force_error.inc
	$(PYTHON) tools/frames.py --frame 1:1:7:1:0 --frame 8:1:7:0:1 --frame 14:1:2:1:0 --frame 21:1:2:0:1 --frame 27:1:3:1:0 \
	    --frame 34:1:3:0:1 --frame 40:1:4:1:0 --frame 47:1:4:0:1 --frame 53:1:6:1:0 --frame 60:1:6:0:1 --frame 66:1:1:1:0 \
	    --frame 73:1:1:0:1 --frame 79:1:0:1:0 --frame 86:1:0:0:1 --frame 92:1:5:1:0 --frame 99:1:5:0:1 \
	    -o benches/frames_charge_quiet.inc

# ----------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------
# Python packages from PyPI, the same list that the CI job installs
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sequence: packages
	$(MAKE) register layout model
	signoff sim signoff/mural.toml sequence --corner tt

test: register build/register/mural_test_register_tb.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n build/register/mural_test_register_tb.vvp | tee build/register/tb.log
	grep -q "^failures = 0$$" build/register/tb.log
	grep -q "^unknown_outputs = 0$$" build/register/tb.log

signoff: register layout model
	signoff run signoff/mural.toml

# ----------------------------------------------------------------------
# Recorded runs
# ----------------------------------------------------------------------
# Runs kept outside CI. Each writes its printout, failures too, under doc/records.
RECORD = signoff sim benches/records.toml
COMMA  = ,

record-r1:
	mkdir -p doc/records
	echo "Generated by make record-r1 from the schematic: $(RECORD) tswitch_resistance --corner ss, then tswitch_leakage --corner ff" > doc/records/r1_channel_resistance.txt
	$(RECORD) tswitch_resistance --corner ss >> doc/records/r1_channel_resistance.txt 2>&1
	$(RECORD) tswitch_leakage --corner ff >> doc/records/r1_channel_resistance.txt 2>&1

record-r8: register
	mkdir -p doc/records
	echo "Generated by make record-r8 from the schematic: $(RECORD) supply_clocked --corner tt" > doc/records/r8_powerdown_clocked.txt
	$(RECORD) supply_clocked --corner tt >> doc/records/r8_powerdown_clocked.txt 2>&1

record-r3:
	mkdir -p doc/records
	echo "Generated by make record-r3 from the schematic: $(RECORD_BUFFER) buffer_open_loop --corner ss,ff" > doc/records/r3_open_loop_gain.txt
	$(RECORD_BUFFER) buffer_open_loop --corner ss,ff >> doc/records/r3_open_loop_gain.txt 2>&1
	for corner in ss ff; do echo "open-loop gain at $$corner"; cat build/signoff/records.sim.buffer_open_loop/spec/buffer_open_loop/$$corner/buffer_open_loop.txt; done >> doc/records/r3_open_loop_gain.txt

record-r5:
	mkdir -p doc/records
	echo "Generated by make record-r5 from the schematic: $(RECORD_BUFFER) buffer_alone_pm --corner tt,ss,ff" > doc/records/r5_buffer_alone_pm.txt
	$(RECORD_BUFFER) buffer_alone_pm --corner tt,ss,ff >> doc/records/r5_buffer_alone_pm.txt 2>&1
	for corner in tt ss ff; do echo "levels at $$corner"; grep -E "^(level_v|ugb_hz|phase_margin_deg) = " build/signoff/records.sim.buffer_alone_pm/spec/buffer_alone_pm/$$corner/run.log; done >> doc/records/r5_buffer_alone_pm.txt

# ----------------------------------------------------------------------
# Recorded runs of the buffer
# ----------------------------------------------------------------------
# Two cores, so that the mismatch run leaves room for other work.
RECORD_BUFFER = signoff sim -j 2 benches/records.toml

record-r2:
	mkdir -p doc/records
	echo "Generated by make record-r2 from the schematic: $(RECORD_BUFFER) buffer_offset --corner tt --samples 300" > doc/records/r2_offset_spread.txt
	-$(RECORD_BUFFER) buffer_offset --corner tt --samples 300 >> doc/records/r2_offset_spread.txt 2>&1

record-r6:
	mkdir -p doc/records
	echo "Generated by make record-r6: $(RECORD_BUFFER) buffer_input_cap --corner tt,ss,ff on the schematic mux and buffer, then distortion --samples 0 --corner tt,ss,ff at rsource = 100k and 1 with the drawn core extracted" > doc/records/r6_input_capacitance.txt
	-$(RECORD_BUFFER) buffer_input_cap --corner tt,ss,ff >> doc/records/r6_input_capacitance.txt 2>&1
	for corner in tt ss ff; do echo "input capacitance at $$corner"; cat build/signoff/records.sim.buffer_input_cap/spec/buffer_input_cap/$$corner/buffer_input_cap.txt; done >> doc/records/r6_input_capacitance.txt
	for source in 100k 1; do echo "distortion from rsource = $$source"; $(RECORD_BUFFER) distortion --samples 0 --corner tt,ss,ff --at rsource=$$source 2>&1 | grep -v "^Not a sign-off"; done >> doc/records/r6_input_capacitance.txt

record-op:
	mkdir -p doc/records
	echo "Generated by make record-op from the schematic: $(RECORD_BUFFER) buffer_op_unguided --corner tt,ss,ff, which must fail" > doc/records/op_unguided.txt
	if $(RECORD_BUFFER) buffer_op_unguided --corner tt,ss,ff >> doc/records/op_unguided.txt 2>&1; then \
	    echo "unexpected: the run without a starting guess passed" >> doc/records/op_unguided.txt; exit 1; fi
	echo "failed as expected" >> doc/records/op_unguided.txt

# Figures of every run of BENCH, in the order of CORNERS, from its run logs. The second argument
# names the configuration of the runs, benches/records.toml unless given.
RECORD_FIGURES = for run in build/signoff/$(or $(2),records).sim.$(1)/spec/$(1)/*/; do \
	    echo "figures of $(1) in $$(basename $$run)"; grep -E "^[a-z0-9_]+ = " $$run/run.log; done

record-r13: register layout
	mkdir -p doc/records
	echo "Generated by make record-r13 with the drawn core extracted and the other blocks as schematics: $(RECORD) charge_wake --corner tt,ss,ff, then charge_change and charge_quiet likewise" > doc/records/r13_selection_charge.txt
	for bench in charge_wake charge_change charge_quiet; do \
	    signoff sim -j 3 benches/records.toml $$bench --corner tt,ss,ff >> doc/records/r13_selection_charge.txt 2>&1; \
	    $(call RECORD_FIGURES,$$bench) >> doc/records/r13_selection_charge.txt; done || true

# Force switch resistance, follow time and leakage, and the buffer's current with mute
record-force-switch:
	mkdir -p doc/records
	echo "Generated by make record-force-switch from the schematic buffer with the bias reference and the pad network: $(RECORD) force_switch --corner tt,ss,ff" > doc/records/force_switch.txt
	-signoff sim -j 3 benches/records.toml force_switch --corner tt,ss,ff >> doc/records/force_switch.txt 2>&1
	$(call RECORD_FIGURES,force_switch) >> doc/records/force_switch.txt

record-r7:
	mkdir -p doc/records
	echo "Generated by make record-r7 with the drawn core extracted and the other blocks as schematics: $(RECORD) unpowered_live --corner tt,ss,ff --at temp=27,85" > doc/records/r7_live_nodes.txt
	-$(RECORD) unpowered_live --corner tt,ss,ff --at temp=27,85 >> doc/records/r7_live_nodes.txt 2>&1
	$(call RECORD_FIGURES,unpowered_live) >> doc/records/r7_live_nodes.txt

record-r12:
	mkdir -p doc/records
	echo "Generated by make record-r12 with the drawn core extracted and the other blocks as schematics: $(RECORD) clamp_ramp --corner C --at temp=0,85, then clamp --corner C, for C in tt ss ff" > doc/records/r12_clamp_ramps.txt
	for corner in tt ss ff; do $(RECORD) clamp_ramp --corner $$corner --at temp=0,85; done >> doc/records/r12_clamp_ramps.txt 2>&1 || true
	for corner in tt ss ff; do $(RECORD) clamp --corner $$corner; done >> doc/records/r12_clamp_ramps.txt 2>&1 || true

# Each block's shortest bench once at the crossings of the ranges. The clamp bench runs one
# corner at a time, because signoff sim refuses a list of corners for a deck without {vdd}.
CROSSINGS = ss_hot,ff_cold,ff_low_hot,ss_low_rc,ff_high_rc
CROSSING_BENCHES = tswitch_resistance tswitch_leakage buffer_alone_pm startup select

record-crossings: register
	mkdir -p doc/records
	echo "Generated by make record-crossings with the drawn core extracted and the other blocks as schematics: $(RECORD) BENCH --corner $(CROSSINGS) for BENCH in $(CROSSING_BENCHES), then $(RECORD) clamp --corner C for each crossing C" > doc/records/crossings.txt
	for bench in $(CROSSING_BENCHES); do $(RECORD) $$bench --corner $(CROSSINGS); \
	    $(call RECORD_FIGURES,$$bench); done >> doc/records/crossings.txt 2>&1 || true
	for corner in $(subst $(COMMA), ,$(CROSSINGS)); do $(RECORD) clamp --corner $$corner; done >> doc/records/crossings.txt 2>&1 || true

# The same crossings for the macro with the pad tolerant of 5.5 V: the channel and buffer through the
# variant, and its switch, its pad current and its ESD path. hv_esd runs one corner at a time, as
# the clamp bench does.
CROSSINGS_HV        = ss_hot,ff_cold,ff_low_hot
CROSSING_BENCHES_HV = select hv_switch_resistance hv_pad_current
RECORD_HV           = signoff sim -j 3 benches/records_hv.toml

.PHONY: record-crossings-hv plots-hv

record-crossings-hv: register layout
	mkdir -p doc/records
	echo "Generated by make record-crossings-hv with the drawn core extracted and the other blocks as schematics: $(RECORD_HV) BENCH --corner $(CROSSINGS_HV) for BENCH in $(CROSSING_BENCHES_HV), then $(RECORD_HV) hv_esd --corner C for each crossing C" > doc/records/crossings_hv.txt
	for bench in $(CROSSING_BENCHES_HV); do $(RECORD_HV) $$bench --corner $(CROSSINGS_HV); \
	    $(call RECORD_FIGURES,$$bench,records_hv); done >> doc/records/crossings_hv.txt 2>&1 || true
	for corner in $(subst $(COMMA), ,$(CROSSINGS_HV)); do $(RECORD_HV) hv_esd --corner $$corner; done >> doc/records/crossings_hv.txt 2>&1 || true

# Pad current of the variant against pad level in each state, at 85 C on every corner
PAD_CURRENT_RUNS = build/signoff/mural_hv.sim.hv_pad_current/spec/hv_pad_current

plots-hv:
	$(DATASHEET_SIM) signoff/mural_hv.toml hv_pad_current --corner tt,ss,ff --at temp=85
	$(PYTHON) tools/plot_datasheet.py -o doc \
	    --pad-current $(PAD_CURRENT_RUNS)/tt_temp_85.0 $(PAD_CURRENT_RUNS)/ss_temp_85.0 $(PAD_CURRENT_RUNS)/ff_temp_85.0

# ----------------------------------------------------------------------
# Isolation for every pair of selected and aggressor channel
# ----------------------------------------------------------------------
record-isolation-pairs: layout
	mkdir -p doc/records
	echo "Generated by make record-isolation-pairs from the extracted core: $(RECORD) isolation_pairs --corner tt,ss,ff" > doc/records/isolation_pairs.txt
	-$(RECORD) isolation_pairs --corner tt,ss,ff >> doc/records/isolation_pairs.txt 2>&1
	$(call RECORD_FIGURES,isolation_pairs) >> doc/records/isolation_pairs.txt

clean:
	rm -rf build

# ----------------------------------------------------------------------
# Datasheet figures and plots
# ----------------------------------------------------------------------
# Test mode selects channel 0. The leakage curve runs at 27 C and 85 C on every corner,
# which holds the 85 C curves and the typical one at 27 C.
DATASHEET         = doc/records/datasheet_figures.txt
DATASHEET_BENCHES = noise psrr pad_output pad_off supply_modes
DATASHEET_SIM     = signoff sim -j 2
LEAKAGE_RUNS      = build/signoff/records.sim.leakage_sweep/spec/leakage_sweep

.PHONY: record-datasheet plots thd-spectrum-transistors stimulus-datasheet

stimulus-datasheet:
	$(PYTHON) tools/frames.py --frame 1:1:0 --frame 14:0:0 -o benches/frames_supply_modes.inc

record-datasheet: register layout
	mkdir -p doc/records
	echo "Generated by make record-datasheet. Every run simulates the drawn core (mural_core) as its extracted netlist with capacitance only, and the bias reference, the pad network and the rail clamp as schematics, as each 'Not a sign-off' line below says." > $(DATASHEET)
	echo "Noise is an estimate from .noise at the operating point of test mode, because ngspice devices are silent in transient. The register is not clocked while the pad is measured." >> $(DATASHEET)
	echo "Noise densities are in nV/sqrt(Hz), at the pad (out) and referred to the node source (in). Figures named rSOURCE_own leave out the thermal noise of the source resistor." >> $(DATASHEET)
	echo "Power-down with sclk running is in r8_powerdown_clocked.txt (make record-r8), and live nodes with vdd at 0 V, the current that each node then sources, in r7_live_nodes.txt (make record-r7)." >> $(DATASHEET)
	for bench in $(DATASHEET_BENCHES); do echo; echo "---- $$bench: $(DATASHEET_SIM) benches/records.toml $$bench --corner tt,ss,ff"; \
	    $(DATASHEET_SIM) benches/records.toml $$bench --corner tt,ss,ff 2>&1; \
	    $(call RECORD_FIGURES,$$bench); done >> $(DATASHEET) 2>&1 || true
	echo >> $(DATASHEET)
	echo "---- leakage_sweep: $(DATASHEET_SIM) benches/records.toml leakage_sweep --corner tt,ss,ff --at temp=27,85" >> $(DATASHEET)
	-$(DATASHEET_SIM) benches/records.toml leakage_sweep --corner tt,ss,ff --at temp=27,85 >> $(DATASHEET) 2>&1
	for run in $(LEAKAGE_RUNS)/*/; do echo "figures of leakage_sweep in $$(basename $$run)"; grep -E "^[a-z0-9_]+ = " $$run/run.log; \
	    echo "node0_v selected_pa open_pa"; awk '{ printf "%.4f %.2f %.2f\n", $$1, $$2, $$4 }' $$run/leakage_sweep.dat; done >> $(DATASHEET) 2>&1 || true

# The THD spectrum comes from the model's long run once it exists, and until then from the
# distortion bench's four periods on the transistors. THD_SPECTRUM and THD_SOURCE override both.
MODEL_SPECTRUM      = build/model/thd_spectrum_tt.csv
TRANSISTOR_SPECTRUM = build/datasheet/thd_spectrum_transistors_tt.csv
ifneq ($(wildcard $(MODEL_SPECTRUM)),)
THD_SPECTRUM ?= $(MODEL_SPECTRUM)
THD_SOURCE   ?= Verilog-A model at tt
else
THD_SPECTRUM ?= $(TRANSISTOR_SPECTRUM)
THD_SOURCE   ?= run mural.sim.distortion/tt, last four periods, nominal (no mismatch), extracted mural_core with schematic bias, pad network and clamp
endif

thd-spectrum-transistors: register layout
	$(DATASHEET_SIM) signoff/mural.toml distortion --corner tt --samples 0
	$(PYTHON) tools/measure.py spectrum build/signoff/mural.sim.distortion/spec/distortion/tt/distortion.dat \
	    --frequency 10e3 --periods 4 -o $(TRANSISTOR_SPECTRUM)

$(TRANSISTOR_SPECTRUM):
	$(MAKE) thd-spectrum-transistors

plots: register layout $(THD_SPECTRUM)
	$(DATASHEET_SIM) signoff/mural.toml linearity --corner tt --samples 0
	$(DATASHEET_SIM) signoff/mural.toml settling --corner tt --at temp=27
	$(DATASHEET_SIM) signoff/mural.toml stability --corner tt --at temp=27
	$(DATASHEET_SIM) benches/records.toml leakage_sweep --corner tt,ss,ff --at temp=27,85
	$(PYTHON) tools/plot_datasheet.py -o doc \
	    --linearity build/signoff/mural.sim.linearity/spec/linearity/tt \
	    --settling build/signoff/mural.sim.settling/spec/settling/tt_temp_27.0 \
	    --stability build/signoff/mural.sim.stability/spec/stability/tt_temp_27.0 \
	    --leakage $(LEAKAGE_RUNS)/tt_temp_27.0 $(LEAKAGE_RUNS)/tt_temp_85.0 $(LEAKAGE_RUNS)/ss_temp_85.0 $(LEAKAGE_RUNS)/ff_temp_85.0 \
	    --thd-spectrum $(THD_SPECTRUM) --thd-source "$(THD_SOURCE)"

# ----------------------------------------------------------------------
# Register through the stock flow
# ----------------------------------------------------------------------
# The bench flow of signoff/mural.toml runs the same script. The record runs it on
# the design and on copies with each planted sel decoder, with the register
# testbench beside each.
FLOW_RECORDS = build/flow_records
DECODED_SEL  = register_decoded_next_sel register_decoded_sel register_decoded_count_sel

.PHONY: flow record-register-gatesim

flow:
	scripts/flow_register.sh build/flow

record-register-gatesim:
	mkdir -p doc/records $(FLOW_RECORDS)
	echo "Generated by make record-register-gatesim: scripts/flow_register.sh on the design and on copies with tests/faults/PATCH applied, then the register testbench on each copy's RTL" > doc/records/register_gatesim.txt
	echo "---- design, one-hot sel register ----" >> doc/records/register_gatesim.txt
	-scripts/flow_register.sh $(FLOW_RECORDS)/work design >> doc/records/register_gatesim.txt 2>&1
	for fault in $(DECODED_SEL); do \
	    copy=$(FLOW_RECORDS)/$$fault; rm -rf $$copy; mkdir -p $$copy; \
	    tar -c --exclude=./build --exclude=./.git . | tar -x -C $$copy; \
	    patch -s -d $$copy -p1 < tests/faults/$$fault.patch; \
	    echo "---- tests/faults/$$fault.patch ----"; \
	    $$copy/scripts/flow_register.sh $(FLOW_RECORDS)/work $$fault 2>&1; \
	    iverilog -g2012 -o $$copy/tb.vvp $$copy/rtl/mural_test_register.sv $$copy/tb/mural_test_register_tb.sv \
	        && vvp -n $$copy/tb.vvp | grep -E "^(failures|unknown_outputs) = "; \
	done >> doc/records/register_gatesim.txt 2>&1 || true

# ----------------------------------------------------------------------
# Recorded runs of the model
# ----------------------------------------------------------------------
MODEL_RUNS = build/signoff/mural.sim.model/spec/model

# Each corner's bench run extracts the card that the long THD run then uses.
record-model-thd: register layout model
	mkdir -p doc/records build/model
	echo "Generated by make record-model-thd. Every figure comes from the Verilog-A model with the parameters that \
	signoff sim signoff/mural.toml model --corner C extracted from the drawn core (extracted) and the bias and pad \
	schematics at that corner, then python3 tools/model_thd.py $(MODEL_RUNS)/C: 10 kHz, 1.4 Vpp at VDD/2 from \
	100 kohm into 10 pF, 64 coherent periods after one dropped, 0.1 us fixed output step, no window." > doc/records/model_thd_spectra.txt
	for corner in tt ss ff; do \
	    echo "---- corner $$corner, model bench" >> doc/records/model_thd_spectra.txt; \
	    signoff sim signoff/mural.toml model --corner $$corner >> doc/records/model_thd_spectra.txt 2>&1 || exit 1; \
	    echo "---- corner $$corner, model THD" >> doc/records/model_thd_spectra.txt; \
	    $(PYTHON) tools/model_thd.py $(MODEL_RUNS)/$$corner --folder build/model/thd_$$corner \
	        --csv build/model/thd_spectrum_$$corner.csv >> doc/records/model_thd_spectra.txt 2>&1 || exit 1; \
	done

# The model bench on a copy with the planted Miller capacitor fault, against the clean tree
MODEL_FAULT = tests/faults/buffer_miller_half.patch
FAULT_COPY  = build/fault_model/copy

record-model-fault: register layout model
	mkdir -p doc/records
	rm -rf build/fault_model
	mkdir -p $(FAULT_COPY)
	rsync -a --exclude /build --exclude /.git ./ $(FAULT_COPY)/
	cd $(FAULT_COPY) && patch -p1 < $(CURDIR)/$(MODEL_FAULT) && $(MAKE) register layout model
	echo "Generated by make record-model-fault: signoff sim signoff/mural.toml model --corner tt on this tree, \
	then on a copy with $(MODEL_FAULT) applied and make layout rerun. Parameters come from the drawn core \
	(extracted) and the bias and pad schematics, settling times from the model and from the whole circuit." > doc/records/model_fault.txt
	echo "---- clean tree" >> doc/records/model_fault.txt
	signoff sim signoff/mural.toml model --corner tt >> doc/records/model_fault.txt 2>&1 || true
	echo "---- with $(MODEL_FAULT)" >> doc/records/model_fault.txt
	cd $(FAULT_COPY) && signoff sim signoff/mural.toml model --corner tt >> $(CURDIR)/doc/records/model_fault.txt 2>&1 || true
