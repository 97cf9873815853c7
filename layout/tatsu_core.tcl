# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tatsu_core.tcl
drc off
units microns
snap internal

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# a net name that is not a port, so the extracted netlist keeps it
proc net {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# a stack of contacts from one wiring level up to another (0 locali, 1 to 5 metal1 to metal5)
proc vias {x0 y0 x1 y1 from to} {
    set cuts {mcon via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cuts $level] $x0 $y0 $x1 $y1
    }
}

# kit device generator, with the lower-left of the device at x y
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    move to $x $y
    set bounds [box values]
    select clear
    return $bounds
}

proc place {cell name x y {orientation ""}} {
    box $x $y $x $y
    getcell $cell
    identify $name
    if {$orientation ne ""} {
        $orientation
    }
    select cell $name
    move to $x $y
    select clear
}

# generated nfet_01v8_lvt, nf 1, guard ring: geometry relative to its lower-left corner
proc nswitch {name width x y} {
    set bounds [device $name sky130_fd_pr__nfet_01v8_lvt $x $y w $width l 0.15 nf 1 m 1 guard 1]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    set middle [expr {$y + $height / 2.0}]
    dict set geometry left [list [expr {$x + 0.72}] [expr {$middle - $width / 2.0}] [expr {$x + 0.95}] [expr {$middle + $width / 2.0}]]
    dict set geometry right [list [expr {$x + 1.16}] [expr {$middle - $width / 2.0}] [expr {$x + 1.39}] [expr {$middle + $width / 2.0}]]
    dict set geometry gate_low [list [expr {$x + 0.91}] [expr {$y + 0.66}] [expr {$x + 1.20}] [expr {$y + 0.89}]]
    dict set geometry gate_high [list [expr {$x + 0.91}] [expr {$y + $height - 0.89}] [expr {$x + 1.20}] [expr {$y + $height - 0.66}]]
    dict set geometry ring [list [expr {$x + 0.18}] [expr {$y + 0.18}] [expr {$x + 1.93}] [expr {$y + $height - 0.18}]]
    dict set geometry middle $middle
    dict set geometry top [expr {$y + $height}]
    return $geometry
}

# metal1 pad over a gate contact, grown away from the channel to meet the minimum area
proc gate_pad {geometry side} {
    lassign [dict get $geometry gate_$side] x0 y0 x1 y1
    if {$side eq "low"} {
        rect metal1 [expr {$x0 - 0.05}] [expr {$y0 - 0.3}] [expr {$x1 + 0.05}] $y1
        return [list [expr {$x0 - 0.05}] [expr {$y0 - 0.3}] [expr {$x1 + 0.05}] $y1]
    }
    rect metal1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] [expr {$y1 + 0.3}]
    return [list [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] [expr {$y1 + 0.3}]]
}

# metal1 jog from a source or drain strip to x, at height y, ending in a stack up to metal level
proc jog {geometry side x y level} {
    lassign [dict get $geometry $side] x0 y0 x1 y1
    set left [expr {min($x, $x0)}]
    set right [expr {max($x + 0.4, $x1)}]
    rect metal1 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    vias $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}] 1 $level
}

# a gate pad taken up to metal2 and across to its trunk on metal3
proc gate_stub {geometry side trunk} {
    lassign [gate_pad $geometry $side] x0 y0 x1 y1
    set y [expr {$side eq "low" ? $y0 + 0.2 : $y1 - 0.2}]
    vias $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}] 1 2
    rect metal2 $trunk [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    vias $trunk [expr {$y - 0.2}] [expr {$trunk + 0.4}] [expr {$y + 0.2}] 2 3
}

