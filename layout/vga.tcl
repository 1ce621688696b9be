#==============================================================================
# vga.tcl   Magic layout of the vga
#==============================================================================

set top_cell vga
source [file join [file dirname [info script]] devices.tcl]

#------------------------------------------------------------------------------
# Degeneration and control law
#------------------------------------------------------------------------------
# Triode devices between sp and sn, stacked up from the tail row: name, kit
# device, total width, length, fingers and gate. Even contacts go to sp.

set degeneration {
    M7  sky130_fd_pr__nfet_01v8_lvt 18   0.3 1 gc
    M30 sky130_fd_pr__nfet_03v3_nvt 2    0.6 1 gb
    M29 sky130_fd_pr__nfet_03v3_nvt 0.42 0.6 1 ga
}

# R5 by width, length and snake fingers
set floor_resistor {0.35 109 4}

# M23 and R9 set the current in pm, which M24 mirrors onto every triode gate
# (M25, M26, M31). Each gate has its load resistor (R10, R11, R12), and some
# a sink from ibias (M27, M32). Transistors by width and length, resistors by
# width, length and snake fingers.
set control_input  {w 8 l 1}
set control_sense  {0.35 36 2}
set control_mirror {w 4 l 1}
set gate_loads {
    ga {0.35 250 10}
    gb {0.35 250 10}
    gc {0.35 375 16}
}
set gate_sinks {
    gb {w 1.5 l 1}
    gc {w 2.1 l 1}
}
set gates [dict keys $gate_loads]

# Signal devices of one half by total width and length: the input pair (M1
# and M4) in two islands of two fingers, the tail (M5) and load (M16) in two
# units of two fingers
set pair_size {w 24 l 0.2}
set tail_size {w 60 l 1}
set load_size {w 28 l 1}

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

proc finger {size count} {
    dict set size w [expr {[dict get $size w] / double($count)}]
}
set island [device vga_island $nlvt [dict merge [finger $pair_size 4] {nf 2 guard 0}] ndiff]
set tail   [device vga_tail $nfet [dict merge [finger $tail_size 4] {nf 10 botc 0 viagb 100}] ndiff]
set load   [device vga_load $plvt [dict merge [finger $load_size 4] {nf 10 topc 0 viagt 100}] pdiff]
set cmfb   [device vga_cmfb $plvt {w 6 l 1 nf 1 topc 0 viagt 100} pdiff]

foreach {name type width length fingers gate} $degeneration {
    set diffusion [expr {[string match *v3* $type] ? "mvndiff" : "ndiff"}]
    set params [list w [expr {$width / $fingers}] l $length nf $fingers botc 0 viagb 100]
    set triode($name) [device vga_[string tolower $name] $type $params $diffusion]
}

# nmos below the vss rail, gates down
set hung {topc 0 viagt 100}
set control   [device vga_control $nlvt [dict merge $control_input {nf 1} $hung] ndiff]
foreach {net params} $gate_sinks {
    set gate_sink($net) [device vga_sink_$net $nfet [dict merge $params {nf 1} $hung] ndiff]
}
set mirror    [device vga_mirror $nfet [dict merge {w 4 l 1 nf 2} $hung] ndiff]
set replica   [device vga_replica $nlvt [dict merge {w 1.6 l 0.15 nf 1} $hung] ndiff]
set cm_input  [device vga_cm_input $nlvt [dict merge {w 8 l 0.5 nf 2} $hung] ndiff]
set cm_sink   [device vga_cm_sink $nfet [dict merge {w 8 l 1 nf 8} $hung] ndiff]

# pmos on the lower vdd rail, gates up
set standing {botc 0 viagb 100}
set pm_single [device vga_pm_single $plvt [dict merge $control_mirror {nf 1} $standing] pdiff]
set pm_pair   [device vga_pm_pair $plvt [dict merge $control_mirror {nf 2} $standing] pdiff]
set pfet2    [device vga_pfet2 $plvt [dict merge {w 2 l 1 nf 2} $standing] pdiff]

# snake resistors by cell
foreach {cell width length fingers} [concat \
        vga_floor $floor_resistor \
        vga_sense 1.41 55 2 \
        vga_gate_bias 0.35 300 11 \
        vga_control_sense $control_sense \
        vga_replica_load 0.35 62 2 \
        vga_replica_feed 0.35 90 3 \
        vga_cm_degen 0.35 11 2] {
    set shape($cell) [snake $cell $width $length $fingers]
}
foreach {net resistor} $gate_loads {
    set shape(vga_gate_load_$net) [snake vga_gate_load_$net {*}$resistor]
}

# R12 is drawn as two series halves, one under each side's inner columns,
# so that the inner side columns hold the same resistors
lassign [dict get $gate_loads gc] width length fingers
set shape(vga_gate_load_half) [snake vga_gate_load_half $width [expr {$length / 2.0}] \
    [expr {$fingers / 2}]]

