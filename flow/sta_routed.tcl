# ----------------------------------------------------------------------
# sta_routed.tcl   routed register timing and SDF per corner
# ----------------------------------------------------------------------

set results $::env(MURAL_RESULTS)
set out     $::env(MURAL_OUT)

define_corners slow fast
read_liberty -corner slow $::env(MURAL_SLOW_LIB)
read_liberty -corner fast $::env(MURAL_FAST_LIB)
read_verilog $results/6_final.v
link_design mural_test_register

# ----------------------------------------------------------------------
# Constraints and parasitics
# ----------------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(MURAL_SDC)

read_spef -corner slow $out/slow.spef
read_spef -corner fast $out/fast.spef

set sta_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    puts "the constraints leave paths unchecked"
    exit 1
}
report_parasitic_annotation -report_unannotated

foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $side]
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [expr {$slack * 1e9}]]
    }
    report_checks -path_delay min_max -scenes $corner -digits 3 -fields {slew capacitance}
}

puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"

# ----------------------------------------------------------------------
# SDF
# ----------------------------------------------------------------------

foreach corner {slow fast} {
    write_sdf -scene $corner -divider . -include_typ -digits 4 -no_timestamp -no_version $out/$corner.sdf
}
