# LC core (lc_core): cross-coupled pair, fixed MIMs to vss and two mirrored varactor sides
#
# Drawn for the left side of the top cell. Coordinates are in um with the origin at the lower
# left corner. The cell is symmetric about x = 86, with the N side the P side mirrored about
# that line.

namespace eval lc_core {
    variable schematic [file normalize [file join [file dirname [info script]] .. circuit \
            lc_core.spice]]
}

# Schematic

# Instances of lc_core in the schematic, as a dict of name -> parameter dict
proc lc_instances {} {
    set instances [dict create]
    dict for {name instance} [draw::read_instances $lc_core::schematic lc_core] {
        dict set instances $name [dict get $instance params]
    }
    return $instances
}

# Count and size {units w l} of the fixed tank capacitors on one side (xcf_p*, mirrored by
# xcf_n*). Every unit is drawn alike, so all of them must agree.
proc lc_fixed_units {} {
    set instances [lc_instances]
    set sizes {}
    foreach side {p n} {
        set names [lsearch -all -inline -glob [dict keys $instances] xcf_${side}*]
        if {[llength $names] == 0} {
            error "no xcf_${side} units in lc_core of $lc_core::schematic"
        }
        lappend counts [llength $names]
        foreach name $names {
            set params [dict get $instances $name]
            lappend sizes [list [dict get $params w] [dict get $params l]]
        }
    }
    if {[lindex $counts 0] != [lindex $counts 1]} {
        error "xcf_p and xcf_n differ in number: $counts"
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "xcf units differ in size: [lsort -unique $sizes]"
    }
    return [list [lindex $counts 0] {*}[lindex $sizes 0]]
}

# One varactor side
#
# Two columns of three 30 um MIM units above their two varactor units and gate resistor: the
# low group (gate gl) at x 0, the high group (gate gh) at x 33.5. The bottom plates of a column
# and its gate wiring share one metal3 sheet. The tank (top plates) is a metal5 sheet over both
# columns. Supply, control and bias straps run down on metal2 to the buses of lc_core, with
# their via2 already placed at the bus heights.