set coupling [passive vga_cap sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} \
    {mimcapcontact metal3 metal4}]

# Input pair islands, two fingers each as source, drain and source. The
# gates are shorter than the kit's limit for a row of contacts, so finger 0
# is contacted below and finger 1 above. Left to right: x a dummy on vss,
# p for M1 and M4, n for M2 and M3, in the order A B x B A about the centre
# line, so that every island has a dummy on one side and the other half on
# the other. A B B A B A A B would need fingers of 3 um, which raised the
# chain's gain expansion at ss_cold from 0.05 to 0.10 dB (vgalin).
set islands {x p n x n p x}
set island_count [llength $islands]
set island_pitch 1.6
load vga_island
lassign [extent polycont -500 0] u1 v1 u2 v2
set island_pad(low) [expr {($v1 + $v2) / 2.0}]
lassign [extent polycont 0 500] u1 v1 u2 v2
set island_pad(high) [expr {($v1 + $v2) / 2.0}]
lassign [extent ndiff] u1 v1 u2 v2
set pair_half_width [expr {($island_count - 1) / 2.0 * $island_pitch + $u2 + 0.6}]
lassign [extent poly] u1 v1 u2 v2
set pair_half_height [expr {$v2 + 0.6}]
guard vga_pair_ring [expr {2 * $pair_half_width}] [expr {2 * $pair_half_height}] \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagl 100 viagr 100}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# The core column is stacked on the centre line from the vss rail at y = 0:
# tails, degeneration, R5, the input pair and the loads under the vdd rail.
# The p half is on the left and the n half is its mirror image, each with
# its own trunks and a side column of input capacitor and resistors. The
# bias, control law and common-mode amplifier hang below the vss rail.
# Control nets climb the core on a spine of m3 trunks at its centre.

load vga

set spine_nets [concat pf $gates ibias pg]
foreach net $spine_nets {
    set spine($net) [expr {([lsearch $spine_nets $net] - ([llength $spine_nets] - 1) / 2.0) * 0.9}]
}
foreach net {out source gate} offset {11.0 13.0 14.0} {
    set channel($net) $offset
}
set vss_spine [expr {max([lindex [dict get $tail ring] 2], $pair_half_width) + 0.7}]
set column_edge 15.2
set cap_edge 16.2

# A row of dummy, p, n, n, p, dummy in units of two fingers on one drain:
# sources strapped to one rail, dummies tied to the other, gates to a bar.
# The drains of each half go to a track of their own, which runs out to the
# channel on its side and on to the mirror image of the other track's far
# end. The tracks sit a shift above the middle of the row. Returns the p and
# n track heights.
proc pair_row {row strap_side tie_side bar key {shift 0.0}} {
    global channel
    foreach j {0 1 3 5 7 9 10} {
        strap $row $j $strap_side
    }
    foreach finger {0 9} {
        tie $row $finger $tie_side
    }
    for {set finger 1} {$finger < 9} {incr finger} {
        riser $row $finger $bar
    }
    track $bar [finger_x $row 1] [finger_x $row 8]
    set centre [expr {[middle $row] + $shift}]
    set tracks [dict create p [expr {$centre + 0.5}] n [expr {$centre - 0.5}]]
    foreach {side j} {p 2 n 4 n 6 p 8} {
        drop $row $j [dict get $tracks $side]
    }
    track [dict get $tracks p] [expr {-$channel($key)}] [contact_x $row 8]
    track [dict get $tracks n] [contact_x $row 2] $channel($key)
    return $tracks
}

#------------------------------------------------------------------------------
# Tail sinks M5 and M6
#------------------------------------------------------------------------------
# dummy, M5 on sp, M6 on sn, M6, M5, dummy

lassign [half_height $tail] below above
place tail vga_tail $tail 0 $below
set ibias_bar [expr {[ring_line tail top] + 0.7}]
# The drain tracks are kept high in the row, away from the control tracks
# that cross its foot, because the lower of the two would otherwise take
# most of their coupling.
set tail_track [pair_row tail bottom top $ibias_bar source 3.0]

#------------------------------------------------------------------------------
# Degeneration
#------------------------------------------------------------------------------

