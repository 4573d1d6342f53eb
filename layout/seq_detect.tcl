# Sequence detector (seq_detect) and its input stage alone (seq_input)
#
# Coordinates are in um, with x = 0 on each cell's axis and y = 0 on its bottom edge. Every net
# of a cell has its own metal3 lane beside the column of devices, and the devices take their
# tracks out to the lanes on metal2, so nets never meet on one layer. In the top cell the lanes
# drop into a channel of metal2 tracks below the cells.

source [file join [file dirname [info script]] common.tcl]

namespace eval seq {
    namespace import ::draw::*

    # lane x of every net in the cell being drawn, and the lowest and highest via on each lane
    variable lanes {}
    variable reach {}

    # height of every cell drawn, and its ports at the top edge
    variable heights {}
    variable raised {}

    variable input_lanes {out_n -2.6 in_p -3.6 tail -4.6 nbias -5.6 vss -6.6 \
            out_p 2.6 in_n 3.6 mid 4.6 cbias 5.6 vdd 6.6}
    variable latch_lanes {out_n -3.0 d_p -4.0 ck_p -5.0 track -6.0 tail -7.0 nbias -8.0 \
            vss -9.0 out_p 3.0 d_n 4.0 ck_n 5.0 hold 6.0 mid 7.0 cbias 8.0 vdd 9.0}
    variable output_lanes {slave_p -2.6 mirror -3.6 common -4.6 pd -5.6 nbias -6.6 vss -7.6 \
            slave_n 2.6 level 3.6 output_mid 4.6 seq 5.6 cbias 6.6 vdd 7.6}

    variable ports [dict create \
            seq_input {in_p in_n out_p out_n nbias cbias vdd vss} \
            seq_latch {d_p d_n ck_p ck_n out_p out_n nbias cbias vdd vss} \
            seq_output {slave_p slave_n seq pd nbias cbias vdd vss}]

    # Connections of the top cell, as in the schematic
    variable instances {
        xinput_i seq_input {in_ip in_in clock_p clock_n nbias cbias vdd vss}
        xinput_q seq_input {in_qp in_qn data_p data_n nbias cbias vdd vss}
        xmaster seq_latch {data_p data_n clock_n clock_p master_p master_n nbias cbias vdd vss}
        xslave seq_latch {master_p master_n clock_p clock_n slave_p slave_n nbias cbias vdd vss}
        xoutput seq_output {slave_p slave_n seq pd nbias cbias vdd vss}
    }
    variable top_ports {in_ip in_in in_qp in_qn seq pd nbias cbias vdd vss}

    # Cells stand 6 um apart, which keeps every input lane more than Magic's 8 um side halo from
    # the next cell, so both input stages extract with the same capacitance.
    variable cell_gap 6.0

    # channel track pitch
    variable track_pitch 1.0
}

# Lanes

