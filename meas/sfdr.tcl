source [file join [file dirname [file normalize [info script]]] common.tcl]

proc main {arguments} {
    lassign [record_options $arguments "sfdr.tcl ?-points N? ?-bin K? ?file?"] points bin files
    switch -- [llength $files] {
        0 {
            set path [run_file held_samples.txt]
        }
        1 {
            set path [lindex $files 0]
        }
        default {
            error "usage: sfdr.tcl ?-points N? ?-bin K? ?file?"
        }
    }

    set values [read_record $path $points]
    if {[catch {analyse_record $values $bin} result]} {
        error "$path: $result"
    }
    lassign $result spectrum sfdr fundamental spur_bin

    print_figure sfdr_db $sfdr
    print_figure fundamental_v $fundamental
    puts "spur_bin = $spur_bin"
}

run_main {main $argv}