proc draw_switches {} {
    load tatsu_switches -force
    set centre 30.0
    set column 7.0
    set top 57.3
    set bottom 2.7

    # trunks and lines on metal3, left to right
    set g2 0.3
    set g1 1.1
    set g1e 1.9
    set input 2.7
    set output 3.5

    # sampling switches, mirrored about the channel of the array
    set s2p [nswitch xs2p 4 $column [expr {$centre + 0.5}]]
    set s1p [nswitch xs1p 8 $column [expr {$centre + 6.6}]]
    set s3p [nswitch xs3p 8 $column [expr {$centre + 16.7}]]
    set s2n [nswitch xs2n 4 $column [expr {$centre - 6.6}]]
    set s1n [nswitch xs1n 8 $column [expr {$centre - 16.7}]]
    set s3n [nswitch xs3n 8 $column [expr {$centre - 26.8}]]
    set s4 [nswitch xs4 4 4.3 [expr {$centre - 3.05}]]

    # unused gate contacts still need their metal1 area
    gate_pad $s2p low
    gate_pad $s2n high
    gate_pad $s1p low
    gate_pad $s1n high
    gate_pad $s3p low
    gate_pad $s3n high
    gate_pad $s4 low

    # gates
    gate_stub $s2p high $g1e
    gate_stub $s2n low $g1e
    gate_stub $s1p high $g1
    gate_stub $s1n low $g1
    gate_stub $s4 high $g1
    gate_stub $s3p high $g2
    gate_stub $s3n low $g2
    pin G1E metal3 $g1e [expr {$centre - 6.25}] [expr {$g1e + 0.4}] [expr {$centre + 6.25}]
    pin G1 metal3 $g1 [expr {$centre - 16.25}] [expr {$g1 + 0.4}] [expr {$centre + 16.25}]
    pin G2 metal3 $g2 [expr {$centre - 26.4}] [expr {$g2 + 0.4}] [expr {$centre + 26.4}]

    # inputs and outputs leave on metal3 at the top and bottom edges
    jog $s1p left $input [dict get $s1p middle] 3
    jog $s1n left $input [dict get $s1n middle] 3
    pin INP metal3 $input [expr {[dict get $s1p middle] - 0.2}] [expr {$input + 0.4}] $top
    pin INN metal3 $input $bottom [expr {$input + 0.4}] [expr {[dict get $s1n middle] + 0.2}]
    jog $s3p left $output [dict get $s3p middle] 3
    jog $s3n left $output [dict get $s3n middle] 3
    jog $s4 left $output [expr {$centre + 1.5}] 3
    pin OUTP metal3 $output [expr {$centre + 1.3}] [expr {$output + 0.4}] $top
    pin OUTN metal3 $output $bottom [expr {$output + 0.4}] [expr {$centre - 1.3}]

    # S4 reaches OUTN under its own left strip, on metal2
    jog $s4 right 6.3 [expr {$centre - 1.5}] 2
    rect metal2 $output [expr {$centre - 1.7}] 6.7 [expr {$centre - 1.3}]
    vias $output [expr {$centre - 1.7}] [expr {$output + 0.4}] [expr {$centre - 1.3}] 2 3

    # VX joins the inner strips of S2P and S2N
    lassign [dict get $s2p left] x0
    rect metal1 [expr {$x0 - 0.3}] [expr {$centre + 1.6}] [expr {$x0 + 0.23}] [expr {$centre + 2.1}]
    rect metal1 [expr {$x0 - 0.3}] [expr {$centre - 2.1}] [expr {$x0 + 0.23}] [expr {$centre - 1.6}]
    vias [expr {$x0 - 0.25}] [expr {$centre + 1.65}] [expr {$x0 + 0.18}] [expr {$centre + 2.05}] 1 2
    vias [expr {$x0 - 0.25}] [expr {$centre - 2.05}] [expr {$x0 + 0.18}] [expr {$centre - 1.65}] 1 2
    rect metal2 [expr {$x0 - 0.25}] [expr {$centre - 2.05}] [expr {$x0 + 0.18}] [expr {$centre + 2.05}]
    rect metal2 0 [expr {$centre - 0.2}] [expr {$x0 + 0.18}] [expr {$centre + 0.2}]
    pin VX metal2 0 [expr {$centre - 0.2}] 0.5 [expr {$centre + 0.2}]

    # bottom plates on the outer strips of S1 and S3
    foreach {one two name} [list $s1p $s3p BOTP $s1n $s3n BOTN] {
        jog $one right 9.5 [dict get $one middle] 2
        jog $two right 9.5 [dict get $two middle] 2
        set low [expr {min([dict get $one middle], [dict get $two middle]) - 0.2}]
        set high [expr {max([dict get $one middle], [dict get $two middle]) + 0.2}]
        pin $name metal2 9.5 $low 10.5 $high
    }

    # top plates from the outer strips of S2 up to metal4
    foreach geometry [list $s2p $s2n] {
        set y [dict get $geometry middle]
        jog $geometry right 9.5 $y 4
        rect metal3 9.4 [expr {$y - 0.3}] 10.1 [expr {$y + 0.3}]
    }
    pin TOPP metal4 9.5 [expr {[dict get $s2p middle] - 0.4}] 10.5 [expr {[dict get $s2p middle] + 0.4}]
    pin TOPN metal4 9.5 [expr {[dict get $s2n middle] - 0.4}] 10.5 [expr {[dict get $s2n middle] + 0.4}]

    # guard rings joined in locali and tied to VSS on metal1
    foreach {lower upper} [list $s3n $s1n $s1n $s2n $s2n $s2p $s2p $s1p $s1p $s3p] {
        lassign [dict get $lower ring] x0 y0 x1 y1
        lassign [dict get $upper ring] - u0
        rect locali $x0 $y1 $x1 $u0
    }
    lassign [dict get $s4 ring] x0 y0 x1 y1
    rect locali $x1 [expr {$centre - 0.4}] $column [expr {$centre + 0.4}]
    foreach {lower upper} [list $s1p $s3p $s3n $s1n] {
        lassign [dict get $lower ring] x0 y0 x1 y1
        lassign [dict get $upper ring] - u0
        set y [expr {($y1 + $u0) / 2.0}]
        rect metal1 0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        vias [expr {$x0 + 0.1}] [expr {$y - 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.1}] 0 1
    }
    pin VSS metal1 0 [expr {[dict get $s1p top] - 0.15}] 0.5 [expr {[dict get $s1p top] + 0.15}]
}