# A via2 from a track onto the lane of net at height y
proc seq::tap {net y} {
    variable lanes
    variable reach
    set x [dict get $lanes $net]
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

# A metal2 track from x1 to the lane of net, y1 to y2 high, with its via2 on the lane
proc seq::track {net x1 x2 y1 y2} {
    variable lanes
    set lane [dict get $lanes $net]
    paint metal2 [expr {min($x1, $lane)}] $y1 [expr {max($x2, $lane)}] $y2
    tap $net [expr {($y1 + $y2) / 2.0}]
}

# Draws every lane over the span of its vias, out to the bottom edge for the cell's ports there
# and up to top for those in the list on_top
proc seq::draw_lanes {cell top {on_top {}}} {
    variable lanes
    variable reach
    variable ports
    variable heights
    variable raised
    dict set heights $cell $top
    dict set raised $cell $on_top
    set index 1
    foreach net [dict get $ports $cell] {
        lassign [dict get $reach $net] low high
        set x [dict get $lanes $net]
        if {$net in $on_top} {
            dict set reach $net [list $low [expr {$top - 0.2}]]
            port $net metal3 [expr {$x - 0.2}] [expr {$top - 0.8}] [expr {$x + 0.2}] $top $index
        } else {
            dict set reach $net [list 0.2 $high]
            port $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.8 $index
        }
        incr index
    }
    dict for {net span} $reach {
        set x [dict get $lanes $net]
        lassign $span low high
        paint metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
}

# Devices

# Finger pitch of a generated MOSFET. One finger is as wide as its gate and contacts need, more
# fingers keep their alternate gate contacts apart.
proc seq::pitch {l nf} {
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} {set pitch 0.48}
    return $pitch
}

# A generated MOSFET with its lowest metal at bottom, and its tracks out to the lanes. stripes
# names the net of every source and drain stripe from the left, gates the net of every finger.
# A ring net ties the guard ring to that net's track where it crosses the ring. Returns the top.
#
# Short fingers alternate their gate contacts, odd fingers below and even ones above. One
# finger, or fingers of L 0.5 and more, have both, and both are used.
proc seq::mos {name device bottom w l nf stripes gates {ring {}}} {
    variable lanes
    set pfet [string match *pfet* $device]
    set p [pitch $l $nf]
    set half_ring [expr {$nf * $p / 2.0 + 0.57}]
    if {$pfet} {
        lassign {0.205 1.1} pad_low ring_edge
    } else {
        lassign {0.16 0.87} pad_low ring_edge
    }
    set both [expr {$nf == 1 || $l >= 0.5}]

    # gate nets on each side, one level each
    set sides [dict create 1 {} -1 {}]
    for {set k 1} {$k <= $nf} {incr k} {
        set net [lindex $gates [expr {$k - 1}]]
        foreach side {1 -1} {
            if {!$both && ($k % 2 ? 1 : -1) == $side} continue
            if {$net ni [dict get $sides $side]} {dict lappend sides $side $net}
        }
    }
    foreach side {1 -1} {
        set count [llength [dict get $sides $side]]
        set extent($side) [expr {$count ? 1.44 + 0.6 * ($count - 1) : $ring_edge}]
    }
    set y [expr {$bottom + $w / 2.0 + $extent(-1)}]
    place $name $device 0 $y w $w l $l nf $nf guard 1

    # Source and drain tracks in bands across the stripes. Two nets share a band where their
    # tracks leave to opposite sides without meeting.
    set bands {}
    foreach net [lsort -unique $stripes] {
        if {![dict exists $lanes $net]} continue
        set xs {}
        for {set j 0} {$j <= $nf} {incr j} {
            if {[lindex $stripes $j] eq $net} {
                lappend xs [expr {($j - $nf / 2.0) * $p}]
            }
        }
        set lane [dict get $lanes $net]
        set span [list [expr {min($lane - 0.185, [tcl::mathfunc::min {*}$xs] - 0.13)}] \
                [expr {max($lane + 0.185, [tcl::mathfunc::max {*}$xs] + 0.13)}]]
        set placed 0
        for {set b 0} {$b < [llength $bands]} {incr b} {
            set free 1
            foreach other [lindex $bands $b] {
                lassign [dict get $spans $other] low high
                if {[lindex $span 0] < $high + 0.15 && [lindex $span 1] > $low - 0.15} {set free 0}
            }
            if {$free} {
                lset bands $b [concat [lindex $bands $b] $net]
                set placed 1
                break
            }
        }
        if {!$placed} {lappend bands $net}
        dict set spans $net $span
        dict set columns $net $xs
    }
    set count [llength $bands]
    set pitch [expr {$w / $count}]
    set height [expr {max(0.26, min($pitch - 0.36, 2.0))}]
    for {set b 0} {$b < $count} {incr b} {
        set yc [expr {$y + $w / 2.0 - ($b + 0.5) * $pitch}]
        set y1 [expr {$yc - $height / 2.0}]
        set y2 [expr {$yc + $height / 2.0}]
        foreach net [lindex $bands $b] {
            set xs [dict get $columns $net]
            foreach x $xs {
                via via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 {0 0.03} {0 0.03}
            }
            track $net [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y1 - 0.03}] \
                    [expr {$y2 + 0.03}]
            if {$net eq $ring} {
                set wall [expr {[dict get $lanes $net] < 0 ? -$half_ring : $half_ring}]
                via mcon [expr {$wall - 0.085}] $y1 [expr {$wall + 0.085}] $y2 {0 0} {0.03 0.06}
                via via1 [expr {$wall - 0.13}] $y1 [expr {$wall + 0.13}] $y2
            }
        }
    }

    # gate stubs up or down to their levels, and a track on each level
    foreach side {1 -1} {
        set level 0
        foreach net [dict get $sides $side] {
            set yl [expr {$y + $side * ($w / 2.0 + 1.25 + 0.6 * $level)}]
            set pad [expr {$y + $side * ($w / 2.0 + $pad_low + 0.05)}]
            set xs {}
            for {set k 1} {$k <= $nf} {incr k} {
                if {[lindex $gates [expr {$k - 1}]] ne $net} continue
                if {!$both && ($k % 2 ? 1 : -1) == $side} continue
                set xg [expr {($k - ($nf + 1) / 2.0) * $p}]
                lappend xs $xg
                paint metal1 [expr {$xg - 0.145}] $pad [expr {$xg + 0.145}] $yl
                via via1 [expr {$xg - 0.13}] [expr {$yl - 0.13}] [expr {$xg + 0.13}] \
                        [expr {$yl + 0.13}] {0.03 0.06} {0.03 0.03}
            }
            track $net [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$yl - 0.16}] \
                    [expr {$yl + 0.16}]
            incr level
        }
    }
    return [expr {$y + $w / 2.0 + $extent(1)}]
}

