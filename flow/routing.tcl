read_db [file join $::env(FLOW_RESULTS) 6_final.odb]

puts "antenna_nets = [check_antennas]"

# a signal net with two pins or more and no wire is unrouted
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[$net getITermCount] + [$net getBTermCount] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted: [$net getName]"
    }
}
puts "unrouted_nets = $unrouted"
