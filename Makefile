# ----------------------------------------------------------------------
# Makefile   MURAL build, tests and sign-off
# ----------------------------------------------------------------------
PYTHON   ?= python3
REGISTER_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
REGISTER_PORTS = sclk rst_n cs_n sdi sdo sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en

.PHONY: all register tables stimulus test register-bench sequence signoff clean

all: register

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
# Sizing tables and stimulus
# ----------------------------------------------------------------------
tables:
	$(PYTHON) tools/tables.py

stimulus:
	$(PYTHON) tools/frames.py --frame 1:1:0 --frame 11:1:1 --frame 21:1:2 --frame 31:1:3 --frame 41:1:4 \
	    --frame 51:1:5 --frame 61:1:6 --frame 71:1:7 --frame 81:0:0 --frame 91:1:5 -o benches/frames_sequence.inc

# ----------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------
sequence: register
	signoff sim signoff/mural.toml sequence --corner tt

test: register build/register/mural_test_register_tb.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n build/register/mural_test_register_tb.vvp | tee build/register/tb.log
	grep -q "^failures = 0$$" build/register/tb.log
	grep -q "^unknown_outputs = 0$$" build/register/tb.log

signoff: register
	signoff run signoff/mural.toml

clean:
	rm -rf build
