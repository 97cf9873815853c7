# spice lines with their "+" continuations joined, each as {line_number text}
proc spice_statements {text} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {![llength $statements]} {
                error "line $number continues nothing"
            }
            lset statements end 1 "[lindex $statements end 1] [string trim $rest]"
        } else {
            lappend statements [list $number $line]
        }
    }
    return $statements
}

# the subcircuit an instance statement calls: its last word that is not a
# parameter
proc spice_master {words} {
    foreach word [lreverse [lrange $words 1 end]] {
        if {[string first = $word] < 0} {
            return $word
        }
    }
    return ""
}

# each subcircuit of a cell file as name -> the masters of its instances
proc spice_cells {text} {
    set cells [dict create]
    set name ""
    foreach statement [spice_statements $text] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "line $number: .subckt [lindex $words 1] inside $name"
            }
            set name [lindex $words 1]
            set masters {}
        } elseif {$name ne "" && $keyword eq ".ends"} {
            dict set cells $name $masters
            set name ""
        } elseif {$name ne "" && [string match x* $keyword]} {
            lappend masters [spice_master $words]
        } elseif {$name ne "" && [string match m* $keyword]} {
            lappend masters mosfet
        }
    }
    if {$name ne ""} {
        error "$name has no .ends"
    }
    return $cells
}

# transistors in one cell, through the cells it calls
proc cell_transistors {cells name} {
    set count 0
    foreach master [dict get $cells $name] {
        if {[dict exists $cells $master]} {
            incr count [cell_transistors $cells $master]
        } elseif {[string match *fet* $master] || $master eq "mosfet"} {
            incr count
        }
    }
    return $count
}

# the design's subcircuit from a CDL netlist with its ports in the given
# order and supplies added. The benches take the cells from the kit's own
# file, so none is copied here, but each must be in it.
# Returns {text cell_count transistor_count}
proc selftest_spice {cdl_text kit_text design ports supplies} {
    set header ""
    set instances {}
    set inside 0
    set ended 0
    foreach statement [spice_statements $cdl_text] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index $line 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$header ne "" || [lindex $words 1] ne $design} {
                error "line $number: expected one .subckt $design, got '$line'"
            }
            set header [lrange $words 2 end]
            set inside 1
        } elseif {$keyword eq ".ends" && $inside} {
            set inside 0
            set ended 1
        } elseif {$inside && [string match x* $keyword] && [llength $words] >= 3} {
            lappend instances $words
        } else {
            error "line $number: not an instance of $design: '$line'"
        }
    }
    if {!$ended} {
        error "no complete .subckt $design"
    }
    if {[lsort $header] ne [lsort $ports] && [lsort $header] ne [lsort [concat $ports $supplies]]} {
        error "the netlist's ports are '[join $header]', not '[join $ports]'"
    }
    if {![llength $instances]} {
        error "$design has no instances"
    }

    set cells [spice_cells $kit_text]
    set counts [dict create]
    foreach words $instances {
        dict incr counts [spice_master $words]
    }
    set transistors 0
    dict for {master count} $counts {
        if {![dict exists $cells $master]} {
            error "the kit's cell file has no subcircuit $master"
        }
        incr transistors [expr {$count * [cell_transistors $cells $master]}]
    }

    set lines [list "* $design, synthesised by the stock flow, on the kit's sky130_fd_sc_hd cells" \
        ".subckt $design [join [concat $ports $supplies]]"]
    foreach words $instances {
        lappend lines [join $words]
    }
    lappend lines ".ends $design" ""
    return [list "[join $lines \n]\n" [llength $instances] $transistors]
}
