# Drawing procedures shared by the layout scripts of Nouqad
#
# Coordinates are in um. The procedures expect Magic in internal units with internal snap, as
# draw::cell sets them.

namespace eval draw {
    namespace export um box paint via kit_via stack port place centre turn device put \
            stripe_x gate_x ring_x stripes stripe_vias tie_dummy gate_strips tie_ring widen_contact \
            read_instances interleave

    variable root [file normalize [file join [file dirname [info script]] ..]]

    # generated nfet geometry: finger pitch for L 0.15, 0.18, 0.5 and 1, and the span of the gate
    # contacts beyond the diffusion
    variable pitch [dict create 0.15 0.48 0.18 0.48 0.5 0.79 1 1.29]
    variable pad_low 0.16
    variable pad_high 0.39

    # the pfet's gate contacts stand further out
    variable pfet_pad_low 0.205
    variable pfet_pad_high 0.435
}

# Geometry

proc draw::um {value} {
    return [format %.3fum $value]
}

proc draw::box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc draw::paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# A contact area with its two metals around it. The margins are {dx dy} for the lower and the
# upper metal, and the defaults meet the kit's enclosures on every side.
proc draw::via {kind x1 y1 x2 y2 {lower {}} {upper {}}} {
    set layers [dict create mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} \
            via3 {metal3 metal4} via4 {metal4 metal5}]
    set margins [dict create mcon {{0 0} {0.06 0.06}} via1 {{0.03 0.03} {0.03 0.03}} \
            via2 {{0.045 0.045} {0.045 0.045}} via3 {{0.03 0.03} {0.03 0.03}} \
            via4 {{0.19 0.19} {0.31 0.31}}]
    lassign [dict get $layers $kind] low high
    lassign [dict get $margins $kind] low_margin high_margin
    if {$lower ne {}} {set low_margin $lower}
    if {$upper ne {}} {set high_margin $upper}
    lassign $low_margin dx dy
    paint $low [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    lassign $high_margin dx dy
    paint $high [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    paint $kind $x1 $y1 $x2 $y2
}

# The kit's via procedures take the box as the contact area and add the metal around it
proc draw::kit_via {kind x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

# Stacked vias from metal1 (or higher) up to metal3 (or metal4), centred on x y
proc draw::stack {x y from to} {
    set kinds {via1 via2 via3}
    set sizes [dict create via1 0.26 via2 0.28 via3 0.32]
    for {set level $from} {$level < $to} {incr level} {
        set kind [lindex $kinds [expr {$level - 1}]]
        set half [expr {[dict get $sizes $kind] / 2.0}]
        via $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    # metal3 needs 0.24 um2
    if {$from <= 3 && $to >= 3} {
        paint metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# The index sets the port's place in the extracted subcircuit
proc draw::port {name layer x1 y1 x2 y2 {index ""}} {
    paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    magic::port make {*}$index
}

# Devices

# Places a generated device with its centre at x y
proc draw::place {name device x y args} {
    magic::box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    centre $name $x $y
}

# A new generated device cell, for placing by its origin with draw::put. The instance that
# the generator places is removed again, so that every copy is placed the same way.
proc draw::device {type args} {
    magic::box values 0 0 0 0
    magic::gencell sky130::$type draw_device {*}$args
    set def [instance list celldef draw_device]
    select clear
    select cell draw_device
    delete
    select clear
    return $def
}

# Places a cell's origin at x y; flip mirrors it about its own origin
proc draw::put {def x y {flip 0}} {
    set orient [expr {$flip ? "h" : ""}]
    getcell $def child 0 0 parent [um $x] [um $y] {*}$orient
    select clear
}

proc draw::centre {name x y} {
    select clear
    select cell $name
    lassign [magic::box values] x1 y1 x2 y2
    set left [expr {round($x * 200) - ($x2 - $x1) / 2}]
    set bottom [expr {round($y * 200) - ($y2 - $y1) / 2}]
    move to $left $bottom
    select clear
}

# Turns a placed device a quarter turn clockwise, keeping its centre at x y
proc draw::turn {name x y} {
    select clear
    select cell $name
    clockwise 90
    centre $name $x $y
}

# Source and drain stripe j (0 to nf) of a generated MOSFET centred on x
proc draw::stripe_x {x nf length j} {
    variable pitch
    return [expr {$x + ($j - $nf / 2.0) * [dict get $pitch $length]}]
}

# Gate k (1 to nf) of a generated MOSFET centred on x
proc draw::gate_x {x nf length k} {
    variable pitch
    return [expr {$x + ($k - ($nf + 1) / 2.0) * [dict get $pitch $length]}]
}

# Half width of the guard ring, to the middle of its band
proc draw::ring_x {nf length} {
    variable pitch
    return [expr {($nf * [dict get $pitch $length] + 0.29) / 2.0 + 0.425}]
}

# Nets of the nf + 1 source and drain stripes of a generated MOSFET, from the left, alternating
# between even and odd
proc draw::stripes {nf even odd} {
    set nets {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend nets [expr {$j % 2 ? $odd : $even}]
    }
    return $nets
}

# Via1 on every stripe of one net, between y1 and y2
proc draw::stripe_vias {x nf length nets net y1 y2} {
    for {set j 0} {$j <= $nf} {incr j} {
        if {[lindex $nets $j] ne $net} continue
        set xs [stripe_x $x $nf $length $j]
        via via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
    }
}

# A dummy finger shorted to its outer stripe through its lower gate contact. The side is -1
# when the outer stripe is on the left.
proc draw::tie_dummy {x_gate y width side} {
    variable pad_low
    variable pad_high
    set bottom [expr {$y - $width / 2.0}]
    if {$side < 0} {
        paint metal1 [expr {$x_gate - 0.51}] [expr {$bottom - $pad_high}] [expr {$x_gate + 0.23}] \
                [expr {$bottom - $pad_low}]
        paint metal1 [expr {$x_gate - 0.51}] [expr {$bottom - $pad_high}] [expr {$x_gate - 0.28}] \
                [expr {$bottom + 0.1}]
    } else {
        paint metal1 [expr {$x_gate - 0.23}] [expr {$bottom - $pad_high}] [expr {$x_gate + 0.51}] \
                [expr {$bottom - $pad_low}]
        paint metal1 [expr {$x_gate + 0.28}] [expr {$bottom - $pad_high}] [expr {$x_gate + 0.51}] \
                [expr {$bottom + 0.1}]
    }
}

# Gate strips above and below a row of alternating gate contacts, from x1 to a joint at x_join
proc draw::gate_strips {x1 x_join y width pad_low pad_high} {
    set low [expr {$width / 2.0 + $pad_low - 0.02}]
    set high [expr {$width / 2.0 + $pad_high + 0.07}]
    paint metal1 $x1 [expr {$y - $high}] [expr {$x_join + 0.15}] [expr {$y - $low}]
    paint metal1 $x1 [expr {$y + $low}] [expr {$x_join + 0.15}] [expr {$y + $high}]
    paint metal1 [expr {$x_join - 0.15}] [expr {$y - $high}] [expr {$x_join + 0.15}] \
            [expr {$y + $high}]
}

# Ties an outer stripe to the guard ring wall beside it (side -1 on the left, 1 on the right).
# The generator puts the middle of the wall 0.57 um outside the outer stripe.
proc draw::tie_ring {x_stripe side y} {
    set band [expr {$x_stripe + $side * 0.57}]
    via mcon [expr {$band - 0.085}] [expr {$y - 0.085}] [expr {$band + 0.085}] \
            [expr {$y + 0.085}] {0 0} {0.03 0.06}
    paint metal1 $band [expr {$y - 0.2}] [expr {$x_stripe - $side * 0.115}] [expr {$y + 0.2}]
}

# A single finger's unused gate contact is under metal1's minimum area, so it is widened away
# from the device. y is its inner edge and side is 1 above the device, -1 below.
proc draw::widen_contact {x y side} {
    paint metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $side * 0.33}]
}

# Matching

# Common-centroid order of two devices of n units each in one row, as a list of a and b:
# abba for n 2, abbaabba for n 4, and so on. An odd n puts the extra pair in the middle.
proc draw::interleave {n} {
    set order {}
    for {set k 0} {$k < $n / 2} {incr k} {lappend order a b b a}
    if {$n % 2} {
        set half [expr {[llength $order] / 2}]
        set order [linsert $order $half a b]
    }
    return $order
}

# Schematic

# Instances of one subcircuit as a dict: name -> {nodes {...} params {key value ...}}
proc draw::read_instances {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set instances [dict create]
    set inside 0
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        switch -- [lindex $words 0] {
            .subckt {set inside [expr {[lindex $words 1] eq $cell}]; continue}
            .ends {set inside 0; continue}
        }
        if {!$inside} continue
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        dict set instances [lindex $words 0] [dict create nodes $nodes params $params]
    }
    return $instances
}

# Top level

# Draws a cell with body (a script run in the caller's namespace) and writes it to
# build/layout/NAME.gds. Placement works in internal units, so the user's units and snap are put
# back at the end. A script error would leave Magic at its prompt with status 0, so it exits 1.
proc draw::cell {name body} {
    variable root
    if {[catch {
        set saved_units [lindex [units list] 0]
        set saved_snap [snap list]
        units internal
        snap internal
        load $name
        uplevel 1 $body
        select top cell
        units $saved_units
        snap $saved_snap
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

proc draw::write {name} {
    variable root
    select top cell
    file mkdir [file join $root build layout]
    cif ostyle gdsii
    gds write [file join $root build layout $name.gds]
}
