# Nouqad core (nouqad_core), written to build/layout/nouqad_core.gds
#
# Coordinates are in um, with x = 0 on the axis of symmetry and y = 0 on the bottom edge.

namespace eval nouqad {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Sizes still being tuned, all taken from the schematic
proc nouqad::read_sizes {} {
    variable root
    variable schematic [draw::read_instances [file join $root circuit nouqad_core.spice] nouqad_core]

    # coupling capacitor halves xcc1 and xcc2
    variable cc_w [param xcc1 w]

    # share resistors and their bypass capacitors, per core
    variable share_units [count xrshare_i*]
    variable share_w [param xrshare_i1 w]
    variable share_l [param xrshare_i1 l]
    variable bypass_units [count xcshare_i*]
    variable bypass_w [param xcshare_i1 w]

    # ladder taps for the banks
    variable tap_low [lindex [dict get $schematic xcore_i nodes] 4]
    variable tap_high [lindex [dict get $schematic xcore_i nodes] 5]

    # control feed resistors, one per core
    variable feed_w [param xrfeed_i w]
    variable feed_l [param xrfeed_i l]
}

proc nouqad::param {instance key} {
    variable schematic
    return [dict get $schematic $instance params $key]
}

proc nouqad::count {pattern} {
    variable schematic
    return [llength [lsearch -all -glob [dict keys $schematic] $pattern]]
}

# Fixed floorplan figures
namespace eval nouqad {
    # lc_core as drawn by draw_lc_core
    variable core_width 172.0
    variable core_height 136.0
    variable core_buses {vss {1.0 3.0} vdd {4.0 6.0} vcont {7.0 9.0} vb_low {10.0 12.0} \
            vb_high {13.0 15.0}}
    variable core_source {16.5 20.5}
    variable core_tank {p {65.0 73.0} n {99.0 107.0}}

    # tail bottom, and the gap between the tail and the buses
    variable tail_bottom 3.5
    variable feed_gap 8.5

    # half gap between the Cc halves, and the x and y bridges that carry the pads
    variable cc_gap 2.5
    variable bridge 3.0

