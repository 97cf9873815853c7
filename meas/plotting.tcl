source [file join [file dirname [file normalize [info script]]] common.tcl]

set plot_corners {tt ss ff}
set plot_colours {tt #1f4e99 ss #b03a2e ff #2e7d32}

# corner=path words, returned as a dict in the order of corners
proc corner_paths {words corners} {
    set given [dict create]
    foreach word $words {
        if {![regexp {^([^=]+)=(.*)$} $word -> corner path]} {
            error "expected CORNER=PATH, got '$word'"
        }
        if {$corner ni $corners} {
            error "unknown corner '$corner', expected [join $corners {, }]"
        }
        if {[dict exists $given $corner]} {
            error "corner $corner is given twice"
        }
        if {$path eq ""} {
            error "no path given for corner $corner"
        }
        dict set given $corner $path
    }
    set paths [dict create]
    foreach corner $corners {
        if {![dict exists $given $corner]} {
            error "no path given for corner $corner"
        }
        dict set paths $corner [dict get $given $corner]
    }
    return $paths
}

proc check_image_name {image} {
    if {[file extension $image] ne ".png" || [regexp {['"\n]} $image]} {
        error "output must be a .png name without quotes or newlines: $image"
    }
}

# configuration tables

proc toml_value {text} {
    if {[regexp {^"([^"]*)"} $text -> string]} {
        return $string
    }
    if {[regexp {^\[([^\]]*)\]} $text -> inner]} {
        return [lmap {- string} [regexp -all -inline {"([^"]*)"} $inner] {set string}]
    }
    return [string trim [regsub {#.*$} $text ""]]
}

# [[corner]] and [[spec]] tables of a configuration and of the files it includes, as {kind fields}
proc config_tables {path} {
    set tables {}
    set top 1
    set kind ""
    set fields {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$kind ne ""} {
                lappend tables [list $kind $fields]
            }
            set top 0
            set kind ""
            set fields {}
            regexp {^\[\[(corner|spec)\]\]$} $line -> kind
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key text]} {
            error "$path:$number: expected KEY = VALUE, got '$line'"
        }
        if {$kind ne ""} {
            dict set fields $key [toml_value $text]
        } elseif {$top && $key eq "include"} {
            foreach included [toml_value $text] {
                lappend tables {*}[config_tables $included]
            }
        }
    }
    if {$kind ne ""} {
        lappend tables [list $kind $fields]
    }
    return $tables
}

# supply and temperature of each corner, as corner {vdd temp}
proc corner_conditions {tables} {
    set conditions [dict create]
    foreach table $tables {
        lassign $table kind fields
        if {$kind eq "corner" && [dict exists $fields name]} {
            set supply [expr {[dict exists $fields vdd] ? [dict get $fields vdd] : ""}]
            set temperature [expr {[dict exists $fields temp] ? [dict get $fields temp] : ""}]
            dict set conditions [dict get $fields name] [list $supply $temperature]
        }
    }
    return $conditions
}

# plain words for a corner, such as "ss, 0 C" or "ss, 1.1 V, 0 C"
proc corner_words {conditions corner with_supply} {
    if {![dict exists $conditions $corner]} {
        error "the configuration has no corner $corner"
    }
    lassign [dict get $conditions $corner] supply temperature
    set words $corner
    if {$with_supply} {
        append words ", [format %g [parse_number $supply]] V"
    }
    append words ", [format %g [parse_number $temperature]] C"
    return $words
}

# spec rows judged on a bench figure, as dicts of name, min, max and corners
proc figure_rows {tables figure} {
    set rows {}
    foreach table $tables {
        lassign $table kind fields
        if {$kind ne "spec" || ![dict exists $fields figure] || [dict get $fields figure] ne $figure} {
            continue
        }
        if {[dict exists $fields samples] && [dict get $fields samples] ne "0"} {
            continue
        }
        set row [dict create name [dict get $fields name] min "" max "" corners {}]
        foreach key {min max} {
            if {[dict exists $fields $key]} {
                dict set row $key [parse_number [dict get $fields $key]]
            }
        }
        if {[dict exists $fields corners]} {
            dict set row corners [dict get $fields corners]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "no row of the specification is judged on $figure"
    }
    return $rows
}

# run folders of signoff sim

# bench, corner, swept setting and its values of the one signoff sim line in FOLDER/command
proc read_sweep {folder} {
    set path [file join $folder command]
    set lines [split [string trim [read_text $path]] \n]
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    set corner [lindex $words [lsearch -exact $words --corner]+1]
    set sweeps [lsearch -all -exact $words --at]
    if {[llength $lines] != 1 || [lrange $words 0 1] ne {signoff sim} || [llength $words] < 4
            || [lsearch -exact $words --corner] < 0 || [llength $sweeps] != 1
            || ![regexp {^(\w+)=(\S+)$} [lindex $words [lindex $sweeps 0]+1] -> setting list]} {
        error "$path: expected one signoff sim line with --corner and one --at, got '[lindex $lines 0]'"
    }
    set values {}
    foreach text [split $list ,] {
        if {[catch {parse_number $text} value]} {
            error "$path: $value"
        }
        lappend values $value
    }
    return [list [lindex $words 3] $corner $setting $values]
}

# corner and settings of a point such as "ss vdd=1.1", as {corner settings}
proc point_words {text} {
    set words [regexp -all -inline {\S+} $text]
    set settings [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
            error "not a point: '$text'"
        }
        dict set settings $name $value
    }
    return [list [lindex $words 0] $settings]
}

proc same_point {text corner setting value} {
    lassign [point_words $text] point_corner settings
    if {$point_corner ne $corner || ![dict exists $settings $setting]} {
        return 0
    }
    set number [parse_number [dict get $settings $setting]]
    return [expr {abs($number - $value) < 1e-9}]
}

# rows of FOLDER/spec/values.csv, as {row point value}
proc read_values {folder} {
    set path [file join $folder spec values.csv]
    set records {}
    foreach record [read_values_csv $path] {
        lassign $record row where value
        if {[catch {point_words $where}]} {
            error "$path: garbled point '$where' of $row"
        }
        lappend records [list $row $where $value]
    }
    return $records
}

# the plots name the extracted core, so a run on its schematic is refused
proc check_extracted_core {folder} {
    set netlists [glob -nocomplain -directory [file join $folder spec] */*/cells.spice]
    if {![llength $netlists]} {
        error "$folder: no cells.spice under spec"
    }
    foreach path $netlists {
        if {![regexp -line -nocase {^\*\s*tatsu_core, extracted by Magic} [read_text $path]]} {
            error "$path: tatsu_core is not the extracted layout"
        }
    }
}

# value of a row at one point of a sweep
proc row_value {records row corner setting value} {
    set found {}
    foreach record $records {
        lassign $record name point number
        if {$name eq $row && [same_point $point $corner $setting $value]} {
            lappend found $number
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] values of $row at $corner $setting=[format %g $value], expected one"
    }
    return [lindex $found 0]
}

# the figure lines that signoff sim printed, kept as FOLDER/sim.log, as {point figures line}
proc read_printed {folder bench} {
    set path [file join $folder sim.log]
    set lines [split [string trim [read_text $path]] \n]
    if {![regexp {^exit ([01])$} [lindex $lines end]]} {
        error "$path does not end in the exit status 0 or 1 of signoff sim"
    }
    set printed {}
    foreach line $lines {
        if {[string first "$bench " $line] != 0
                || ![regexp {^\S+ (\S+(?: \w+=\S+)+): (.*)$} $line -> point text]} {
            continue
        }
        set figures [dict create]
        foreach item [split $text ,] {
            if {[regexp {^\s*(\w+)=(\S+)} $item -> name value]} {
                dict set figures $name $value
            }
        }
        lappend printed [list $point $figures $line]
    }
    return $printed
}

proc printed_value {printed figure corner setting value} {
    set found {}
    foreach entry $printed {
        lassign $entry point figures line
        if {[same_point $point $corner $setting $value]} {
            lappend found $entry
        }
    }
    set where "$corner $setting=[format %g $value]"
    if {[llength $found] != 1} {
        error "[llength $found] printed lines at $where, expected one"
    }
    lassign [lindex $found 0] point figures line
    if {![dict exists $figures $figure]} {
        error "no $figure printed at $where: '$line'"
    }
    if {[catch {parse_number [dict get $figures $figure]} number]} {
        error "$figure at $where: $number"
    }
    return $number
}

# gnuplot

proc datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.6g $value}] " "] \n
    }
    return "${text}EOD"
}

# the image appears only once gnuplot has drawn it whole, so a failure leaves any older one alone
proc draw_png {image source commands} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set partial [file rootname $image].partial.png
    file delete -force $partial
    set script [join [list \
        "set terminal pngcairo size 640,400 font ',10' noenhanced" \
        "set output '$partial'" \
        "set label 99 'drawn by $source' at screen 0.99,0.02 left rotate by 90 font ',7' textcolor rgb '#808080'" \
        {*}$commands \
        "unset output"] \n]
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        file delete -force $partial
        error "gnuplot failed: $message"
    }
    if {![file isfile $partial] || [file size $partial] == 0} {
        file delete -force $partial
        error "gnuplot wrote no image to $partial"
    }
    file rename -force $partial $image
}

# the arguments "config png tt=RUN ss=RUN ff=RUN" of a plot script, as
# {image runs tables conditions}
proc plot_arguments {arguments usage} {
    if {[llength $arguments] < 2} {
        error "usage: $usage"
    }
    set words [lassign $arguments config image]
    check_image_name $image
    set runs [corner_paths $words $::plot_corners]
    set tables [config_tables $config]
    return [list $image $runs $tables [corner_conditions $tables]]
}
