package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# a scratch folder of this test file's own
proc work_folder {name} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base tatsu-$name-[pid]]
    file mkdir $folder
    return $folder
}

proc read_file {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# exit code, standard output and standard error of a command
proc run_script {args} {
    set out [file join $::work stdout.txt]
    set err [file join $::work stderr.txt]
    set code 0
    if {[catch {exec {*}$args > $out 2> $err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $message
        }
        set code [lindex $status 2]
    }
    return [list $code [string trim [read_file $out]] [string trim [read_file $err]]]
}

# width and height from a png header
proc png_size {path} {
    set data [read_file $path]
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        return "not a png"
    }
    binary scan [string range $data 16 23] II width height
    list $width $height
}