set cursor [expr {$ibias_bar + 0.7}]
foreach {name type width length fingers gate} $degeneration {
    set geometry $triode($name)
    lassign [half_height $geometry] below above
    place $name vga_[string tolower $name] $geometry 0 [expr {$cursor + $below}]
    set gate_bar [expr {[ring_line $name top] + 0.7}]
    lappend gate_bars($gate) $gate_bar
    lappend ring_feet [ring_line $name bottom]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        riser $name $finger $gate_bar
    }
    track $gate_bar [finger_x $name 0] [finger_x $name [expr {$fingers - 1}]]
    track $gate_bar $spine($gate) [finger_x $name 0]

    # sp and sn on one level for a single finger; with more, a track would
    # pass over the other side's contact
    set shift [expr {$fingers > 1 ? 0.5 : 0.0}]
    set sp_y [expr {[middle $name] + $shift}]
    set sn_y [expr {[middle $name] - $shift}]
    for {set j 0} {$j <= $fingers} {incr j} {
        drop $name $j [expr {$j % 2 ? $sn_y : $sp_y}]
    }
    track $sp_y [expr {-$channel(source)}] [contact_x $name [expr {$fingers - $fingers % 2}]]
    track $sn_y [contact_x $name 1] $channel(source)
    lappend source_stubs(p) $sp_y
    lappend source_stubs(n) $sn_y
    set cursor [expr {$gate_bar + 0.7}]
}

# R5, sp on the left head, sn on the right
lassign [dict get $shape(vga_floor) body] x1 y1 x2 y2
place r5 vga_floor $shape(vga_floor) 0 [expr {$cursor + 0.3 - $y1}]
foreach index {0 1} side {p n} sign {-1 1} {
    lassign [head r5 $index] x y
    via via1 $x $y
    track $y $x [expr {$sign * $channel(source)}]
    lappend source_stubs($side) $y
}
set cursor [expr {[get r5 y] + $y2 + 0.7}]

#------------------------------------------------------------------------------
# Input pair
#------------------------------------------------------------------------------
# Each track of a half runs on to the mirror image of its partner's far end,
# so both cross all four islands.

set bar(p,low) $cursor
set bar(n,low) [expr {$cursor + 0.8}]
set pair_y [expr {$bar(n,low) + 0.7 + $pair_half_height}]
for {set index 0} {$index < $island_count} {incr index} {
    place island$index vga_island $island \
        [expr {($index - ($island_count - 1) / 2.0) * $island_pitch}] $pair_y
}
place pair_ring vga_pair_ring {nf 0 pitch 0} 0 $pair_y
set pair_top [expr {$pair_y + $pair_half_height}]
set pair_bottom [expr {$pair_y - $pair_half_height}]
set bar(p,high) [expr {$pair_top + 0.7}]
set bar(n,high) [expr {$pair_top + 1.5}]

foreach side {p n} offset {0.5 -0.5} {
    set pair_source($side) [expr {$pair_y + $offset}]
    set pair_drain($side) [expr {$pair_y + 3 * $offset}]
}

proc island_gate {name finger level y} {
    global island_pad
    set x [finger_x $name $finger]
    draw metal1 [expr {$x - 0.13}] [expr {[get $name y] + $island_pad($level)}] \
                [expr {$x + 0.13}] $y
    via via1 $x $y
}

for {set index 0} {$index < $island_count} {incr index} {
    set name island$index
    set side [lindex $islands $index]
    if {$side eq "x"} {
        # end dummies to the ring, the middle one to its own lower gate
        if {$index == 0 || $index == $island_count - 1} {
            set ring_x [expr {$index == 0 ? -$pair_half_width : $pair_half_width}]
            draw metal1 [expr {min($ring_x, [contact_x $name 0])}] [expr {$pair_y - 0.13}] \
                        [expr {max($ring_x, [contact_x $name 2])}] [expr {$pair_y + 0.13}]
        } else {
            draw metal1 [expr {[contact_x $name 0] - 0.13}] [expr {$pair_y + $island_pad(low) - 0.15}] \
                        [expr {[contact_x $name 2] + 0.13}] [expr {$pair_y - 2.0}]
        }

        # gate pads alone are under the minimum m1 area
        foreach finger {0 1} level {low high} edge [list $pair_bottom $pair_top] sign {-1 1} {
            set x [finger_x $name $finger]
            set pad [expr {$pair_y + $island_pad($level)}]
            draw locali [expr {$x - 0.085}] $pad [expr {$x + 0.085}] $edge
            draw metal1 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] [expr {$pad + $sign * 0.3}]
        }
        continue
    }
    foreach j {0 2} {
        drop $name $j $pair_source($side)
        lappend pair_sources($side) [contact_x $name $j]
    }
    drop $name 1 $pair_drain($side)
    lappend pair_drains($side) [contact_x $name 1]
    island_gate $name 0 low $bar($side,low)
    island_gate $name 1 high $bar($side,high)
    lappend pair_gates($side) [finger_x $name 0] [finger_x $name 1]
}

#------------------------------------------------------------------------------
# Loads M16 and M17, common-mode devices M8 and M9
#------------------------------------------------------------------------------

