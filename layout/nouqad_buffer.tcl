# CML output buffer (nouqad_buffer), written to build/layout/nouqad_buffer.gds
#
# Coordinates are in um, with x = 0 on the axis of symmetry and y = 0 on the bottom edge.

source [file join [file dirname [info script]] common.tcl]

namespace eval buffer {
    namespace import ::draw::*
    variable root $::draw::root

    # rows, from the vss rail up to the vdd rail
    variable y_mirror 9.3
    variable y_cascode 18.9
    variable y_pair 28.0
    variable y_load 39.6
    variable edge 15.1
    variable top 49.4

    # load columns; each pair half stands under the load on the same output
    variable pitch 7.6

    # The input buses run under the pair, above the tail strap, so that they cross the tail's
    # sheets and not the outputs'.
    variable tail_strap {21.8 22.9}
    variable bus_p {23.4 24.0}
    variable bus_n {25.0 25.6}

    # risers on metal4: inputs from the top edge near the axis, outputs down the outer edges
    variable x_input 1.8
    variable x_output 14.0

    # bias columns on metal3, down to the bottom edge
    variable x_bias 10.5
}

proc buffer::read_sizes {} {
    variable root
    variable sizes
    set instances [read_instances [file join $root circuit nouqad_buffer.spice] nouqad_buffer]
    foreach name {xm1 xmc xml xrp1} {
        set sizes($name) [dict get $instances $name params]
    }
}

proc buffer::size {name key} {
    variable sizes
    return [dict get $sizes($name) $key]
}

# Load columns, n p p n from the left: XRN1, XRP1, XRP2, XRN2
#
# The top heads hang from the vdd rail. The inner bottom heads share one metal2 plate (out_p),
# and the outer ones (out_n) meet on a metal3 strap just above the heads, over the resistor
# bodies, so that the two outputs never overlap.
proc buffer::draw_loads {} {
    variable y_load
    variable pitch
    variable edge
    variable x_output
    variable vdd_rail
    variable out_p_via
    variable out_n_via
    set w [size xrp1 w]
    set l [size xrp1 l]
    set device [format sky130_fd_pr__res_high_po_%s [string map {. p} [format %.2f $w]]]
    set y $y_load

    # the kit's heads reach from l/2 - 0.025 to l/2 + 2.02 um from the centre
    set head_low [expr {$l / 2.0 - 0.025}]
    set head_high [expr {$l / 2.0 + 2.02}]
    set half [expr {$w / 2.0 - 0.02}]
    set via_half [expr {$half - 0.15}]

    foreach name {XRN1 XRP1 XRP2 XRN2} column {-1.5 -0.5 0.5 1.5} {
        set x [expr {$column * $pitch}]
        place $name $device $x $y l $l
        foreach sign {1 -1} {
            via via1 [expr {$x - $via_half}] [expr {$y + $sign * ($head_low + 0.1)}] \
                    [expr {$x + $via_half}] [expr {$y + $sign * ($head_high - 0.1)}]
        }
    }

    # vdd rail on metal2 and metal3 over the top heads
    set y1 [expr {$y + $head_low - 0.1}]
    set y2 [expr {$y + $head_high + 0.1}]
    set vdd_rail [list $y1 $y2]
    paint metal2 -$edge $y1 $edge $y2
    via via2 [expr {-$edge + 0.2}] [expr {$y1 + 0.1}] [expr {$edge - 0.2}] [expr {$y2 - 0.1}] \
            {0.1 0.1} {0.1 0.1}

    # out_p plate between the inner heads, and on metal4 over XRN1 to its riser. The via is
    # kept on the 10 nm grid, because a via3 off it is snapped below 0.32 um and loses its cut.
    set y1 [expr {$y - $head_high}]
    set y2 [expr {$y - $head_low}]
    set inner [expr {0.5 * $pitch + $half}]
    paint metal2 -$inner $y1 $inner $y2
    set out_p_via [expr {round(($y1 + $y2) * 50) / 100.0}]
    set x_link [expr {-$inner + 0.4}]
    stack $x_link $out_p_via 2 4
    paint metal4 [expr {-$x_output - 0.5}] [expr {$out_p_via - 0.5}] [expr {$x_link + 0.3}] \
            [expr {$out_p_via + 0.5}]

    # out_n strap above the heads
    set strap_low [expr {$y2 + 0.2}]
    set strap_high [expr {$strap_low + 1.6}]
    foreach side {-1 1} {
        set x [expr {$side * 1.5 * $pitch}]
        paint metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $strap_high
        via via2 [expr {$x - $via_half}] [expr {$strap_low + 0.1}] [expr {$x + $via_half}] \
                [expr {$strap_high - 0.1}] {0.05 0.05} {0.05 0.05}
    }
    paint metal3 [expr {-1.5 * $pitch - $half}] $strap_low [expr {1.5 * $pitch + $half}] \
            $strap_high
    set out_n_via [expr {($strap_low + $strap_high) / 2.0}]
    stack $x_output $out_n_via 3 4

    # rings joined along the row
    for {set column -1.5} {$column < 1.5} {set column [expr {$column + 1}]} {
        set x [expr {$column * $pitch}]
        paint locali [expr {$x + 3.43}] [expr {$y - 0.2}] [expr {$x + $pitch - 3.43}] \
                [expr {$y + 0.2}]
    }
}