proc draw_holdcaps {} {
    load tatsu_holdcaps -force

    # unit geometry, from the kit's 11.03 x 11.03 um cap_mim_m3_1
    set unit_width 12.89
    set unit_height 11.43
    set plate_left 0.395
    set plate_right 11.035
    set plate_centre 5.715
    set strip_right 12.87

    # array
    # every plate keeps 1.2 um to other metal3, which holds capm.2b and capm.11 on both decks
    set ring 1.0
    set gap 1.2
    set pitch_x 14.09
    set pitch_y 12.63
    set stub_offset 2.0

    # channel, measured from its centre line
    set line 0.4
    set line_space 0.8
    set offset [expr {($line + $line_space) / 2.0}]
    set via_centre [expr {$offset + $line / 2.0 + 0.4 + 0.59}]
    set bridge_end [expr {$via_centre + 0.71}]
    set shield [expr {$offset + $line / 2.0 + 0.7}]
    set channel [expr {2 * max($shield + $gap, $bridge_end + 0.2)}]

    set x0 [expr {$ring + $gap}]
    set y0 [expr {$ring + $gap}]
    set row_y [list $y0 [expr {$y0 + $pitch_y}]]
    lappend row_y [expr {[lindex $row_y 1] + $unit_height + $channel}]
    lappend row_y [expr {[lindex $row_y 2] + $pitch_y}]
    set width [expr {2 * $x0 + 5 * $pitch_x + $unit_width}]
    set height [expr {[lindex $row_y 3] + $unit_height + $gap + $ring}]
    set centre [expr {[lindex $row_y 1] + $unit_height + $channel / 2.0}]

    # common-centroid units, rows from the bottom
    set sides {
        {D D D D D D}
        {D N P P N D}
        {D P N N P D}
        {D D D D D D}
    }
    set count(P) 0
    set count(N) 0
    set count(D) 0
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set side [lindex $sides $row $column]
            set name C$side[incr count($side)]
            set x [expr {$x0 + $column * $pitch_x}]
            set y [lindex $row_y $row]
            device $name sky130_fd_pr__cap_mim_m3_1 $x $y w 11.03 l 11.03 nx 1 ny 1
            set unit($row,$column) [list $side $x $y]
        }
    }

    # substrate tap ring
    set tap 0.6
    foreach {x_a y_a x_b y_b} [list 0 0 $width $tap 0 [expr {$height - $tap}] $width $height \
            0 0 $tap $height [expr {$width - $tap}] 0 $width $height] {
        rect psd $x_a $y_a $x_b $y_b
        rect locali $x_a $y_a $x_b $y_b
        rect metal1 $x_a $y_a $x_b $y_b
    }
    rect psc 0.5 0.1 [expr {$width - 0.5}] 0.27
    rect psc 0.5 [expr {$height - 0.27}] [expr {$width - 0.5}] [expr {$height - 0.1}]
    rect psc 0.1 0.5 0.27 [expr {$height - 0.5}]
    rect psc [expr {$width - 0.27}] 0.5 [expr {$width - 0.1}] [expr {$height - 0.5}]
    rect mcon 0.35 0.35 [expr {$width - 0.35}] 0.52
    rect mcon 0.35 [expr {$height - 0.52}] [expr {$width - 0.35}] [expr {$height - 0.35}]
    rect mcon 0.35 0.35 0.52 [expr {$height - 0.35}]
    rect mcon [expr {$width - 0.52}] 0.35 [expr {$width - 0.35}] [expr {$height - 0.35}]

    # metal3 ring and shield on VSS
    rect metal3 0 0 $width $ring
    rect metal3 0 [expr {$height - $ring}] $width $height
    rect metal3 0 0 $ring $height
    rect metal3 [expr {$width - $ring}] 0 $width $height
    rect metal3 0 [expr {$centre - $shield}] $width [expr {$centre + $shield}]
    foreach {x y} [list 0.3 0.3 [expr {$width / 2.0}] 0.3 [expr {$width - 0.3}] 0.3 \
            0.3 [expr {$height - 0.3}] [expr {$width / 2.0}] [expr {$height - 0.3}] \
            [expr {$width - 0.3}] [expr {$height - 0.3}] 0.3 $centre [expr {$width - 0.3}] $centre] {
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # dummies tied to the ring
    foreach key [array names unit] {
        lassign $unit($key) side x y
        if {$side ne "D"} continue
        lassign [split $key ,] row column
        rect metal4 [expr {$x + 10.9}] [expr {$y + $plate_left}] [expr {$x + $strip_right}] [expr {$y + $plate_right}]
        if {$row == 0} {
            rect metal3 [expr {$x + 4}] $ring [expr {$x + 6}] $y
        } elseif {$row == 3} {
            rect metal3 [expr {$x + 4}] [expr {$y + $unit_height}] [expr {$x + 6}] [expr {$height - $ring}]
        } else {
            # mirrored about the centre line
            if {$row == 2} {
                set y_a [expr {$y + 7}]
            } else {
                set y_a [expr {$y + $unit_height - 9}]
            }
            if {$column == 0} {
                rect metal3 $ring $y_a $x [expr {$y_a + 2}]
            } else {
                rect metal3 [expr {$x + $unit_width}] $y_a [expr {$width - $ring}] [expr {$y_a + 2}]
            }
        }
    }

    # top-plate lines, TOPP above the centre line
    set line_y(P) [expr {$centre + $offset}]
    set line_y(N) [expr {$centre - $offset}]
    foreach side {P N} {
        set y_a [expr {$line_y($side) - $line / 2.0}]
        set y_b [expr {$line_y($side) + $line / 2.0}]
        rect metal4 0 $y_a $width $y_b
        pin TOP$side metal4 0 $y_a 1.0 $y_b
        pin TOP$side metal4 [expr {$width - 1.0}] $y_a $width $y_b
    }

    # top-plate stubs
    # the upper row's stubs sit right of the plate centre and the lower row's left of it, because
    # the two bridges of a middle column would otherwise share one x
    set upper_edge [expr {[lindex $row_y 2] + $plate_left + 0.205}]
    set lower_edge [expr {[lindex $row_y 1] + $plate_right - 0.205}]
    foreach row {1 2} {
        if {$row == 2} {
            set direction 1
            set near P
            set edge $upper_edge
        } else {
            set direction -1
            set near N
            set edge $lower_edge
        }
        for {set column 1} {$column <= 4} {incr column} {
            lassign $unit($row,$column) side x y
            set stub_x [expr {$x + $plate_centre + $direction * $stub_offset}]
            set x_a [expr {$stub_x - $line / 2.0}]
            set x_b [expr {$stub_x + $line / 2.0}]
            if {$side eq $near} {
                set start [expr {$line_y($side) - $direction * $line / 2.0}]
                rect metal4 $x_a [expr {min($start, $edge)}] $x_b [expr {max($start, $edge)}]
                continue
            }

            # bridge over the near line on metal5
            set via_near [expr {$centre + $direction * $via_centre}]
            set stub_start [expr {$via_near + $direction * 0.21}]
            rect metal4 $x_a [expr {min($stub_start, $edge)}] $x_b [expr {max($stub_start, $edge)}]
            rect via4 [expr {$stub_x - 0.59}] [expr {$via_near - 0.59}] [expr {$stub_x + 0.59}] [expr {$via_near + 0.59}]
            rect via4 [expr {$stub_x - 0.59}] [expr {$line_y($side) - 0.59}] [expr {$stub_x + 0.59}] [expr {$line_y($side) + 0.59}]
            set far [expr {$line_y($side) - $direction * 0.71}]
            set end [expr {$via_near + $direction * 0.71}]
            rect metal5 [expr {$stub_x - 0.8}] [expr {min($far, $end)}] [expr {$stub_x + 0.8}] [expr {max($far, $end)}]
        }
    }

    # bottom-plate lines under the rows, mirrored about the centre line
    set link_x(P) [expr {$x0 + 3}]
    set link_x(N) [expr {$x0 + 5}]
    set start [expr {$link_x(P) - 0.25}]
    set upper [lindex $row_y 2]
    set lower_top [expr {[lindex $row_y 1] + $unit_height}]
    set bottom_y(P,2) [expr {$upper + 2}]
    set bottom_y(N,2) [expr {$upper + 4}]
    set bottom_y(N,1) [expr {$lower_top - 2}]
    set bottom_y(P,1) [expr {$lower_top - 4}]
    foreach {side row last_column from} [list P 2 4 0 N 1 4 0 N 2 3 $start P 1 3 $start] {
        set y $bottom_y($side,$row)
        set end [expr {[lindex $unit($row,$last_column) 1] + 12.25}]
        rect metal2 $from [expr {$y - 0.25}] $end [expr {$y + 0.25}]
        for {set column 1} {$column <= 4} {incr column} {
            lassign $unit($row,$column) unit_side x
            if {$unit_side eq $side} {
                # magic checks the via2 enclosure against this cell's metal3 alone, not the kit cell's plate
                rect metal3 [expr {$x + 11.35}] [expr {$y - 0.3}] [expr {$x + 12.25}] [expr {$y + 0.3}]
                rect via2 [expr {$x + 11.45}] [expr {$y - 0.2}] [expr {$x + 12.15}] [expr {$y + 0.2}]
            }
        }
    }
    pin BOTP metal2 0 [expr {$bottom_y(P,2) - 1}] 2 [expr {$bottom_y(P,2) + 1}]
    pin BOTN metal2 0 [expr {$bottom_y(N,1) - 1}] 2 [expr {$bottom_y(N,1) + 1}]

    # links across the channel under the left dummies, one crossing each
    foreach {side low high} {P 1 2 N 1 2} {
        set x $link_x($side)
        set y_a $bottom_y($side,$low)
        set y_b $bottom_y($side,$high)
        rect metal1 [expr {$x - 0.25}] [expr {$y_a - 0.25}] [expr {$x + 0.25}] [expr {$y_b + 0.25}]
        foreach y [list $y_a $y_b] {
            rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }

    pin VSS metal3 0 [expr {$centre - $shield}] $ring [expr {$centre + $shield}]
    return [lmap value [list 0 0 $width $height $centre] {format %.3f $value}]
}

proc draw_bootdrv {} {
    load tatsu_bootdrv -force

    set width 45.7
    set height 20.4
    set center [expr {$width / 2.0}]

    # half a is drawn right of the center line and half b is its mirror image,
    # so the lambdas take u, the distance from the center line
    set span {{u0 u1} {
        upvar 1 center center side side
        if {$side > 0} {
            return [list [format %.3f [expr {$center + $u0}]] [format %.3f [expr {$center + $u1}]]]
        }
        return [list [format %.3f [expr {$center - $u1}]] [format %.3f [expr {$center - $u0}]]]
    }}
    set draw {{layer u0 y0 u1 y1} {
        upvar 1 center center side side span span
        lassign [apply $span $u0 $u1] x0 x1
        rect $layer $x0 $y0 $x1 $y1
    }}
    set tag {{name layer u0 y0 u1 y1} {
        upvar 1 center center side side span span
        lassign [apply $span $u0 $u1] x0 x1
        net $name $layer $x0 $y0 $x1 $y1
    }}
    set mos {{name type u y size params} {
        upvar 1 center center side side
        if {$side > 0} {
            set x [expr {$center + $u}]
        } else {
            set x [expr {$center - $u - $size}]
        }
        device $name $type [format %.3f $x] $y {*}$params
    }}
    # via1 in the middle of a vertical wire where it meets a track
    set tap {{u0 u1 band} {
        upvar 1 center center side side draw draw span span
        set u [expr {($u0 + $u1) / 2.0}]
        set y [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
        apply $draw via1 [expr {$u - 0.13}] [expr {$y - 0.13}] [expr {$u + 0.13}] [expr {$y + 0.13}]
    }}

    set gate_up {nf 1 m 1 guard 1 botc 0 viagb 100}
    set gate_down {nf 1 m 1 guard 1 topc 0}

    foreach side {1 -1} half {a b} name {A B} input {INB IN} own {OUT OUTB} other {OUTB OUT} {
        if {$side > 0} {
            set input_band {8.0 8.4}
            set own_band {11.6 12.6}
            set other_band {10.8 11.2}
        } else {
            set input_band {7.2 7.6}
            set own_band {10.8 11.2}
            set other_band {11.6 12.0}
        }
        lassign $input_band input_low input_high
        lassign $own_band own_low own_high
        lassign $other_band other_low other_high

        # boost capacitor, its bottom-plate contact column towards the center line
        if {$side > 0} {
            device CB$name sky130_fd_pr__cap_mim_m3_1 [expr {$center + 0.25}] 0.6 w 18.8 l 18.8 nx 1 ny 1
            select cell CB$name
            sideways
            select cell CB$name
            move to [expr {$center + 0.25}] 0.6
            select clear
        } else {
            device CB$name sky130_fd_pr__cap_mim_m3_1 [expr {$center - 20.91}] 0.6 w 18.8 l 18.8 nx 1 ny 1
        }

        # top row under VDD
        apply $mos MK1$name sky130_fd_pr__pfet_01v8_lvt 0 16.26 2.31 [list w 2 l 0.35 {*}$gate_down]
        apply $mos MD1P$name sky130_fd_pr__pfet_01v8 3.58 17.42 2.46 [list w 0.84 l 0.5 {*}$gate_down viagt 100]
        apply $mos MD2P$name sky130_fd_pr__pfet_01v8 6.04 17.42 2.11 [list w 0.84 l 0.15 {*}$gate_down viagt 100]

        # the RAIL and VDD wells reach the top edge, so that a copy flipped onto the
        # VDD rail merges with them instead of leaving a gap under the nwell spacing
        apply $draw nwell 0 20.1 2.31 20.4
        apply $draw nwell 3.58 20.1 8.15 20.4

        # bottom row on VSS
        apply $mos MK2$name sky130_fd_pr__nfet_01v8 0.3 0.3 2.11 [list w 1 l 0.15 {*}$gate_up]
        apply $mos MD1N$name sky130_fd_pr__nfet_01v8 3.755 0.3 2.11 [list w 0.42 l 0.15 {*}$gate_up]
        apply $mos MD2N$name sky130_fd_pr__nfet_01v8 6.04 0.3 2.11 [list w 0.84 l 0.15 {*}$gate_up]
        apply $mos MN2$name sky130_fd_pr__nfet_01v8 8.5 0.3 2.11 [list w 2 l 0.15 {*}$gate_up]
        apply $mos MN1$name sky130_fd_pr__nfet_01v8 10.61 0.3 2.11 [list w 2 l 0.15 {*}$gate_up]
        apply $mos MC$name sky130_fd_pr__nfet_01v8 12.72 0.3 2.11 [list w 2 l 0.15 {*}$gate_up]

        # output switches in their own well on the top plate, with the precharge switch beside it
        apply $mos MO2$name sky130_fd_pr__pfet_01v8 14.88 15.71 2.11 [list w 2 l 0.15 {*}$gate_down]
        apply $mos MO1$name sky130_fd_pr__pfet_01v8 16.99 17.29 2.11 [list w 0.42 l 0.15 {*}$gate_down]
        apply $mos MP$name sky130_fd_pr__nfet_01v8_lvt 19.5 13.76 2.11 [list w 4 l 0.15 {*}$gate_down]

        # kick devices and the bottom plate
        apply $draw metal1 0 18.6 0.95 18.9
        apply $draw mcon 0.18 18.665 0.35 18.835
        apply $draw metal1 0.55 9.6 0.85 17.6
        apply $tap 0.55 0.85 {9.6 10.4}
        apply $draw metal1 1.0 8.8 1.31 17.0
        apply $tap 1.0 1.31 {8.8 9.2}
        apply $draw metal1 1.325 18.0 1.625 18.4
        apply $draw via1 1.345 18.07 1.605 18.33
        apply $tag bottom_$half metal2 1.3 18.0 1.66 18.4
        apply $draw via2 1.335 18.06 1.615 18.34
        apply $draw metal1 1.02 0.75 1.25 1.1
        apply $draw metal1 1.425 1.35 1.725 1.75
        apply $draw via1 1.445 1.42 1.705 1.68
        apply $draw metal2 1.4 1.35 1.76 1.75
        apply $draw via2 1.435 1.41 1.715 1.69
        apply $draw metal1 1.21 2.2 1.5 $input_high
        apply $tap 1.21 1.5 $input_band

        # delay inverters
        apply $draw metal1 4.3 19.3 4.53 19.7
        apply $draw metal1 4.475 0.75 4.705 1.1
        apply $draw metal1 4.665 1.62 4.955 18.315
        apply $tap 4.665 4.955 $input_band
        apply $draw metal1 4.915 1.04 5.49 1.46
        apply $draw metal1 5.09 18.94 5.49 19.36
        apply $draw metal1 5.19 1.04 5.49 19.36
        apply $tag late_${half}_n metal1 5.19 5.5 7.24 5.8
        apply $draw metal1 6.76 19.3 6.99 19.7
        apply $draw metal1 6.76 0.75 6.99 1.1
        apply $draw metal1 6.95 2.04 7.24 18.315
        apply $draw metal1 7.2 1.04 7.69 1.46
        apply $draw metal1 7.2 18.94 7.69 19.36
        apply $draw metal1 7.39 1.04 7.69 19.36
        apply $tap 7.39 7.69 {8.8 9.2}

        # pull-down stack
        apply $draw metal1 9.22 0.75 9.45 1.1
        apply $draw metal1 9.41 3.2 9.7 $input_high
        apply $tap 9.41 9.7 $input_band
        apply $tag tail_$half metal1 9.66 1.6 11.56 2.0
        apply $draw metal1 11.52 3.2 11.81 9.2
        apply $tap 11.52 11.81 {8.8 9.2}
        apply $tag pull_$half metal1 11.77 1.6 13.67 2.0
        apply $draw metal1 13.63 3.2 13.92 19.7
        apply $draw metal1 13.88 2.4 14.38 3.0
        apply $draw metal1 14.08 1.04 14.38 $own_high
        apply $tap 14.08 14.38 $own_band

        # output switch drains and gates
        apply $draw metal1 15.34 17.0 15.83 17.4
        apply $draw metal1 15.34 $own_low 15.64 17.4
        apply $tap 15.34 15.64 $own_band
        apply $draw metal1 18.15 18.39 18.64 18.81
        apply $draw metal1 18.34 $own_low 18.64 18.81
        apply $tap 18.34 18.64 $own_band
        apply $draw metal1 15.79 8.8 16.08 16.605
        apply $tap 15.79 16.08 {8.8 9.2}
        apply $draw metal1 17.9 $input_low 18.19 18.185
        apply $tap 17.9 18.19 $input_band

        # precharge switch, with its guard ring strapped down to VSS at the edge
        apply $draw metal1 20.41 $other_low 20.7 14.65
        apply $tap 20.41 20.7 $other_band
        apply $draw metal1 20.66 17.0 21.15 17.4
        apply $draw metal1 20.85 9.6 21.15 17.4
        apply $tap 20.85 21.15 {9.6 10.4}
        apply $draw mcon 21.05 19.2 21.22 19.37
        apply $draw metal1 21.0 19.14 22.0 19.43
        apply $draw metal1 21.7 0.8 22.0 19.43

        # top plate to the output switch sources and well, and to the precharge drain.
        # the metal3 landing stays 1.39 um from capm, where capm.11 asks for 1.34.
        apply $draw metal1 16.04 18.7 17.94 19.43
        apply $draw mcon 16.4 19.2 16.57 19.37
        apply $draw mcon 17.4 19.2 17.57 19.37
        apply $draw metal1 17.66 18.4 17.98 18.8
        apply $draw via1 17.69 18.47 17.95 18.73
        apply $draw metal1 20.175 18.4 20.495 18.8
        apply $draw via1 20.205 18.47 20.465 18.73
        apply $tag top_$half metal2 17.6 18.4 22.7 18.8
        apply $draw metal3 22.1 18.2 22.7 19.0
        apply $draw via2 22.26 18.46 22.54 18.74
        apply $draw via3 22.24 18.44 22.56 18.76
        apply $draw metal4 20.3 18.2 22.7 19.0

        # tracks of this half
        apply $tag late_$half metal2 0.95 8.8 16.13 9.2
    }

    # tracks across both halves
    rect metal2 0 8.0 [expr {$center + 18.25}] 8.4
    rect metal2 [expr {$center - 18.7}] 10.8 $width 11.2
    rect metal2 [expr {$center - 20.75}] 11.6 [expr {$center + 14.0}] 12.0
    rect metal2 [expr {$center + 14.0}] 11.6 $width 12.6
    rect metal2 0 7.2 [expr {$center - 1.15}] 7.6

    pin IN metal2 0 7.2 1.0 7.6
    pin INB metal2 0 8.0 1.0 8.4
    pin OUT metal2 [expr {$width - 1.0}] 11.6 $width 12.6
    pin OUTB metal2 [expr {$width - 1.0}] 10.8 $width 11.2
    pin RAIL metal2 0 9.6 $width 10.4
    pin VDD metal1 0 [expr {$height - 0.8}] $width $height
    pin VSS metal1 0 0 $width 0.8
}

# gate load of nf 1 devices in parallel, the gate contacts at one end joined by a metal1 bar that reaches the
# driver's track at track_y, sources and drains tied to the guard ring's metal1 at the other end (on a VSS rail)
proc gate_load {prefix count width x y flipped track_y} {
    set height [expr {$width + 1.79}]
    if {$flipped} {
        set options {topc 0 botc 1 viagt 100}
        set strip_end [expr {$y + $height - 0.3}]
        set strip_start [expr {$y + $height - 0.74}]
        set pad_low [expr {$y + 0.66}]
        set pad_high [expr {$y + 0.89}]
    } else {
        set options {topc 1 botc 0 viagb 100}
        set strip_end [expr {$y + 0.3}]
        set strip_start [expr {$y + 0.74}]
        set pad_low [expr {$y + $width + 0.9}]
        set pad_high [expr {$y + $width + 1.13}]
    }
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x + 2.11 * $i}]
        device $prefix$i sky130_fd_pr__nfet_01v8_lvt $left $y w $width l 0.15 nf 1 m 1 guard 1 {*}$options
        foreach offset {0.72 1.16} {
            rect metal1 [expr {$left + $offset}] [expr {min($strip_end, $strip_start)}] [expr {$left + $offset + 0.23}] [expr {max($strip_end, $strip_start)}]
        }
    }
    set right [expr {$x + 2.11 * ($count - 1) + 1.25}]
    set bar [list [expr {$x + 0.86}] [expr {min($track_y, $pad_low)}] $right [expr {max($track_y, $pad_high)}]]
    rect metal1 {*}$bar
    return $bar
}

