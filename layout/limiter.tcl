# limiter layout from the kit's device generators, wired by hand
source [file join [file dirname [info script]] paint.tcl]
begin_block limiter

# floorplan: stage columns 15 um apart, rows from the vss rail up
set stage_x {28.31 43.31 58.31}
set pair_y 16.0
set cascode_y 22.2
set load_y 29.1
set rail_top [expr {$load_y + 10.1}]

# strip pitch of the L=0.15 and L=0.5 fingers
set strip_pitch 0.48
set tail_pitch 0.79

# strip k of a device whose box starts at x0 (left edge of the metal strip)
proc strip {x0 k pitch} {
    return [expr {$x0 + 0.03 + $k * $pitch}]
}

# half-device x origins in a matched row, relative to the column centre:
# dummy, A1, B1, B2, A2, dummy
set half_offsets {-4.93 -2.42 0.21 2.72}
set dummy_offsets {-6.08 5.35}

# Source and drain contacts cover the middle 60 % of each finger. The
# shorter strips cut the finger-to-finger coupling on the stage nodes, and
# the straps below sit on what is left (from the row's lower edge, um).
set contact_cover 60
set pair_straps {tail {1.45 2.55} mid_a {2.8 3.25} mid_b {3.5 3.95}}
set cascode_straps {mid_a {1.45 1.85} mid_b {2.1 2.5} out_b {2.95 3.35} out_a {3.6 4.0}}

# matched row: four nf=4 halves, a dummy at each end
proc matched_row {prefix centre y0} {
    global half_offsets dummy_offsets contact_cover
    foreach offset $half_offsets tag {a1 b1 b2 a2} {
        device ${prefix}_$tag sky130_fd_pr__nfet_01v8 [expr {$centre + $offset}] $y0 \
            w 5 l 0.15 nf 4 guard 0 full_metal 1 \
            diffcov $contact_cover viasrc $contact_cover viadrn $contact_cover
    }
    foreach offset $dummy_offsets tag {dl dr} {
        device ${prefix}_$tag sky130_fd_pr__nfet_01v8 [expr {$centre + $offset}] $y0 \
            w 5 l 0.15 nf 1 guard 0 full_metal 1
    }

    # The dummies give the end halves the same poly and diffusion
    # neighbours as the inner ones. Gate and strips go to the vss rail.
    foreach edge {-6.7 6.3} inner {-5.38 5.38} {
        set left [expr {$centre + min($edge, $inner)}]
        set right [expr {$centre + max($edge + 0.4, $inner)}]
        rect m1 $left [expr {$y0 + 5.3}] $right [expr {$y0 + 5.83}]
        rect m1 $left [expr {$y0 + 0.05}] $right [expr {$y0 + 0.58}]
        rect m1 [expr {$centre + $edge}] [expr {$y0 + 0.05}] [expr {$centre + $edge + 0.4}] [expr {$y0 + 5.83}]
    }
}

# via1 on strips ks of the half at x0, over y1..y2. The end strips' vias
# sit flush with their outer edge to keep 0.14 um to the gate links.
proc strip_vias {x0 ks y1 y2} {
    global strip_pitch
    foreach k $ks {
        set left [strip $x0 $k $strip_pitch]
        switch -- $k {
            0 {set shift 0}
            4 {set shift -0.03}
            default {set shift -0.015}
        }
        via1_span [expr {$left + $shift}] $y1 [expr {$left + $shift + 0.26}] $y2
    }
}

# strap name of a row at y0: its {bottom top}, and via2 onto it at x
proc strap {straps name y0} {
    lassign [dict get $straps $name] bottom top
    return [list [expr {$y0 + $bottom}] [expr {$y0 + $top}]]
}

proc strap_vias {x0 ks straps name y0} {
    lassign [strap $straps $name $y0] bottom top
    strip_vias $x0 $ks [expr {$bottom + 0.03}] [expr {$top - 0.03}]
}

# A strap holds one row of via2. Where a load's current passes, three cuts
# side by side carry its 0.6 mA at 42 % of their average-current figure,
# growing from x away from the neighbouring wire (toward -1 or 1).
proc strap_via2 {x straps name y0 {cuts 1} {toward 1}} {
    lassign [strap $straps $name $y0] bottom top
    set middle [expr {($bottom + $top) / 2}]
    set length [expr {0.4 * $cuts - 0.12}]
    if {$toward > 0} {
        set x1 $x
    } else {
        set x1 [expr {$x + 0.28 - $length}]
    }
    via2_span $x1 [expr {$middle - 0.14}] [expr {$x1 + $length}] [expr {$middle + 0.14}]
}

