set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas common.tcl]
source [file join $root meas noise_sum.tcl]
source [file join $root meas command_bench.tcl]
source [file join $root meas model_char.tcl]
source [file join $root meas model_run.tcl]

set usage "model.tcl agreement|model"
if {[llength $argv] != 1 || [lindex $argv 0] ni {agreement model}} {
    fail "usage: $usage"
}
set mode [lindex $argv 0]

set run_dir [environment SIGNOFF_DIR]
set header [file normalize [environment SIGNOFF_HEADER]]
set netlist [file normalize [environment SIGNOFF_NETLIST]]
set corner [environment SIGNOFF_CORNER]
set vdd [environment_number SIGNOFF_VDD]
set fclk [environment_number SIGNOFF_FCLK]
set vicm [environment_number SIGNOFF_VICM]
file mkdir $run_dir
cd $run_dir
write_spiceinit $run_dir $root
set netlist_text [read_text $netlist]

# a project deck with signoff's header and netlist after its title line, its
# includes made absolute and its @NAME@ fields filled
proc deck_text {path {substitutions {}}} {
    set text [string map [list ".include benches/" ".include $::root/benches/"] [read_text $path]]
    set lines [split $text \n]
    return "[lindex $lines 0]\n.include $::header\n.include $::netlist\n[string map $substitutions [join [lrange $lines 1 end] \n]]"
}

proc template {name substitutions} {
    return [deck_text [file join $::root benches model $name.sp] $substitutions]
}

# pedestal: a de bruijn sequence of dc levels through the whole circuit
set levels {-0.45 -0.3 -0.15 0.0 0.15 0.3 0.45}
set warm 4
set sequence [debruijn [llength $levels]]
lappend sequence [lindex $sequence 0]
set sequence [concat [lrepeat $warm [lindex $sequence 0]] $sequence]
set values {}
foreach index $sequence {
    lappend values [lindex $levels $index]
}
set first [expr {$warm - 1}]
set last [expr {[llength $sequence] - 1}]
run_ngspice pedestal [template pedestal [list @SOURCES@ [level_sources $values $fclk $vicm] \
    @FIRST@ $first @LAST@ $last]] {}
if {[catch {
    set rows [read_numbers pedestal.txt 4 "'cycle held cm gate'"]
    set timing [read_scalars timing.txt {t_sample_s t_hold_s t_track_s}]
    set rsource [source_resistance source.txt]
    set grid [pedestal_grid $levels $sequence [lmap row $rows {lrange $row 0 1}] $first]
} message]} {
    fail "pedestal: $message"
}
dict for {name value} $timing {
    if {$value <= 0.0 || $value > 0.25 / $fclk} {
        fail "pedestal: $name is $value s"
    }
}

set gate_sum 0.0
set cm_sum 0.0
foreach row $rows {
    set gate_sum [expr {$gate_sum + [lindex $row 3]}]
    set cm_sum [expr {$cm_sum + [lindex $row 2]}]
}
set gate_level [expr {$gate_sum / [llength $rows]}]
set vocm [expr {$cm_sum / [llength $rows]}]

# on-resistance of S1 at the boosted gate level, from 0.25 to 0.85 V
if {[catch {s1_devices $netlist_text} devices]} {
    fail $devices
}
set ron_deck "s1 on-resistance
.include $header
vg ng 0 $gate_level
vin nin 0 0.5
vbot nbot 0 0.501
[join $devices \n]
.control
shell rm -f ron.txt
let vin_v = 0.25
while vin_v < 0.8501
  let vbot_v = vin_v + 1e-3
  alter vin dc=\$&vin_v
  alter vbot dc=\$&vbot_v
  op
  let ron = -1e-3/i(vbot)
  echo \"\$&vin_v \$&ron\" >> ron.txt
  let vin_v = vin_v + 0.025
end
.endc
.end"
run_ngspice ron $ron_deck {}

