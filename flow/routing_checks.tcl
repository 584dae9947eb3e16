# Antenna violations and unrouted nets of the final layout
read_db $::env(RESULTS)/6_final.odb

puts "antenna_nets [check_antennas -report_violating_nets]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"