proc strap_wire {x1 x2 straps name y0} {
    lassign [strap $straps $name $y0] bottom top
    rect m2 $x1 $bottom $x2 $top
}

# one gain stage; in_a and in_b are the gate tracks' left ends
proc stage {n centre out_a_x out_b_x in_a_x in_b_x load_length} {
    global half_offsets pair_y cascode_y load_y tail_pitch
    global pair_straps cascode_straps
    set y0 $pair_y
    set c0 $cascode_y

    # tail: nf=16 at 15 um a finger gives 240 um; gate contacts on top only
    # so that the source strips run straight down to the vss rail
    set x0 [expr {$centre - 6.465}]
    device m${n}5 sky130_fd_pr__nfet_01v8 $x0 0 w 15 l 0.5 nf 16 guard 0 full_metal 1 botc 0
    for {set k 0} {$k <= 16} {incr k 2} {
        set left [strip $x0 $k $tail_pitch]
        rect m1 $left -0.5 [expr {$left + 0.23}] 0.2
    }
    for {set k 1} {$k < 16} {incr k 2} {
        set left [strip $x0 $k $tail_pitch]
        via1_span [expr {$left - 0.015}] 13.35 [expr {$left + 0.245}] 14.75
    }
    rect m2 [expr {$x0 + 0.4}] 13.3 [expr {$x0 + 12.53}] 14.8
    rect m1 [expr {$x0 + 0.31}] 15.29 [expr {$x0 + 12.62}] 15.62
    foreach offset {-4.0 -0.5 3.0} {
        via1_span [expr {$centre + $offset}] 15.32 [expr {$centre + $offset + 1.0}] 15.59 0.03 0
    }

    # tail node up to the pair
    lassign [strap $pair_straps tail $y0] bottom top
    foreach offset {-1.4 0.6} {
        via2_span [expr {$centre + $offset + 0.06}] 13.45 [expr {$centre + $offset + 0.74}] 14.65
        rect m3 [expr {$centre + $offset}] 13.4 [expr {$centre + $offset + 0.8}] $top
        via2_span [expr {$centre + $offset + 0.06}] [expr {$bottom + 0.1}] [expr {$centre + $offset + 0.74}] [expr {$top - 0.1}]
    }

    # input pair, ABBA: the halves of each device share one centroid, so
    # linear gradients across the row cancel out of the offset
    matched_row m${n}p $centre $y0
    lassign [lmap offset $half_offsets {expr {$centre + $offset}}] a1 b1 b2 a2

    # gate A: bars over each A half, a link on its outer side
    rect m1 [expr {$centre - 5.24}] [expr {$y0 + 5.6}] [expr {$centre - 2.96}] [expr {$y0 + 5.93}]
    rect m1 [expr {$centre - 5.24}] [expr {$y0 - 0.05}] [expr {$centre - 3.44}] [expr {$y0 + 0.28}]
    rect m1 [expr {$centre - 5.24}] [expr {$y0 - 0.05}] [expr {$centre - 5.04}] [expr {$y0 + 5.93}]
    rect m1 [expr {$centre + 3.44}] [expr {$y0 + 5.6}] [expr {$centre + 5.24}] [expr {$y0 + 5.93}]
    rect m1 [expr {$centre + 2.96}] [expr {$y0 - 0.05}] [expr {$centre + 5.24}] [expr {$y0 + 0.28}]
    rect m1 [expr {$centre + 5.04}] [expr {$y0 - 0.05}] [expr {$centre + 5.24}] [expr {$y0 + 5.93}]
    via1_span [expr {$centre - 5.2}] [expr {$y0 + 5.63}] [expr {$centre - 4.6}] [expr {$y0 + 5.9}] 0.03 0
    via1_span [expr {$centre + 4.6}] [expr {$y0 + 5.63}] [expr {$centre + 5.2}] [expr {$y0 + 5.9}] 0.03 0
    rect m2 $in_a_x [expr {$y0 + 5.6}] [expr {$centre + 5.23}] [expr {$y0 + 5.93}]

    # gate B: one shape over both B halves, linked between them
    rect m1 [expr {$centre - 1.7}] [expr {$y0 + 5.6}] [expr {$centre + 2.18}] [expr {$y0 + 5.93}]
    rect m1 [expr {$centre - 2.18}] [expr {$y0 - 0.05}] [expr {$centre + 1.7}] [expr {$y0 + 0.28}]
    rect m1 [expr {$centre - 0.1}] [expr {$y0 - 0.05}] [expr {$centre + 0.1}] [expr {$y0 + 5.93}]
    via1_span [expr {$centre - 0.3}] [expr {$y0 - 0.02}] [expr {$centre + 0.3}] [expr {$y0 + 0.25}] 0.03 0
    rect m2 $in_b_x [expr {$y0 - 0.05}] [expr {$centre + 0.33}] [expr {$y0 + 0.28}]

    # sources on the tail strap, drains on mid straps
    foreach x0 [list $a1 $b1 $b2 $a2] {
        strap_vias $x0 {0 2 4} $pair_straps tail $y0
    }
    foreach x0 [list $a1 $a2] {
        strap_vias $x0 {1 3} $pair_straps mid_a $y0
    }
    foreach x0 [list $b1 $b2] {
        strap_vias $x0 {1 3} $pair_straps mid_b $y0
    }
    foreach name {tail mid_a mid_b} {
        strap_wire $a1 [expr {$a2 + 2.21}] $pair_straps $name $y0
    }

    # mid nodes up to the cascodes, one wire each in the gaps between halves
    foreach name {mid_a mid_b} x [list [expr {$centre - 2.71}] [expr {$centre + 2.43}]] toward {-1 1} {
        strap_via2 $x $pair_straps $name $y0 3 $toward
        strap_via2 $x $cascode_straps $name $c0 3 $toward
        rect m3 [expr {$x - 0.06}] [expr {[lindex [strap $pair_straps $name $y0] 0] - 0.03}] \
            [expr {$x + 0.34}] [expr {[lindex [strap $cascode_straps $name $c0] 1] + 0.03}]
    }

    # cascodes, stacked on their own halves in the same ABBA order
    matched_row m${n}c $centre $c0
    rect m1 [expr {$centre - 4.21}] [expr {$c0 + 5.6}] [expr {$centre + 4.69}] [expr {$c0 + 5.93}]
    rect m1 [expr {$centre - 4.69}] [expr {$c0 + 0.05}] [expr {$centre + 4.21}] [expr {$c0 + 0.28}]
    rect m1 [expr {$centre - 0.1}] [expr {$c0 + 0.05}] [expr {$centre + 0.1}] [expr {$c0 + 5.93}]
    via1_span [expr {$centre - 0.3}] [expr {$c0 + 5.63}] [expr {$centre + 0.3}] [expr {$c0 + 5.9}] 0.03 0
    foreach x0 [list $a1 $a2] {
        strap_vias $x0 {0 2 4} $cascode_straps mid_a $c0
        strap_vias $x0 {1 3} $cascode_straps out_a $c0
    }
    foreach x0 [list $b1 $b2] {
        strap_vias $x0 {0 2 4} $cascode_straps mid_b $c0
        strap_vias $x0 {1 3} $cascode_straps out_b $c0
    }
    strap_wire $a1 [expr {$a2 + 2.21}] $cascode_straps mid_a $c0
    strap_wire $a1 [expr {$a2 + 2.21}] $cascode_straps mid_b $c0
    strap_wire $b1 [expr {$out_b_x + 0.5}] $cascode_straps out_b $c0
    strap_wire $a1 [expr {$out_a_x + 0.5}] $cascode_straps out_a $c0

    # loads side by side, so a gradient moves both outputs alike
    set r0 $load_y
    device r${n}1 sky130_fd_pr__res_high_po_2p85 [expr {$centre - 3.2}] $r0 \
        w 2.85 l $load_length guard 0 full_metal 1
    device r${n}2 sky130_fd_pr__res_high_po_2p85 [expr {$centre + 0.35}] $r0 \
        w 2.85 l $load_length guard 0 full_metal 1

    # The cascode gate link still runs up between the loads, where it shields
    # one from the other, and stops short of their vdd strap.
    rect m1 [expr {$centre - 0.15}] [expr {$c0 + 5.6}] [expr {$centre + 0.15}] [expr {$r0 + $load_length + 1.75}]
    rect m1 [expr {$centre - 3.18}] [expr {$r0 + $load_length + 2.055}] [expr {$centre + 3.18}] [expr {$r0 + 6.6}]

    # load bottoms down to the cascode drains, six via1 and six via2 under
    # each load and three via2 on the strap, for 0.6 mA
    foreach x [list [expr {$centre - 2.025}] [expr {$centre + 1.525}]] name {out_a out_b} toward {-1 1} {
        via1_span [expr {$x - 0.3}] [expr {$r0 + 0.6}] [expr {$x + 0.8}] [expr {$r0 + 1.4}] 0.03 0.03
        via2_span [expr {$x - 0.29}] [expr {$r0 + 0.6}] [expr {$x + 0.79}] [expr {$r0 + 1.4}]
        rect m3 $x [expr {[lindex [strap $cascode_straps $name $c0] 0] - 0.03}] [expr {$x + 0.5}] [expr {$r0 + 1.4}]
        strap_via2 [expr {$x + 0.11}] $cascode_straps $name $c0 3 $toward
    }

    # outputs into the channel on the right
    strap_via2 [expr {$out_a_x + 0.11}] $cascode_straps out_a $c0
    strap_via2 [expr {$out_b_x + 0.11}] $cascode_straps out_b $c0

    # vss rails on both column edges carry the dummies down; the taps in
    # the channels keep every nfet within 15 um of the substrate contact
    rect m1 [expr {$centre - 6.7}] -0.5 [expr {$centre - 6.3}] [expr {$c0 + 5.93}]
    rect m1 [expr {$centre + 6.3}] -0.5 [expr {$centre + 8.7}] [expr {$c0 + 5.93}]
    substrate_tap [expr {$centre + 7.0}] -0.5 [expr {$centre + 8.0}] [expr {$c0 + 5.93}]
}