    # vcont feed resistors, distance from the axis
    variable feed_x 3.0
}

# Helpers

# Paint and vias take a side: -1 draws at the mirrored x, so one call serves core I (side -1,
# left of the axis) and core Q (side 1). Side 1 leaves x unchanged.
proc nouqad::paint {layer x1 y1 x2 y2 {side 1}} {
    draw::paint $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

proc nouqad::via {kind x1 y1 x2 y2 {side 1}} {
    draw::kit_via $kind [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

# Stack of vias over one contact area, from metal `from` up to metal `to`. Every level gets
# its own metal around the area, so the stack does not depend on the procedures' margins.
proc nouqad::stack {x1 y1 x2 y2 from to {side 1}} {
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level <= $to} {incr level} {
        paint [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] \
                [expr {$x2 + 0.1}] [expr {$y2 + 0.1}] $side
    }
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x1 $y1 $x2 $y2 $side
    }
}

# Label box of a port in a drawn cell, in um (Magic's internal unit is 5 nm here)
proc nouqad::label_box {cell name} {
    load $cell
    findlabel $name
    set result {}
    foreach value [magic::box values] {lappend result [expr {$value * 0.005}]}
    return $result
}

# Half extent of the bottom plate of a generated cap_mim_m3_1 of side w, about its origin.
# Unflipped, the generator puts capm at -w/2 - 0.73 to w/2 - 0.73, the top plate's metal4 at
# -w/2 - 0.535 to w/2 - 0.925, and the bottom-plate strip on metal4 at w/2 + 0.43 to w/2 + 0.91.
proc nouqad::mim {w axis} {
    return [expr {$w / 2.0 + ($axis eq "x" ? 0.93 : 0.2)}]
}

# Floorplan

proc nouqad::floorplan {} {
    variable cc_w
    variable bypass_w
    variable bypass_units
    variable share_l
    variable cc_gap
    variable bridge
    variable feed_gap
    variable tail_top
    variable plan

    set w $bypass_w

    # share block columns, as distances from the axis
    set inner_edge [expr {$cc_gap + $cc_w + 1.86 + $bridge}]
    set inner [expr {$inner_edge + [mim $w x]}]
    set outer [expr {$inner + $w + 3.46}]
    dict set plan inner_edge $inner_edge
    dict set plan inner $inner
    dict set plan outer $outer
    dict set plan half [expr {$outer + [mim $w x] + 2.5}]
    dict set plan resistor_x [expr {($inner + $outer) / 2.0}]

    # rows
    set base [expr {$tail_top + $feed_gap}]
    dict set plan base $base
    dict set plan z_top [expr {$base + 27.0}]
    set resistor_y [expr {$base + 21.0 + $share_l / 2.0 + 2.95}]
    dict set plan resistor_y $resistor_y
    set first [expr {$resistor_y + $share_l / 2.0 + 3.95 + [mim $w y]}]
    set rows [expr {$bypass_units / 2}]
    set bypass_rows {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend bypass_rows [expr {$first + $row * ($w + 1.6)}]
    }
    dict set plan bypass_rows $bypass_rows
    dict set plan cc_y [expr {($first + [lindex $bypass_rows end]) / 2.0}]
}

# Share network of one core
#
# The res_high_po units stand in one row above the source lead, bottom ends on the source and
# top ends on x, and the bypass capacitors sit above them in two columns. The outer column is flipped,
# so the top plates face each other across a metal4 spine that runs down to the source lead,
# and the bottom-plate strips (x) face the core edge and the axis.
proc nouqad::draw_share {side resistor capacitor} {
    variable plan
    variable bypass_w
    variable share_w
    variable share_l
    variable share_units
    variable core_source

    set w $bypass_w
    set base [dict get $plan base]
    set half [dict get $plan half]
    set inner [dict get $plan inner]
    set outer [dict get $plan outer]
    set rx [dict get $plan resistor_x]
    set ry [dict get $plan resistor_y]
    set rows [dict get $plan bypass_rows]
    set flip [expr {$side > 0}]

    # resistor row
    draw::put $resistor [expr {$side * $rx}] $ry
    set pitch [expr {$share_w + 0.48}]
    set pad [expr {$share_w / 2.0 - 0.4}]
    set low_pad [list [expr {$ry - $share_l / 2.0 - 1.75}] [expr {$ry - $share_l / 2.0 - 0.25}]]
    set high_pad [list [expr {$ry + $share_l / 2.0 + 0.25}] [expr {$ry + $share_l / 2.0 + 1.75}]]
    for {set unit 0} {$unit < $share_units} {incr unit} {
        set x [expr {$rx + ($unit - ($share_units - 1) / 2.0) * $pitch}]
        lassign $low_pad y1 y2
        stack [expr {$x - $pad}] $y1 [expr {$x + $pad}] $y2 1 4 $side
        lassign $high_pad y1 y2
        stack [expr {$x - $pad}] $y1 [expr {$x + $pad}] $y2 1 3 $side
    }
    set row_half [expr {($share_units * $pitch) / 2.0}]

    # source lead from the core edge under the row
    lassign $core_source low high
    paint m4 [expr {$rx - $row_half}] [expr {$base + $low}] $half \
            [expr {[lindex $low_pad 1] + 0.1}] $side

    # bypass capacitors
    foreach y $rows {
        draw::put $capacitor [expr {$side * $inner}] $y $flip
        draw::put $capacitor [expr {$side * $outer}] $y [expr {!$flip}]
    }

    # x: one metal3 sheet under both columns, down over the top pads of the row
    set m3 [mim $w x]
    paint m3 [expr {$inner - $m3}] [expr {[lindex $high_pad 0] - 0.2}] [expr {$outer + $m3}] \
            [expr {[lindex $rows end] + [mim $w y]}] $side

    # source spine between the columns, over both capm edges onto the top plates
    paint m4 [expr {$inner + $w / 2.0 + 0.23}] [expr {$base + $low}] \
            [expr {$outer - $w / 2.0 - 0.23}] [expr {[lindex $rows end] + $w / 2.0 - 0.5}] $side
}

# Coupling capacitor, x and y pads
#
# xcc1 (top plate x) sits left of the axis and xcc2 (top plate y) is its mirror image, both
# with the bottom-plate strip towards the axis. A metal4 bridge joins each top plate to the
# x or y strips of its share block and carries the pad's via4 between the two metal3 sheets.
# Each bottom plate crosses the axis on metal3 to the other side, x below the pair and y
# above it.
proc nouqad::draw_coupling {capacitor} {
    variable plan
    variable cc_w
    variable cc_gap
    variable bridge

    set y [dict get $plan cc_y]
    set edge [dict get $plan inner_edge]
    set center [expr {$cc_gap + [mim $cc_w x]}]
    set m3_y [mim $cc_w y]

    foreach side {-1 1} name {x y} {
        draw::put $capacitor [expr {$side * $center}] $y [expr {$side > 0}]

        # bridge from the share strip onto the top plate
        set plate_edge [expr {$edge - $bridge - 0.395}]
        paint m4 [expr {$plate_edge - 0.5}] [expr {$y - $cc_w / 2.0 + 1.0}] \
                [expr {$edge + 0.5}] [expr {$y + $cc_w / 2.0 - 1.0}] $side

        # pad
        set pad_x [expr {$edge - $bridge / 2.0}]
        via via4 [expr {$pad_x - 0.6}] [expr {$y - 6.0}] [expr {$pad_x + 0.6}] \
                [expr {$y + 6.0}] $side
        draw::port $name m5 [expr {$side * ($pad_x - 5.0)}] [expr {$y - 6.5}] \
                [expr {$side * ($pad_x + 5.0)}] [expr {$y + 6.5}]
    }

    # bottom plates across the axis
    set low [expr {$y - $m3_y}]
    paint m3 [expr {$cc_gap + 1.0}] [expr {$low - 2.0}] [expr {$cc_gap + 4.0}] [expr {$low + 0.3}]
    paint m3 [expr {-$edge - 0.5}] [expr {$low - 2.0}] [expr {$cc_gap + 4.0}] [expr {$low - 1.0}]
    set high [expr {$y + $m3_y}]
    paint m3 [expr {-$cc_gap - 4.0}] [expr {$high - 0.3}] [expr {-$cc_gap - 1.0}] \
            [expr {$high + 2.0}]
    paint m3 [expr {-$cc_gap - 4.0}] [expr {$high + 1.0}] [expr {$edge + 0.5}] [expr {$high + 2.0}]
}

# Bias and supply feeds between the tail and the core buses
#
# The buses of both cores run on across the column, so every net reaches both cores the same
# way. Each tap and vcont enters on the axis: metal3 runs in the gap above the tail carry them
# to risers on the axis, vb_high on metal1, vcont on metal2 and vb_low on metal4, with z on
# metal5 over all three. The vcont bus alone is cut at the axis into vcont_i and vcont_q. Its
# riser ends on a metal2 bar under two mirrored feed resistors, and their top ends land on the
# two halves of the bus. Taps leave the tail on metal4 lanes outside its edge; where two share
# a side, the higher port takes the inner lane so that no lane crosses a stub.
proc nouqad::draw_feeds {ports edge resistor} {
    variable plan
    variable tail_top
    variable tap_low
    variable tap_high
    variable core_buses
    variable feed_l
    variable feed_x

    set t $tail_top
    set base [dict get $plan base]
    foreach {net range} $core_buses {
        set bus($net) [expr {$base + ([lindex $range 0] + [lindex $range 1]) / 2.0}]
    }

    # z up to metal5
    lassign [dict get $ports z] x1 y1 x2 y2
    paint m3 $x1 $y1 $x2 [expr {$t + 1.5}]
    via via3 -0.6 [expr {$t + 0.3}] 0.6 [expr {$t + 1.3}]
    paint m4 -0.8 [expr {$t + 0.2}] 0.8 [expr {$t + 3.2}]
    via via4 -0.65 [expr {$t + 1.8}] 0.65 [expr {$t + 3.0}]
    paint m5 -0.8 [expr {$t + 1.5}] 0.8 [dict get $plan z_top]

    # tap lanes and their runs to the axis
    set level [dict create $tap_high 2.5 vcont 4.5 $tap_low 6.5]
    set taps {}
    foreach net [list $tap_low $tap_high] {
        lassign [dict get $ports $net] x1 y1 x2 y2
        lappend taps [list $net [expr {$x1 + $x2 > 0 ? 1 : -1}] $y1 $y2]
    }
    foreach side {-1 1} {
        set lane 0
        foreach tap [lsort -real -decreasing -index 2 $taps] {
            lassign $tap net tap_side y1 y2
            if {$tap_side != $side} continue
            set u1 [expr {$edge + 1.0 + 1.2 * $lane}]
            set u2 [expr {$u1 + 0.6}]
            set y [expr {$t + [dict get $level $net]}]
            paint m4 [expr {$edge - 0.5}] $y1 $u2 $y2 $side
            paint m4 $u1 $y1 $u2 [expr {$y + 0.3}] $side
            stack [expr {$u1 + 0.1}] [expr {$y - 0.2}] [expr {$u2 - 0.1}] [expr {$y + 0.2}] 3 4 $side
            paint m3 0 [expr {$y - 0.3}] $u2 [expr {$y + 0.3}] $side
            incr lane
        }
    }

    # vb_high riser on metal1
    set y [expr {$t + [dict get $level $tap_high]}]
    stack -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}] 1 3
    paint m1 -0.3 [expr {$y - 0.3}] 0.3 $bus(vb_high)
    stack -0.2 [expr {$bus(vb_high) - 0.4}] 0.2 [expr {$bus(vb_high) + 0.4}] 1 3

