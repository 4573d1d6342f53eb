# Tail cell (tail) of Nouqad: mirror, reference, cbias decoupling, varactor bias ladder and
# power-down switches
#
# Coordinates are in um, with x = 0 on the axis of symmetry and y = 0 on the bottom edge.

namespace eval tail {
    namespace import ::draw::*

    # rows and columns
    variable y_cascode 64.84
    variable y_mirror 55.0
    variable y_decap 24.0
    variable x_half_cascode 8.33
    variable x_half_mirror 14.25
    variable ladder_top 45.33
    variable ladder_pitch 7.6
    variable top 68.4

    # The ladder column sets the width: the decoupling straps stand just outside its outer
    # rings, and each capacitor half and the edge strap follow.
    variable strap 19.0
    variable x_decap [expr {$strap + 7.65}]
    variable edge [expr {$x_decap + 8.6}]
    variable x_cbias [expr {$strap + 2.0}]
    variable x_nbias [expr {-$strap - 0.2}]

    # Power-down switches, in the room below the ladder: XMLT under XRL4 with XMSI beside it,
    # XMLB and the diode XMKD under XRL0, and the keep-alive pfets under XRL2
    variable y_switch 14.3
    variable x_iref_switch 4.02
    variable x_inverter -3.81
    variable x_ladder_switch -11.55
    variable y_ladder_switch 10.6
    variable y_diode 12.15
    variable x_keep 13.605
    variable y_keep 13.015

    # the keep-alive pfets, turned, abut at their wells
    variable keep_pitch 2.61

    # pd bus, vdd rail and vss rail, all on metal2
    variable y_pd 0.9
    variable y_vdd 2.3
    variable y_vss 7.2
}

# Cascode row: 27 + 1 + 27 fingers of 3 um at L 0.18
#
# The halves end on nout at the outside and on z at the inside, next to the reference. Every gate
# is cbias; the generator puts the contacts of odd fingers below and of even fingers above, so a
# strip on each side collects them and the two strips meet outside the ring at both ends.
proc tail::draw_cascode {} {
    variable y_cascode
    variable x_half_cascode
    variable x_cbias
    set y $y_cascode
    set x $x_half_cascode
    set w 3
    set l 0.18

    # Metal1 covers only the upper part of the z stripes and the lower part of the nout stripes,
    # which takes 17 fF of side coupling off z. The generator's even stripes are its drains.
    place cascode_left sky130_fd_pr__nfet_01v8 -$x $y w $w l $l nf 27 guard 1 \
            viadrn +25 viasrc -25
    place cascode_ref sky130_fd_pr__nfet_01v8 0 $y w $w l $l nf 1 guard 1
    place cascode_right sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf 27 guard 1 \
            viadrn -25 viasrc +25

    set left_nets [stripes 27 nout z]
    set right_nets [stripes 27 z nout]

    # z track on metal2 with metal3 over it, nout track below, reference pads in between
    foreach {xc nets} [list -$x $left_nets $x $right_nets] {
        stripe_vias $xc 27 $l $nets z [expr {$y + 0.78}] [expr {$y + 1.42}]
        stripe_vias $xc 27 $l $nets nout [expr {$y - 1.42}] [expr {$y - 0.78}]
    }
    set z_end [expr {[stripe_x $x 27 $l 26] + 0.3}]
    paint metal2 -$z_end [expr {$y + 0.72}] $z_end [expr {$y + 1.48}]
    via via2 [expr {-$z_end + 0.1}] [expr {$y + 0.8}] [expr {$z_end - 0.1}] [expr {$y + 1.4}] \
            {0.05 0.035} {0.05 0.035}
    set nout_inner [expr {[stripe_x $x 27 $l 1] - 0.3}]
    set nout_outer [expr {[stripe_x $x 27 $l 27] + 0.3}]
    paint metal2 -$nout_outer [expr {$y - 1.48}] -$nout_inner [expr {$y - 0.72}]
    paint metal2 $nout_inner [expr {$y - 1.48}] $nout_outer [expr {$y - 0.72}]

    # reference: nbias on the left stripe, nref on the right, each led out sideways on metal2
    foreach {side net} {-1 nbias 1 nref} {
        set xs [expr {$side * 0.24}]
        via via1 [expr {$xs - 0.13}] [expr {$y - 0.13}] [expr {$xs + 0.13}] [expr {$y + 0.13}] \
                {0.03 0.03} {0.03 0.17}
        paint metal2 [expr {$side * 0.11}] [expr {$y - 0.3}] [expr {$side * 1.8}] [expr {$y + 0.3}]
        set xv [expr {$side * 1.5}]
        via via2 [expr {$xv - 0.14}] [expr {$y - 0.14}] [expr {$xv + 0.14}] [expr {$y + 0.14}] \
                {0.16 0.16} {0.11 0.16}
    }

    # the three guard rings are kept apart and joined through local interconnect
    set band [expr {$x - [ring_x 27 $l]}]
    foreach side {-1 1} {
        paint locali [expr {$side * ($band + 0.085)}] [expr {$y - 0.2}] [expr {$side * 0.725}] \
                [expr {$y + 0.2}]
    }

    # gate strips and their joints outside the ring
    set strip_end [expr {$x + [ring_x 27 $l] + 0.6}]
    paint metal1 -$strip_end [expr {$y + 1.64}] $strip_end [expr {$y + 1.96}]
    paint metal1 -$strip_end [expr {$y - 1.96}] $strip_end [expr {$y - 1.64}]
    foreach side {-1 1} {
        set x1 [expr {$side * $strip_end}]
        set x2 [expr {$side * ($strip_end - 0.4)}]
        paint metal1 $x1 [expr {$y - 1.96}] $x2 [expr {$y + 1.96}]
        set xv [expr {$side * ($strip_end - 0.2)}]
        via via1 [expr {$xv - 0.13}] [expr {$y - 0.13}] [expr {$xv + 0.13}] [expr {$y + 0.13}] \
                {0.07 0.03} {0.03 0.03}
        set xc [expr {$side * $x_cbias}]
        paint metal2 $xv [expr {$y - 0.3}] $xc [expr {$y + 0.3}]
        via via2 [expr {$xc - 0.14}] [expr {$y - 0.14}] [expr {$xc + 0.14}] [expr {$y + 0.14}] \
                {0.16 0.16} {0.11 0.16}
    }
}