# three stages; each output crosses the channel to the next stage's gates
set input_x 4.6
set in_a $input_x
set in_b $input_x
foreach n {1 2 3} centre $stage_x length {4 4 2} {
    set out_a [expr {$centre + 6.95}]
    set out_b [expr {$centre + 7.75}]
    stage $n $centre $out_a $out_b $in_a $in_b $length
    set in_a $out_b
    set in_b $out_a
    lassign [strap $cascode_straps out_a $cascode_y] out_a_bottom out_a_top
    lassign [strap $cascode_straps out_b $cascode_y] out_b_bottom out_b_top
    if {$n < 3} {
        rect m3 $out_a [expr {$pair_y - 0.05}] [expr {$out_a + 0.5}] [expr {$out_a_top + 0.03}]
        via2_span [expr {$out_a + 0.11}] [expr {$pair_y - 0.025}] [expr {$out_a + 0.39}] [expr {$pair_y + 0.255}]
        rect m3 $out_b [expr {$pair_y + 5.6}] [expr {$out_b + 0.5}] [expr {$out_b_top + 0.03}]
        via2_span [expr {$out_b + 0.11}] [expr {$pair_y + 5.625}] [expr {$out_b + 0.39}] [expr {$pair_y + 5.905}]
    }
}
set last [lindex $stage_x end]
set outn_x [expr {$last + 6.95}]
set outp_x [expr {$last + 7.75}]
rect m3 $outn_x [expr {$out_a_bottom - 0.25}] [expr {$outn_x + 0.5}] [expr {$out_a_top + 0.25}]
rect m3 $outp_x [expr {$out_b_bottom - 0.25}] [expr {$outp_x + 0.5}] [expr {$out_b_top + 0.25}]

