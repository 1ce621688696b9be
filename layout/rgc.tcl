#==============================================================================
# rgc.tcl   Magic layout of the rgc input stage
#==============================================================================

set top_cell rgc
source [file join [file dirname [info script]] devices.tcl]

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

set mirror [device rgc_mirror sky130_fd_pr__nfet_01v8 \
    {w 2 l 2 nf 2 botc 0 viagb 100} ndiff]
set sink [device rgc_sink sky130_fd_pr__nfet_01v8 \
    {w 6 l 2 nf 10 topc 0 viagt 100} ndiff]
set booster [device rgc_booster sky130_fd_pr__nfet_01v8_lvt \
    {w 8 l 0.5 nf 18 botc 0 viagb 100} ndiff]
set cascode [device rgc_cascode sky130_fd_pr__nfet_03v3_nvt \
    {w 5 l 0.5 nf 2 botc 0 guard 0} mvndiff]
set pfet [device rgc_pfet sky130_fd_pr__pfet_01v8 \
    {w 3.5 l 0.5 nf 10 topc 0 viagt 100} pdiff]
set pdiode [device rgc_pdiode sky130_fd_pr__pfet_01v8 \
    {w 1.4 l 0.5 nf 1 topc 0 viagt 100} pdiff]

set load [passive rgc_load sky130_fd_pr__res_high_po_1p41 \
    {w 1.41 l 20.5 guard 0} {xpolycontact ppolyres}]
set boost_load [passive rgc_boost_load sky130_fd_pr__res_high_po_0p35 \
    {w 0.35 l 14 guard 0} {xpolycontact ppolyres}]
set lead [passive rgc_lead sky130_fd_pr__res_high_po_0p35 \
    {w 0.35 l 6 guard 0} {xpolycontact ppolyres}]
set cap [passive rgc_cap sky130_fd_pr__cap_mim_m3_1 \
    {w 10 l 10} {mimcapcontact metal3}]

# Cascode islands and their thick-oxide ring, whose centre lines clear the
# diffusion and poly by at least the tap spacing and half a tap
set island_pitch 2.2
lassign [dict get $cascode diff] cascode_low cascode_high
lassign [dict get $cascode pads] pad_low pad_high
set cascode_ring_low  [expr {$cascode_low - 0.7}]
set cascode_ring_high [expr {$pad_high + 0.7}]
set cascode_ring_half [expr {4.5 * $island_pitch + 0.79 + 0.145 + 0.38 + 0.145}]
guard rgc_cascode_ring [expr {2 * $cascode_ring_half}] \
    [expr {$cascode_ring_high - $cascode_ring_low}] \
    {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub \
     diff_spacing 0.30 diff_tap_space 0.38 diff_gate_space 0.38 \
     viagb 100}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# Rows are stacked on the centre line, p halves to the left and n halves to
# the right. Gate bars run above or below each row, trunks on m3 beside it.

load rgc

lassign [half_height $mirror] below above
place mirror rgc_mirror $mirror 0 $below
set ibias_bar [expr {[ring_line mirror top] + 0.7}]

lassign [half_height $sink] below above
place sink rgc_sink $sink 0 [expr {$ibias_bar + 0.7 + $below}]

# The sinks are short, so the rows above are lifted to leave the side
# columns room for R3 over R5 over C1.
set sink_space 1.8
lassign [half_height $booster] below above
place booster rgc_booster $booster 0 [expr {[ring_line sink top] + $sink_space + $below}]
set bar(booster,p) [expr {[ring_line booster top] + 0.6}]
set bar(booster,n) [expr {$bar(booster,p) + 0.8}]

set cascode_y [expr {$bar(booster,n) + 0.7 - $cascode_ring_low}]
for {set island 0} {$island < 10} {incr island} {
    place cascode$island rgc_cascode $cascode \
        [expr {($island - 4.5) * $island_pitch}] $cascode_y
}
place cascode_ring rgc_cascode_ring {nf 0 pitch 0} 0 \
    [expr {$cascode_y + ($cascode_ring_low + $cascode_ring_high) / 2.0}]