# Mirror row: dummy + 27 + dummy on each side of the reference finger and its two dummies,
# 12 um fingers at L 0.5
#
# The reference needs a diffusion of its own for nref, so it sits in its own ring between the
# halves. LVS drops a dummy only when its gate, drain and source are one net, so every dummy gate
# is tied to its outer stripe.
proc tail::draw_mirror {} {
    variable y_mirror
    variable x_half_mirror
    variable x_nbias
    variable edge
    set y $y_mirror
    set x $x_half_mirror
    set w 12
    set l 0.5

    place mirror_left sky130_fd_pr__nfet_01v8 -$x $y w $w l $l nf 29 guard 1
    place mirror_ref sky130_fd_pr__nfet_01v8 0 $y w $w l $l nf 3 guard 1
    place mirror_right sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf 29 guard 1

    set left_nets {vss vss}
    set right_nets {nout nout}
    for {set j 2} {$j <= 28} {incr j} {
        lappend left_nets [expr {$j % 2 ? "vss" : "nout"}]
        lappend right_nets [expr {$j % 2 ? "nout" : "vss"}]
    }
    lappend left_nets nout
    lappend right_nets vss
    set ref_nets {vss vss nref nref}

    # nout on the upper track, vss on the lower one
    foreach {xc nf nets} [list -$x 29 $left_nets 0 3 $ref_nets $x 29 $right_nets] {
        stripe_vias $xc $nf $l $nets nout [expr {$y + 2.0}] [expr {$y + 5.0}]
        stripe_vias $xc $nf $l $nets vss [expr {$y - 5.0}] [expr {$y - 2.0}]
    }
    set row_end [expr {$x + [ring_x 29 $l]}]
    set nout_end [expr {[stripe_x $x 29 $l 29] + 0.3}]
    paint metal2 -$nout_end [expr {$y + 1.9}] $nout_end [expr {$y + 5.1}]
    paint metal2 -$edge [expr {$y - 5.1}] $edge [expr {$y - 1.9}]

    # nref pad in the middle of the reference
    stripe_vias 0 3 $l $ref_nets nref [expr {$y - 0.8}] [expr {$y + 0.8}]
    paint metal2 0.2 [expr {$y - 0.9}] 1.8 [expr {$y + 0.9}]
    via via2 1.36 [expr {$y - 0.3}] 1.64 [expr {$y + 0.3}] {0.16 0.16} {0.11 0.1}

    # dummies
    tie_dummy [gate_x -$x 29 $l 1] $y $w -1
    tie_dummy [gate_x -$x 29 $l 29] $y $w 1
    tie_dummy [gate_x 0 3 $l 1] $y $w -1
    tie_dummy [gate_x 0 3 $l 3] $y $w 1
    tie_dummy [gate_x $x 29 $l 1] $y $w -1
    tie_dummy [gate_x $x 29 $l 29] $y $w 1

    # nbias: upper gate contacts of the active fingers, joined on metal2
    set strip_low [expr {$y + $w / 2.0 + 0.14}]
    set strip_high [expr {$y + $w / 2.0 + 0.46}]
    foreach xc [list -$x $x] {
        set x1 [expr {[gate_x $xc 29 $l 2] - 0.23}]
        set x2 [expr {[gate_x $xc 29 $l 28] + 0.23}]
        paint metal1 $x1 $strip_low $x2 $strip_high
        for {set k 4} {$k <= 26} {incr k 6} {
            set xg [gate_x $xc 29 $l $k]
            via via1 [expr {$xg - 0.13}] [expr {$strip_low + 0.03}] [expr {$xg + 0.13}] \
                    [expr {$strip_high - 0.03}] {0.03 0} {0.03 0.01}
        }
    }
    paint metal1 -0.23 $strip_low 0.23 $strip_high
    via via1 -0.13 [expr {$strip_low + 0.03}] 0.13 [expr {$strip_high - 0.03}] {0.03 0} {0.03 0.01}
    set x1 [expr {[gate_x -$x 29 $l 2] - 0.23}]
    paint metal2 $x1 [expr {$strip_low - 0.04}] [expr {-$x1}] [expr {$strip_high + 0.04}]
    foreach xv [list -1.5 $x_nbias] {
        via via2 [expr {$xv - 0.14}] [expr {$strip_low + 0.02}] [expr {$xv + 0.14}] \
                [expr {$strip_high - 0.02}] {0.05 0.02} {0.11 0.05}
    }

    # guard rings joined through local interconnect, and to vss at both ends under the vss track
    set band [expr {$x - [ring_x 29 $l]}]
    set ref_band [ring_x 3 $l]
    foreach side {-1 1} {
        paint locali [expr {$side * ($band + 0.085)}] [expr {$y - 0.2}] \
                [expr {$side * ($ref_band - 0.085)}] [expr {$y + 0.2}]
    }
    foreach side {-1 1} {
        set band [expr {$side * $row_end}]
        via mcon [expr {$band - 0.085}] [expr {$y - 4.8}] [expr {$band + 0.085}] [expr {$y - 2.2}] \
                {0 0} {0.03 0.06}
        set outer [expr {$band + $side * 0.6}]
        paint metal1 [expr {$band - $side * 0.115}] [expr {$y - 4.86}] $outer [expr {$y - 2.14}]
        set xv [expr {$band + $side * 0.35}]
        via via1 [expr {$xv - 0.15}] [expr {$y - 4.7}] [expr {$xv + 0.15}] [expr {$y - 2.3}] \
                {0 0} {0 0}
    }
}

