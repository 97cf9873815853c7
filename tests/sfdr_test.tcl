source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas sfdr.tcl]
set work [work_folder sfdr]

proc sfdr {args} {
    lassign [run_script tclsh $::script {*}$args] code out err
    if {$code != 0} {
        return "exit $code: $err"
    }
    set figures [dict create]
    foreach line [split $out \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "stray output: $line"
        }
        dict set figures $name $value
    }
    return [format "%.2f dB %.6f V bin %d" [dict get $figures sfdr_db] \
        [dict get $figures fundamental_v] [dict get $figures spur_bin]]
}

# a failing run must print no figure and exactly one line on stderr
proc refused {args} {
    lassign [run_script tclsh $::script {*}$args] code out err
    return [list [expr {$code != 0}] [string length $out] [llength [split $err \n]]]
}

# record of held samples 1 us apart, an offset plus {bin amplitude phase} tones
proc write_record {name points offset tones} {
    set pi [expr {acos(-1.0)}]
    set path [file join $::work $name]
    set channel [open $path w]
    for {set n 0} {$n < $points} {incr n} {
        set value $offset
        foreach {bin amplitude phase} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $points + $phase)}]
        }
        puts $channel [format "%.8e %.12e" [expr {12.99e-6 + 1e-6 * $n}] $value]
    }
    close $channel
    return $path
}

proc write_lines {name lines} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set hd3_lines [split [string trim [read_file [file join $cases sfdr_hd3.txt]]] \n]

# known answers

test sfdr-hd3 {0.4 V tone, 3rd harmonic at -60 dBc folded to bin 29, 10 mV offset left out} -body {
    sfdr [file join $cases sfdr_hd3.txt]
} -result {60.00 dB 0.400000 V bin 29}

test sfdr-tiny-spur {tone alone with a spur at -100 dBc in bin 7} -body {
    sfdr [write_record tiny.txt 64 0.0 {31 0.4 0.2 7 4e-6 2.0}]
} -result {100.00 dB 0.400000 V bin 7}

test sfdr-nyquist {a spur in the Nyquist bin counts and is scaled to amplitude} -body {
    sfdr [write_record nyquist.txt 64 0.0 {31 0.25 0.0 32 0.0025 1.5707963267948966}]
} -result {40.00 dB 0.250000 V bin 32}

test sfdr-large-offset {an offset far above the spurs does not count} -body {
    sfdr [write_record offset.txt 64 0.3 {31 0.4 0.5 29 4e-4 0.0}]
} -result {60.00 dB 0.400000 V bin 29}

test sfdr-options {-points and -bin select another record} -body {
    sfdr -points 128 -bin 45 [write_record long.txt 128 0.01 {45 0.3 0.7 11 3e-4 0.1}]
} -result {60.00 dB 0.300000 V bin 11}

# largest spur in either order

test sfdr-worst-low-first {larger spur in the lower bin} -body {
    sfdr [write_record low.txt 64 0.0 {31 0.4 0.0 5 3.2e-4 0.4 13 2.0e-4 1.0}]
} -result {61.94 dB 0.400000 V bin 5}

test sfdr-worst-high-first {larger spur in the higher bin} -body {
    sfdr [write_record high.txt 64 0.0 {31 0.4 0.0 5 2.0e-4 0.4 13 3.2e-4 1.0}]
} -result {61.94 dB 0.400000 V bin 13}

# records that must be refused

test sfdr-short {63 samples for a 64-point record} -body {
    refused [write_lines short.txt [lrange $hd3_lines 0 end-1]]
} -result {1 0 1}

test sfdr-long {65 samples for a 64-point record} -body {
    refused [write_lines long65.txt [concat $hd3_lines [lrange $hd3_lines end end]]]
} -result {1 0 1}

test sfdr-wrong-points {a 64-point record read as 128 points} -body {
    refused -points 128 -bin 45 [file join $cases sfdr_hd3.txt]
} -result {1 0 1}

test sfdr-garbled {one value that is not a number} -body {
    refused [file join $cases sfdr_garbled.txt]
} -result {1 0 1}

test sfdr-nan {a NaN sample} -body {
    refused [write_lines nan.txt [lreplace $hd3_lines 9 9 "2.199e-05 nan"]]
} -result {1 0 1}

test sfdr-three-fields {a line with an extra field} -body {
    refused [write_lines extra.txt [lreplace $hd3_lines 9 9 "[lindex $hd3_lines 9] 0.1"]]
} -result {1 0 1}

test sfdr-gap {a skipped sample replaced by a later one} -body {
    refused [write_lines gap.txt [concat [lrange $hd3_lines 0 30] [lrange $hd3_lines 32 end] [list "7.799e-05 0.0"]]]
} -result {1 0 1}

test sfdr-empty {an empty record} -body {
    refused [write_lines empty.txt {"" ""}]
} -result {1 0 1}

test sfdr-missing {no such file} -body {
    refused [file join $work absent.txt]
} -result {1 0 1}

test sfdr-bad-bin {tone bin at Nyquist} -body {
    refused -bin 32 [file join $cases sfdr_hd3.txt]
} -result {1 0 1}

# run folder

test sfdr-run-folder {reads held_samples.txt from SIGNOFF_DIR} -body {
    file copy -force [file join $cases sfdr_hd3.txt] [file join $work held_samples.txt]
    lassign [run_script env SIGNOFF_DIR=$work tclsh $script] code out err
    list $code $out
} -result [list 0 "sfdr_db = 60\nfundamental_v = 0.4\nspur_bin = 29"]

test sfdr-no-run-folder {no argument and no SIGNOFF_DIR} -body {
    lassign [run_script env -u SIGNOFF_DIR tclsh $script] code out err
    list [expr {$code != 0}] $out
} -result {1 {}}

file delete -force $work
cleanupTests