set pg_bar [expr {$bar(n,high) + 0.8}]
set pf_bar [expr {$pg_bar + 0.8}]
lassign [half_height $load] below above
place load vga_load $load 0 [expr {$pf_bar + 0.7 + $below}]
set vdd_rail [ring_line load top]

# dummy, M16 on outp, M17 on outn, M17, M16, dummy
set load_track [pair_row load top bottom $pf_bar out]

# M8 and M9 beside the row, drains outward on the load track of their half
lassign [half_height $cmfb] below above
set cmfb_x [expr {[ring_line load right] + 0.8 + [lindex [dict get $cmfb ring] 2]}]
foreach side {p n} sign {-1 1} drain {0 1} supply {1 0} {
    set name cmfb_$side
    place $name vga_cmfb $cmfb [expr {$sign * $cmfb_x}] [expr {$vdd_rail - $above}]
    strap $name $supply top
    riser $name 0 $pg_bar
    set cmfb_track($side) [dict get $load_track $side]
    drop $name $drain $cmfb_track($side)
    track $cmfb_track($side) [contact_x $name $drain] [expr {$sign * $channel(out)}]
}
track $pg_bar [expr {-$cmfb_x}] $cmfb_x

# one n-well for the three
lassign [get cmfb_p ring] u1 v1 u2 v2
draw nwell [expr {-$cmfb_x + $u1 - 0.4}] [expr {[ring_line load bottom] - 0.4}] \
           [expr {$cmfb_x - $u1 + 0.4}] [expr {$vdd_rail + 0.4}]

#------------------------------------------------------------------------------
# Rails and vss spines of the core
#------------------------------------------------------------------------------

set edge 49.6
set band_rail -1.2
draw metal1 [expr {-$edge}] [expr {$vdd_rail - 0.3}] $edge [expr {$vdd_rail + 0.3}]
draw metal1 [expr {-$edge}] [expr {$band_rail - 0.3}] $edge 0.3

# the spines join every nmos ring of the core to the rail
set spine_top [expr {$pair_y + 0.3}]
foreach sign {-1 1} {
    draw metal1 [expr {$sign * $vss_spine - 0.25}] 0 \
                [expr {$sign * $vss_spine + 0.25}] $spine_top
}
foreach y $ring_feet {
    draw metal1 [expr {-$vss_spine}] [expr {$y - 0.15}] $vss_spine [expr {$y + 0.15}]
}
draw metal1 [expr {-$vss_spine}] [expr {$pair_y - 0.3}] [expr {-$pair_half_width}] [expr {$pair_y + 0.3}]
draw metal1 $pair_half_width [expr {$pair_y - 0.3}] $vss_spine [expr {$pair_y + 0.3}]

#------------------------------------------------------------------------------
# Side columns
#------------------------------------------------------------------------------
# Inner to outer: R6 or R7, R3 or R4, R10 or R11, R9 or R2, and C1 or C2
# above them under the vdd rail. R6 and R3 hang just below the capacitor,
# with their output and gate heads up, to keep the output and gate trunks
# short. The others stand on the control tracks, a half of R12 under R6
# and R3 and the other under R7 and R4. Only the outer columns differ, with
# R9 on the left and R2 and R1 on the right.

set track_y 1.2
foreach net [concat cm vgb $gates sc vr join] {
    set low_track($net) $track_y
    set track_y [expr {$track_y + 0.8}]
}
lassign [dict get $coupling metal3] x1 y1 x2 y2
set cap_bottom [expr {$vdd_rail - 0.6 - $y2 + $y1}]
set high_level [expr {$cap_bottom - 1.5}]
set low_level 10.0

# Resistor in a side column with its inner edge at an offset from the centre
# line and one head at a height, turned upside down by flip "v"; returns the
# next offset
proc column_resistor {name cell sign inner index level {flip ""}} {
    global shape
    lassign [dict get $shape($cell) body] x1 y1 x2 y2
    lassign [lindex [dict get $shape($cell) heads] $index] u v
    set orientation [dict get {"" "" h h v v hv 180} [expr {$sign > 0 ? "h" : ""}]$flip]
    set y [expr {$flip eq "v" ? $level + $v : $level - $v}]
    place $name $cell $shape($cell) [expr {$sign * ($inner + $x2)}] $y $orientation
    expr {$inner + $x2 - $x1 + 1.5}
}

# resistor head down to a control track or the rail
proc head_lead {name index y} {
    lassign [head $name $index] x top
    draw metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top
    if {$y > 0.5} {
        via via1 $x $y
    }
}

