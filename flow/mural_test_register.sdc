# ----------------------------------------------------------------------
# mural_test_register.sdc   tester interface timing of the register
# ----------------------------------------------------------------------

# The tester runs sclk at 10 MHz. It changes sdi, cs_n and rst_n on the falling
# edge, and reads sdo at the falling edge because the register shifts sdo out
# on the rising edge. 10 ns is allowed for skew between the tester's sclk and
# its data at the macro pins, which leaves 40 ns of each half period to the
# register, and the tester needs sdo held for 5 ns after it. sel, en,
# connect, force_on and mute must settle within 10 ns of the rising edge, so
# that the two open cycles end within 210 ns of the select edge.

set period         100.0
set tester_skew     10.0
set tester_hold      5.0
set select_budget   10.0

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

create_clock -name sclk -period $period [get_ports sclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------

set tester_inputs  [get_ports {sdi cs_n rst_n}]
set switch_outputs [get_ports {sel[*] en connect force_on mute}]

# A sel line crosses up to 300 um of the core to its channel's inverter,
# about 50 fF with the gates, and every output gets the same load.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# ----------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------

# rst_n is released with sclk low, so it gets the data budget and its
# recovery and removal checks at the flops it clears directly.
set_input_delay  -clock sclk -clock_fall -max $tester_skew                 $tester_inputs
set_input_delay  -clock sclk -clock_fall -min 0.0                          $tester_inputs

set_output_delay -clock sclk -clock_fall -max $tester_skew                 [get_ports sdo]
set_output_delay -clock sclk -clock_fall -min [expr {-$tester_hold}]       [get_ports sdo]

set_output_delay -clock sclk -max [expr {$period - $select_budget}]        $switch_outputs
set_output_delay -clock sclk -min 0.0                                      $switch_outputs

# ----------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
