source [file join [file dirname [file normalize [info script]]] common.tcl]

set blocks {
    bootdrv "clock generator and drivers"
    held "core and OTA in hold"
    function "whole function"
    stability "loops"
    startup "start-up"
    noise "noise estimate at 70 C"
    overstress "overstress at 1.4 V"
}

# the one command line that made the run, as {command bench corner supply}
proc read_command {folder} {
    set path [file join $folder command]
    set lines [split [string trim [read_text $path]] \n]
    set command [lindex $lines 0]
    if {[llength $lines] != 1 || ![regexp {^signoff sim \S+ (\w+) --corner (\w+) .*--at vdd=(\S+)} $command -> bench corner vdd]} {
        error "$path: expected one signoff sim line with --corner and --at vdd, got '[lindex $lines 0]'"
    }
    return [list $command $bench $corner [parse_number $vdd]]
}

# cells of one table line; an escaped bar belongs to its cell
proc table_cells {line} {
    set line [string map {\\| \x01} [string trim $line]]
    if {![regexp {^\|(.*)\|$} $line -> inner]} {
        return {}
    }
    set cells {}
    foreach cell [split $inner |] {
        lappend cells [string map {\x01 |} [string trim $cell]]
    }
    return $cells
}

# rows of spec/table.md as {name limit worst unit where status}
proc read_table {folder} {
    set path [file join $folder spec table.md]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
            || [lindex $lines 1] ne "|---|---|---|---|---|---|---|---|"} {
        error "$path: not a table of rows"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [table_cells $line]
        lassign $cells name limit worst unit where least greatest status
        if {[llength $cells] != 8 || $name eq ""
                || ![regexp {^(at least \S+|at most \S+|at least \S+, at most \S+)$} $limit]
                || ![regexp {^(met|missed)( on the schematic)?$|^not measured$} $status]
                || ($worst eq "") != ($status eq "not measured")} {
            error "$path:$number: garbled row '$line'"
        }
        if {$worst ne ""} {
            parse_number $worst
        }
        lappend rows [list $name $limit $worst $unit $where $status]
    }
    if {![llength $rows]} {
        error "$path holds no row"
    }
    return $rows
}

# row names of spec/values.csv, each with the netlists its values came from
proc read_values {folder} {
    set netlists [dict create]
    foreach record [read_values_csv [file join $folder spec values.csv]] {
        dict lappend netlists [lindex $record 0] [lindex $record 4]
    }
    return $netlists
}

# a row named for a process holds only at the corners of that process
proc applies {name corner} {
    if {[regexp {_(ss|ff|tt)$} $name -> process]} {
        return [string match $process* $corner]
    }
    return 1
}

# how a run simulated tatsu_core, from the netlists that signoff wrote for it
proc core_source {folder} {
    set netlists [glob -nocomplain -directory [file join $folder spec] */*/cells.spice]
    if {![llength $netlists]} {
        error "no cells.spice under spec"
    }
    set sources {}
    foreach path $netlists {
        set text [read_text $path]
        if {![regexp -line -nocase {^\.subckt\s+tatsu_core\s} $text]} {
            error "$path has no subcircuit tatsu_core"
        }
        if {[regexp -line -nocase {^\*\s*tatsu_core, extracted by Magic} $text]} {
            lappend sources extracted
        } else {
            lappend sources schematic
        }
    }
    set sources [lsort -unique $sources]
    if {[llength $sources] > 1} {
        error "runs with both the extracted and the schematic tatsu_core"
    }
    return $sources
}

proc run_line {folder} {
    global blocks
    lassign [read_command $folder] command bench corner vdd
    set rows [read_table $folder]
    set netlists [read_values $folder]

    set figures {}
    set missed {}
    set unmeasured {}
    foreach row $rows {
        lassign $row name limit worst unit where status
        if {$status ne "not measured" && ![dict exists $netlists $name]} {
            error "$folder: row $name is in table.md but not in values.csv"
        }
        if {[dict exists $netlists $name] && [lsort -unique [dict get $netlists $name]] ne "schematic"} {
            error "$folder: row $name has values from another netlist than the schematic"
        }
        if {![applies $name $corner]} {
            continue
        }
        if {$status eq "not measured"} {
            lappend unmeasured $name
            lappend figures "$name not measured ($limit)"
            continue
        }
        if {[string match missed* $status]} {
            lappend missed $name
        }
        lappend figures "[string trim "$name $worst $unit"] ($limit)"
    }

    set verdict met
    if {[llength $unmeasured]} {
        set verdict "not measured: [join $unmeasured {, }]"
    } elseif {[llength $missed]} {
        set verdict "missed: [join $missed {, }]"
    }
    set block [expr {[dict exists $blocks $bench] ? [dict get $blocks $bench] : $bench}]
    set cells [list [file tail $folder] $block $bench $corner [format "%.2f V" $vdd] [join $figures ", "] $verdict]
    return [list $cells $command [core_source $folder]]
}

proc table_line {cells} {
    set escaped [lmap cell $cells {string map {| \\|} $cell}]
    return "| [join $escaped { | }] |"
}

proc main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: crossed_table.tcl output.md run_folder ?run_folder ...?"
    }
    set folders [lassign $arguments output]

    set results {}
    set commands {}
    set sources {}
    foreach folder $folders {
        if {[catch {run_line $folder} line]} {
            error "$folder: $line"
        }
        lassign $line cells command source
        lappend results [table_line $cells]
        lappend commands [table_line [list [lindex $cells 0] "`$command`"]]
        lappend sources $source
    }
    set sources [lsort -unique $sources]
    if {[llength $sources] > 1} {
        error "some runs simulated the extracted tatsu_core and some its schematic"
    }
    if {$sources eq "extracted"} {
        set origin "every figure in it comes from the extracted layout of tatsu_core, with the other cells simulated from their schematics"
    } else {
        set origin "every figure in it is from the schematic"
    }

    set text "# Crossed corners\n\n"
    append text "This table was written by meas/crossed_table.tcl from the [llength $folders] runs of signoff sim listed under Commands, and $origin. "
    append text "Each figure is the worst of its run, followed by its limit, and a row whose name ends in a process (such as gate_level_ss) is judged only at the corners of that process.\n\n"
    append text "## Results\n\n"
    append text "| Run | Block | Bench | Corner | Supply | Figures | Status |\n|---|---|---|---|---|---|---|\n"
    append text [join $results \n]\n\n
    append text "## Commands\n\n"
    append text "| Run | Command |\n|---|---|\n"
    append text [join $commands \n]\n

    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

run_main {main $argv}