# Stripes and gates of two devices a and b of n fingers each in common-centroid order about
# their shared source stripes. a and b are {drain gate} of each.
proc seq::centroid {n source a b} {
    set order [interleave $n]
    set nets [dict create a $a b $b]
    set gates [lmap unit $order {lindex [dict get $nets $unit] 1}]
    set stripes [list [lindex [dict get $nets [lindex $order 0]] 0]]
    foreach unit $order j [lsearch -all $order *] {
        lappend stripes [expr {$j % 2 ? [lindex [dict get $nets $unit] 0] : $source}]
    }
    return [list $stripes $gates]
}

# Two res_high_po side by side about the axis, heads at the top on top_net and at the bottom
# on the nets of left and right. Returns the top.
proc seq::loads {names width l bottom top_net left right} {
    set device [format sky130_fd_pr__res_high_po_%s [string map {. p} [format %.2f $width]]]
    set y [expr {$bottom + $l / 2.0 + 2.73}]
    set offset [expr {$width / 2.0 + 0.8}]
    foreach name $names side {-1 1} net [list $left $right] {
        set x [expr {$side * $offset}]
        place $name $device $x $y l $l
        foreach end {1 -1} head_net [list $top_net $net] {
            set y1 [expr {$y + $end * ($l / 2.0 + 0.1)}]
            set y2 [expr {$y + $end * ($l / 2.0 + 1.9)}]
            set x1 [expr {$x - $width / 2.0 + 0.1}]
            set x2 [expr {$x + $width / 2.0 - 0.1}]
            via via1 $x1 $y1 $x2 $y2
            track $head_net [expr {$x1 - 0.03}] [expr {$x2 + 0.03}] [expr {min($y1, $y2) - 0.03}] \
                    [expr {max($y1, $y2) + 0.03}]
        }
    }
    return [expr {$y + $l / 2.0 + 2.73}]
}

# Cells

proc seq::draw_input {} {
    variable lanes
    variable reach
    variable input_lanes
    set lanes $input_lanes
    set reach {}
    set y 1.0

    set y [mos XML sky130_fd_pr__nfet_01v8 $y 12 0.5 3 {vss mid vss mid} {nbias nbias nbias} vss]
    set y [mos XMC sky130_fd_pr__nfet_01v8 [expr {$y + 0.4}] 3 0.18 3 {mid tail mid tail} \
            {cbias cbias cbias}]

    lassign [centroid 2 tail {out_n in_p} {out_p in_n}] stripes gates
    set y [mos XM12 sky130_fd_pr__nfet_01v8 [expr {$y + 0.4}] 3 0.15 4 $stripes $gates]

    set y [loads {XRN XRP} 2.85 12.78 [expr {$y + 0.6}] vdd out_n out_p]
    draw_lanes seq_input [expr {$y + 1.0}] {in_p in_n}
}

proc seq::draw_latch {} {
    variable lanes
    variable reach
    variable latch_lanes
    set lanes $latch_lanes
    set reach {}
    set y 1.0

    set y [mos XML sky130_fd_pr__nfet_01v8 $y 12 0.5 4 {vss mid vss mid vss} \
            {nbias nbias nbias nbias} vss]
    set y [mos XMC sky130_fd_pr__nfet_01v8 [expr {$y + 0.4}] 3 0.18 4 {mid tail mid tail mid} \
            {cbias cbias cbias cbias}]

    # clock pair, data pair and cross pair
    lassign [centroid 4 tail {track ck_p} {hold ck_n}] stripes gates
    set y [mos XMTH sky130_fd_pr__nfet_01v8 [expr {$y + 0.4}] 3 0.15 8 $stripes $gates]
    lassign [centroid 2 track {out_n d_p} {out_p d_n}] stripes gates
    set y [mos XMD12 sky130_fd_pr__nfet_01v8 [expr {$y + 0.4}] 3 0.15 4 $stripes $gates]
    lassign [centroid 2 hold {out_n out_p} {out_p out_n}] stripes gates
    set y [mos XMX12 sky130_fd_pr__nfet_01v8 [expr {$y + 0.4}] 3 0.15 4 $stripes $gates]

    set y [loads {XRN XRP} 5.73 25.16 [expr {$y + 0.6}] vdd out_n out_p]
    draw_lanes seq_latch [expr {$y + 1.0}]
}

