# detailed-routing violations in the router's report: each entry starts with
# a "violation type:" line, followed by indented detail lines
proc drc_violations {path} {
    set count 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {![regexp {^\s} $line] || $count == 0} {
            error "$path:$number: not a routing violation entry: '[string trim $line]'"
        }
    }
    return $count
}

# "name = number" lines among a tool's other output, each name exactly once,
# returned as printed
proc tool_figures {text names what} {
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $values] == 0} {
            error "$what printed no $name"
        }
        if {[llength $values] > 2} {
            error "$what printed $name more than once"
        }
        set value [lindex $values 1]
        if {[catch {parse_number $value}]} {
            error "$what printed $name = '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# a slack of a path that exists, not the timer's unconstrained infinity
proc check_slack {value what} {
    if {abs($value) >= 1e6} {
        error "$what is $value ns, so no constrained path was timed"
    }
    return $value
}

proc worst_slack {values} {
    if {![llength $values]} {
        error "no slack to compare"
    }
    return [lindex [lsort -real -increasing $values] 0]
}
