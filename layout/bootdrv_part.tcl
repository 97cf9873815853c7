proc draw_bootdrv {} {
    load tatsu_bootdrv -force

    set width 45.7
    set height 20.4
    set center [expr {$width / 2.0}]

    # half a is drawn right of the center line and half b is its mirror image,
    # so the lambdas take u, the distance from the center line
    set draw {{layer u0 y0 u1 y1} {
        upvar 1 center center side side
        if {$side > 0} {
            set x0 [expr {$center + $u0}]
            set x1 [expr {$center + $u1}]
        } else {
            set x0 [expr {$center - $u1}]
            set x1 [expr {$center - $u0}]
        }
        rect $layer [format %.3f $x0] $y0 [format %.3f $x1] $y1
    }}
    set tag {{name layer u0 y0 u1 y1} {
        upvar 1 center center side side
        if {$side > 0} {
            set x0 [expr {$center + $u0}]
            set x1 [expr {$center + $u1}]
        } else {
            set x0 [expr {$center - $u1}]
            set x1 [expr {$center - $u0}]
        }
        net $name $layer [format %.3f $x0] $y0 [format %.3f $x1] $y1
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
        upvar 1 center center side side draw draw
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
        apply $mos MD1P$name sky130_fd_pr__pfet_01v8 3.58 17.84 2.46 [list w 0.42 l 0.5 {*}$gate_down viagt 100]
        apply $mos MD2P$name sky130_fd_pr__pfet_01v8 6.04 17.42 2.11 [list w 0.84 l 0.15 {*}$gate_down viagt 100]

        # the RAIL and VDD wells reach the top edge, so that a copy flipped onto the
        # VDD rail merges with them instead of leaving a gap under the nwell spacing
        apply $draw nwell 0 20.1 2.31 20.4
        apply $draw nwell 3.58 20.1 8.15 20.4

        # bottom row on VSS
        apply $mos MK2$name sky130_fd_pr__nfet_01v8 0.3 0.3 2.11 [list w 1 l 0.15 {*}$gate_up]
        apply $mos MD1N$name sky130_fd_pr__nfet_01v8 3.755 0.3 2.11 [list w 0.42 l 0.15 {*}$gate_up]
        apply $mos MD2N$name sky130_fd_pr__nfet_01v8 6.04 0.3 2.11 [list w 0.42 l 0.15 {*}$gate_up]
        apply $mos MN2$name sky130_fd_pr__nfet_01v8 8.5 0.3 2.11 [list w 2 l 0.15 {*}$gate_up]
        apply $mos MN1$name sky130_fd_pr__nfet_01v8 10.61 0.3 2.11 [list w 2 l 0.15 {*}$gate_up]
        apply $mos MC$name sky130_fd_pr__nfet_01v8 12.72 0.3 2.11 [list w 2 l 0.15 {*}$gate_up]

        # output switches in their own well on the top plate, with the precharge switch beside it
        apply $mos MO2$name sky130_fd_pr__pfet_01v8 14.88 15.71 2.11 [list w 2 l 0.15 {*}$gate_down]
        apply $mos MO1$name sky130_fd_pr__pfet_01v8 16.99 17.29 2.11 [list w 0.42 l 0.15 {*}$gate_down]
        apply $mos MP$name sky130_fd_pr__nfet_01v8_lvt 19.5 15.76 2.11 [list w 2 l 0.15 {*}$gate_down]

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
        apply $draw metal1 4.665 1.62 4.955 18.735
        apply $tap 4.665 4.955 $input_band
        apply $draw metal1 4.915 1.04 5.49 1.46
        apply $draw metal1 5.09 18.94 5.49 19.36
        apply $draw metal1 5.19 1.04 5.49 19.36
        apply $tag late_${half}_n metal1 5.19 5.5 7.24 5.8
        apply $draw metal1 6.76 19.3 6.99 19.7
        apply $draw metal1 6.76 0.75 6.99 1.1
        apply $draw metal1 6.95 1.62 7.24 18.315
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
        apply $draw metal1 20.41 $other_low 20.7 16.65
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
