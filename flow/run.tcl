set flow_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $flow_root meas common.tcl]

set flow_design tatsu_selftest

proc flow_results {work_dir} {
    return [file join $work_dir results sky130hd $::flow_design base]
}

proc flow_reports {work_dir} {
    return [file join $work_dir reports sky130hd $::flow_design base]
}

# the first tool error of a flow log, else make's last, for the message
proc flow_error_line {log} {
    if {[catch {read_text $log} text]} {
        return ""
    }
    set found ""
    foreach line [split $text \n] {
        if {[regexp {^(\[ERROR|ERROR:|Error:)} $line]} {
            return [string trim $line]
        }
        if {[regexp {^make.*\*\*\*} $line]} {
            set found [string trim $line]
        }
    }
    return $found
}

# the stock flow up to one of its targets, written under work_dir alone.
# returns the elapsed and CPU seconds of the whole make
proc run_flow {work_dir target cores} {
    global env flow_root
    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold the flow's Makefile"
    }
    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set time_bin /usr/bin/time
    if {![file executable $time_bin]} {
        error "$time_bin is missing (Debian package time)"
    }
    set work_dir [file normalize $work_dir]
    file mkdir $work_dir

    # a make above this one must not hand down its job server or flags
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }
    # abc hangs with a long TMPDIR where TERM is unset or dumb
    set env(TMPDIR) /tmp

    set log [file join $work_dir flow-$target.log]
    set time_file [file join $work_dir flow-$target.time]
    file delete $time_file
    set command [list $time_bin -f "%e %U %S" -o $time_file \
        make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $flow_root flow config.mk] \
        WORK_HOME=$work_dir FLOW_VARIANT=base NUM_CORES=$cores \
        OPENROAD_EXE=[lindex [auto_execok openroad] 0] \
        YOSYS_EXE=[lindex [auto_execok yosys] 0] \
        $target]

    set here [pwd]
    cd $work_dir
    set status [catch {exec {*}$command > $log 2>@1} message]
    cd $here
    if {$status} {
        set line [flow_error_line $log]
        error "the flow stopped in make $target[expr {$line eq {} ? {} : ": $line"}] (log $log)"
    }

    return [flow_times $time_file]
}

# elapsed and CPU seconds from the last line of time's "%e %U %S"
proc flow_times {path} {
    set fields [regexp -all -inline {\S+} [lindex [split [string trim [read_text $path]] \n] end]]
    if {[llength $fields] != 3 || [catch {lmap field $fields {parse_number $field}} values]} {
        error "$path: expected 'elapsed user system' in seconds, got '[join $fields]'"
    }
    lassign $values elapsed user system
    return [dict create elapsed_s $elapsed cpu_s [expr {$user + $system}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        fail "usage: run.tcl WORK_DIR \[TARGET \[CORES\]\]"
    }
    lassign $argv work_dir target cores
    if {$target eq ""} {
        set target finish
    }
    if {$cores eq ""} {
        set cores 1
    }
    run_main {
        set times [run_flow $work_dir $target [parse_integer $cores CORES]]
        print_figure flow_elapsed_s [dict get $times elapsed_s]
        print_figure flow_cpu_s [dict get $times cpu_s]
    }
}
