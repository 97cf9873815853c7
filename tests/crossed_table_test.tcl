source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas crossed_table.tcl]
set work [work_folder crossed]

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

# a run folder as signoff sim leaves it, with the command that the Makefile records
proc make_run {name command table values {core "* tatsu_core, extracted by Magic\n.subckt tatsu_core a b\n.ends\n"}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir [file join $folder spec]
    if {$core ne ""} {
        file mkdir [file join $folder spec bench corner]
        write_file [file join $folder spec bench corner cells.spice] $core
    }
    if {$command ne ""} {
        write_file [file join $folder command] "$command\n"
    }
    if {$table ne ""} {
        write_file [file join $folder spec table.md] $table
    }
    if {$values ne ""} {
        write_file [file join $folder spec values.csv] $values
    }
    return $folder
}

proc bootdrv_run {} {
    make_run bootdrv-ff-1.1 \
        "signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ff --at vdd=1.1 --out build/crossed/bootdrv-ff-1.1 -j 1" \
        "$::header| gate_level_ss | at least 1.66 | 1.5301 | V | ff vdd=1.1 | 1.5301 | 1.5301 | missed on the schematic |
| gate_level_ff | at least 1.56 | 1.5301 | V | ff vdd=1.1 | 1.5301 | 1.5301 | missed on the schematic |
| gate_ceiling | at most 1.9 | 1.5512 | V | ff vdd=1.1 | 1.5512 | 1.5512 | met on the schematic |
" \
        "row,where,value,unit,netlist
gate_level_ss,ff vdd=1.1,1.5301,V,schematic
gate_level_ff,ff vdd=1.1,1.5301,V,schematic
gate_ceiling,ff vdd=1.1,1.5512,V,schematic
"
}

proc held_run {} {
    make_run held-ss_rclow-1.4 \
        "signoff sim signoff/crossed/tatsu_crossed.toml held --corner ss_rclow --at vdd=1.4 --out build/crossed/held-ss_rclow-1.4 -j 1" \
        "$::header| held_error | at most 4 | 1.25 | mV | ss_rclow vdd=1.4 vid=-0.4 | 0.5 | 1.25 | met on the schematic |
" \
        "row,where,value,unit,netlist
held_error,ss_rclow vdd=1.4 vid=-0.4,1.25,mV,schematic
held_error,ss_rclow vdd=1.4 vid=0.4,0.5,mV,schematic
"
}

proc table {args} {
    set output [file join $::work crossed.md]
    file delete -force $output
    lassign [run_script tclsh $::script $output {*}$args] code out err
    if {$code != 0} {
        return "exit $code: $err"
    }
    return [read_file $output]
}

# a refused input leaves no table and one line on stderr
proc refused {args} {
    set output [file join $::work refused.md]
    file delete -force $output
    lassign [run_script tclsh $::script $output {*}$args] code out err
    list [expr {$code != 0}] [file exists $output] [llength [split $err \n]]
}

test crossed-known {two runs give the known table, with the slow-process row left out at ff} -body {
    table [bootdrv_run] [held_run]
} -result {# Crossed corners

This table was written by meas/crossed_table.tcl from the 2 runs of signoff sim listed under Commands, and every figure in it comes from the extracted layout of tatsu_core, with the other cells simulated from their schematics. Each figure is the worst of its run, followed by its limit, and a row whose name ends in a process (such as gate_level_ss) is judged only at the corners of that process.

## Results

| Run | Block | Bench | Corner | Supply | Figures | Status |
|---|---|---|---|---|---|---|
| bootdrv-ff-1.1 | clock generator and drivers | bootdrv | ff | 1.10 V | gate_level_ff 1.5301 V (at least 1.56), gate_ceiling 1.5512 V (at most 1.9) | missed: gate_level_ff |
| held-ss_rclow-1.4 | core and OTA in hold | held | ss_rclow | 1.40 V | held_error 1.25 mV (at most 4) | met |

## Commands

| Run | Command |
|---|---|
| bootdrv-ff-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ff --at vdd=1.1 --out build/crossed/bootdrv-ff-1.1 -j 1` |
| held-ss_rclow-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml held --corner ss_rclow --at vdd=1.4 --out build/crossed/held-ss_rclow-1.4 -j 1` |
}

test crossed-failed-run {a run that gave no figure says so} -body {
    set folder [make_run stability-ss-1.4 \
        "signoff sim signoff/crossed/tatsu_crossed.toml stability --corner ss --at vdd=1.4 --out build/crossed/stability-ss-1.4 -j 1" \
        "$header| pm_ota | at least 55 |  | deg |  |  |  | not measured |\n" \
        "row,where,value,unit,netlist\n"]
    set lines [split [table $folder] \n]
    lindex $lines [lsearch -glob $lines "| stability-ss-1.4 |*"]
} -result {| stability-ss-1.4 | loops | stability | ss | 1.40 V | pm_ota not measured (at least 55) | not measured: pm_ota |}

