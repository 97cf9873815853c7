source [file join [file dirname [file normalize [info script]]] common.tcl]

# wiring capacitance of named nets in an extracted netlist, in fF: to VSS and in all
proc wiring_caps {text nets} {
    foreach net $nets {
        set key [string tolower $net]
        set ground($key) 0.0
        set total($key) 0.0
        set largest($key) {- 0.0}
    }
    set found 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $fields 0] 0]] ne "c"} {
            continue
        }
        if {[llength $fields] != 4} {
            error "capacitor line with [llength $fields] fields: $line"
        }
        lassign $fields - first second value
        set value [expr {1e15 * [parse_number $value]}]
        set first [string tolower $first]
        set second [string tolower $second]
        incr found
        foreach {one other} [list $first $second $second $first] {
            if {[info exists total($one)]} {
                set total($one) [expr {$total($one) + $value}]
                if {$other eq "vss"} {
                    set ground($one) [expr {$ground($one) + $value}]
                    continue
                }
                set sum $value
                if {[info exists coupling($one)] && [dict exists $coupling($one) $other]} {
                    set sum [expr {$sum + [dict get $coupling($one) $other]}]
                }
                dict set coupling($one) $other $sum
                if {[dict get $coupling($one) $other] > [lindex $largest($one) 1]} {
                    set largest($one) [list $other [dict get $coupling($one) $other]]
                }
            }
        }
    }
    if {!$found} {
        error "no capacitor in the netlist"
    }
    set result {}
    foreach net $nets {
        set key [string tolower $net]
        lappend result $net $ground($key) $total($key) {*}$largest($key)
    }
    return $result
}

proc main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: wiring_caps.tcl netlist net ..."
    }
    set nets [lrange $arguments 1 end]
    puts "| Net | To VSS (fF) | In all (fF) | Largest coupling (fF) |"
    puts "|---|---|---|---|"
    foreach {net ground total other coupling} [wiring_caps [read_text [lindex $arguments 0]] $nets] {
        puts [format "| %s | %.1f | %.1f | %.1f to %s |" $net $ground $total $coupling $other]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    run_main {main $argv}
}