# a driver pin between heights low and high of the cell, in either orientation
proc level {y flipped low high} {
    if {$flipped} {
        return [list [expr {$y + 20.4 - $high}] [expr {$y + 20.4 - $low}]]
    }
    return [list [expr {$y + $low}] [expr {$y + $high}]]
}

proc draw_core {} {
    draw_switches
    set array [draw_holdcaps]
    lassign $array - - array_width array_height centre
    draw_bootdrv

    load tatsu_core -force
    set switches_x 61.5
    set driver_height 20.4
    set driver_width 45.7
    set array_x [expr {$switches_x + 12.5}]

    # switch column beside the array, its mirror line on the channel
    place tatsu_switches xswitches $switches_x [expr {$centre - 30.0 + 2.7}]
    place tatsu_holdcaps xcaps $array_x 0
    set dy [expr {$centre - 30.0}]
    set edge [expr {$switches_x + 10.5}]

    # drivers stacked at the left edge, every other one flipped onto the shared rail
    set base [expr {$centre - 1.5 * $driver_height}]
    set drivers [list xg1 0 G1 P1 P1B xg1e 1 G1E P1E P1EB xg2 0 G2 P2 P2B]
    set row 0
    foreach {name flipped gate in inb} $drivers {
        set y [expr {$base + $row * $driver_height}]
        set band($gate) $y
        if {$flipped} {
            place tatsu_bootdrv $name 0 $y upsidedown
        } else {
            place tatsu_bootdrv $name 0 $y
        }
        incr row
    }

    set trunk(G2) 0.3
    set trunk(G1) 1.1
    set trunk(G1E) 1.9
    set loads [dict create G1 {9 4 {} 0} G1E {9 4 6 2} G2 {9 4 4 1}]
    foreach {name flipped gate in inb} $drivers {
        set y $band($gate)
        lassign [level $y $flipped 11.6 12.6] out_low out_high
        lassign [level $y $flipped 10.8 11.2] dummy_low dummy_high
        lassign [level $y $flipped 7.2 7.6] in_low in_high
        lassign [level $y $flipped 8.0 8.4] inb_low inb_high
        pin $in metal2 0 $in_low 1.0 $in_high
        pin $inb metal2 0 $inb_low 1.0 $inb_high

        # boosted gate to its trunk in the switch column
        set trunk_x [expr {$switches_x + $trunk($gate)}]
        rect metal2 $driver_width $out_low [expr {$trunk_x + 0.4}] $out_high
        rect metal3 $trunk_x $out_low [expr {$trunk_x + 0.4}] $out_high
        vias $trunk_x $out_low [expr {$trunk_x + 0.4}] $out_high 2 3
        net $gate metal2 [expr {$driver_width + 0.2}] $out_low [expr {$driver_width + 1.2}] $out_high

        # dummy load on the unused output, then the pad of the boosted gate
        lassign [dict get $loads $gate] dummy_width dummy_count pad_width pad_count
        set load_y [expr {$flipped ? $y + 20.4 - 0.2 - ($dummy_width + 2.1) : $y + 0.2}]
        set track [expr {$flipped ? $dummy_low : $dummy_high}]
        set bar [gate_load ${name}_dummy $dummy_count $dummy_width 46.5 $load_y $flipped $track]
        rect metal2 $driver_width $dummy_low [expr {[lindex $bar 0] + 0.5}] $dummy_high
        vias [expr {[lindex $bar 0] + 0.05}] [expr {$dummy_low + 0.05}] [expr {[lindex $bar 0] + 0.45}] [expr {$dummy_high - 0.05}] 1 2
        net ${gate}_dummy metal2 [expr {$driver_width + 0.2}] $dummy_low [expr {$driver_width + 0.7}] $dummy_high
        if {$pad_count > 0} {
            set pad_y [expr {$flipped ? $y + 20.4 - 0.2 - ($pad_width + 2.1) : $y + 0.2}]
            set track [expr {$flipped ? $out_low : $out_high}]
            set bar [gate_load ${name}_pad $pad_count $pad_width 55.5 $pad_y $flipped $track]
            vias [expr {[lindex $bar 0] + 0.05}] [expr {$out_low + 0.3}] [expr {[lindex $bar 0] + 0.45}] [expr {$out_high - 0.3}] 1 2
        }
    }
    set g1_low [lindex [level $band(G1) 0 11.6 12.6] 0]
    rect metal3 [expr {$switches_x + $trunk(G1)}] $g1_low [expr {$switches_x + $trunk(G1) + 0.4}] [expr {$centre - 16.0}]

    # supplies of the drivers: VSS rails out to the strap, VDD and RAIL straps on metal3 at the left
    foreach y [list $base [expr {$base + 2 * $driver_height}]] {
        rect metal1 $driver_width [expr {$y - 0.8}] [expr {$switches_x - 0.4}] [expr {$y + 0.8}]
    }
    rect metal1 $driver_width $base [expr {$switches_x - 0.4}] [expr {$base + 0.8}]
    set top_edge [expr {$base + 3 * $driver_height}]
    rect metal3 -2.0 [expr {$base + 19.6}] -1.0 $top_edge
    foreach y [list [expr {$base + 19.6}] [expr {$top_edge - 0.8}]] {
        rect metal1 -2.0 $y 0 [expr {$y + 0.8}]
        vias -1.9 [expr {$y + 0.1}] -1.1 [expr {$y + 0.7}] 1 3
    }
    pin VDD metal3 -2.0 [expr {$top_edge - 3.0}] -1.0 $top_edge
    rect metal3 -3.6 [expr {$base + 9.0}] -2.6 [expr {$base + 51.0}]
    set row 0
    foreach {name flipped gate in inb} $drivers {
        lassign [level $band($gate) $flipped 9.6 10.4] rail_low rail_high
        rect metal2 -3.6 $rail_low 0 $rail_high
        vias -3.5 [expr {$rail_low + 0.1}] -2.7 [expr {$rail_high - 0.1}] 2 3
    }
    pin RAIL metal3 -3.6 [expr {$base + 9.0}] -2.6 [expr {$base + 12.0}]

    # top plates: switch stubs to the channel lines on metal4
    foreach {name line stub} [list TOPP [expr {$centre + 0.6}] [expr {33.55 + $dy}] TOPN [expr {$centre - 0.6}] [expr {26.45 + $dy}]] {
        set low [expr {min($line, $stub) - 0.2}]
        set high [expr {max($line, $stub) + 0.2}]
        rect metal4 [expr {$edge - 0.4}] $low [expr {$edge + 0.4}] $high
        rect metal4 [expr {$edge - 0.4}] [expr {$line - 0.2}] [expr {$array_x + 1.0}] [expr {$line + 0.2}]
    }

    # bottom plates on metal2
    foreach {name pin bus} [list BOTP [expr {$centre + 4.7}] [expr {41.45 + $dy}] BOTN [expr {$centre - 4.7}] [expr {18.55 + $dy}]] {
        set low [expr {min($pin, $bus) - 0.5}]
        set high [expr {max($pin, $bus) + 0.5}]
        rect metal2 [expr {$edge - 0.3}] $low [expr {$edge + 0.7}] $high
        rect metal2 [expr {$edge - 0.3}] [expr {$pin - 1.0}] [expr {$array_x + 2.0}] [expr {$pin + 1.0}]
    }

    # VSS: a strap under the core, the array's ring and the switches' guard rings
    set strap_x [expr {$switches_x - 1.2}]
    rect metal1 $strap_x $base [expr {$strap_x + 0.8}] [expr {$base + 2 * $driver_height + 0.8}]
    rect metal1 $strap_x [expr {$base - 0.4}] [expr {$array_x + $array_width}] [expr {$base + 0.6}]
    foreach x [list [expr {$array_x + 20.0}] [expr {$array_x + $array_width - 20.0}]] {
        rect metal1 $x $base [expr {$x + 2.0}] 0.9
        vias [expr {$x + 0.2}] 0.1 [expr {$x + 1.8}] 0.9 1 3
    }
    rect metal1 $strap_x $base [expr {$strap_x + 0.8}] [expr {46.85 + $dy}]
    foreach y [list [expr {46.7 + $dy}] [expr {13.3 + $dy}]] {
        rect metal1 $strap_x [expr {$y - 0.15}] [expr {$switches_x + 0.5}] [expr {$y + 0.15}]
    }
    pin VSS metal1 $strap_x [expr {$base - 0.4}] [expr {$array_x + $array_width}] [expr {$base + 0.6}]

    # ports of the switches and the array
    set top [expr {57.3 + $dy}]
    set bottom [expr {2.7 + $dy}]
    pin INP metal3 [expr {$switches_x + 2.7}] [expr {$top - 1.0}] [expr {$switches_x + 3.1}] $top
    pin OUTP metal3 [expr {$switches_x + 3.5}] [expr {$top - 1.0}] [expr {$switches_x + 3.9}] $top
    pin INN metal3 [expr {$switches_x + 2.7}] $bottom [expr {$switches_x + 3.1}] [expr {$bottom + 1.0}]
    pin OUTN metal3 [expr {$switches_x + 3.5}] $bottom [expr {$switches_x + 3.9}] [expr {$bottom + 1.0}]
    pin VX metal2 $switches_x [expr {$centre - 0.2}] [expr {$switches_x + 0.5}] [expr {$centre + 0.2}]
    set right [expr {$array_x + $array_width}]
    pin TOPP metal4 [expr {$right - 1.0}] [expr {$centre + 0.4}] $right [expr {$centre + 0.8}]
    pin TOPN metal4 [expr {$right - 1.0}] [expr {$centre - 0.8}] $right [expr {$centre - 0.4}]
    net BOTP metal2 [expr {$edge - 0.3}] [expr {$centre + 4.2}] [expr {$edge + 0.7}] [expr {$centre + 5.2}]
    net BOTN metal2 [expr {$edge - 0.3}] [expr {$centre - 5.2}] [expr {$edge + 0.7}] [expr {$centre - 4.2}]
    net G1 metal3 [expr {$switches_x + 1.1}] [expr {$centre + 10.0}] [expr {$switches_x + 1.5}] [expr {$centre + 11.0}]
    net G1E metal3 [expr {$switches_x + 1.9}] [expr {$centre + 2.0}] [expr {$switches_x + 2.3}] [expr {$centre + 3.0}]
    net G2 metal3 [expr {$switches_x + 0.3}] [expr {$centre + 20.0}] [expr {$switches_x + 0.7}] [expr {$centre + 21.0}]
}

draw_core
select top cell
gds write build/layout/tatsu_core.gds
quit -noprompt