foreach side {p n} sign {-1 1} gate_net [lrange $gates 0 1] outer_cell {vga_control_sense vga_replica_load} outer_net {sc vr} {
    set offset [column_resistor sense_$side vga_sense $sign $column_edge 0 $high_level v]
    set offset [column_resistor bias_$side vga_gate_bias $sign $offset 1 [expr {$high_level - 1.5}]]
    set offset [column_resistor pull_$side vga_gate_load_$gate_net $sign $offset 0 $low_level]
    set offset [column_resistor outer_$side $outer_cell $sign $offset 0 $low_level]

    # R6 or R7: inner head to the output trunk, outer head to cm
    lassign [head sense_$side 1] x y
    via via1 $x $y
    track $y $x [expr {$sign * $channel(out)}]
    set sense_stub($side) $y
    head_lead sense_$side 0 $low_track(cm)
    lappend low_reach(cm) [lindex [head sense_$side 0] 0]

    # R3 or R4: upper head to the gate trunk, lower head to vgb
    lassign [head bias_$side 1] x y
    via via1 $x $y
    track $y $x [expr {$sign * $channel(gate)}]
    set bias_stub($side) $y
    head_lead bias_$side 0 $low_track(vgb)
    lappend low_reach(vgb) [lindex [head bias_$side 0] 0]

    # R10 or R11, R9 or R2: inner head to their control track, outer to vss
    head_lead pull_$side 1 $low_track($gate_net)
    head_lead pull_$side 0 0
    lappend low_reach($gate_net) [lindex [head pull_$side 1] 0] $spine($gate_net)
    head_lead outer_$side 1 $low_track($outer_net)
    head_lead outer_$side 0 0
    lappend low_reach($outer_net) [lindex [head outer_$side 1] 0]

    # C1 or C2 under the vdd rail, top plate towards the core
    lassign [dict get $coupling metal3] x1 y1 x2 y2
    set cap_x [expr {$sign * ($cap_edge + $x2)}]
    set cap_y [expr {$vdd_rail - 0.6 - $y2}]
    place cap_$side vga_cap {nf 0 pitch 0} $cap_x $cap_y [expr {$sign < 0 ? "h" : ""}]
    lassign [dict get $coupling mimcapcontact] u1 v1 u2 v2
    set gate_x [expr {$sign * $channel(gate)}]
    via via3 $gate_x $pair_y
    draw metal4 $gate_x [expr {$pair_y - 0.3}] [expr {$cap_x - $sign * ($u2 - 1.0)}] [expr {$pair_y + 0.3}]
    set cap_plate($side) [list [expr {$cap_x + $sign * ($x2 - 0.5)}] [expr {$cap_y + $y1}]]
}

# R12 halves under R6 and R3 and under R7 and R4, inner heads joined across
# the core, outer heads to gc and vss
foreach side {p n} sign {-1 1} {
    column_resistor under_$side vga_gate_load_half $sign $column_edge 0 $low_level
    head_lead under_$side 1 $low_track(join)
    lappend low_reach(join) [lindex [head under_$side 1] 0]
}
head_lead under_p 0 $low_track(gc)
lappend low_reach(gc) [lindex [head under_p 0] 0] $spine(gc)
head_lead under_n 0 0

# R1 beyond R2, fed from the vdd rail down the right edge
column_resistor r1 vga_replica_feed 1 $offset 0 $low_level
head_lead r1 0 $low_track(vgb)
lappend low_reach(vgb) [lindex [head r1 0] 0]
lassign [head r1 1] x y
via via1 $x $y
via via2 $edge $y
track $y $x $edge
trunk $edge [expr {$y - 0.25}] [expr {$vdd_rail + 0.25}]
via via2 $edge $vdd_rail
via via1 $edge $vdd_rail

#------------------------------------------------------------------------------
# Trunks of each half
#------------------------------------------------------------------------------

# far end of the pair's tracks, the same for both halves
foreach key {drains sources gates} {
    set pair_far($key) [expr {max([reach -1 [set pair_$key\(p)]], -[reach 1 [set pair_$key\(n)]])}]
}

foreach side {p n} sign {-1 1} {
    set out_x [expr {$sign * $channel(out)}]
    set source_x [expr {$sign * $channel(source)}]
    set gate_x [expr {$sign * $channel(gate)}]

    # output: R6 or R7, pair drains, M8 or M9, load drains
    set ys [list $sense_stub($side) $pair_drain($side) $cmfb_track($side)]
    foreach y $ys {
        via via2 $out_x $y
    }
    track $pair_drain($side) [expr {-$sign * $pair_far(drains)}] [expr {$out_x + 0.2 * $sign}]
    lappend trunk_ends(out) {*}$ys

    # source: tails, degeneration, R5, pair sources
    set ys [concat [dict get $tail_track $side] $source_stubs($side) $pair_source($side)]
    foreach y $ys {
        via via2 $source_x $y
    }
    track $pair_source($side) [expr {-$sign * $pair_far(sources)}] [expr {$source_x + 0.2 * $sign}]
    lappend trunk_ends(source) [dict get $tail_track $side] $pair_source($side)

    # gate: R3 or R4, both pair gate bars, C1 or C2
    foreach y [list $bias_stub($side) $bar($side,low) $bar($side,high)] {
        via via2 $gate_x $y
    }
    foreach level {low high} {
        track $bar($side,$level) [expr {-$sign * $pair_far(gates)}] [expr {$gate_x + 0.2 * $sign}]
    }
    lappend trunk_ends(gate) $bias_stub($side) $bar($side,high)
}