# Output stage: tail, the pair XMA and XMB about their common stripe, the mirror XMPA and XMPB
# about vdd, then the NOR. XMNP1 and XMNP2 share nor_mid as one two-finger stack.
proc seq::draw_output {} {
    variable lanes
    variable reach
    variable output_lanes
    set lanes $output_lanes
    set reach {}
    set y 1.0

    set y [mos XMOL sky130_fd_pr__nfet_01v8 $y 12 0.5 1 {vss output_mid} {nbias} vss]
    set y [mos XMOC sky130_fd_pr__nfet_01v8 [expr {$y + 0.4}] 3 0.18 1 {output_mid common} {cbias}]
    set y [mos XMAB sky130_fd_pr__nfet_01v8 [expr {$y + 0.4}] 4 0.15 2 {mirror common level} \
            {slave_p slave_n}]
    set y [mos XMPAB sky130_fd_pr__pfet_01v8 [expr {$y + 0.6}] 4 0.15 2 {mirror vdd level} \
            {mirror mirror} vdd]
    set y [mos XMNN2 sky130_fd_pr__nfet_01v8 [expr {$y + 0.6}] 0.42 0.15 1 {vss seq} {pd}]
    set y [mos XMNN1 sky130_fd_pr__nfet_01v8 [expr {$y + 0.4}] 0.42 2 1 {vss seq} {level}]
    set y [mos XMNP12 sky130_fd_pr__pfet_01v8 [expr {$y + 0.6}] 2 0.15 2 {vdd nor_mid seq} \
            {pd level} vdd]
    draw_lanes seq_output [expr {$y + 1.0}]
}

# Top cell

# The cells stand in a row above a channel of metal2 tracks, one for each net that joins two of
# them, and each lane drops to its track. in_ip to in_qn leave at the input stages' tops, so both
# stages see the same wiring from their ports. The other ports leave at the bottom edge, on the
# lane of the first cell that has them.
proc seq::draw_top {} {
    variable instances
    variable ports
    variable top_ports
    variable heights
    variable raised
    variable cell_gap
    variable track_pitch
    set cell_lanes [dict create seq_input $seq::input_lanes seq_latch $seq::latch_lanes \
            seq_output $seq::output_lanes]

    # lanes of every net, as {x top}, where top is the upper end of a lane with its port there
    set nets [dict create]
    set x 0
    foreach {instance cell connections} $instances {
        set lanes [dict get $cell_lanes $cell]
        set half [expr {[tcl::mathfunc::max {*}[lmap {net lane} $lanes {expr {abs($lane)}}]] + 0.2}]
        set x [expr {$x + $half}]
        lappend placed $instance $cell $x
        foreach port [dict get $ports $cell] net $connections {
            set top [expr {$port in [dict get $raised $cell] ? [dict get $heights $cell] : 0}]
            dict lappend nets $net [list [expr {$x + [dict get $lanes $port]}] $top]
        }
        set x [expr {$x + $half + $cell_gap}]
    }
    set tracks {}
    foreach net [dict keys $nets] {
        if {[llength [dict get $nets $net]] > 1} {lappend tracks $net}
    }
    set channel [expr {$track_pitch * ([llength $tracks] + 1)}]
    foreach {instance cell x} $placed {
        getcell $cell child 0 0 parent [um $x] [um $channel]
        identify $instance
        select clear
    }

    foreach net $tracks level [lsearch -all $tracks *] {
        set y [expr {$channel - $track_pitch * ($level + 1)}]
        set xs [lmap member [dict get $nets $net] {lindex $member 0}]
        paint metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
        foreach xl $xs {
            paint metal3 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$xl + 0.2}] \
                    [expr {$channel + 0.4}]
            via via2 [expr {$xl - 0.14}] [expr {$y - 0.14}] [expr {$xl + 0.14}] [expr {$y + 0.14}]
        }
    }

    foreach net $top_ports index [lsearch -all $top_ports *] {
        lassign [lindex [dict get $nets $net] 0] xl top
        set x1 [expr {$xl - 0.2}]
        set x2 [expr {$xl + 0.2}]
        if {$top > 0} {
            set y [expr {$channel + $top}]
            port $net metal3 $x1 [expr {$y - 0.8}] $x2 $y [expr {$index + 1}]
        } else {
            paint metal3 $x1 0 $x2 [expr {$channel + 0.4}]
            port $net metal3 $x1 0 $x2 0.8 [expr {$index + 1}]
        }
    }
}

drc off
draw::cell seq_input {seq::draw_input}
draw::cell seq_latch {seq::draw_latch}
draw::cell seq_output {seq::draw_output}
draw::cell seq_detect {seq::draw_top}
draw::write seq_detect

# Magic leaves the high-resistance poly implant out of a generated resistor that it writes a
# second time, so the input stage is drawn afresh for its own file.
cellname rename seq_input seq_input_placed
draw::cell seq_input {seq::draw_input}
draw::write seq_input
quit -noprompt
