# ----------------------------------------------------------------------
# synth_register.tcl   test register onto sky130_fd_sc_hd cells
# ----------------------------------------------------------------------

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $root/build/register
file mkdir $out

# ----------------------------------------------------------------------
# Read and synthesise
# ----------------------------------------------------------------------

read_liberty -lib $liberty
read_slang $root/rtl/mural_test_register.sv --top mural_test_register
synth -top mural_test_register -flatten

# ----------------------------------------------------------------------
# Map onto the kit cells
# ----------------------------------------------------------------------

# The low-power flow cells need isolation supplies that the netlist lacks
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Constants come from tie cells, because the SPICE netlist has no logic levels
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# ----------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------

check -assert
tee -o $out/mural_test_register_gates.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/mural_test_register_gates.v
write_json $out/mural_test_register_gates.json
