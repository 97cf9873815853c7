source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas datasheet_rows.tcl]
set work [work_folder datasheet-rows]

write_file [file join $work limits.toml] {kind = "models"
[[corner]]
name = "tt"
vdd = 1.2
temp = 27
[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_db"
min = 58
unit = "dB"
[[spec]]
name = "held_error"
figure = "held.error_mv"
max = 4
unit = "mV"
}
write_file [file join $work config.toml] "include = \"[file join $work limits.toml]\"
\[\[spec\]\]
name = \"model_sfdr\"
figure = \"model_sfdr.sfdr_db\"
min = 58
unit = \"dB\"
"
write_file [file join $work values.csv] {row,where,value,unit,netlist
sfdr,tt,75.4,dB,schematic
sfdr,ss,69.1,dB,schematic
held_error,tt vid=-0.4,0.95,mV,schematic
held_error,tt vid=0.4,0.94,mV,schematic
held_error,ff vid=0.4,4.2,mV,schematic
}
set sheet "# sheet\n\n<!-- performance table, written by meas/datasheet_rows.tcl -->\nold\n<!-- end of the performance table -->\n\nafter\n"

test rows-table {min, typ and max over corners, a missed row and a row with no figure} -body {
    set path [write_file [file join $work sheet.md] $sheet]
    lassign [run_script tclsh $script [file join $work config.toml] [file join $work values.csv] $path "a test run"] code out err
    set text [read_file $path]
    list $code [string match "*| sfdr | at least 58 | 69.1 | 75.4 | 75.4 | dB | extracted core |*" $text] \
        [string match "*| held_error | at most 4 | 0.94 | 0.95 | 4.2 | mV | extracted core, not met |*" $text] \
        [string match "*| model_sfdr | at least 58 | | | | dB | no figure in this run |*" $text] \
        [string match "*old*" $text] [string match "*after*" $text]
} -result {0 1 1 1 0 1}

test rows-no-markers {a datasheet without the markers is refused} -body {
    set path [write_file [file join $work plain.md] "# sheet\n"]
    lassign [run_script tclsh $script [file join $work config.toml] [file join $work values.csv] $path "a test run"] code out err
    list $code $err
} -match glob -result {1 {datasheet_rows.tcl: *plain.md has no performance table markers}}

test rows-garbled-value {a garbled value is refused} -body {
    write_file [file join $work bad.csv] "row,where,value,unit,netlist\nsfdr,tt,fast,dB,schematic\n"
    set path [write_file [file join $work sheet2.md] $sheet]
    lassign [run_script tclsh $script [file join $work config.toml] [file join $work bad.csv] $path "a test run"] code out err
    list $code $err
} -match glob -result {1 {datasheet_rows.tcl: *bad.csv:2: garbled line 'sfdr,tt,fast,dB,schematic'}}

file delete -force $work
cleanupTests
