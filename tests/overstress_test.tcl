source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas overstress.tcl]
set work [work_folder overstress]

# a run folder as the sign-off tool lays it out, simulated with one thread
proc make_run {name deck cells substitutions} {
    set folder [file join $::work $name]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    write_file [file join $folder run.sp] \
        [string map $substitutions [read_file [file join $::cases $deck]]]
    file copy -force [file join $::cases $cells] [file join $folder cells.spice]
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b run.sp > ngspice.log 2>@1
    } finally {
        cd $here
    }
    return $folder
}

proc overstress {args} {
    lassign [run_script tclsh $::script {*}$args] code out err
    if {$code != 0} {
        return "exit $code: $err"
    }
    return $out
}

proc refused {args} {
    lassign [run_script tclsh $::script {*}$args] code out err
    return [list [expr {$code != 0}] [string length $out] [llength [split $err \n]]]
}

proc plain_run {name a b body} {
    make_run $name overstress_run.sp overstress_cells.spice [list @A@ $a @B@ $b @BODY@ $body]
}

set first [plain_run first 1.7 1.6 -0.1]
set second [plain_run second 1.6 1.7 -0.1]
set reversed [plain_run reversed 0.5 0.4 1.5]

# known worst pairs

test overstress-first {worst g-b in the first device, 1.7 V ramp over a -0.1 V body} -body {
    overstress [file join $first run.sp] [file join $first overstress.raw]
} -result "vmax_v = 1.8\n# worst XDUT.XONE.M1 g-b at 1e-06 s"

test overstress-second {worst g-b in the second device} -body {
    overstress [file join $second run.sp] [file join $second overstress.raw]
} -result "vmax_v = 1.8\n# worst XDUT.xtwo.M1 g-b at 1e-06 s"

test overstress-negative {body 1.5 V above a gate at 0 V, a tie that the first device takes} -body {
    overstress [file join $reversed run.sp] [file join $reversed overstress.raw]
} -result "vmax_v = 1.5\n# worst XDUT.XONE.M1 g-b at 0 s"

test overstress-ascii {an ascii raw file reads the same} -body {
    overstress [file join $first run.sp] [file join $first ascii.raw]
} -result "vmax_v = 1.8\n# worst XDUT.XONE.M1 g-b at 1e-06 s"

test overstress-run-folder {reads run.sp and overstress.raw from SIGNOFF_DIR} -body {
    lassign [run_script env SIGNOFF_DIR=$second tclsh $script] code out err
    list $code $out
} -result [list 0 "vmax_v = 1.8\n# worst XDUT.xtwo.M1 g-b at 1e-06 s"]

test overstress-kit {kit devices in two levels, kit model includes skipped} -body {
    set folder [make_run kit overstress_kit_run.sp overstress_kit_cells.spice [list @PDK_ROOT@ $env(PDK_ROOT)]]
    overstress [file join $folder run.sp] [file join $folder overstress.raw]
} -result "vmax_v = 1.7\n# worst xdut.xcore.XM1 g-b at 1e-06 s"

test overstress-wiring {a plain capacitor across 2.7 V is wiring, not a device} -body {
    set folder [make_run wiring overstress_wiring_run.sp overstress_cells.spice [list @A@ 1.7 @B@ 1.6 @BODY@ -0.1]]
    overstress [file join $folder run.sp] [file join $folder overstress.raw]
} -result "vmax_v = 1.8\n# worst XDUT.XONE.M1 g-b at 1e-06 s"

# inputs that must be refused

test overstress-terminal-missing {terminal nodes left out of the raw file} -body {
    lassign [run_script tclsh $script [file join $first run.sp] [file join $first partial.raw]] code out err
    list [expr {$code != 0}] $out [string match "*node b is not in the raw file" $err]
} -result {1 {} 1}

set cells [read_file [file join $first cells.spice]]
set garbled {
    "m2 d g s nch"
    "xbad d s"
    "xm9 d g s sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    "xc9 d g s sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    "xq9 d g s sky130_fd_pr__esd_unknown"
    "r2 d n1 'rval * 2"
    "%%% d s"
    ".ends stage"
}
set index 0
foreach line $garbled {
    incr index
    set folder [file join $work garbled$index]
    file mkdir $folder
    file copy -force [file join $first run.sp] [file join $folder run.sp]
    write_file [file join $folder cells.spice] [string map [list "rbot n1 s" "$line\nrbot n1 s"] $cells]
    test overstress-garbled-$index "garbled line '$line' in a used subcircuit" -body {
        refused [file join $folder run.sp] [file join $first overstress.raw]
    } -result {1 0 1}
}

test overstress-continuation-first {continuation line with nothing before it} -body {
    set folder [file join $work leading]
    file mkdir $folder
    file copy -force [file join $first run.sp] [file join $folder run.sp]
    write_file [file join $folder cells.spice] "+ w=1u\n$cells"
    refused [file join $folder run.sp] [file join $first overstress.raw]
} -result {1 0 1}

test overstress-unclosed {.subckt with no .ends} -body {
    set folder [file join $work unclosed]
    file mkdir $folder
    file copy -force [file join $first run.sp] [file join $folder run.sp]
    write_file [file join $folder cells.spice] [string map {".ends block" ""} $cells]
    refused [file join $folder run.sp] [file join $first overstress.raw]
} -result {1 0 1}

test overstress-truncated-raw {raw file cut short} -body {
    set data [read_file [file join $first overstress.raw]]
    set path [file join $work truncated.raw]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    refused [file join $first run.sp] $path
} -result {1 0 1}

test overstress-missing-deck {no such deck} -body {
    refused [file join $work absent.sp] [file join $first overstress.raw]
} -result {1 0 1}

test overstress-missing-raw {no such raw file} -body {
    refused [file join $first run.sp] [file join $work absent.raw]
} -result {1 0 1}

test overstress-missing-include {cells.spice absent} -body {
    set folder [file join $work noinclude]
    file mkdir $folder
    file copy -force [file join $first run.sp] [file join $folder run.sp]
    refused [file join $folder run.sp] [file join $first overstress.raw]
} -result {1 0 1}

file delete -force $work
cleanupTests
