# ----------------------------------------------------------------------
# routed_nets.tcl   count signal nets left without wires
# ----------------------------------------------------------------------

read_db $::env(MURAL_RESULTS)/6_final.odb

set unrouted 0
set signal   0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} continue
    incr signal
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}

puts "signal_nets = $signal"
puts "unrouted_nets = $unrouted"