# hold capacitance at the corner's models, and the bottom plate's wiring
if {[catch {core_capacitors $netlist_text} caps]} {
    fail $caps
}
set cs [hold_capacitance $caps $header]
set c_track [expr {$cs + [bottom_wiring $netlist_text p]}]

# ota in its hold configuration
set ota [run_ngspice ota [template ota [list @HOLDCAPS@ [join [hold_cap_lines $caps] \n]]] \
    {plate_ratio cin_f f_loop_hz slew_v_per_s}]

# tables, and the pedestal less the ota's finite-gain error
if {[catch {
    set ron_table [read_numbers ron.txt 2 "'vin ron'"]
    set gain_table [read_numbers gain.txt 2 "'vod gain'"]
    foreach row $gain_table {
        if {[lindex $row 1] <= 0.0} {
            error "gain.txt: gain [lindex $row 1] at [lindex $row 0] V"
        }
    }
    # the ota's input capacitance hangs on the far side of the loop break,
    # so it is added to the top plate here
    set beta [expr {1.0 / (1.0 / [dict get $ota plate_ratio] + [dict get $ota cin_f] / $cs)}]
    set grid_values {}
    for {set i 0} {$i < [llength $levels]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $levels]} {incr j} {
            lassign [dict get $grid $i,$j] sample previous held
            lappend row [expr {$held - $sample + [gain_error $gain_table $held] / $beta}]
        }
        lappend grid_values $row
    }
} message]} {
    fail "characterisation: $message"
}
set char_file [file join $run_dir tatsu_char.txt]
write_char $char_file [list \
    "tatsu characterisation at corner $corner, written by benches/model.tcl from its own runs" \
    "pedestal, ron, hold_cap and ota decks in this folder; pedestal is the held error less e(v)/beta" \
    "rsource_ohm is the fixture's source resistor on each input, as the pedestal run read it"] \
    [list vdd_v $vdd rsource_ohm $rsource c_track_f $c_track beta $beta \
        slew_v_per_s [dict get $ota slew_v_per_s] f_loop_hz [dict get $ota f_loop_hz] \
        t_sample_s [dict get $timing t_sample_s] \
        t_hold_s [dict get $timing t_hold_s] t_track_s [dict get $timing t_track_s] vocm_v $vocm] \
    [list ron_ohm $ron_table gain $gain_table] \
    [list pedestal_v $levels $levels $grid_values]

# the sfdr bench's record on the model
if {[catch {model_record $root $char_file [file join $run_dir model_samples.txt] \
        [list +vdd=$vdd +vicm=$vicm +fclk=$fclk +points=64 +bin=31 +amp=0.2 +warm=12]} message]} {
    fail "model: $message"
}
lassign [analyse_record [read_record [file join $run_dir model_samples.txt] 64] 31] spectrum model_sfdr

puts [format "rsource_ohm = %.3f" $rsource]
puts [format "gate_level_v = %.4f" $gate_level]
puts [format "c_track_pf = %.4f" [expr {$c_track * 1e12}]]
puts [format "beta = %.4f" $beta]
puts [format "f_loop_mhz = %.3f" [expr {[dict get $ota f_loop_hz] / 1e6}]]
puts [format "t_sample_ns = %.3f" [expr {[dict get $timing t_sample_s] * 1e9}]]

if {$mode eq "model"} {
    puts [format "sfdr_db = %.3f" $model_sfdr]
    puts "sfdr_db is the model's, on the sfdr bench's record, from blocks simulated at this corner."
    exit 0
}

# the sfdr bench's record on the transistors, simulated here
run_ngspice sfdr [deck_text [file join $root benches sfdr.sp]] {}
lassign [analyse_record [read_record [file join $run_dir held_samples.txt] 64] 31] spectrum transistor_sfdr

puts [format "model_sfdr_db = %.3f" $model_sfdr]
puts [format "transistor_sfdr_db = %.3f" $transistor_sfdr]
puts [format "sfdr_error_db = %.3f" [expr {abs($model_sfdr - $transistor_sfdr)}]]