# Links the cascode and mirror rows: nout straps, nref, nbias and cbias down the sides
proc tail::draw_row_links {} {
    variable y_cascode
    variable y_mirror
    variable y_decap
    variable x_cbias
    set yc $y_cascode
    set ym $y_mirror

    # nout, four straps a side
    foreach xv {3.5 6.5 9.0 13.5} {
        foreach side {-1 1} {
            set xs [expr {$side * $xv}]
            paint metal3 [expr {$xs - 0.25}] [expr {$ym + 3.2}] [expr {$xs + 0.25}] \
                    [expr {$yc - 0.8}]
            via via2 [expr {$xs - 0.14}] [expr {$yc - 1.38}] [expr {$xs + 0.14}] \
                    [expr {$yc - 0.82}] {0.05 0.05} {0.11 0.05}
            via via2 [expr {$xs - 0.14}] [expr {$ym + 2.1}] [expr {$xs + 0.14}] [expr {$ym + 4.9}] \
                    {0.05 0.05} {0.11 0.05}
        }
    }

    # nref and nbias in the middle
    paint metal3 1.25 $ym 1.75 [expr {$yc + 0.3}]
    paint metal3 -1.75 [expr {$ym + 6.0}] -1.25 [expr {$yc + 0.3}]

    # cbias down the sides to the top gate strip of the decoupling capacitor
    set strip [expr {$y_decap + 20.845}]
    foreach side {-1 1} {
        set xc [expr {$side * $x_cbias}]
        paint metal3 [expr {$xc - 0.25}] [expr {$strip - 0.3}] [expr {$xc + 0.25}] \
                [expr {$yc + 0.3}]
        via via2 [expr {$xc - 0.14}] [expr {$strip - 0.14}] [expr {$xc + 0.14}] \
                [expr {$strip + 0.14}] {0.16 0.16} {0.11 0.16}
        via via1 [expr {$xc - 0.13}] [expr {$strip - 0.13}] [expr {$xc + 0.13}] \
                [expr {$strip + 0.13}] {0.03 0.03} {0.03 0.03}
    }

    # the two guard rings meet through local interconnect
    foreach xt {-12.0 -6.0 0 6.0 12.0} {
        paint locali [expr {$xt - 0.2}] [expr {$ym + 6.7}] [expr {$xt + 0.2}] [expr {$yc - 2.2}]
    }
}

