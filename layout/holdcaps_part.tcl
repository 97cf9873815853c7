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
