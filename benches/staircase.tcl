set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas common.tcl]
source [file join $root meas command_bench.tcl]
source [file join $root meas model_char.tcl]
source [file join $root meas staircase.tcl]

if {[llength $argv] != 0} {
    fail "usage: staircase.tcl"
}

set run_dir [environment SIGNOFF_DIR]
set header [file normalize [environment SIGNOFF_HEADER]]
set netlist [file normalize [environment SIGNOFF_NETLIST]]
set fclk [environment_number SIGNOFF_FCLK]
set vicm [environment_number SIGNOFF_VICM]
file mkdir $run_dir
cd $run_dir
write_spiceinit $run_dir $root

# a project deck with signoff's header and netlist after its title line, its
# includes made absolute and its @NAME@ fields filled
proc deck_text {path {substitutions {}}} {
    set text [string map [list ".include benches/" ".include $::root/benches/"] [read_text $path]]
    set lines [split $text \n]
    return "[lindex $lines 0]\n.include $::header\n.include $::netlist\n[string map $substitutions [join [lrange $lines 1 end] \n]]"
}

# the sfdr bench's record
run_ngspice sfdr [deck_text [file join $root benches sfdr.sp]] {}

# the delay from the fall of clk to the sample, from five cycles of the same deck
set timing [run_ngspice staircase_timing [deck_text [file join $root benches staircase.sp] \
    [list @SOURCES@ [level_sources [sine_levels 5 0.4 31 64] $fclk $vicm] @LAST@ 4]] {t_sample_ns}]
set delay [expr {[dict get $timing t_sample_ns] * 1e-9 * $fclk}]

# the sine's samples, one dc level per track phase over the same 77 cycles
set levels [sine_levels 77 0.4 31 64 $delay]
set staircase [run_ngspice staircase [deck_text [file join $root benches staircase.sp] \
    [list @SOURCES@ [level_sources $levels $fclk $vicm] @LAST@ 76]] {t_sample_ns}]

foreach {name file} {sine held_samples.txt staircase staircase_samples.txt} {
    if {[catch {analyse_record [read_record [file join $run_dir $file] 64] 31} result]} {
        fail "$name: $result"
    }
    lassign $result spectrum sfdr($name) fundamental spur_bin($name)
}

puts [format "sine_sfdr_db = %.3f" $sfdr(sine)]
puts [format "staircase_sfdr_db = %.3f" $sfdr(staircase)]
puts [format "gap_db = %.3f" [expr {$sfdr(staircase) - $sfdr(sine)}]]
puts "sine_spur_bin = $spur_bin(sine)"
puts "staircase_spur_bin = $spur_bin(staircase)"
puts [format "t_sample_ns = %.3f" [dict get $timing t_sample_ns]]
puts [format "t_sample_record_ns = %.3f" [dict get $staircase t_sample_ns]]