    # vb_low riser on metal4
    set y [expr {$t + [dict get $level $tap_low]}]
    stack -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}] 3 4
    paint m4 -0.3 [expr {$y - 0.3}] 0.3 $bus(vb_low)
    stack -0.2 [expr {$bus(vb_low) - 0.4}] 0.2 [expr {$bus(vb_low) + 0.4}] 3 4

    # vcont from its port left of the tail, riser on metal2
    set y [expr {$t + [dict get $level vcont]}]
    set u1 [expr {$edge + 6.0}]
    set u2 [expr {$edge + 6.6}]
    paint m2 -$u2 0 -$u1 [expr {$y + 0.3}]
    stack [expr {-$u2 + 0.1}] [expr {$y - 0.2}] [expr {-$u1 - 0.1}] [expr {$y + 0.2}] 2 3
    paint m3 -$u2 [expr {$y - 0.3}] 0 [expr {$y + 0.3}]
    stack -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}] 2 3
    draw::port vcont m2 -$u2 0 -$u1 0.8

    # feed resistors, vcont_i left and vcont_q right
    # The kit's res_high_po heads reach from l/2 to l/2 + 2 um, and the top head is centred on
    # the vcont bus.
    set end [expr {$feed_l / 2.0}]
    set ry [expr {$bus(vcont) - $end - 1.0}]
    set low [expr {$ry - $end}]
    set high [expr {$ry + $end}]
    foreach side {-1 1} {
        draw::put $resistor [expr {$side * $feed_x}] $ry
        stack [expr {$feed_x - 0.15}] [expr {$low - 1.75}] [expr {$feed_x + 0.15}] \
                [expr {$low - 0.25}] 1 2 $side
        stack [expr {$feed_x - 0.15}] [expr {$high + 0.25}] [expr {$feed_x + 0.15}] \
                [expr {$high + 1.75}] 1 3 $side
    }
    paint m2 -$feed_x [expr {$low - 1.85}] $feed_x [expr {$low - 0.15}]
    paint m2 -0.3 [expr {$y - 0.3}] 0.3 [expr {$low - 0.15}]

    # vdd from the tail's bottom port, under the tail and up both sides
    lassign [dict get $ports vdd] x1 y1 x2 y2
    paint m3 $x1 0 $x2 $y2
    stack -0.2 1.3 0.2 1.7 3 4
    paint m4 [expr {-$edge - 5.0}] 0.8 [expr {$edge + 5.0}] 2.2
    foreach side {-1 1} {
        paint m4 [expr {$edge + 4.0}] 0.8 [expr {$edge + 5.0}] [expr {$bus(vdd) + 0.6}] $side
        stack [expr {$edge + 4.3}] [expr {$bus(vdd) - 0.4}] [expr {$edge + 4.7}] \
                [expr {$bus(vdd) + 0.4}] 3 4 $side
    }
    draw::port vdd m3 $x1 0 $x2 0.8

    # vss from the tail's edge straps
    foreach side {-1 1} {
        paint m2 $edge 0 [expr {$edge + 0.6}] [expr {$bus(vss) + 0.6}] $side
        stack [expr {$edge + 0.1}] [expr {$bus(vss) - 0.4}] [expr {$edge + 0.5}] \
                [expr {$bus(vss) + 0.4}] 2 3 $side
    }
    draw::port vss m2 -[expr {$edge + 0.6}] 0 -$edge 0.8

    # mirror and power-down ports down to the bottom edge
    foreach net {iref pd nbias cbias} {
        lassign [dict get $ports $net] x1 y1 x2 y2
        paint m3 $x1 0 $x2 $y2
        draw::port $net m3 $x1 0 $x2 0.8
    }
}