# Decoupling capacitor: two halves of 2 x 10 fingers of 20 um at L 1, source and drain on vss
#
# The three gate strips of each half meet on a metal1 strap on its inner side, which also takes
# cbias to the ladder column and, on the right, down to the port.
proc tail::draw_decap {} {
    variable y_decap
    variable x_decap
    variable strap
    variable edge
    set y $y_decap
    set l 1

    foreach {name side} {decap_left -1 decap_right 1} {
        set xc [expr {$side * $x_decap}]
        place $name sky130_fd_pr__nfet_01v8 $xc $y w 20 l $l nf 10 m 2 guard 1
        set nets [lrepeat 11 vss]

        # vss: two tracks on each row, out to the edge strap
        foreach {y1 y2} {3.0 8.0 12.0 17.0 -8.0 -3.0 -17.0 -12.0} {
            stripe_vias $xc 10 $l $nets vss [expr {$y + $y1}] [expr {$y + $y2}]
            set inner [expr {[stripe_x $xc 10 $l [expr {$side < 0 ? 10 : 0}]] - $side * 0.3}]
            paint metal2 $inner [expr {$y + $y1 - 0.1}] [expr {$side * $edge}] \
                    [expr {$y + $y2 + 0.1}]
        }

        # gate strips and the inner strap
        set strap_inner [expr {$side * $strap}]
        set strap_outer [expr {$side * ($strap + 0.4)}]
        set outer_gate [expr {[gate_x $xc 10 $l [expr {$side < 0 ? 1 : 10}]] + $side * 0.48}]
        foreach {y1 y2} {20.685 21.005 -0.405 0.405 -21.005 -20.685} {
            paint metal1 $outer_gate [expr {$y + $y1}] $strap_inner [expr {$y + $y2}]
        }
        paint metal1 $strap_inner [expr {$y - 21.005}] $strap_outer [expr {$y + 21.005}]

        # guard ring to the edge strap
        set band [expr {$xc + $side * 7.02}]
        via mcon [expr {$band - 0.085}] [expr {$y - 18.0}] [expr {$band + 0.085}] \
                [expr {$y + 18.0}] {0 0} {0.03 0.06}
        paint metal1 [expr {$band - $side * 0.115}] [expr {$y - 18.06}] \
                [expr {$side * ($edge - 0.1)}] [expr {$y + 18.06}]
        set xv [expr {$side * ($edge - 0.4)}]
        via via1 [expr {$xv - 0.2}] [expr {$y - 17.8}] [expr {$xv + 0.2}] [expr {$y + 17.8}] \
                {0 0} {0 0}
    }
}