# bias line to the tails, brought down to the bottom edge on metal3
set first [lindex $stage_x 0]
set nbias_x [expr {$first - 7.7}]
rect m2 $nbias_x 15.29 [expr {$last + 6.2}] 15.62
via2_span [expr {$nbias_x + 0.11}] 15.315 [expr {$nbias_x + 0.39}] 15.595
rect m3 $nbias_x 0.5 [expr {$nbias_x + 0.5}] 15.62
rect m1 [expr {$first - 8.0}] -0.5 [expr {$first - 6.3}] [expr {$cascode_y + 5.93}]
substrate_tap [expr {$first - 7.65}] -0.5 [expr {$first - 6.65}] [expr {$cascode_y + 5.93}]

# coupling capacitors, mirrored about the pair row's centre line so that
# both gates see the same plate and wire: C1 (gatep) above, C2 (gaten) below
set cap_x 5.75
device c1 sky130_fd_pr__cap_mim_m3_1 $cap_x 19.64 w 12 l 12
device c2 sky130_fd_pr__cap_mim_m3_1 $cap_x 5.84 w 12 l 12
foreach y [list [expr {$pair_y + 5.625}] [expr {$pair_y - 0.025}]] {
    via2_span [expr {$cap_x + 12.4}] $y [expr {$cap_x + 12.68}] [expr {$y + 0.28}]
    rect m3 [expr {$cap_x + 12.3}] [expr {$y - 0.3}] [expr {$cap_x + 12.9}] [expr {$y + 0.58}]
}