set cascode_ring [list [expr {-$cascode_ring_half}] [expr {$cascode_y + $cascode_ring_low}] \
                       $cascode_ring_half [expr {$cascode_y + $cascode_ring_high}]]
for {set island 0} {$island < 10} {incr island} {
    dict set rows(cascode$island) ring $cascode_ring
}
set bar(cascode,p) [expr {[lindex $cascode_ring 3] + 0.6}]
set bar(cascode,n) [expr {$bar(cascode,p) + 0.8}]

# The pb bar is kept well clear of the n cascode bar, which it would
# otherwise load more than the p bar is loaded by the cascode ring.
set pb_space 2.6
set pb_bar [expr {$bar(cascode,n) + $pb_space}]

# M13 and M14 in one row on the centre line, M12 as two halves beside it
lassign [half_height $pfet] below above
place pfet rgc_pfet $pfet 0 [expr {$pb_bar + 0.7 + $below}]
set vdd_rail [ring_line pfet top]
set diode_x [expr {[ring_line pfet right] + 0.6 - [lindex [dict get $pdiode ring] 0]}]
lassign [half_height $pdiode] below above
foreach side {p n} sign {-1 1} {
    place pdiode_$side rgc_pdiode $pdiode [expr {$sign * $diode_x}] [expr {$vdd_rail - $above}]
}

# trunks, innermost first
set edge [expr {$cascode_ring_half + 1.0}]
foreach net {in out boost} offset {0.0 1.0 2.0} {
    set trunk_x($net) [expr {$edge + $offset}]
}

#------------------------------------------------------------------------------
# Bias mirror and input sinks
#------------------------------------------------------------------------------

# M0 and M11 share a source

strap mirror 1 bottom
foreach finger {0 1} {
    riser mirror $finger $ibias_bar
}
drop mirror 0 [middle mirror]
draw metal2 [expr {[contact_x mirror 0] - 0.13}] [middle mirror] \
            [expr {[contact_x mirror 0] + 0.13}] $ibias_bar
drop mirror 2 [middle mirror]
track [middle mirror] [contact_x mirror 2] 0
via via2 0 [middle mirror]

# dummy, M5, M6, M6, M5, dummy in units of two fingers on one drain
# (drain contact of each unit; the pmos row repeats the order)
set unit_drains {p 2 n 4 n 6 p 8}
foreach j {0 1 3 5 7 9 10} {
    strap sink $j top
}
for {set finger 1} {$finger < 9} {incr finger} {
    riser sink $finger $ibias_bar
}
foreach finger {0 9} {
    tie sink $finger bottom
}
track $ibias_bar [finger_x sink 1] [finger_x sink 8]

#------------------------------------------------------------------------------
# Boosters
#------------------------------------------------------------------------------
# Fingers left to right: x a dummy on vss, p and n the two halves in units of
# two fingers on one drain, A B B A B A A B, so that the n half is the p half
# mirrored.

set booster_fingers {x p p n n n n p p n n p p p p n n x}

foreach j {0 18} {
    strap booster $j bottom
}
for {set j 1} {$j < 18} {incr j 2} {
    strap booster $j bottom
}
set booster_track(p) [expr {[middle booster] + 1.0}]
set booster_track(n) [expr {[middle booster] - 1.0}]
for {set j 2} {$j < 18} {incr j 2} {
    set side [lindex $booster_fingers [expr {$j - 1}]]
    drop booster $j $booster_track($side)
    lappend booster_drains($side) [contact_x booster $j]
}
for {set finger 0} {$finger < 18} {incr finger} {
    set side [lindex $booster_fingers $finger]
    if {$side eq "x"} {
        tie booster $finger top
    } else {
        riser booster $finger $bar(booster,$side) $bar(booster,n)
        lappend booster_gates($side) [finger_x booster $finger]
    }
}

#------------------------------------------------------------------------------
# Common-gate devices
#------------------------------------------------------------------------------
# Ten islands of two fingers, each a source, drain and source of one half,
# so that neighbouring islands face each other with sources. The list gives
# the gate of each finger, dummies first and last.

