# ----------------------------------------------------------------------
# extract_corners.tcl   routed register parasitics at max and min RC
# ----------------------------------------------------------------------

read_db $::env(MURAL_RESULTS)/6_final.odb

# The kit's OpenRCX rules, maximum for the slow corner and minimum for the fast
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
foreach {corner bound} {slow max fast min} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$bound.calibre
    write_spef $::env(MURAL_OUT)/$corner.spef
}