# Input pair: each device in two halves of nf/2, in the order M1 M2 M2 M1
#
# A half on the left has its even stripes on tail and its odd ones on the output, and the one on
# the right is its mirror image. Every gate joint stands outside the ring on the side towards
# the other device's half, and runs down there to its input bus.
proc buffer::draw_pair {} {
    variable y_pair
    variable y_load
    variable pitch
    variable tail_strap
    variable bus_p
    variable bus_n
    variable ::draw::pad_low
    variable ::draw::pad_high
    set l [size xm1 l]
    set nf [expr {[size xm1 nf] / 2}]
    set w [expr {[size xm1 w] / [size xm1 nf]}]
    set y $y_pair
    set ring [ring_x $nf $l]
    set ring_y [expr {$w / 2.0 + 0.785}]
    set span [expr {[stripe_x 0 $nf $l $nf] + 0.16}]
    set head [expr {$y_load - [size xrp1 l] / 2.0 - 1.0}]
    lassign $tail_strap strap_low strap_high

    set buses [list $bus_p $bus_n $bus_n $bus_p]

    # Every joint reaches down to the lower bus, so that each input's joints pass under the
    # other input's bus alike.
    set joint_low [expr {[lindex $bus_p 0] + 0.14}]
    foreach name {M1a M2a M2b M1b} column {-1.5 -0.5 0.5 1.5} bus $buses {
        set x [expr {$column * $pitch}]
        set side [expr {$column < 0 ? -1 : 1}]
        place $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf $nf guard 1
        set nets {}
        for {set j 0} {$j <= $nf} {incr j} {
            lappend nets [expr {($j % 2) == ($side < 0) ? "out" : "tail"}]
        }

        # output track up to the load's bottom head, tail track down to the strap
        stripe_vias $x $nf $l $nets out [expr {$y + 0.36}] [expr {$y + 0.9}]
        stripe_vias $x $nf $l $nets tail [expr {$y - 0.9}] [expr {$y - 0.36}]
        paint metal2 [expr {$x - $span}] [expr {$y + 0.3}] [expr {$x + $span}] $head
        paint metal2 [expr {$x - $span}] $strap_low [expr {$x + $span}] [expr {$y - 0.3}]

        # gate strips, joint and via stack onto the bus
        set toward [expr {abs($column) > 1 ? -$side : $side}]
        set joint [expr {$x + $toward * ($ring + 0.4)}]
        set first [gate_x $x $nf $l [expr {$toward > 0 ? 1 : $nf}]]
        gate_strips [expr {$first - $toward * 0.15}] $joint $y $w $pad_low $pad_high
        set bus_y [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
        paint metal1 [expr {$joint - 0.15}] $joint_low [expr {$joint + 0.15}] $y
        stack $joint $bus_y 1 3

        # ring up to the load ring above
        paint locali [expr {$x - 0.2}] [expr {$y + $ring_y}] [expr {$x + 0.2}] \
                [expr {$y_load - [size xrp1 l] / 2.0 - 2.645}]
    }

    paint metal2 [expr {-1.5 * $pitch - $span}] $strap_low [expr {1.5 * $pitch + $span}] \
            $strap_high
    set reach [expr {1.5 * $pitch - $ring - 0.4}]
    foreach bus [list $bus_p $bus_n] {
        lassign $bus y1 y2
        paint metal3 [expr {-$reach - 0.3}] $y1 [expr {$reach + 0.3}] $y2
    }
}

# Tail: cascode XMC over mirror XML, each one device in its own ring
proc buffer::draw_tail {} {
    variable y_cascode
    variable y_mirror
    variable y_pair
    variable pitch
    variable tail_strap
    variable x_bias
    variable ::draw::pad_low
    variable ::draw::pad_high

    # cascode: mid on the even stripes, tail on the odd ones
    set y $y_cascode
    set l [size xmc l]
    set nf [size xmc nf]
    set w [expr {[size xmc w] / $nf}]
    place XMC sky130_fd_pr__nfet_01v8 0 $y w $w l $l nf $nf guard 1
    set nets [stripes $nf mid tail]
    set track [expr {$w / 2.0 - 0.72}]
    stripe_vias 0 $nf $l $nets tail [expr {$y + $track}] [expr {$y + $track + 0.64}]
    stripe_vias 0 $nf $l $nets mid [expr {$y - $track - 0.64}] [expr {$y - $track}]
    set tail_end [expr {[stripe_x 0 $nf $l [expr {$nf - 1}]] + 0.3}]
    set mid_end [expr {[stripe_x 0 $nf $l $nf] + 0.3}]
    set mid_low [expr {$y - $track - 0.7}]
    paint metal2 -$tail_end [expr {$y + $track - 0.06}] $tail_end [lindex $tail_strap 1]
    paint metal2 -$mid_end $mid_low $mid_end [expr {$y - $track + 0.06}]

    # cbias: both gate strips meet on the right, then out to the bias column
    set ring [ring_x $nf $l]
    set joint [expr {$ring + 0.4}]
    gate_strips [expr {[gate_x 0 $nf $l 1] - 0.15}] $joint $y $w $pad_low $pad_high
    stack $joint $y 1 3
    paint metal2 $joint [expr {$y - 0.3}] $x_bias [expr {$y + 0.3}]
    stack $x_bias $y 2 3
    paint metal3 [expr {$x_bias - 0.3}] 0 [expr {$x_bias + 0.3}] [expr {$y + 0.3}]

    # rings: up to the inner pair halves, down to the mirror
    set cascode_ring [expr {$w / 2.0 + 0.785}]
    set pair_ring [expr {[size xm1 w] / [size xm1 nf] / 2.0 + 0.785}]
    foreach side {-1 1} {
        set x [expr {$side * 0.5 * $pitch}]
        paint locali [expr {$x - 0.2}] [expr {$y + $cascode_ring}] [expr {$x + 0.2}] \
                [expr {$y_pair - $pair_ring}]
    }

    # mirror: vss on the even stripes, mid on the odd ones
    set ym $y_mirror
    set l [size xml l]
    set nf [size xml nf]
    set w [expr {[size xml w] / $nf}]
    place XML sky130_fd_pr__nfet_01v8 0 $ym w $w l $l nf $nf guard 1
    set nets [stripes $nf vss mid]
    stripe_vias 0 $nf $l $nets mid [expr {$ym + 2.0}] [expr {$ym + 5.0}]
    stripe_vias 0 $nf $l $nets vss [expr {$ym - 5.0}] [expr {$ym - 2.0}]
    set mid_end [expr {[stripe_x 0 $nf $l [expr {$nf - 1}]] + 0.3}]
    set vss_end [expr {[stripe_x 0 $nf $l $nf] + 0.3}]
    paint metal2 -$mid_end [expr {$ym + 1.9}] $mid_end [expr {$ym + 5.1}]
    paint metal2 -$mid_end [expr {$ym + 5.1}] $mid_end $mid_low
    paint metal2 -$vss_end 0.3 $vss_end [expr {$ym - 1.9}]
    set mirror_ring [expr {$w / 2.0 + 0.785}]
    foreach side {-1 1} {
        set x [expr {$side * 0.5 * $pitch}]
        paint locali [expr {$x - 0.2}] [expr {$ym + $mirror_ring}] [expr {$x + 0.2}] \
                [expr {$y - $cascode_ring}]
        tie_ring [stripe_x 0 $nf $l [expr {$side < 0 ? 0 : $nf}]] $side [expr {$ym - 3.5}]
    }

    # nbias: the lower gate contacts, out to the bias column on the left
    set strip_low [expr {$ym - $w / 2.0 - 0.46}]
    set strip_high [expr {$ym - $w / 2.0 - 0.14}]
    paint metal1 -$x_bias $strip_low [expr {[gate_x 0 $nf $l $nf] + 0.23}] $strip_high
    set ys [expr {($strip_low + $strip_high) / 2.0}]
    stack -$x_bias $ys 1 3
    paint metal3 [expr {-$x_bias - 0.3}] 0 [expr {-$x_bias + 0.3}] [expr {$ys + 0.3}]
}

# Risers and ports, in the schematic's order
proc buffer::draw_ports {} {
    variable edge
    variable top
    variable bus_p
    variable bus_n
    variable x_input
    variable x_output
    variable x_bias
    variable vdd_rail
    variable out_p_via
    variable out_n_via

    # inputs from the top edge; each riser crosses the other input's bus once
    set low [lindex $bus_p 0]
    foreach name {in_p in_n} side {-1 1} bus [list $bus_p $bus_n] index {1 2} {
        set x [expr {$side * $x_input}]
        stack $x [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}] 3 4
        paint metal4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $top
        port $name metal4 [expr {$x - 0.3}] [expr {$top - 0.8}] [expr {$x + 0.3}] $top $index
    }

    # outputs to the bottom edge
    foreach name {out_p out_n} side {-1 1} index {3 4} via [list $out_p_via $out_n_via] {
        set x [expr {$side * $x_output}]
        set high [expr {$via + 0.5}]
        paint metal4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $high
        port $name metal4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 0.8 $index
    }

    foreach name {nbias cbias} side {-1 1} index {5 6} {
        set x [expr {$side * $x_bias}]
        port $name metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.8 $index
    }

    # vss rail along the bottom, vdd at the right end of its rail
    paint metal2 -$edge 0.3 $edge 1.8
    lassign $vdd_rail y1 y2
    port vdd metal3 [expr {$edge - 0.8}] $y1 $edge $y2 7
    port vss metal2 -$edge 0.3 [expr {-$edge + 0.8}] 1.8 8
}

draw::cell nouqad_buffer {
    buffer::read_sizes
    buffer::draw_loads
    buffer::draw_pair
    buffer::draw_tail
    buffer::draw_ports
}
draw::write nouqad_buffer
quit -noprompt