# Ladder, XRLV and XRIN
#
# The five segments stand side by side and hang from one top line, in the order XRL0, XRL1,
# XRL4, XRL3, XRL2 from the left, so that XRL4 ends at vdd on the axis and every join but
# vb_high links neighbours. XRLV stands under XRL1 and XRIN under XRL3, mirrored about the
# axis. Each resistor keeps its own guard ring.
proc tail::draw_resistors {} {
    variable ladder_top
    variable ladder_pitch
    variable strap
    variable x_nbias
    variable edge
    variable y_switch
    variable x_ladder_switch
    variable y_ladder_switch
    variable y_diode
    variable x_keep
    variable y_keep
    variable keep_pitch
    set p $ladder_pitch

    # segment, column and l; the kit's rings reach l/2 + 2.855 above and below the centre, and
    # the end pads are centred l/2 + 1.0 from it
    set segments {XRL0 -2 25.16 XRL1 -1 10.47 XRL4 0 21.25 XRL3 1 21.25 XRL2 2 21.25}
    foreach {name column l} $segments {
        set x($name) [expr {$column * $p}]
        set yc [expr {$ladder_top - $l / 2.0 - 2.855}]
        set top($name) [expr {$yc + $l / 2.0 + 1.0}]
        set bottom($name) [expr {$yc - $l / 2.0 - 1.0}]
        set ring_top($name) $ladder_top
        set ring_bottom($name) [expr {$yc - $l / 2.0 - 2.855}]
        place $name sky130_fd_pr__res_high_po_5p73 $x($name) $yc l $l
    }
    foreach {name above l} {XRLV XRL1 18.78 XRIN XRL3 1.85} {
        set x($name) $x($above)
        set yc [expr {$ring_bottom($above) - 0.3 - $l / 2.0 - 2.855}]
        set top($name) [expr {$yc + $l / 2.0 + 1.0}]
        set bottom($name) [expr {$yc - $l / 2.0 - 1.0}]
        set ring_top($name) [expr {$yc + $l / 2.0 + 2.855}]
        place $name sky130_fd_pr__res_high_po_1p41 $x($name) $yc l $l
    }

    # ladder_bottom at the top of XRL0, down on metal3 to XMLB
    set xs [expr {$x_ladder_switch - 1.25}]
    set y [expr {$y_ladder_switch + 1.6}]
    stack $xs $top(XRL0) 1 3
    paint metal3 [expr {$xs - 0.25}] [expr {$y - 0.3}] [expr {$xs + 0.25}] $top(XRL0)
    stack $xs $y 2 3

    # vss line above the column, across both edge straps
    paint metal2 -$edge 46.3 $edge 47.3

    # vb_low: XRL0 and XRL1 bottoms on metal4, then to the left edge
    foreach name {XRL0 XRL1} {
        stack $x($name) $bottom($name) 1 4
    }
    paint metal4 [expr {$x(XRL0) - 0.3}] [expr {$bottom(XRL0) - 0.3}] [expr {$x(XRL0) + 0.3}] \
            [expr {$bottom(XRL1) + 0.3}]
    paint metal4 -$edge [expr {$bottom(XRL1) - 0.3}] [expr {$x(XRL1) + 0.3}] \
            [expr {$bottom(XRL1) + 0.3}]
    port vb_low metal4 -$edge [expr {$bottom(XRL1) - 0.3}] [expr {-$edge + 0.5}] \
            [expr {$bottom(XRL1) + 0.3}] 6

    # and on metal2 down to the drain of XMKD
    set xs $x(XRL0)
    paint metal2 [expr {$xs - 0.185}] [expr {$y_diode + 0.34}] [expr {$xs + 0.555}] \
            [expr {$bottom(XRL0) + 0.185}]

    # vb_high: XRL1 and XRL2 tops on metal2 over the column, then metal4 to the right edge
    set y [expr {$top(XRL1) + 0.5}]
    foreach name {XRL1 XRL2} {
        via via1 [expr {$x($name) - 0.5}] [expr {$y - 0.15}] [expr {$x($name) + 0.5}] \
                [expr {$y + 0.15}]
    }
    paint metal2 [expr {$x(XRL1) - 0.5}] [expr {$y - 0.3}] [expr {$x(XRL2) + 1.2}] [expr {$y + 0.3}]
    stack [expr {$x(XRL2) + 0.9}] $y 2 4
    paint metal4 [expr {$x(XRL2) + 0.6}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    port vb_high metal4 [expr {$edge - 0.5}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}] 7

    # and on metal4 down to the drain of XMKA2
    set xs [expr {$x_keep + $keep_pitch}]
    paint metal4 [expr {$xs - 0.3}] [expr {$y_keep - 4.445}] [expr {$xs + 0.3}] [expr {$y + 0.3}]

    # top1 and top2 on metal1 between neighbours
    paint metal1 $x(XRL4) [expr {$top(XRL4) - 0.4}] $x(XRL3) [expr {$top(XRL4) + 0.4}]
    paint metal1 $x(XRL3) [expr {$bottom(XRL3) - 0.4}] $x(XRL2) [expr {$bottom(XRL3) + 0.4}]

    # ladder_top at the bottom of XRL4, down the axis to XMLT
    set y [expr {$y_switch + 1.6}]
    stack 0 $bottom(XRL4) 1 3
    paint metal3 -0.4 [expr {$y - 0.3}] 0.4 $bottom(XRL4)
    stack 0 $y 2 3

    # XRLV: cbias at the top to the left strap, nbias at the bottom to the nbias column
    set xs $x(XRLV)
    foreach y [list $top(XRLV) $bottom(XRLV)] {
        via via1 [expr {$xs - 0.3}] [expr {$y - 0.3}] [expr {$xs + 0.3}] [expr {$y + 0.3}]
    }
    set y $top(XRLV)
    paint metal2 [expr {-$strap - 0.4}] [expr {$y - 0.3}] [expr {$xs + 0.3}] [expr {$y + 0.3}]
    via via1 [expr {-$strap - 0.33}] [expr {$y - 0.13}] [expr {-$strap - 0.07}] \
            [expr {$y + 0.13}] {0 0.03} {0.03 0.03}
    set y $bottom(XRLV)
    paint metal2 [expr {$x_nbias - 0.3}] [expr {$y - 0.3}] [expr {$xs + 0.3}] [expr {$y + 0.3}]
    via via2 [expr {$x_nbias - 0.14}] [expr {$y - 0.14}] [expr {$x_nbias + 0.14}] \
            [expr {$y + 0.14}] {0.16 0.16} {0.11 0.16}

    # XRIN: cbias at the top to the right strap, iref_in at the bottom, where XMSI's track ends
    set xs $x(XRIN)
    set y $top(XRIN)
    via via1 [expr {$xs - 0.3}] [expr {$y - 0.3}] [expr {$xs + 0.3}] [expr {$y + 0.3}]
    paint metal2 [expr {$xs - 0.3}] [expr {$y - 0.3}] [expr {$strap + 0.4}] [expr {$y + 0.3}]
    via via1 [expr {$strap + 0.07}] [expr {$y - 0.13}] [expr {$strap + 0.33}] \
            [expr {$y + 0.13}] {0 0.03} {0.03 0.03}
    stack $xs $bottom(XRIN) 1 2

    # guard rings: along the top line to each other and to the capacitor rings, and XRLV and
    # XRIN up to the rings above them
    set y [expr {$ladder_top - 1.0}]
    set outer [expr {2 * $p + 3.4}]
    set band [expr {$strap + 0.715}]
    paint locali -$band [expr {$y - 0.2}] -$outer [expr {$y + 0.2}]
    paint locali $outer [expr {$y - 0.2}] $band [expr {$y + 0.2}]
    for {set column -2} {$column < 2} {incr column} {
        paint locali [expr {$column * $p + 3.4}] [expr {$y - 0.2}] \
                [expr {($column + 1) * $p - 3.4}] [expr {$y + 0.2}]
    }
    foreach {name above} {XRLV XRL1 XRIN XRL3} {
        paint locali [expr {$x($name) - 0.2}] [expr {$ring_top($name) - 0.2}] \
                [expr {$x($name) + 0.2}] [expr {$ring_bottom($above) + 0.2}]
    }
}