# inputs that must be refused

test crossed-no-values {values.csv missing} -body {
    set folder [held_run]
    file delete [file join $folder spec values.csv]
    refused [bootdrv_run] $folder
} -result {1 0 1}

test crossed-garbled-values {a value that is not a number} -body {
    set folder [held_run]
    write_file [file join $folder spec values.csv] "row,where,value,unit,netlist\nheld_error,ss_rclow vdd=1.4 vid=0.4,nan,mV,schematic\n"
    refused $folder
} -result {1 0 1}

test crossed-values-header {values.csv with no header} -body {
    set folder [held_run]
    write_file [file join $folder spec values.csv] "held_error,ss_rclow vdd=1.4 vid=0.4,0.5,mV,schematic\n"
    refused $folder
} -result {1 0 1}

test crossed-row-without-values {a measured row that values.csv lacks} -body {
    set folder [held_run]
    write_file [file join $folder spec values.csv] "row,where,value,unit,netlist\n"
    refused $folder
} -result {1 0 1}

test crossed-not-schematic {values from another netlist} -body {
    set folder [held_run]
    write_file [file join $folder spec values.csv] "row,where,value,unit,netlist\nheld_error,ss_rclow vdd=1.4 vid=-0.4,1.25,mV,configured\n"
    refused $folder
} -result {1 0 1}

test crossed-no-table {table.md missing} -body {
    set folder [held_run]
    file delete [file join $folder spec table.md]
    refused $folder
} -result {1 0 1}

test crossed-garbled-table {a row with a cell missing} -body {
    set folder [held_run]
    write_file [file join $folder spec table.md] "$header| held_error | at most 4 | 1.25 | mV | 0.5 | 1.25 | met on the schematic |\n"
    refused $folder
} -result {1 0 1}

test crossed-empty-table {a table with no row} -body {
    set folder [held_run]
    write_file [file join $folder spec table.md] $header
    refused $folder
} -result {1 0 1}

test crossed-no-command {the command file missing} -body {
    set folder [held_run]
    file delete [file join $folder command]
    refused $folder
} -result {1 0 1}

test crossed-no-supply {a command that sets no supply} -body {
    set folder [held_run]
    write_file [file join $folder command] "signoff sim signoff/crossed/tatsu_crossed.toml held --corner ss_rclow --out x -j 1\n"
    refused $folder
} -result {1 0 1}

test crossed-schematic-core {runs on the core's schematic say so} -body {
    set folder [make_run held-ss_rclow-1.4 \
        "signoff sim signoff/crossed/tatsu_crossed.toml held --corner ss_rclow --at vdd=1.4 --out build/crossed/held-ss_rclow-1.4 -j 1" \
        "$header| held_error | at most 4 | 1.25 | mV | ss_rclow vdd=1.4 | 0.5 | 1.25 | met on the schematic |\n" \
        "row,where,value,unit,netlist\nheld_error,ss_rclow vdd=1.4,1.25,mV,schematic\n" \
        ".subckt tatsu_core a b\n.ends\n"]
    string match "*every figure in it is from the schematic.*" [table $folder]
} -result 1

test crossed-mixed-core {one run on the extracted core and one on its schematic} -body {
    set extracted [bootdrv_run]
    set folder [make_run held-ss_rclow-1.4 \
        "signoff sim signoff/crossed/tatsu_crossed.toml held --corner ss_rclow --at vdd=1.4 --out build/crossed/held-ss_rclow-1.4 -j 1" \
        "$header| held_error | at most 4 | 1.25 | mV | ss_rclow vdd=1.4 | 0.5 | 1.25 | met on the schematic |\n" \
        "row,where,value,unit,netlist\nheld_error,ss_rclow vdd=1.4,1.25,mV,schematic\n" \
        ".subckt tatsu_core a b\n.ends\n"]
    refused $extracted $folder
} -result {1 0 1}

test crossed-no-core {a run whose netlist lacks tatsu_core} -body {
    set folder [make_run held-ss_rclow-1.4 \
        "signoff sim signoff/crossed/tatsu_crossed.toml held --corner ss_rclow --at vdd=1.4 --out build/crossed/held-ss_rclow-1.4 -j 1" \
        "$header| held_error | at most 4 | 1.25 | mV | ss_rclow vdd=1.4 | 0.5 | 1.25 | met on the schematic |\n" \
        "row,where,value,unit,netlist\nheld_error,ss_rclow vdd=1.4,1.25,mV,schematic\n" \
        ".subckt tatsu_ota a b\n.ends\n"]
    refused $folder
} -result {1 0 1}

test crossed-no-runs {no run folder given} -body {
    refused
} -result {1 0 1}

file delete -force $work
cleanupTests