# each trunk spans the ends of both halves, so partners have equal lengths
foreach net {out source gate} {
    set ends [lsort -real $trunk_ends($net)]
    foreach side {p n} sign {-1 1} {
        set x [expr {$sign * $channel($net)}]
        trunk $x [expr {[lindex $ends 0] - 0.25}] [expr {[lindex $ends end] + 0.25}]
        set trunk_span($net$side) [list $x [lindex $ends 0] [lindex $ends end]]
    }
}

#------------------------------------------------------------------------------
# Bias, control law and common-mode amplifier
#------------------------------------------------------------------------------
# Nmos cells hang from the vss rail with their gates below, pmos cells stand
# on the lower vdd rail with their gates above, and one m2 track for each
# net runs between them. Nmos and pmos never share a column. The tracks of
# the common-mode pair come last, where every lead of the band crosses both.

set track_y -11.3
foreach net [concat ibias vctrl vgb pm $gates pf nt fa pg vcm fta ftb cm_i] {
    set band_track($net) $track_y
    set track_y [expr {$track_y - 0.8}]
}
set band_vdd -28.5

proc hang {name cell geometry x} {
    global band_rail
    lassign [dict get $geometry ring] x1 y1 x2 y2
    place $name $cell $geometry [expr {$x - $x1}] [expr {$band_rail - $y2}]
    expr {$x - $x1 + $x2}
}

proc stand {name cell geometry x} {
    global band_vdd
    lassign [dict get $geometry ring] x1 y1 x2 y2
    place $name $cell $geometry [expr {$x - $x1}] [expr {$band_vdd - $y1}]
    expr {$x - $x1 + $x2}
}

proc to_track {name j net} {
    global band_track
    lead $name $j $band_track($net)
    lappend ::band_reach($net) [contact_x $name $j]
}

proc gate_to_track {name finger net} {
    global band_track
    riser $name $finger $band_track($net)
    lappend ::band_reach($net) [finger_x $name $finger]
}

proc band_trunk {net x y} {
    global band_track
    via via2 $x $y
    if {[info exists band_track($net)]} {
        via via2 $x $band_track($net)
        lappend ::band_reach($net) $x
        trunk $x [expr {$band_track($net) - 0.25}] [expr {$y + 0.25}]
    }
}

set x [expr {1.0 - $edge}]
set trunk_x(sc) $x
set x [expr {$x + 0.8}]

# M23: vctrl, pm drain, sc source to R9
set x [expr {[hang control vga_control $control $x] + 0.8}]
drop control 0 [middle control]
track [middle control] $trunk_x(sc) [contact_x control 0]
band_trunk sc $trunk_x(sc) [middle control]
to_track control 1 pm
gate_to_track control 0 vctrl

# M27 and M32, gate sinks
foreach {net params} $gate_sinks {
    set x [expr {[hang sink_$net vga_sink_$net $gate_sink($net) $x] + 0.8}]
    strap sink_$net 0 top
    to_track sink_$net 1 $net
    gate_to_track sink_$net 0 ibias
}

# M0 and M19 share a source
set x [expr {[hang mirror vga_mirror $mirror $x] + 0.8}]
strap mirror 1 top
to_track mirror 0 ibias
to_track mirror 2 pf
foreach finger {0 1} {
    gate_to_track mirror $finger ibias
}

# M15: source to R2, drain and gate on vgb
set trunk_x(vr) $x
set x [expr {[hang replica vga_replica $replica [expr {$x + 0.8}]] + 0.8}]
set trunk_x(vgb) $x
set x [expr {$x + 1.6}]
set y [middle replica]
foreach j {0 1} net {vr vgb} offset {0.4 -0.4} {
    set stub($net) [expr {$y + $offset}]
    drop replica $j $stub($net)
    track $stub($net) $trunk_x($net) [contact_x replica $j]
}
band_trunk vr $trunk_x(vr) $stub(vr)
band_trunk vgb $trunk_x(vgb) $stub(vgb)
gate_to_track replica 0 vgb

