source [file join [file dirname [file normalize [info script]]] common.tcl]

# netlist reading

proc is_kit_path {path} {
    set path [file normalize $path]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set kit [file normalize $::env(PDK_ROOT)]
        if {[string first $kit/ $path] == 0} {
            return 1
        }
    }
    return [string match */libs.tech/* $path]
}

# logical lines of one file as {where text}, comments gone and '+' lines joined
proc logical_lines {path has_title} {
    set lines {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {$has_title && $number == 1} {
            continue
        }
        regsub {;.*$} $line "" line
        regsub {(^|\s)\$.*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $path:$number $line]
    }
    return $lines
}

# every netlist line of a deck and the files it includes, kit models left out
proc netlist_lines {path has_title depth} {
    if {$depth > 20} {
        error "$path: includes nested too deep"
    }
    set result {}
    set in_control 0
    foreach entry [logical_lines $path $has_title] {
        lassign $entry where text
        set words [regexp -all -inline {\S+} [string tolower $text]]
        set command [lindex $words 0]
        if {$in_control} {
            if {$command eq ".endc"} {
                set in_control 0
            }
            continue
        }
        switch -- $command {
            .control {
                set in_control 1
            }
            .end {
                break
            }
            .include - .inc {
                set name [string trim [lindex [regexp -all -inline {\S+} $text] 1] {"'}]
                if {$name eq ""} {
                    error "$where: .include without a file"
                }
                if {[file pathtype $name] ne "absolute"} {
                    set name [file join [file dirname $path] $name]
                }
                if {![is_kit_path $name]} {
                    if {![file isfile $name]} {
                        error "$where: included file $name not found"
                    }
                    lappend result {*}[netlist_lines $name 0 [expr {$depth + 1}]]
                }
            }
            .lib - .endl {
            }
            default {
                lappend result $entry
            }
        }
    }
    return $result
}

proc count_of {character text} {
    expr {[string length $text] - [string length [string map [list $character ""] $text]]}
}

proc check_balance {where text} {
    foreach {open close} {\{ \} ( ) ' ' \" \"} {
        set opened [count_of $open $text]
        set closed [count_of $close $text]
        if {($open eq $close && $opened % 2) || ($open ne $close && $opened != $closed)} {
            error "$where: unbalanced $open in '$text'"
        }
    }
}

# words before the first parameter, in their own case
proc node_part {text} {
    regsub -all {\s*=\s*} $text = text
    set words {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        lappend words $word
    }
    return $words
}

proc read_netlist {deck} {
    set netlist [dict create top {} subckts {} globals {}]
    set stack {}
    set body {}
    foreach entry [netlist_lines $deck 1 0] {
        lassign $entry where text
        set first [string tolower [string index $text 0]]
        set words [node_part $text]
        if {$first eq "."} {
            switch -- [string tolower [lindex $words 0]] {
                .subckt {
                    check_balance $where $text
                    if {[llength $words] < 2} {
                        error "$where: .subckt without a name"
                    }
                    lappend stack [list [string tolower [lindex $words 1]] \
                        [string tolower [lrange $words 2 end]] $body $where]
                    set body {}
                }
                .ends {
                    if {![llength $stack]} {
                        error "$where: .ends without .subckt"
                    }
                    lassign [lindex $stack end] name ports outer opened
                    set stack [lrange $stack 0 end-1]
                    if {[llength $words] > 1 && [string tolower [lindex $words 1]] ne $name} {
                        error "$where: .ends [lindex $words 1] closes .subckt $name"
                    }
                    if {[dict exists $netlist subckts $name] &&
                            [dict get $netlist subckts $name] ne [list $ports $body]} {
                        error "$where: subcircuit $name is defined twice, differently"
                    }
                    dict set netlist subckts $name [list $ports $body]
                    set body $outer
                }
                .global {
                    dict lappend netlist globals {*}[string tolower [lrange $words 1 end]]
                }
            }
            continue
        }
        if {![string is alpha -strict $first]} {
            error "$where: not a netlist line: '$text'"
        }
        check_balance $where $text
        set shortest {m 6 d 4 c 3 r 3 x 3}
        if {[dict exists $shortest $first] && [llength $words] < [dict get $shortest $first]} {
            error "$where: too few nodes in '$text'"
        }
        lappend body [list $where $words]
    }
    if {[llength $stack]} {
        error "[lindex $stack end 3]: .subckt [lindex $stack end 0] has no .ends"
    }
    dict set netlist top $body
    return $netlist
}

# device flattening

proc kit_pins {model} {
    foreach {pattern pins} {
        *nfet* {d g s b}
        *pfet* {d g s b}
        cap_mim_* {c0 c1}
        res_generic_po {r0 r1}
        res_* {r0 r1 b}
        diode_* {a c}
        pnp_* {c b e}
        npn_* {c b e s}
    } {
        if {[string match $pattern [string range $model 14 end]]} {
            return $pins
        }
    }
    error "no terminal list for kit device $model"
}

proc resolve {node prefix ports globals} {
    set node [string tolower $node]
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$node in $globals} {
        return $node
    }
    return $prefix$node
}

proc flatten {netlist body path ports depth} {
    if {$depth > 50} {
        error "subcircuits nested too deep under $path"
    }
    set globals [dict get $netlist globals]
    set prefix [expr {$path eq "" ? "" : "[string tolower $path]."}]
    set devices {}
    foreach element $body {
        lassign $element where words
        set name [lindex $words 0]
        set instance [expr {$path eq "" ? $name : "$path.$name"}]
        switch -- [string tolower [string index $name 0]] {
            x {
                set model [string tolower [lindex $words end]]
                set nodes [lrange $words 1 end-1]
                if {[string match sky130_fd_pr__* $model]} {
                    if {[catch {kit_pins $model} pins]} {
                        error "$where: $pins"
                    }
                } elseif {[dict exists $netlist subckts $model]} {
                    lassign [dict get $netlist subckts $model] formal inner
                    if {[llength $formal] != [llength $nodes]} {
                        error "$where: $name has [llength $nodes] nodes, $model has [llength $formal] ports"
                    }
                    set map [dict create]
                    foreach port $formal node $nodes {
                        dict set map $port [resolve $node $prefix $ports $globals]
                    }
                    lappend devices {*}[flatten $netlist $inner $instance $map [expr {$depth + 1}]]
                    continue
                } else {
                    error "$where: $name uses unknown subcircuit $model"
                }
            }
            m {
                set pins {d g s b}
                set nodes [lrange $words 1 4]
            }
            c {
                # a plain capacitor is a wiring load, estimated or extracted, and its dielectric is no device's
                continue
            }
            r {
                set pins {p n}
                set nodes [lrange $words 1 2]
            }
            d {
                set pins {a c}
                set nodes [lrange $words 1 2]
            }
            default {
                continue
            }
        }
        if {[llength $nodes] != [llength $pins]} {
            error "$where: $name has [llength $nodes] nodes, [lindex $words end] has [llength $pins] terminals"
        }
        set resolved [lmap node $nodes {resolve $node $prefix $ports $globals}]
        lappend devices [list $instance $pins $resolved]
    }
    return $devices
}

# raw file reading

proc raw_header {channel path} {
    set header [dict create names {}]
    while {[gets $channel line] >= 0} {
        if {[regexp {^(Binary|Values):\s*$} $line -> format]} {
            dict set header format [string tolower $format]
            foreach key {plot count points flags} {
                if {![dict exists $header $key]} {
                    error "$path: raw header has no $key"
                }
            }
            if {[llength [dict get $header names]] != [dict get $header count]} {
                error "$path: raw header lists [llength [dict get $header names]] of [dict get $header count] variables"
            }
            return $header
        }
        if {[regexp {^Plotname:\s*(.*)$} $line -> value]} {
            dict set header plot [string trim $value]
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> value]} {
            dict set header flags [string tolower $value]
        } elseif {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> value]} {
            dict set header count $value
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> value]} {
            dict set header points $value
        } elseif {[regexp {^\s+\d+\s+(\S+)\s+(\S+)} $line -> name kind]} {
            set name [string tolower $name]
            regexp {^v\((.*)\)$} $name -> name
            dict lappend header names $name
        }
    }
    return ""
}

# splits a row-major block of values into time and the wanted columns
proc column_splitter {count wanted} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names v$i
    }
    set body ""
    set result {}
    foreach index $wanted {
        append body "set c$index {}\n"
        lappend result "\$c$index"
    }
    append body "foreach [list $names] \$values {\n"
    foreach index $wanted {
        append body "lappend c$index \$v$index\n"
    }
    append body "}\nlist [join $result]"
    return [list values $body]
}

# calls command with {time node...} columns, one block of points at a time
proc read_blocks {path nodes command} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    try {
        set header ""
        while {[set next [raw_header $channel $path]] ne ""} {
            if {[string match transient* [string tolower [dict get $next plot]]]} {
                set header $next
                break
            }

            # the header reader passes over the value lines of an ascii plot
            if {[dict get $next format] eq "binary"} {
                set width [expr {[string match *complex* [dict get $next flags]] ? 16 : 8}]
                seek $channel [expr {[dict get $next count] * [dict get $next points] * $width}] current
            }
        }
        if {$header eq ""} {
            error "$path: no transient plot"
        }
        if {[string match *complex* [dict get $header flags]]} {
            error "$path: transient plot is complex"
        }
        set names [dict get $header names]
        set count [dict get $header count]
        set points [dict get $header points]
        if {$points < 2} {
            error "$path: transient plot has $points points"
        }

        set wanted 0
        foreach node $nodes {
            set index [lsearch -exact $names $node]
            if {$index < 0} {
                error "$path: node $node is not in the raw file"
            }
            lappend wanted $index
        }
        set splitter [column_splitter $count $wanted]

        if {[dict get $header format] eq "binary"} {
            set block 2000
            for {set start 0} {$start < $points} {incr start $block} {
                set bytes [expr {min($block, $points - $start) * $count * 8}]
                set data [read $channel $bytes]
                if {[string length $data] != $bytes} {
                    error "$path: raw file ends before point [expr {$start + [string length $data] / ($count * 8) + 1}] of $points"
                }
                binary scan $data q* values
                {*}$command [apply $splitter $values]
            }
        } else {
            set values {}
            for {set i 0} {$i < $points} {incr i} {
                for {set j 0} {$j < $count} {incr j} {
                    set fields {}
                    while {![llength $fields]} {
                        if {[gets $channel line] < 0} {
                            error "$path: raw file ends inside point [expr {$i + 1}] of $points"
                        }
                        set fields [regexp -all -inline {\S+} $line]
                    }
                    if {[llength $fields] != ($j == 0 ? 2 : 1)} {
                        error "$path: cannot read variable $j of point [expr {$i + 1}]"
                    }
                    lappend values [parse_number [lindex $fields end]]
                }
            }
            {*}$command [apply $splitter $values]
        }
    } finally {
        close $channel
    }
}

# range of a column as {low high}
proc column_range {values} {
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value > $high} {
            set high $value
        } elseif {$value < $low} {
            set low $value
        } elseif {$value != $value} {
            error "raw file holds a value that is not a number"
        }
    }
    if {$high == Inf || $low == -Inf} {
        error "raw file holds an infinite value"
    }
    list $low $high
}

# keeps every column of the run in blocks, column 0 being time
proc store_block {columns} {
    set index 0
    foreach column $columns {
        if {$index > 0} {
            lassign [column_range $column] low high
            if {![info exists ::range_high($index)] || $high > $::range_high($index)} {
                set ::range_high($index) $high
            }
            if {![info exists ::range_low($index)] || $low < $::range_low($index)} {
                set ::range_low($index) $low
            }
        }
        lappend ::blocks($index) [binary format q* $column]
        incr index
    }
}

proc column_values {index} {
    set values {}
    foreach block $::blocks($index) {
        binary scan $block q* part
        lappend values {*}$part
    }
    return $values
}

# largest absolute difference of columns a and b (0 is ground) and its time
proc pair_peak {a b} {
    set difference [column_values $a]
    if {$b != 0} {
        set difference [lmap x $difference y [column_values $b] {expr {$x - $y}}]
    }
    set high [lindex $difference 0]
    set low $high
    set high_index 0
    set low_index 0
    set index 0
    foreach value $difference {
        if {$value > $high} {
            set high $value
            set high_index $index
        } elseif {$value < $low} {
            set low $value
            set low_index $index
        }
        incr index
    }
    set times [column_values 0]
    if {$high >= -$low} {
        return [list $high [lindex $times $high_index]]
    }
    return [list [expr {-$low}] [lindex $times $low_index]]
}

proc main {arguments} {
    switch -- [llength $arguments] {
        0 {
            set deck [run_file run.sp]
            set raw [run_file overstress.raw]
        }
        2 {
            lassign $arguments deck raw
        }
        default {
            error "usage: overstress.tcl ?deck raw?"
        }
    }

    set netlist [read_netlist $deck]
    set devices [flatten $netlist [dict get $netlist top] "" {} 0]
    if {![llength $devices]} {
        error "$deck: no devices found"
    }

    # node pairs, each scanned once however many devices share it
    set column [dict create 0 0]
    set keys [dict create]
    foreach device $devices {
        lassign $device instance pins terminals
        foreach node $terminals {
            if {![dict exists $column $node]} {
                dict set column $node [dict size $column]
            }
        }
        for {set i 0} {$i < [llength $terminals]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $terminals]} {incr j} {
                set key [lsort [list [lindex $terminals $i] [lindex $terminals $j]]]
                if {[lindex $key 0] ne [lindex $key 1]} {
                    dict set keys $key [lsort -integer -decreasing [lmap node $key {dict get $column $node}]]
                }
            }
        }
    }
    set nodes [lrange [dict keys $column] 1 end]

    # pairs are scanned in falling order of the bound that their nodes'
    # ranges set, and the scan stops below the worst found, because no
    # pair left can exceed it
    set ::range_low(0) 0.0
    set ::range_high(0) 0.0
    read_blocks $raw $nodes store_block
    set bounds {}
    dict for {key pair} $keys {
        lassign $pair a b
        lappend bounds [list $key [expr {max($::range_high($a) - $::range_low($b),
                                             $::range_high($b) - $::range_low($a))}]]
    }
    set largest 0.0
    foreach entry [lsort -real -decreasing -index 1 $bounds] {
        lassign $entry key bound
        if {$bound < $largest} {
            break
        }
        lassign [dict get $keys $key] a b
        lassign [pair_peak $a $b] ::peak($key) ::peak_time($key)
        set largest [expr {max($largest, $::peak($key))}]
    }

    set worst 0.0
    set report "every terminal pair is on one node"
    foreach device $devices {
        lassign $device instance pins terminals
        for {set i 0} {$i < [llength $terminals]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $terminals]} {incr j} {
                set key [lsort [list [lindex $terminals $i] [lindex $terminals $j]]]
                if {[info exists ::peak($key)] && $::peak($key) > $worst} {
                    set worst $::peak($key)
                    set report [format "worst %s %s-%s at %.6g s" $instance \
                        [lindex $pins $i] [lindex $pins $j] $::peak_time($key)]
                }
            }
        }
    }

    print_figure vmax_v $worst
    puts "# $report"
}

run_main {main $argv}
