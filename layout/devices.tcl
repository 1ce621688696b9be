#==============================================================================
# devices.tcl   Magic drawing procedures shared by the layouts
#==============================================================================

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

proc snapped {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc frame {x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
}

proc draw {layer x1 y1 x2 y2} {
    frame [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
          [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# kit via of its smallest size, centred on a point
proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    frame [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# m2 track or bar, m3 trunk
proc track {y x1 x2} {
    draw metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc trunk {x y1 y2} {
    draw metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

proc port_label {name layer x1 y1 x2 y2 index} {
    frame $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# bounding box of a layer in the loaded cell, optionally in a band of heights
proc extent {layer {low -500} {high 500}} {
    box values -500um ${low}um 500um ${high}um
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    return [lmap value $bounds {magic::i2u $value}]
}

#------------------------------------------------------------------------------
# Devices from the kit's generators, one cell each
#------------------------------------------------------------------------------

# Transistor cell with its geometry relative to the origin: finger count and
# pitch, diffusion and gate-contact spans, guard ring centre lines. The pitch
# is the gate length plus the generator's two gate-to-contact spaces.
proc device {cell type params diffusion} {
    load $cell
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    set geometry [dict create nf [dict get $params nf] \
                      pitch [expr {[dict get $params l] + 2 * 0.145}]]
    lassign [extent $diffusion] x1 y1 x2 y2
    dict set geometry diff [list $y1 $y2]
    lassign [extent polycont] x1 y1 x2 y2
    dict set geometry pads [list $y1 $y2]
    set bounds [property FIXED_BBOX]
    if {[llength $bounds] == 4} {
        dict set geometry ring [lmap value $bounds {magic::i2u $value}]
    }
    save $cell
    return $geometry
}

proc passive {cell type params layers} {
    load $cell
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    set geometry [dict create]
    foreach layer $layers {
        dict set geometry $layer [extent $layer]
    }
    save $cell
    return $geometry
}

# Snake resistor. Magic reads a snake's length along its body, short by the
# two heads and changed at every bend, so the finger length is set for the
# extraction to return the schematic's length. The kit draws a snake's heads
# without first metal, which is added here. Returns the head centres, the
# first on finger 0 at the bottom.
proc snake {cell width length fingers} {
    set width [format %.2f $width]
    set type sky130_fd_pr__res_high_po_[string map {. p} $width]
    if {$fingers == 1} {
        set finger $length
    } else {
        lassign [dict get {0.35 {-4.16 0.13} 1.41 {1.2 -0.93}} $width] ends bend
        set finger [expr {($length - $ends - ($fingers - 1) * $bend) / $fingers}]
    }
    set finger [format %.2f $finger]
    load $cell
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] \
        [list w $width l $finger nx $fingers snake [expr {$fingers > 1}] guard 0]]

    set pitch [expr {$width + 0.48}]
    set last_x [expr {($fingers - 1) / 2.0 * $pitch}]
    lassign [extent xpolycontact -500 0] x1 bottom_low x2 bottom_high
    lassign [extent xpolycontact 0 500] x1 top_low x2 top_high
    set bottom [expr {($bottom_low + $bottom_high) / 2.0}]
    set top [expr {($top_low + $top_high) / 2.0}]
    set heads [list [list [expr {-$last_x}] $bottom] \
                    [list $last_x [expr {$fingers % 2 ? $top : $bottom}]]]
    if {$fingers > 1} {
        set half [expr {max(($width - 0.16) / 2.0, 0.095)}]
        foreach head $heads {
            lassign $head x y
            frame [expr {$x - $half}] [expr {$y - 0.95}] [expr {$x + $half}] [expr {$y + 0.95}]
            sky130::mcon_draw
        }
    }
    lassign [extent ppolyres] x1 y1 x2 y2
    lassign [extent xpolycontact] u1 v1 u2 v2
    save $cell
    dict create nf 0 pitch 0 heads $heads \
        body [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
                   [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
}

# guard ring alone, around separate diffusions
proc guard {cell width height params} {
    load $cell
    box values 0 0 0 0
    tech unlock *
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $params]
    tech revert
    save $cell
}

#------------------------------------------------------------------------------
# Placed rows
#------------------------------------------------------------------------------

proc place {name cell geometry x y {orientation ""}} {
    global rows top_cell
    load $top_cell
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [snapped $x]um [snapped $y]um
    dict set geometry x $x
    dict set geometry y $y
    dict set geometry orientation $orientation
    if {[dict exists $geometry ring]} {
        lassign [dict get $geometry ring] x1 y1 x2 y2
        dict set geometry ring [list [expr {$x + $x1}] [expr {$y + $y1}] \
                                    [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    set rows($name) $geometry
}

proc get {name key} {
    global rows
    return [dict get $rows($name) $key]
}

proc contact_x {name j} {
    expr {[get $name x] + ($j - [get $name nf] / 2.0) * [get $name pitch]}
}

proc finger_x {name i} {
    expr {[get $name x] + ($i - ([get $name nf] - 1) / 2.0) * [get $name pitch]}
}

proc span {name key} {
    lassign [get $name $key] low high
    list [expr {[get $name y] + $low}] [expr {[get $name y] + $high}]
}

proc middle {name} {
    lassign [span $name diff] low high
    expr {($low + $high) / 2.0}
}

proc ring_line {name side} {
    lassign [get $name ring] x1 y1 x2 y2
    dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side
}

# diffusion contact to the guard ring on m1
proc strap {name j side} {
    set x [contact_x $name $j]
    lassign [span $name diff] low high
    set edge [dict get [dict create bottom $low top $high] $side]
    draw metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] [ring_line $name $side]
}

# dummy gate to the guard ring on li
proc tie {name i side} {
    set x [finger_x $name $i]
    lassign [span $name pads] low high
    draw locali [expr {$x - 0.085}] [expr {($low + $high) / 2.0}] \
                [expr {$x + 0.085}] [ring_line $name $side]
}

# Gate to a bar through an m1 riser. Where two bars are stacked, every
# riser goes on to the far bar, so both halves carry the same m1.
proc riser {name i y {reach ""}} {
    set x [finger_x $name $i]
    lassign [span $name pads] low high
    set end [expr {$reach eq "" ? $y : $reach}]
    draw metal1 [expr {$x - 0.13}] [expr {($low + $high) / 2.0}] [expr {$x + 0.13}] $end
    via via1 $x $y
}

proc drop {name j y} {
    via via1 [contact_x $name $j] $y
}

# Source or drain to a track outside the row. The lead rises on m3 from the
# middle of the diffusion, because an m1 lead would pass too close to the
# gate contacts.
proc lead {name j y} {
    set x [contact_x $name $j]
    set start [middle $name]
    via via1 $x $start
    via via2 $x $start
    draw metal3 [expr {$x - 0.15}] $start [expr {$x + 0.15}] $y
    via via2 $x $y
}

# head of a placed resistor, 0 or 1, with the placement's mirror applied
proc head {name index} {
    lassign [lindex [get $name heads] $index] x y
    set orientation [get $name orientation]
    if {$orientation in {h 180}} {
        set x [expr {-$x}]
    }
    if {$orientation in {v 180}} {
        set y [expr {-$y}]
    }
    list [expr {[get $name x] + $x}] [expr {[get $name y] + $y}]
}

proc half_height {geometry} {
    lassign [dict get $geometry ring] x1 y1 x2 y2
    list [expr {-$y1}] $y2
}

# far end of a track from its trunk
proc reach {sign points} {
    set sorted [lsort -real $points]
    expr {$sign < 0 ? [lindex $sorted end] : [lindex $sorted 0]}
}