# M10, sources and drain out to the left
set trunk_x(fa) $x
set trunk_x(fta) [expr {$x + 0.8}]
set x [expr {[hang cm_p vga_cm_input $cm_input [expr {$x + 1.6}]] + 0.8}]
set y [middle cm_p]
foreach j {0 1 2} net {fta fa fta} offset {1.0 -1.0 1.0} {
    drop cm_p $j [expr {$y + $offset}]
}
track [expr {$y + 1.0}] $trunk_x(fta) [contact_x cm_p 2]
track [expr {$y - 1.0}] $trunk_x(fa) [contact_x cm_p 1]
band_trunk fta $trunk_x(fta) [expr {$y + 1.0}]
band_trunk fa $trunk_x(fa) [expr {$y - 1.0}]
foreach finger {0 1} {
    gate_to_track cm_p $finger cm_i
}

# R8
lassign [dict get $shape(vga_cm_degen) body] x1 y1 x2 y2
place r8 vga_cm_degen $shape(vga_cm_degen) [expr {$x - $x1}] [expr {$band_rail - 0.3 - $y2}]
set x [expr {$x - $x1 + $x2 + 0.8}]
foreach index {0 1} net {fta ftb} {
    lassign [head r8 $index] u v
    draw metal1 [expr {$u - 0.13}] $band_track($net) [expr {$u + 0.13}] $v
    via via1 $u $band_track($net)
    lappend band_reach($net) $u
}

# dummy, M12 on fta, M21 diode, M20 on ftb, dummy
set x [expr {[hang cm_sink vga_cm_sink $cm_sink $x] + 0.8}]
foreach j {0 1 3 5 7 8} {
    strap cm_sink $j top
}
foreach finger {0 7} {
    tie cm_sink $finger bottom
}
foreach j {2 4 6} net {fta nt ftb} {
    to_track cm_sink $j $net
}
for {set finger 1} {$finger < 7} {incr finger} {
    gate_to_track cm_sink $finger nt
}

# M11, sources and drain out to the right
set x [hang cm_n vga_cm_input $cm_input $x]
set trunk_x(ftb) [expr {$x + 0.8}]
set trunk_x(pg) [expr {$x + 1.6}]
set y [middle cm_n]
foreach j {0 1 2} offset {1.0 -1.0 1.0} {
    drop cm_n $j [expr {$y + $offset}]
}
track [expr {$y + 1.0}] [contact_x cm_n 0] $trunk_x(ftb)
track [expr {$y - 1.0}] [contact_x cm_n 1] $trunk_x(pg)
band_trunk ftb $trunk_x(ftb) [expr {$y + 1.0}]
band_trunk pg $trunk_x(pg) [expr {$y - 1.0}]
foreach finger {0 1} {
    gate_to_track cm_n $finger vcm
}
set nmos_end [expr {$trunk_x(pg) + 0.8}]

# Pmos to the right of the spine, so that no lead meets a spine trunk. M24
# and the gate mirrors M25, M26 and M31 in pairs on a shared source.
set x [expr {max($nmos_end + 0.8, $spine(pg) + 1.1)}]
set pmos_start $x
set mirror_drains [concat pm $gates]
for {set index 0} {$index < [llength $mirror_drains]} {incr index 2} {
    set pair [lrange $mirror_drains $index [expr {$index + 1}]]
    set name pm_$index
    if {[llength $pair] == 2} {
        set x [expr {[stand $name vga_pm_pair $pm_pair $x] + 0.8}]
    } else {
        set x [expr {[stand $name vga_pm_single $pm_single $x] + 0.8}]
    }
    strap $name 1 bottom
    foreach net $pair j {0 2} finger {0 1} {
        if {$net eq ""} {
            continue
        }
        to_track $name $j $net
        gate_to_track $name $finger pm
    }
}

# M18 diode and M22 on pf
set x [expr {[stand pf_pair vga_pfet2 $pfet2 $x] + 0.8}]
strap pf_pair 1 bottom
to_track pf_pair 0 pf
to_track pf_pair 2 nt
foreach finger {0 1} {
    gate_to_track pf_pair $finger pf
}

# M14 and M13, diodes on fa and pg
set x [stand cm_load vga_pfet2 $pfet2 $x]
strap cm_load 1 bottom
foreach j {0 2} finger {0 1} net {fa pg} {
    to_track cm_load $j $net
    gate_to_track cm_load $finger $net
}
set well_top [expr {$band_vdd + [lindex [dict get $pm_pair ring] 3] * 2 + 0.4}]
draw nwell [expr {$pmos_start - 0.4}] [expr {$band_vdd - 0.6}] [expr {$x + 0.4}] $well_top
set pmos_end $x

# control tracks of the core down to the band
foreach net {sc vr vgb} foot [list [middle control] $stub(vr) $band_track(vgb)] {
    lappend low_reach($net) $trunk_x($net)
    via via2 $trunk_x($net) $low_track($net)
    trunk $trunk_x($net) [expr {$foot - 0.25}] [expr {$low_track($net) + 0.25}]
}