# bias resistors, 4 x 10 um in series each, mirrored like the capacitors;
# both ends of each sit next to the centre line
set segment_x {4.6 3.4 2.2 1.0}
foreach x $segment_x k {1 2 3 4} {
    device r1_$k sky130_fd_pr__res_high_po_0p35 $x 19.84 w 0.35 l 10 guard 0 full_metal 1
    device r2_$k sky130_fd_pr__res_high_po_0p35 $x 3.88 w 0.35 l 10 guard 0 full_metal 1
}
foreach {right left} {4.6 3.4  2.2 1.0} {
    rect m1 [expr {$left + 0.05}] 32.5 [expr {$right + 0.3}] 33.5
    rect m1 [expr {$left + 0.05}] 4.4 [expr {$right + 0.3}] 5.4
}
rect m1 2.25 20.2 3.7 21.2
rect m1 2.25 16.5 3.7 17.5
via1_span [expr {$input_x + 0.03}] [expr {$pair_y + 5.63}] [expr {$input_x + 0.32}] [expr {$pair_y + 5.9}] 0 0.1
via1_span [expr {$input_x + 0.03}] [expr {$pair_y - 0.02}] [expr {$input_x + 0.32}] [expr {$pair_y + 0.25}] 0 0.1
rect m1 1.05 17.5 1.3 20.4

# supply rails
set ring_right [expr {$last + 9.3}]
rect m1 0 -3.5 $ring_right -0.5
rect m1 [expr {$first - 6.7}] [expr {$load_y + 6.5}] [expr {$last + 6.7}] $rail_top

# substrate tap ring on vss
set ring_top [expr {$rail_top + 1.5}]
foreach {x1 y1 x2 y2} [list -1 -4.5 [expr {$ring_right + 1}] -3.5 \
        -1 $ring_top [expr {$ring_right + 1}] [expr {$ring_top + 1}] \
        -1 -4.5 0 [expr {$ring_top + 1}] \
        $ring_right -4.5 [expr {$ring_right + 1}] [expr {$ring_top + 1}]] {
    substrate_tap $x1 $y1 $x2 $y2
}

# cascode gate line over the gate bars, out to the right edge over the guard ring
set vcas_bottom [expr {$cascode_y + 5.6}]
set vcas_top [expr {$cascode_y + 5.93}]
set vcas_right [expr {$ring_right + 1}]
rect m2 [expr {$first - 0.33}] $vcas_bottom $vcas_right $vcas_top

# ports, in the schematic's order
port_label vdd m1 [expr {$first - 2}] [expr {$load_y + 8}] [expr {$first + 2}] [expr {$load_y + 9}] 1
port_label vss m1 20 -3 24 -1 2
port_label inp m4 9.5 23.5 13.5 27.5 3
port_label inn m4 9.5 10 13.5 14 4
port_label outp m3 $outp_x $out_b_bottom [expr {$outp_x + 0.5}] $out_b_top 5
port_label outn m3 $outn_x $out_a_bottom [expr {$outn_x + 0.5}] $out_a_top 6
port_label nbias m3 $nbias_x 0.6 [expr {$nbias_x + 0.5}] 1.6 7
port_label vcmi m1 1.05 18.2 1.3 19.6 8
port_label vcas m2 [expr {$vcas_right - 1}] $vcas_bottom $vcas_right $vcas_top 9

# Benches probe the gate and stage nodes by their schematic names, and
# the extraction keeps a name only where the top cell labels the net.
net_label gatep m2 [expr {$cap_x + 13.2}] [expr {$pair_y + 5.6}] [expr {$cap_x + 14.2}] [expr {$pair_y + 5.93}]
net_label gaten m2 [expr {$cap_x + 13.2}] [expr {$pair_y - 0.05}] [expr {$cap_x + 14.2}] [expr {$pair_y + 0.28}]
foreach n {1 2} centre [lrange $stage_x 0 1] {
    set out_a [expr {$centre + 6.95}]
    set out_b [expr {$centre + 7.75}]
    net_label stage${n}n m3 $out_a $out_a_bottom [expr {$out_a + 0.5}] $out_a_top
    net_label stage${n}p m3 $out_b $out_b_bottom [expr {$out_b + 0.5}] $out_b_top
}

finish_block limiter
quit -noprompt