set cascode_fingers {x x p p n n n n p p n n p p p p n n x x}

# Each output track lies beside its own input. Coupling from outp to inp
# leaves the phase nearly as it is, while coupling to outn or inn adds lag.
# The p tracks lie below the n tracks here and above them in the booster
# and sink rows, which evens out the totals of the pairs.
foreach side {p n} offset {-1.5 1.5} {
    set cascode_drain_track($side) [expr {[middle cascode0] + $offset}]
}
foreach side {p n} offset {-0.5 0.5} {
    set cascode_source_track($side) [expr {[middle cascode0] + $offset}]
}
for {set island 0} {$island < 10} {incr island} {
    set name cascode$island
    set side [lindex $cascode_fingers [expr {2 * $island}]]
    if {$side eq "x"} {
        foreach j {0 1 2} {
            strap $name $j bottom
        }
        foreach finger {0 1} {
            tie $name $finger top
        }
        continue
    }
    foreach j {0 2} {
        drop $name $j $cascode_source_track($side)
    }
    drop $name 1 $cascode_drain_track($side)
    lappend cascode_sources($side) [contact_x $name 0] [contact_x $name 2]
    lappend cascode_drains($side) [contact_x $name 1]
    foreach finger {0 1} {
        set gate [lindex $cascode_fingers [expr {2 * $island + $finger}]]
        riser $name $finger $bar(cascode,$gate) $bar(cascode,n)
        lappend cascode_gates($gate) [finger_x $name $finger]
    }
}

#------------------------------------------------------------------------------
# PMOS sources
#------------------------------------------------------------------------------

# dummy, M13, M14, M14, M13, dummy, drains in the order of the sinks
foreach j {0 1 3 5 7 9 10} {
    strap pfet $j top
}
for {set finger 1} {$finger < 9} {incr finger} {
    riser pfet $finger $pb_bar
}
foreach finger {0 9} {
    tie pfet $finger bottom
}

# M12 halves, source outside, drain to gate on m1
foreach side {p n} source {0 1} drain {1 0} sign {-1 1} {
    set name pdiode_$side
    strap $name $source top
    riser $name 0 $pb_bar
    lassign [span $name diff] low high
    lassign [span $name pads] pad_low pad_high
    draw metal1 [expr {[contact_x $name $drain] - 0.115 * $sign}] [expr {($pad_low + $pad_high) / 2.0}] \
                [expr {[finger_x $name 0] - 0.05 * $sign}] $low
}
track $pb_bar [finger_x pdiode_p 0] [finger_x pdiode_n 0]
trunk 0 [expr {[middle mirror] - 0.2}] [expr {$pb_bar + 0.2}]
via via2 0 $pb_bar

# one n-well for the three
lassign [get pdiode_p ring] u1 v1 u2 v2
draw nwell $u1 [expr {[ring_line pfet bottom] - 0.3}] \
           [lindex [get pdiode_n ring] 2] [expr {$v2 + 0.3}]

#------------------------------------------------------------------------------
# Supply rails
#------------------------------------------------------------------------------

set rail_half [expr {$trunk_x(boost) + 12.0}]
draw metal1 [expr {-$rail_half}] [expr {$vdd_rail - 0.3}] $rail_half [expr {$vdd_rail + 0.3}]

set vss_rail [ring_line mirror bottom]
draw metal1 [expr {-$rail_half}] [expr {$vss_rail - 0.3}] $rail_half [expr {$vss_rail + 0.3}]

# vss spine beside the nmos rows
set spine [expr {max([ring_line sink right], [ring_line booster right]) + 0.6}]
foreach sign {-1 1} {
    draw metal1 [expr {$sign * $spine - 0.25}] $vss_rail \
                [expr {$sign * $spine + 0.25}] [expr {[lindex $cascode_ring 1] + 0.115}]
}
draw metal1 [expr {-$spine}] [expr {[ring_line sink top] - 0.115}] \
            $spine [expr {[ring_line booster bottom] + 0.115}]

