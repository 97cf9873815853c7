# writes the performance table of doc/datasheet.md, between its marker lines,
# from the spec/values.csv of a signoff run and the rows of its configuration
#
#   datasheet_rows.tcl CONFIG VALUES_CSV DATASHEET "RUN"
#
# RUN names the run in the text, for example "the clean-clone CI run of commit 1234567".

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas common.tcl]
source [file join $root meas plotting.tcl]

set begin "<!-- performance table, written by meas/datasheet_rows.tcl -->"
set end "<!-- end of the performance table -->"

# where each row's figure comes from
proc row_source {name} {
    switch -- $name {
        model_agreement { return "model against the extracted core" }
        model_sfdr { return "model" }
        noise { return "extracted core, estimate from .noise and kT/C" }
        logic_bench - logic_reset { return "RTL and gate-level netlist in Icarus" }
        flow_violations - flow_setup_slack - flow_hold_slack { return "routed block from the stock flow" }
        startup - selftest_record - selftest_no_track - selftest_droop - selftest_g1_change - selftest_recovery {
            return "extracted core, logic on transistors"
        }
        default { return "extracted core" }
    }
}

proc limit_words {fields} {
    set words {}
    if {[dict exists $fields min]} {
        lappend words "at least [dict get $fields min]"
    }
    if {[dict exists $fields max]} {
        lappend words "at most [dict get $fields max]"
    }
    return [join $words ", "]
}

proc table_text {config values_path run} {
    set tables [config_tables $config]
    set values [dict create]
    foreach record [read_values_csv $values_path] {
        lassign $record row where value
        dict lappend values $row [list $where $value]
    }

    set text "The figures come from $run, from the whole circuit with the extracted core and the other cells as schematics, or from the real-number model characterised there where the source says so. Min and max are taken over every corner and every point of the row (supply, input or seed), and typ is the worst figure at tt. A row whose figure is not met is marked so and listed in signoff/pending.\n\n"
    append text "| Row | Limit | Min | Typ (tt) | Max | Unit | Source |\n|---|---|---|---|---|---|---|\n"
    foreach table $tables {
        lassign $table kind fields
        if {$kind ne "spec" || ![dict exists $fields name]} {
            continue
        }
        set name [dict get $fields name]
        set unit [expr {[dict exists $fields unit] ? [dict get $fields unit] : ""}]
        if {![dict exists $values $name]} {
            append text "| $name | [limit_words $fields] | | | | $unit | no figure in this run |\n"
            continue
        }
        set all {}
        set typical {}
        foreach point [dict get $values $name] {
            lassign $point where value
            lappend all $value
            if {[regexp {^tt\M} $where]} {
                lappend typical $value
            }
        }
        set least [tcl::mathfunc::min {*}$all]
        set most [tcl::mathfunc::max {*}$all]
        set typ ""
        if {[llength $typical]} {
            set typ [format %.4g [expr {[dict exists $fields max] ? [tcl::mathfunc::max {*}$typical] : [tcl::mathfunc::min {*}$typical]}]]
        }
        set met 1
        if {[dict exists $fields min] && $least < [dict get $fields min]} {
            set met 0
        }
        if {[dict exists $fields max] && $most > [dict get $fields max]} {
            set met 0
        }
        set source [row_source $name]
        if {!$met} {
            append source ", not met"
        }
        if {[dict exists $fields stretch] && [dict get $fields stretch] eq "true"} {
            append source ", stretch goal"
        }
        append text "| $name | [limit_words $fields] | [format %.4g $least] | $typ | [format %.4g $most] | $unit | $source |\n"
    }
    return $text
}

proc main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: datasheet_rows.tcl CONFIG VALUES_CSV DATASHEET RUN"
    }
    lassign $arguments config values_path datasheet run
    set document [read_text $datasheet]
    set first [string first $::begin $document]
    set last [string first $::end $document]
    if {$first < 0 || $last < $first} {
        error "$datasheet has no performance table markers"
    }
    set table [table_text $config $values_path $run]
    set document "[string range $document 0 [expr {$first + [string length $::begin] - 1}]]\n$table$::end[string range $document [expr {$last + [string length $::end]}] end]"
    set handle [open $datasheet w]
    puts -nonewline $handle $document
    close $handle
}

run_main {main $argv}