# Ladder and iref switches: XMLT, XMSI, the inverter and XMLB
#
# XMLT and XMSI have equal heights, so their rings can share one wall and their gate strips run
# on through both to the pd spine at the right. XMPI's well abuts XMLT's, and the metal1 that
# takes XMPI's source to XMLT's outer stripe also ties both rings to vdd.
proc tail::draw_switches {} {
    variable ladder_pitch
    variable y_switch
    variable x_iref_switch
    variable x_inverter
    variable x_ladder_switch
    variable y_ladder_switch
    variable y_pd
    variable y_vss
    variable ::draw::pad_low
    variable ::draw::pad_high
    variable ::draw::pfet_pad_low
    variable ::draw::pfet_pad_high
    set y $y_switch
    set xs $x_iref_switch
    set l 0.15

    place XMLT sky130_fd_pr__pfet_01v8 0 $y w 5 l $l nf 8 guard 1
    place XMSI sky130_fd_pr__pfet_01v8 $xs $y w 5 l $l nf 4 guard 1

    # ladder_top and iref on the upper tracks, vdd and iref_in on the lower ones
    set top_nets [stripes 8 vdd ladder_top]
    set iref_nets [stripes 8 iref iref_in]
    stripe_vias 0 8 $l $top_nets ladder_top [expr {$y + 1.0}] [expr {$y + 2.2}]
    stripe_vias 0 8 $l $top_nets vdd [expr {$y - 2.2}] [expr {$y - 1.0}]
    stripe_vias $xs 4 $l $iref_nets iref [expr {$y + 1.0}] [expr {$y + 2.2}]
    stripe_vias $xs 4 $l $iref_nets iref_in [expr {$y - 2.2}] [expr {$y - 1.0}]
    paint metal2 -1.74 [expr {$y + 0.94}] 1.74 [expr {$y + 2.26}]
    paint metal2 -2.22 [expr {$y - 2.26}] 2.22 [expr {$y - 0.94}]
    paint metal2 [expr {$xs - 1.26}] [expr {$y + 0.94}] [expr {$xs + 1.26}] [expr {$y + 2.26}]
    paint metal2 [expr {$xs - 0.78}] [expr {$y - 2.26}] [expr {$ladder_pitch + 0.185}] \
            [expr {$y - 0.94}]

    # vdd and iref down to their ports
    stack 0 [expr {$y - 1.6}] 2 3
    paint metal3 -0.4 0 0.4 [expr {$y - 1.3}]
    port vdd metal3 -0.4 0 0.4 0.8 8
    stack $xs [expr {$y + 1.6}] 2 3
    paint metal3 [expr {$xs - 0.3}] 0 [expr {$xs + 0.3}] [expr {$y + 1.9}]
    port iref metal3 [expr {$xs - 0.3}] 0 [expr {$xs + 0.3}] 0.8 2

    # pd: gate strips, the spine down to the bus, and the port
    set spine [expr {$xs + 1.88}]
    gate_strips [expr {[gate_x 0 8 $l 1] - 0.15}] $spine $y 5 $pfet_pad_low $pfet_pad_high
    paint metal1 [expr {$spine - 0.15}] [expr {$y_pd - 0.3}] [expr {$spine + 0.15}] $y
    stack $spine $y_pd 1 3
    paint metal3 [expr {$spine - 0.3}] 0 [expr {$spine + 0.3}] [expr {$y_pd + 0.3}]
    port pd metal3 [expr {$spine - 0.3}] 0 [expr {$spine + 0.3}] 0.8 3

    # inverter: XMPI above XMNI, pd_b on the left stripes
    set xi $x_inverter
    set y_p [expr {$y - 2.0}]
    set y_n [expr {$y_p - 3.105}]
    place XMPI sky130_fd_pr__pfet_01v8 $xi $y_p w 0.84 l $l nf 1 guard 1
    place XMNI sky130_fd_pr__nfet_01v8 $xi $y_n w 0.42 l $l nf 1 guard 1

    # XMPI's gate hangs from XMLT's lower strip, and XMNI's from XMPI's
    paint metal1 [expr {$xi - 0.145}] [expr {$y - 2.5 - $pfet_pad_high - 0.07}] [gate_x 0 8 $l 1] \
            [expr {$y - 2.5 - $pfet_pad_low + 0.02}]
    paint metal1 [expr {$xi - 0.145}] [expr {$y_n + 0.37}] [expr {$xi + 0.145}] \
            [expr {$y_p - 0.625}]
    widen_contact $xi [expr {$y_p + 0.625}] 1
    widen_contact $xi [expr {$y_n - 0.37}] -1

    # vdd from XMPI's source to XMLT's outer stripe, over both ring walls
    paint metal1 [expr {$xi + 0.105}] [expr {$y_p - 0.2}] [expr {[stripe_x 0 8 $l 0] + 0.115}] \
            [expr {$y_p + 0.2}]
    tie_ring [expr {$xi + 0.22}] 1 $y_p
    tie_ring [stripe_x 0 8 $l 0] -1 $y_p

    # vss from XMNI's source, out to the right and down to the vss rail
    tie_ring [expr {$xi + 0.22}] 1 $y_n
    paint metal1 [expr {$xi + 0.105}] [expr {$y_n - 0.195}] [expr {$xi + 1.31}] \
            [expr {$y_n + 0.195}]
    paint metal1 [expr {$xi + 1.01}] [expr {$y_vss - 0.3}] [expr {$xi + 1.31}] \
            [expr {$y_n + 0.195}]
    stack [expr {$xi + 1.16}] $y_vss 1 2

    # pd_b between the drains, then left to XMLB's gate joint
    set xd [expr {$xi - 0.22}]
    stack $xd $y_p 1 2
    stack $xd $y_n 1 2
    paint metal2 [expr {$xd - 0.16}] [expr {$y_n - 0.16}] [expr {$xd + 0.16}] [expr {$y_p + 0.16}]
    set xb $x_ladder_switch
    set yb $y_ladder_switch
    set joint [expr {$xb + 2.05}]
    set y_b [expr {$yb - 0.7}]
    stack $joint $y_b 1 2
    paint metal2 [expr {$joint - 0.16}] [expr {$y_b - 0.2}] [expr {$xd + 0.16}] [expr {$y_b + 0.2}]

    # XMLB: ladder_bottom on the upper track, which reaches left to the riser from XRL0, vss
    # on the lower one, widened down to the vss rail
    place XMLB sky130_fd_pr__nfet_01v8 $xb $yb w 5 l $l nf 4 guard 1
    set nets [stripes 4 vss ladder_bottom]
    stripe_vias $xb 4 $l $nets ladder_bottom [expr {$yb + 1.0}] [expr {$yb + 2.2}]
    stripe_vias $xb 4 $l $nets vss [expr {$yb - 2.2}] [expr {$yb - 1.0}]
    paint metal2 [expr {$xb - 1.5}] [expr {$yb + 0.94}] [expr {$xb + 0.78}] [expr {$yb + 2.26}]
    paint metal2 [expr {$xb - 1.26}] [expr {$y_vss - 0.3}] [expr {$xb + 1.26}] [expr {$yb - 0.94}]
    gate_strips [expr {[gate_x $xb 4 $l 1] - 0.15}] $joint $yb 5 $pad_low $pad_high
    tie_ring [stripe_x $xb 4 $l 0] -1 $yb
}