#------------------------------------------------------------------------------
# Trunks, loads and lead-lag of each half
#------------------------------------------------------------------------------
# The p half is drawn on the left, the n half as its mirror image.

# Resistor whose top contact ends at a height; returns the centres of its
# top and bottom contacts
proc resistor {name cell geometry x top orientation} {
    lassign [dict get $geometry xpolycontact] x1 y1 x2 y2
    lassign [dict get $geometry ppolyres] u1 v1 u2 v2
    set y [expr {$top - $y2}]
    place $name $cell {nf 0 pitch 0} $x $y $orientation
    list [expr {$y + ($v2 + $y2) / 2.0}] [expr {$y + ($y1 + $v1) / 2.0}]
}

foreach side {p n} sign {-1 1} orientation {{} h} {
    set in_x    [expr {$sign * $trunk_x(in)}]
    set out_x   [expr {$sign * $trunk_x(out)}]
    set boost_x [expr {$sign * $trunk_x(boost)}]
    set beyond  [expr {0.2 * $sign}]

    # inputs: sink drain, booster gates, cascode sources
    # each drain track runs on to the mirror image of its partner's far end
    set in_low [expr {[middle sink] - $sign}]
    foreach {drain j} $unit_drains {
        if {$drain eq $side} {
            drop sink $j $in_low
        }
    }
    track $in_low [contact_x sink [expr {$sign < 0 ? 8 : 2}]] [expr {$in_x + $beyond}]
    set in_mid $bar(booster,$side)
    track $in_mid [reach $sign $booster_gates($side)] [expr {$in_x + $beyond}]
    set in_high $cascode_source_track($side)
    track $in_high [reach $sign $cascode_sources($side)] [expr {$in_x + $beyond}]
    foreach y [list $in_low $in_mid $in_high] {
        via via2 $in_x $y
    }
    lappend trunk_ends(in) $in_low $in_high
    set trunk_span(in$side) [list $in_x $in_low $in_high]

    # outputs: cascode drains, M13 or M14 drain, load resistor
    set load_x [expr {$sign * ($trunk_x(boost) + 2.5)}]
    lassign [resistor load_$side rgc_load $load $load_x [expr {$vdd_rail + 0.3}] \
                 $orientation] load_top load_bottom
    set out_low $load_bottom
    via via1 $load_x $out_low
    track $out_low $load_x [expr {$out_x - $beyond}]
    set out_mid $cascode_drain_track($side)
    track $out_mid [reach $sign $cascode_drains($side)] [expr {$out_x + $beyond}]
    set out_high [expr {[middle pfet] - 0.8 * $sign}]
    foreach {drain j} $unit_drains {
        if {$drain eq $side} {
            drop pfet $j $out_high
        }
    }
    track $out_high [contact_x pfet [expr {$sign < 0 ? 8 : 2}]] [expr {$out_x + $beyond}]
    foreach y [list $out_low $out_mid $out_high] {
        via via2 $out_x $y
    }
    lappend trunk_ends(out) $out_low $out_high
    set trunk_span(out$side) [list $out_x $out_low $out_high]

    # booster drains, booster load, lead-lag resistor and its capacitor
    set boost_low $booster_track($side)
    track $boost_low [reach $sign $booster_drains($side)] [expr {$boost_x + $beyond}]
    set column_x [expr {$sign * ($trunk_x(boost) + 5.0)}]
    lassign [resistor boost_load_$side rgc_boost_load $boost_load $column_x \
                 [expr {$vdd_rail + 0.3}] $orientation] boost_top boost_high
    track $boost_high $column_x [expr {$boost_x - $beyond}]
    foreach y [list $boost_low $boost_high] {
        via via2 $boost_x $y
    }
    via via1 $column_x $boost_high
    lappend trunk_ends(boost) $boost_low $boost_high
    set trunk_span(boost$side) [list $boost_x $boost_low $boost_high]

    # Capacitor at the foot of the column, R5 or R6 just above it. The m3
    # pad under the lower head must clear the bottom plate by 1.34 um.
    lassign [dict get $cap metal3] x1 y1 x2 y2
    set cap_x [expr {$sign * ($trunk_x(boost) + 0.75 - $x1)}]
    set cap_y [expr {$vss_rail + 1.0 - $y1}]
    place cap_$side rgc_cap {nf 0 pitch 0} $cap_x $cap_y $orientation
    lassign [dict get $lead xpolycontact] a1 b1 a2 b2
    lassign [dict get $lead ppolyres] c1 d1 c2 d2
    set lead_top [expr {$cap_y + $y2 + 1.7 + $b2 - ($b1 + $d1) / 2.0}]
    lassign [resistor lead_$side rgc_lead $lead $column_x $lead_top $orientation] \
        lead_high lead_low
    draw metal1 [expr {$column_x - 0.125}] $lead_high [expr {$column_x + 0.125}] $boost_high
    foreach kind {via1 via2 via3} {
        via $kind $column_x $lead_low
    }
    draw metal3 [expr {$column_x - 0.3}] [expr {$lead_low - 0.3}] \
                [expr {$column_x + 0.3}] [expr {$lead_low + 0.3}]
    lassign [dict get $cap mimcapcontact] u1 v1 u2 v2
    draw metal4 [expr {$column_x - 0.3}] [expr {$cap_y + $v2 - 1.0}] \
                [expr {$column_x + 0.3}] [expr {$lead_low + 0.2}]
    draw metal3 [expr {$cap_x - 0.25}] [expr {$vss_rail - 0.2}] \
                [expr {$cap_x + 0.25}] [expr {$cap_y + $y1 + 0.2}]
    via via2 $cap_x $vss_rail
    via via1 $cap_x $vss_rail

    # cascode gate bar out to its port
    set gate_bar $bar(cascode,$side)
    track $gate_bar [reach $sign $cascode_gates($side)] \
        [expr {$sign * ($cascode_ring_half + 0.5)}]
}