proc draw_varactor_side {} {
    load varactor_side

    set capacitor [draw::device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
    set varactor [draw::device sky130_fd_pr__pfet_01v8 w 5 l 0.5 nf 30 botc 0 guard 1]
    set resistor [draw::device sky130_fd_pr__res_high_po_0p35 w 0.35 l 2.2 guard 1]

    # bus heights in lc_core
    set bus(vss) {1.0 3.0}
    set bus(vdd) {4.0 6.0}
    set bus(vcont) {7.0 9.0}
    set bus(vb_low) {10.0 12.0}
    set bus(vb_high) {13.0 15.0}

    foreach column {0 33.5} bias {vb_low vb_high} {
        # capacitor column
        foreach row {41.0 72.6 104.2} {
            draw::put $capacitor [expr {$column + 15.93}] [expr {$row + 15.2}]
        }

        # Top plates reach the tank sheet through via4 rows between the units, because Magic
        # does not allow a via4 over the MIM contact.
        foreach {low high} {39.0 41.8 70.5 73.5 102.1 105.1 133.8 136.0} {
            draw::paint m4 [expr {$column + 0.6}] $low [expr {$column + 29.9}] $high
        }
        foreach center {39.79 72.0 103.6 135.21} {
            draw::kit_via via4 [expr {$column + 1.0}] [expr {$center - 0.59}] \
                [expr {$column + 29.5}] [expr {$center + 0.59}]
        }
        draw::paint m3 $column 22.0 [expr {$column + 31.86}] 134.6

        # varactor units, gate on the top bar, source and drain on the bottom bar
        set unit_x [expr {$column + 13.0}]
        foreach unit_y {26.0 34.5} {
            draw::put $varactor $unit_x $unit_y
            draw::paint m1 [expr {$unit_x - 11.685}] [expr {$unit_y + 2.525}] \
                [expr {$unit_x + 11.685}] [expr {$unit_y + 2.9}]
            foreach offset {-8.0 -3.0 2.0 7.0} {
                set x [expr {$unit_x + $offset}]
                draw::kit_via via1 [expr {$x - 0.5}] [expr {$unit_y + 2.58}] \
                    [expr {$x + 0.5}] [expr {$unit_y + 2.845}]
                draw::kit_via via2 [expr {$x - 0.5}] [expr {$unit_y + 2.57}] \
                    [expr {$x + 0.5}] [expr {$unit_y + 2.855}]
            }
            draw::paint m1 [expr {$unit_x - 11.965}] [expr {$unit_y - 3.0}] \
                [expr {$unit_x + 11.965}] [expr {$unit_y - 2.68}]
            draw::kit_via via1 [expr {$unit_x - 11.91}] [expr {$unit_y - 2.97}] \
                [expr {$unit_x - 11.45}] [expr {$unit_y - 2.71}]

            # well tie on the right side of the ring
            draw::box [expr {$unit_x + 12.335}] [expr {$unit_y - 2.5}] \
                [expr {$unit_x + 12.505}] [expr {$unit_y + 2.5}]
            sky130::mcon_draw vert
            draw::paint m1 [expr {$unit_x + 12.305}] [expr {$unit_y - 2.0}] \
                [expr {$unit_x + 12.95}] [expr {$unit_y + 2.0}]
            draw::kit_via via1 [expr {$unit_x + 12.4}] [expr {$unit_y - 1.9}] \
                [expr {$unit_x + 12.85}] [expr {$unit_y + 1.9}]
        }

        # gate resistor, top end to the gate sheet
        set res_x [expr {$column + 28.5}]
        set res_y 30.25
        draw::put $resistor $res_x $res_y
        draw::paint m1 [expr {$res_x - 0.2}] [expr {$res_y + 1.1}] \
            [expr {$res_x + 0.2}] [expr {$res_y + 3.1}]
        draw::kit_via via1 [expr {$res_x - 0.15}] [expr {$res_y + 1.3}] \
            [expr {$res_x + 0.15}] [expr {$res_y + 2.9}]
        draw::kit_via via2 [expr {$res_x - 0.15}] [expr {$res_y + 1.35}] \
            [expr {$res_x + 0.15}] [expr {$res_y + 2.85}]
        draw::paint m1 [expr {$res_x - 0.2}] [expr {$res_y - 3.1}] \
            [expr {$res_x + 0.2}] [expr {$res_y - 1.1}]
        draw::kit_via via1 [expr {$res_x - 0.15}] [expr {$res_y - 2.9}] \
            [expr {$res_x + 0.15}] [expr {$res_y - 1.3}]
        draw::box [expr {$res_x + 0.655}] [expr {$res_y - 2.5}] \
            [expr {$res_x + 0.825}] [expr {$res_y + 2.5}]
        sky130::mcon_draw vert
        draw::paint m1 [expr {$res_x + 0.625}] [expr {$res_y - 2.0}] \
            [expr {$res_x + 1.35}] [expr {$res_y + 2.0}]
        draw::kit_via via1 [expr {$res_x + 0.75}] [expr {$res_y - 1.9}] \
            [expr {$res_x + 1.25}] [expr {$res_y + 1.9}]

        # straps down to the buses
        set straps [list \
            vcont [expr {$unit_x - 11.96}] [expr {$unit_x - 11.4}] [expr {34.5 - 2.66}] \
            vdd [expr {$unit_x + 12.4}] [expr {$unit_x + 12.85}] [expr {34.5 + 1.95}] \
            $bias [expr {$res_x - 0.25}] [expr {$res_x + 0.25}] [expr {$res_y - 1.25}] \
            vss [expr {$res_x + 0.75}] [expr {$res_x + 1.25}] [expr {$res_y + 1.95}]]
        foreach {net x1 x2 top} $straps {
            lassign $bus($net) low high
            draw::paint m2 $x1 $low $x2 $top
            draw::kit_via via2 $x1 [expr {$low + 0.3}] $x2 [expr {$high - 0.3}]
        }
    }

    # tank sheet
    draw::paint m5 0.2 38.5 65.36 136.0
}

# The core

# Pair unit (nfet_01v8, w 5, nf 6) at its centre. Even source/drain strips are sources, odd ones
# drains. The gate contacts alternate between top and bottom, so both rows of contacts get a
# metal1 bar, and the two bars meet on metal2 verticals at the unit's sides.
proc lc_pair_unit {def x y drain_track gate_track} {
    set via_y(T1) {1.70 2.40}
    set via_y(T2) {0.35 1.00}

    draw::put $def $x $y

    foreach side {1 -1} {
        draw::paint m1 [expr {$x - 2.21}] [expr {$y + $side * 2.66}] \
            [expr {$x + 2.21}] [expr {$y + $side * 3.0}]
    }
    foreach side {1 -1} {
        set x1 [expr {$x + $side * 1.81}]
        set x2 [expr {$x + $side * 2.21}]
        draw::paint m2 $x1 [expr {$y - 3.05}] $x2 [expr {$y + 3.05}]
        foreach bar {1 -1} {
            draw::kit_via via1 [expr {$x + $side * 1.86}] [expr {$y + $bar * 2.70}] \
                [expr {$x + $side * 2.16}] [expr {$y + $bar * 2.96}]
        }
        lassign $via_y($gate_track) low high
        draw::kit_via via2 [expr {$x + $side * 1.87}] [expr {$y + $low}] \
            [expr {$x + $side * 2.15}] [expr {$y + $high}]
    }

    for {set strip 0} {$strip <= 6} {incr strip} {
        set center [expr {$x - 1.44 + 0.48 * $strip}]
        if {$strip % 2} {
            draw::kit_via via1 [expr {$center - 0.13}] [expr {$y + 0.35}] \
                [expr {$center + 0.13}] [expr {$y + 2.3}]
        } else {
            draw::kit_via via1 [expr {$center - 0.13}] [expr {$y - 2.3}] \
                [expr {$center + 0.13}] [expr {$y - 0.35}]
        }
    }
    draw::paint m2 [expr {$x - 1.2}] [expr {$y + 0.25}] [expr {$x + 1.2}] [expr {$y + 2.5}]
    draw::paint m2 [expr {$x - 1.6}] [expr {$y - 2.5}] [expr {$x + 1.6}] [expr {$y - 0.25}]
    lassign $via_y($drain_track) low high
    draw::kit_via via2 [expr {$x - 1.05}] [expr {$y + $low}] [expr {$x + 1.05}] [expr {$y + $high}]
    draw::kit_via via2 [expr {$x - 1.45}] [expr {$y - 2.35}] [expr {$x + 1.45}] [expr {$y - 0.45}]
}

proc draw_lc_core {} {
    draw_varactor_side

    load lc_core

    # varactor sides
    draw::put varactor_side 0 0
    draw::put varactor_side 172 0 1

    # bias and supply buses
    set buses {vss {1.0 3.0} vdd {4.0 6.0} vcont {7.0 9.0} vb_low {10.0 12.0} vb_high {13.0 15.0}}
    foreach {net range} $buses {
        lassign $range low high
        draw::paint m3 0.5 $low 171.5 $high
        set bus($net) $range
    }

    # cross-coupled pair
    # Two rows of six units, ABBAAB over BAABBA: common centroid in both directions, each row
    # reads the other device when mirrored, and each device has one unit at each row end.
    set unit [draw::device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 6 guard 1]
    set rows {33.0 {A B B A A B} {p T1 n T2} 25.5 {B A A B B A} {n T1 p T2}}
    foreach {row_y pattern tracks} $rows {
        array unset track
        foreach {net name} $tracks {set track($net) $name}
        foreach device $pattern position {0 1 2 3 4 5} {
            set x [expr {74.0 + 4.8 * $position}]
            if {$device eq "A"} {
                lc_pair_unit $unit $x $row_y $track(p) $track(n)
            } else {
                lc_pair_unit $unit $x $row_y $track(n) $track(p)
            }
        }

        # row tracks on metal3
        set span(T1) {1.55 2.55}
        set span(T2) {0.15 1.15}
        lassign $span($track(p)) low high
        draw::paint m3 69.0 [expr {$row_y + $low}] 100.35 [expr {$row_y + $high}]
        draw::kit_via via3 69.4 [expr {$row_y + $low + 0.1}] 70.6 [expr {$row_y + $high - 0.1}]
        lassign $span($track(n)) low high
        draw::paint m3 71.65 [expr {$row_y + $low}] 103.0 [expr {$row_y + $high}]
        draw::kit_via via3 101.4 [expr {$row_y + $low + 0.1}] 102.6 [expr {$row_y + $high - 0.1}]
        draw::paint m3 67.0 [expr {$row_y - 2.55}] 105.0 [expr {$row_y - 0.25}]
        foreach x {67.15 103.65} {
            draw::kit_via via3 $x [expr {$row_y - 2.45}] [expr {$x + 1.2}] [expr {$row_y - 0.35}]
        }

        # ring ties between units
        for {set position 0} {$position < 5} {incr position} {
            set x [expr {74.0 + 4.8 * $position}]
            draw::paint li [expr {$x + 2.095}] [expr {$row_y - 0.3}] \
                [expr {$x + 2.705}] [expr {$row_y + 0.3}]
        }
    }
    for {set position 0} {$position < 6} {incr position} {
        set x [expr {74.0 + 4.8 * $position}]
        draw::paint li [expr {$x - 0.3}] 28.87 [expr {$x + 0.3}] 29.63
    }

    # pair collectors on metal4
    draw::paint m4 69.2 25.65 70.8 35.55
    draw::paint m4 101.2 25.65 102.8 35.55
    draw::kit_via via4 69.3 26.0 70.7 35.2
    draw::kit_via via4 101.3 26.0 102.7 35.2
    draw::paint m4 67.0 16.5 68.5 32.75
    draw::paint m4 103.5 16.5 105.0 32.75
    draw::paint m4 67.0 16.5 172.0 20.5

    # substrate ties of the pair to the vss bus
    foreach x {83.6 88.4} bottom {0.0 1.0} {
        draw::box [expr {$x - 0.3}] 22.13 [expr {$x + 0.3}] 22.30
        sky130::mcon_draw
        draw::paint m1 [expr {$x - 0.3}] 21.3 [expr {$x + 0.3}] 22.33
        draw::kit_via via1 [expr {$x - 0.25}] 21.4 [expr {$x + 0.25}] 21.8
        draw::paint m2 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] 21.85
        lassign $bus(vss) low high
        draw::kit_via via2 [expr {$x - 0.25}] [expr {$low + 0.3}] [expr {$x + 0.25}] [expr {$high - 0.3}]
    }

    # fixed capacitors
    # One column of units on each side of the axis, p left and n mirrored right, with the
    # bottom-plate strips facing each other on the axis. Unflipped, the generator puts capm at
    # -w/2 - 0.73 to w/2 - 0.73, the top plate's metal4 from -w/2 - 0.535 to w/2 - 0.925, the
    # bottom-plate strip at w/2 + 0.43 to w/2 + 0.91 and metal3 out to w/2 + 0.93 about the
    # origin. The column grows upwards with the number of units, and the tank leads with it.
    lassign [lc_fixed_units] units w l
    set fixed [draw::device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set center_x [expr {86.0 - $w / 2.0 - 0.93}]
    set plate_left [expr {$center_x - $w / 2.0 - 0.73}]
    set plate_right [expr {$center_x + $w / 2.0 - 0.925}]
    if {$plate_left < 67.9} {
        error "fixed units of w $w do not fit between the tank leads"
    }
    set pitch [expr {$l + 1.6}]
    set first [expr {39.2 + $l / 2.0}]
    set last [expr {$first + ($units - 1) * $pitch}]
    set height [expr {max(136.0, ceil($last + $l / 2.0 + 1.5))}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set y [expr {$first + $unit * $pitch}]
        draw::put $fixed $center_x $y
        draw::put $fixed [expr {172.0 - $center_x}] $y 1
        foreach side {1 -1} {
            draw::paint m4 [expr {86.0 - $side * 20.0}] [expr {$y - $l / 2.0 + 0.8}] \
                [expr {86.0 + $side * ($plate_right - 86.0)}] [expr {$y + $l / 2.0 - 0.95}]
        }
    }

    # Top plates reach the tank leads on a metal4 strip beside the column, because the MIM
    # contact covers nearly all of capm and Magic does not allow a via4 over it.
    set low [expr {$first - $l / 2.0 + 0.8}]
    set high [expr {$last + $l / 2.0 - 0.95}]
    foreach side {1 -1} {
        draw::paint m4 [expr {86.0 - $side * 20.0}] $low [expr {86.0 - $side * 18.4}] $high
        draw::kit_via via4 [expr {86.0 - $side * 19.8}] [expr {$low + 0.2}] \
            [expr {86.0 - $side * 18.6}] [expr {$high - 0.2}]
    }
    draw::paint m5 65.0 25.5 73.0 $height
    draw::paint m5 99.0 25.5 107.0 $height

    # Bottom plates share one metal3 sheet across the axis. A metal4 spine over the two strips
    # drops below the column, and a metal5 strap carries vss over the source lead to the bus.
    set sheet [expr {86.0 - $center_x + $w / 2.0 + 0.93}]
    draw::paint m3 [expr {86.0 - $sheet}] [expr {$first - $l / 2.0 - 0.2}] \
        [expr {86.0 + $sheet}] [expr {$last + $l / 2.0 + 0.2}]
    draw::paint m4 85.5 35.8 86.5 [expr {$last + $l / 2.0 + 0.14}]
    draw::paint m4 81.5 35.8 90.5 38.4
    draw::kit_via via4 82.0 36.3 90.0 37.9
    draw::paint m5 81.5 0.6 90.5 38.4
    draw::paint m4 81.5 0.6 90.5 6.6
    lassign $bus(vss) bottom top
    draw::kit_via via3 82.0 [expr {$bottom + 0.4}] 90.0 [expr {$top - 0.4}]
    draw::kit_via via4 82.0 4.2 90.0 5.8

    # ports
    draw::port p m5 65.0 [expr {$height - 1.0}] 73.0 $height
    draw::port n m5 99.0 [expr {$height - 1.0}] 107.0 $height
    draw::port s m4 171.0 16.5 172.0 20.5
    set stubs {vdd 77.0 vcont 79.5 vb_low 92.5 vb_high 95.0}
    foreach {net x} $stubs {
        lassign $bus($net) low high
        draw::paint m2 $x 0.0 [expr {$x + 0.6}] $high
        draw::kit_via via2 $x [expr {$low + 0.3}] [expr {$x + 0.6}] [expr {$high - 0.3}]
        draw::port $net m2 $x 0.0 [expr {$x + 0.6}] 0.5
    }
    draw::port vss m2 83.35 0.0 83.85 0.5

    select top cell
}