# Pull-downs of nbias and cbias, the tap diode XMKD, and the pd bus and vss rail
#
# The vss rail runs from the left capacitor's lower vss track to the inverter. XMPC reaches the
# right capacitor's track instead.
proc tail::draw_pulldowns {} {
    variable ladder_pitch
    variable strap
    variable y_diode
    variable y_pd
    variable y_vss
    set l 0.15

    paint metal2 -17.3 [expr {$y_pd - 0.3}] 17.9 [expr {$y_pd + 0.3}]
    paint metal2 -20.0 [expr {$y_vss - 0.3}] -2.4 [expr {$y_vss + 0.3}]

    # XMPN: drain up to the nbias line from XRLV, source out to the left and up to the rail
    set x -17.0
    set y 3.5
    place XMPN sky130_fd_pr__nfet_01v8 $x $y w 2 l $l nf 1 guard 1
    stack [expr {$x + 0.22}] [expr {$y + 0.6}] 1 2
    paint metal2 [expr {$x + 0.06}] [expr {$y + 0.44}] [expr {$x + 0.38}] 6.0
    tie_ring [expr {$x - 0.22}] -1 $y
    paint metal1 [expr {$x - 1.6}] [expr {$y - 0.2}] [expr {$x - 0.79}] [expr {$y + 0.2}]
    paint metal1 [expr {$x - 1.6}] [expr {$y - 0.2}] [expr {$x - 1.3}] [expr {$y_vss + 0.3}]
    stack [expr {$x - 1.45}] $y_vss 1 2
    paint metal1 [expr {$x - 0.145}] [expr {$y_pd - 0.3}] [expr {$x + 0.145}] [expr {$y - 1.16}]
    stack $x $y_pd 1 2
    widen_contact $x [expr {$y + 1.16}] 1

    # XMPC: drain to the cbias strap, source on metal2 to the right capacitor's vss track
    set x 17.6
    set y 4.6
    place XMPC sky130_fd_pr__nfet_01v8 $x $y w 2 l $l nf 1 guard 1
    paint metal1 [expr {$x + 0.105}] [expr {$y - 0.3}] [expr {$strap + 0.1}] [expr {$y + 0.3}]
    tie_ring [expr {$x - 0.22}] -1 $y
    stack [expr {$x - 0.22}] $y 1 2
    paint metal2 [expr {$x - 0.38}] [expr {$y - 0.16}] [expr {$strap + 1.3}] [expr {$y + 0.16}]
    paint metal2 [expr {$strap + 0.95}] [expr {$y - 0.16}] [expr {$strap + 1.3}] $y_vss
    paint metal1 [expr {$x - 0.145}] [expr {$y_pd - 0.3}] [expr {$x + 0.145}] [expr {$y - 1.16}]
    stack $x $y_pd 1 2
    widen_contact $x [expr {$y + 1.16}] 1

    # XMKD under XRL0: gate tied to the drain (vb_low) as the mirror's dummies are, source down
    # to the rail
    set x [expr {-2 * $ladder_pitch}]
    set y $y_diode
    place XMKD sky130_fd_pr__nfet_01v8 $x $y w 2 l 0.5 nf 1 guard 1
    tie_dummy $x $y 2 1
    stack [expr {$x + 0.395}] [expr {$y + 0.5}] 1 2
    stack [expr {$x - 0.395}] [expr {$y - 0.7}] 1 2
    paint metal2 [expr {$x - 0.555}] [expr {$y_vss - 0.3}] [expr {$x - 0.235}] [expr {$y - 0.54}]
    tie_ring [expr {$x - 0.395}] -1 $y
}