# Each trunk spans the ends of both halves, so partners have equal lengths
foreach net {in out boost} {
    set ends [lsort -real $trunk_ends($net)]
    foreach sign {-1 1} {
        trunk [expr {$sign * $trunk_x($net)}] [expr {[lindex $ends 0] - 0.25}] \
              [expr {[lindex $ends end] + 0.25}]
    }
}

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

proc trunk_port {name span index} {
    lassign $span x low high
    set y [expr {($low + $high) / 2.0}]
    port_label $name metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] \
               [expr {$x + 0.25}] [expr {$y + 0.25}] $index
}

port_label vdd metal1 -1.0 [expr {$vdd_rail - 0.3}] 1.0 [expr {$vdd_rail + 0.3}] 1
port_label vss metal1 -1.0 [expr {$vss_rail - 0.3}] 1.0 [expr {$vss_rail + 0.3}] 2
trunk_port inp  $trunk_span(inp)  3
trunk_port inn  $trunk_span(inn)  4
trunk_port outp $trunk_span(outp) 5
trunk_port outn $trunk_span(outn) 6
port_label ibias metal2 -0.5 [expr {$ibias_bar - 0.2}] 0.5 [expr {$ibias_bar + 0.2}] 7
trunk_port gbp  $trunk_span(boostp) 8
foreach side {p n} sign {-1 1} name {gbp_i gbn_i} index {9 11} {
    set x [expr {$sign * ($cascode_ring_half + 0.5)}]
    port_label $name metal2 [expr {$x - 0.4}] [expr {$bar(cascode,$side) - 0.2}] \
               [expr {$x + 0.4}] [expr {$bar(cascode,$side) + 0.2}] $index
}
trunk_port gbn  $trunk_span(boostn) 10

#------------------------------------------------------------------------------
# Views
#------------------------------------------------------------------------------

select top cell
puts "rgc: [join [lmap value [box values] {magic::i2u $value}]] um"
save rgc
gds write rgc
quit -noprompt