# The cell

proc nouqad::draw {} {
    variable root
    variable tail_bottom
    variable tail_top
    variable plan
    variable core_width
    variable core_height
    variable core_buses
    variable core_tank
    variable share_w
    variable share_l
    variable bypass_w
    variable cc_w
    variable feed_w
    variable feed_l
    variable feed_x
    variable share_units

    drc off
    draw_lc_core
    draw_tail

    # tail ports, in place
    set ports [dict create]
    foreach name {z iref pd nbias cbias vb_low vb_high vdd vss} {
        lassign [label_box tail $name] x1 y1 x2 y2
        dict set ports $name [list $x1 [expr {$y1 + $tail_bottom}] $x2 [expr {$y2 + $tail_bottom}]]
    }
    load tail
    select top cell
    lassign [magic::box values] x1 y1 x2 y2
    set edge [expr {$x2 * 0.005}]
    set tail_top [expr {$tail_bottom + $y2 * 0.005}]

    load nouqad_core
    floorplan
    set half [dict get $plan half]
    set base [dict get $plan base]

    set resistor_type [format sky130_fd_pr__res_high_po_%s [string map {. p} [format %.2f $share_w]]]
    set share_resistor [draw::device $resistor_type l $share_l nx $share_units guard 1]
    set bypass [draw::device sky130_fd_pr__cap_mim_m3_1 w $bypass_w l $bypass_w]
    set coupling [draw::device sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_w]
    set feed_type [format sky130_fd_pr__res_high_po_%s [string map {. p} [format %.2f $feed_w]]]
    set feed_resistor [draw::device $feed_type w $feed_w l $feed_l guard 1]

    # cores and tail
    draw::put lc_core [expr {-$half - $core_width}] $base
    draw::put lc_core [expr {$half + $core_width}] $base 1
    draw::put tail 0 $tail_bottom

    # buses across the column, vcont cut at the axis
    foreach {net range} $core_buses {
        lassign $range low high
        set gap [expr {$net eq "vcont" ? $feed_x - 1.0 : 0.0}]
        foreach side {-1 1} {
            paint m3 $gap [expr {$base + $low}] [expr {$half + 0.5}] [expr {$base + $high}] $side
        }
    }

    draw_share -1 $share_resistor $bypass
    draw_share 1 $share_resistor $bypass
    draw_coupling $coupling
    draw_feeds $ports $edge $feed_resistor

    # z pad on the riser, above the buses
    draw::port z m5 -5.0 [expr {$base + 17.0}] 5.0 [dict get $plan z_top]

    # tank ports at the top edge
    set top [expr {$base + $core_height}]
    foreach side {-1 1} core {i q} {
        foreach {net range} $core_tank {
            lassign $range low high
            set u1 [expr {$half + $core_width - $high}]
            set u2 [expr {$half + $core_width - $low}]
            draw::port ${core}_$net m5 [expr {$side * $u1}] [expr {$top - 1.0}] [expr {$side * $u2}] $top
        }
    }

    select top cell
    file mkdir [file join $root build layout]
    cif ostyle gdsii
    gds write [file join $root build layout nouqad_core.gds]
}

# A script error would leave Magic waiting at its prompt with status 0, so fail loudly instead.
if {[catch {
    source [file join $nouqad::root layout common.tcl]
    source [file join $nouqad::root layout lc_core.tcl]
    source [file join $nouqad::root layout tail.tcl]
    nouqad::read_sizes
    nouqad::draw
} message]} {
    puts stderr "nouqad_core: $message"
    exit 1
}
quit -noprompt