# Keep-alive pfets XMKA1 and XMKA2, turned upright under XRL2 with their wells abutting
#
# keep_top joins the upper ends. XMKA1's lower end takes vdd from the rail and ties both rings,
# XMKA2's lower end is vb_high, and all four gate strips meet on one bar to vss.
proc tail::draw_keep_alive {} {
    variable x_keep
    variable y_keep
    variable keep_pitch
    variable y_vdd
    variable strap
    set x1 $x_keep
    set x2 [expr {$x_keep + $keep_pitch}]
    set y $y_keep
    set high [expr {$y + 4.145}]
    set low [expr {$y - 4.145}]

    foreach name {XMKA1 XMKA2} x [list $x1 $x2] {
        place $name sky130_fd_pr__pfet_01v8 $x $y w 0.42 l 8 nf 1 guard 1
        turn $name $x $y
        stack $x $high 1 2
        stack $x $low 1 2
    }
    paint metal2 [expr {$x1 - 0.16}] [expr {$high - 0.16}] [expr {$x2 + 0.16}] [expr {$high + 0.16}]

    # vdd rail from the axis to XMKA1, and the rings
    stack 0 $y_vdd 2 3
    paint metal2 -0.3 [expr {$y_vdd - 0.3}] [expr {$x1 + 0.16}] [expr {$y_vdd + 0.3}]
    paint metal2 [expr {$x1 - 0.16}] [expr {$y_vdd - 0.3}] [expr {$x1 + 0.16}] $low
    via mcon [expr {$x1 - 0.085}] [expr {$y - 4.8}] [expr {$x1 + 0.085}] [expr {$y - 4.63}] \
            {0 0} {0.03 0.06}
    paint metal1 [expr {$x1 - 0.16}] [expr {$y - 4.86}] [expr {$x1 + 0.16}] [expr {$low + 0.115}]
    paint locali [expr {$x1 + 0.955}] [expr {$y - 0.2}] [expr {$x2 - 0.955}] [expr {$y + 0.2}]

    # vb_high, which rises on metal4 from here
    stack $x2 $low 2 4

    # gates to the right capacitor's vss track
    set y_gate [expr {$y - 1.865}]
    paint metal1 [expr {$x1 - 0.645}] [expr {$y_gate - 0.15}] [expr {$x2 + 0.645}] \
            [expr {$y_gate + 0.15}]
    set xv [expr {$x2 + 0.53}]
    stack $xv $y_gate 1 2
    paint metal2 [expr {$xv - 0.16}] [expr {$y_gate - 0.16}] [expr {$strap + 1.0}] \
            [expr {$y_gate + 0.16}]
}

# Ports that leave the rows: z at the top, nbias, cbias and vss
proc tail::draw_ports {} {
    variable y_cascode
    variable y_mirror
    variable y_decap
    variable strap
    variable x_nbias
    variable edge
    variable top

    # z up the axis from its track
    paint metal3 -1.0 [expr {$y_cascode + 0.72}] 1.0 $top
    port z metal3 -1.0 [expr {$top - 0.8}] 1.0 $top 1

    # nbias down the left strap to the port
    set x1 [expr {$x_nbias - 0.25}]
    set x2 [expr {$x_nbias + 0.25}]
    paint metal3 $x1 0 $x2 [expr {$y_mirror + 6.6}]
    port nbias metal3 $x1 0 $x2 0.8 4

    # cbias from the right strap to the port
    set xc [expr {$strap + 0.2}]
    paint metal1 $strap 0.4 [expr {$strap + 0.4}] [expr {$y_decap - 20.665}]
    stack $xc 0.9 1 3
    paint metal3 [expr {$xc - 0.35}] 0 [expr {$xc + 0.35}] 1.2
    port cbias metal3 [expr {$xc - 0.35}] 0 [expr {$xc + 0.35}] 0.8 5

    # vss straps on both edges
    foreach side {-1 1} {
        set x1 [expr {$side * $edge}]
        set x2 [expr {$side * ($edge - 0.8)}]
        paint metal2 $x1 2.0 $x2 [expr {$y_mirror - 1.9}]
    }
    port vss metal2 -$edge 2.0 [expr {-$edge + 0.8}] 3.0 9
}

# Draws the cell tail and leaves it loaded. Placement works in internal units, so the user's
# units and snap are put back at the end.
proc draw_tail {} {
    set saved_units [lindex [units list] 0]
    set saved_snap [snap list]
    units internal
    snap internal
    load tail
    tail::draw_cascode
    tail::draw_mirror
    tail::draw_row_links
    tail::draw_decap
    tail::draw_resistors
    tail::draw_switches
    tail::draw_pulldowns
    tail::draw_keep_alive
    tail::draw_ports
    select top cell
    units $saved_units
    snap $saved_snap
}