#------------------------------------------------------------------------------
# Spine, tracks and C3
#------------------------------------------------------------------------------

# spine trunks from the band to their bars in the core
set spine_end(ibias) [list $ibias_bar]
set spine_end(pf) [list $pf_bar]
set spine_end(pg) [list $pg_bar]
foreach net $gates {
    set spine_end($net) $gate_bars($net)
}
foreach net $spine_nets {
    set x $spine($net)
    lappend band_reach($net) $x
    set ends [concat $band_track($net) $spine_end($net)]
    if {[info exists low_track($net)]} {
        lappend ends $low_track($net)
    }
    foreach y $ends {
        via via2 $x $y
    }
    set ends [lsort -real $ends]
    trunk $x [expr {[lindex $ends 0] - 0.25}] [expr {[lindex $ends end] + 0.25}]
}

# C3 beside the pmos, cm from the core above on m4, vss plate up to the rail
lassign [dict get $coupling metal3] x1 y1 x2 y2
set cap_x [expr {$pmos_end + 1.2 - $x1}]
set cap_y [expr {$band_rail - 0.6 - $y2}]
place cap_cm vga_cap {nf 0 pitch 0} $cap_x $cap_y
set cm_x $cap_x
lappend low_reach(cm) $cm_x
via via2 $cm_x $low_track(cm)
via via3 $cm_x $low_track(cm)
draw metal3 [expr {$cm_x - 0.3}] [expr {$low_track(cm) - 0.3}] \
            [expr {$cm_x + 0.3}] [expr {$low_track(cm) + 0.3}]
draw metal4 [expr {$cm_x - 0.3}] [expr {$cap_y + $y2 - 2.0}] \
            [expr {$cm_x + 0.3}] [expr {$low_track(cm) + 0.2}]
set plate_x [expr {$cap_x + $x2 - 0.4}]
draw metal3 [expr {$plate_x - 0.25}] [expr {$cap_y + $y2 - 0.2}] \
            [expr {$plate_x + 0.25}] [expr {$band_rail + 0.2}]
via via2 $plate_x $band_rail
via via1 $plate_x $band_rail
draw metal1 $edge [expr {$band_rail - 0.3}] [expr {$plate_x + 0.2}] [expr {$band_rail + 0.3}]

foreach net [array names low_track] {
    set xs [lsort -real $low_reach($net)]
    track $low_track($net) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}
# The tracks of the common-mode pair span both sources, so each crosses the
# same leads and risers as its partner.
set band_reach(fta) [concat $band_reach(fta) $band_reach(ftb)]
set band_reach(ftb) $band_reach(fta)
foreach net [array names band_track] {
    set xs [lsort -real $band_reach($net)]
    track $band_track($net) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}

# lower vdd rail, joined to the upper one at the left edge
draw metal1 [expr {-$edge}] [expr {$band_vdd - 0.3}] $pmos_end [expr {$band_vdd + 0.3}]
trunk [expr {-$edge}] [expr {$band_vdd - 0.25}] [expr {$vdd_rail + 0.25}]
foreach y [list $band_vdd $vdd_rail] {
    via via1 [expr {-$edge}] $y
    via via2 [expr {-$edge}] $y
}

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

proc track_port {name y x index} {
    port_label $name metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] \
               [expr {$x + 0.2}] [expr {$y + 0.2}] $index
}

port_label vdd metal1 -1.0 [expr {$vdd_rail - 0.3}] 1.0 [expr {$vdd_rail + 0.3}] 1
port_label vss metal1 -1.0 [expr {$band_rail - 0.3}] 1.0 0.3 2
foreach side {p n} name {inp inn} index {3 4} {
    lassign $cap_plate($side) x y
    draw metal3 [expr {$x - 0.5}] [expr {$y}] [expr {$x + 0.5}] [expr {$y + 1.0}]
    port_label $name metal3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + 1.0}] $index
}
foreach side {p n} name {outp outn} index {5 6} {
    lassign $trunk_span(out$side) x low high
    set y [expr {($low + $high) / 2.0}]
    port_label $name metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] \
               [expr {$x + 0.25}] [expr {$y + 0.25}] $index
}
foreach net {vctrl vcm ibias} index {7 8 9} {
    track_port $net $band_track($net) [lindex [lsort -real $band_reach($net)] 0] $index
}
track_port cm $low_track(cm) [lindex [lsort -real $low_reach(cm)] 0] 10
track_port cm_i $band_track(cm_i) [lindex [lsort -real $band_reach(cm_i)] 0] 11

#------------------------------------------------------------------------------
# Views
#------------------------------------------------------------------------------

select top cell
puts "vga: [join [lmap value [box values] {magic::i2u $value}]] um"
save vga
gds write vga
quit -noprompt
