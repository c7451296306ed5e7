# discriminator layout from the kit's device generators, wired by hand
source [file join [file dirname [info script]] paint.tcl]
begin_block discriminator

# The n side is the p side mirrored about the block's centre line, so the
# shared procs draw p-side coordinates and paint the mirror image too.
proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

proc both_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}

proc both_via {kind x y} {
    $kind $x $y
    $kind [mirror $x] $y
}

# floorplan, left to right: ring, R1P, C1P, a column with R2P and the V2
# landing, the varactor quad, then the same mirrored
set well_left 32.0
set well_right 82.36
set axis [expr {($well_left + $well_right) / 2.0}]
set width [expr {2 * $axis}]
set height 34.9

# quad rows: bottom row gates on top, top row gates at the bottom, so that
# both gate bars face the V2 channel between the rows
set bottom_y 3.9
set top_y 20.0
set dummy_left 33.9
set left_x 36.83
set right_x 57.68
set device_width 19.85
set centre_left [expr {$left_x + $device_width / 2}]
set centre_right [expr {$right_x + $device_width / 2}]

# V2 tracks in met2 across the channel, upper and lower
set upper_track {18.6 19.4}
set lower_track {15.8 16.6}

# varactor quad
# Each half of C2 is two nf=30 devices on opposite corners of the quad, A
# for V2p and B for V2n, so a linear gradient in either direction moves
# both halves alike. Every source, drain and the well are on vctrl.
set cover 30
set finger_args [list w 10.5 l 0.35 nf 30 guard 0 full_metal 1 diffcov $cover viasrc 10 viadrn 10]
set dummy_args [list w 10.5 l 0.35 nf 2 guard 0 full_metal 1 diffcov $cover viasrc 10 viadrn 10]
device var_b2 sky130_fd_pr__pfet_01v8 $left_x $bottom_y {*}$finger_args topc 1 botc 0
device var_a2 sky130_fd_pr__pfet_01v8 $right_x $bottom_y {*}$finger_args topc 1 botc 0
device var_a1 sky130_fd_pr__pfet_01v8 $left_x $top_y {*}$finger_args topc 0 botc 1
device var_b1 sky130_fd_pr__pfet_01v8 $right_x $top_y {*}$finger_args topc 0 botc 1

# Dummies give the outer fingers of each row the same neighbours as the
# inner ones. All four terminals are on vctrl.
set dummy_right [expr {[mirror $dummy_left] - 1.93}]
foreach x [list $dummy_left $dummy_right] side {l r} {
    device dummy_bottom_$side sky130_fd_pr__pfet_01v8 $x $bottom_y {*}$dummy_args topc 1 botc 0
    device dummy_top_$side sky130_fd_pr__pfet_01v8 $x $top_y {*}$dummy_args topc 0 botc 1
}

# one n-well and a well tap ring round the quad
rect nwell $well_left 2.0 $well_right 32.9
foreach {x1 y1 x2 y2} [list \
        32.4 2.4 [mirror 32.4] 3.4 \
        32.4 31.5 [mirror 32.4] 32.5 \
        32.4 2.4 33.4 32.5 \
        [mirror 33.4] 2.4 [mirror 32.4] 32.5] {
    nwell_tap $x1 $y1 $x2 $y2
}

# Source and drain contacts cover only the middle 30 % of each finger and
# metal1 the middle 10 %. Full-length strips put 48 fF between the gate
# fingers and vctrl on each side, all of it on V2. A met2 strap across each
# row picks up every strip and carries the RF current from the A to the B
# devices.
proc strap_row {x0 strips middle} {
    for {set k 0} {$k < $strips} {incr k} {
        set left [expr {$x0 + 0.195 + 0.64 * $k}]
        via1_span $left [expr {$middle - 0.35}] [expr {$left + 0.26}] [expr {$middle + 0.35}] 0 0.03
    }
}
foreach y [list [expr {$bottom_y + 5.56}] [expr {$top_y + 5.75}]] {
    foreach x [list $left_x $right_x] {
        strap_row $x 31 $y
    }
    foreach x [list $dummy_left $dummy_right] {
        strap_row $x 3 $y
    }
    rect m2 32.4 [expr {$y - 0.5}] [mirror 32.4] [expr {$y + 0.5}]
    both_via via1_quad 32.9 $y
}

# gate bars over the gate contacts of every finger
foreach x [list $left_x $right_x] {
    rect m1 [expr {$x + 0.49}] [expr {$bottom_y + 11.015}] [expr {$x + 19.36}] [expr {$bottom_y + 11.415}]
    rect m1 [expr {$x + 0.49}] [expr {$top_y - 0.105}] [expr {$x + 19.36}] [expr {$top_y + 0.295}]
}

# dummy gates out to the ring on their own side
rect m1 32.4 [expr {$bottom_y + 11.015}] [expr {$dummy_left + 1.44}] [expr {$bottom_y + 11.415}]
rect m1 32.4 [expr {$top_y - 0.105}] [expr {$dummy_left + 1.44}] [expr {$top_y + 0.295}]
rect m1 [expr {$dummy_right + 0.49}] [expr {$bottom_y + 11.015}] [mirror 32.4] [expr {$bottom_y + 11.415}]
rect m1 [expr {$dummy_right + 0.49}] [expr {$top_y - 0.105}] [mirror 32.4] [expr {$top_y + 0.295}]

# V2 channel
# Each net drops from its two gate bars to the track beside them, and the
# tracks swap over at the centre line. V2p runs upper on the left and lower
# on the right, and V2n the mirror. So no drop crosses the other net and
# each track runs only beside its own bars, which keeps the coupling between
# V2p and V2n low. That coupling counts twice in the differential tank.
lassign $upper_track upper_bottom upper_top
lassign $lower_track lower_bottom lower_top
proc v2_drop {x y1 y2 track} {
    lassign $track bottom top
    rect m1 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
    via1_span [expr {$x - 0.9}] [expr {$bottom + 0.1}] [expr {$x + 0.9}] [expr {$top - 0.1}] 0.03 0.03
}
v2_drop $centre_left $upper_bottom [expr {$top_y + 0.2}] $upper_track
v2_drop $centre_right [expr {$bottom_y + 11.2}] $lower_top $lower_track
v2_drop $centre_right $upper_bottom [expr {$top_y + 0.2}] $upper_track
v2_drop $centre_left [expr {$bottom_y + 11.2}] $lower_top $lower_track
set landing_x 29.7

# V2p stays in met2 and steps down across the centre line
rect m2 $landing_x $upper_bottom [expr {$axis + 0.4}] $upper_top
rect m2 [expr {$axis - 0.4}] $lower_bottom [expr {$axis + 0.4}] $upper_top
rect m2 [expr {$axis - 0.4}] $lower_bottom [expr {$centre_right + 1.0}] $lower_top

# V2n steps up over it on a met3 bridge, six via2 at each end
rect m2 [expr {$centre_left - 1.0}] $lower_bottom [expr {$axis - 1.0}] $lower_top
rect m2 [expr {$axis - 2.75}] $lower_bottom [expr {$axis - 1.0}] 18.1
rect m2 [expr {$axis + 1.0}] 17.1 [expr {$axis + 2.75}] $upper_top
rect m2 [expr {$axis + 1.0}] $upper_bottom [mirror $landing_x] $upper_top
rect m3 [expr {$axis - 2.75}] 17.1 [expr {$axis + 2.75}] 18.1
foreach dx {-2.5 -1.9 -1.3 1.3 1.9 2.5} {
    foreach y {17.3 17.9} {
        via2_at [expr {$axis + $dx}] $y
    }
}

# C1 capacitors, mirrored. Bottom plates (V1) face outwards with the
# generator's met4 strip, so the top plates (V2) leave inwards towards the
# quad, and a gradient across the block moves both alike.
set cap_x 4.5
set cap_y 7.4
device c1p sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 20 l 20
flip c1p
device c1n sky130_fd_pr__cap_mim_m3_1 [expr {[mirror $cap_x] - 21.86}] $cap_y w 20 l 20

# V2 landing, the top plate in met4 over to a met3 pad 1.84 um from the
# MIM, with 12 via3 and 12 via2 for the tank's RF current
both_rect m4 25.0 17.4 30.6 20.0
both_rect m3 28.0 17.4 31.4 20.0
both_rect m2 $landing_x 17.6 31.3 19.8
foreach x {28.35 28.9 29.45} {
    foreach y {17.8 18.4 19.0 19.6} {
        both_via via3_at $x $y
    }
}
foreach x {29.95 30.55 31.05} {
    foreach y {17.8 18.4 19.0 19.6} {
        both_via via2_at $x $y
    }
}

# V2 riser in met4 up to the port on the top edge
set riser {29.4 30.6}
lassign $riser v2_left v2_right
both_rect m4 $v2_left 17.4 $v2_right $height

# V2 bias resistors in the landing columns, mirrored, their top ends on the riser
set r2_x 30.0
set r2_y 5.0
device r2p sky130_fd_pr__res_high_po_0p35 $r2_x $r2_y w 0.35 l 20 guard 0 full_metal 1
device r2n sky130_fd_pr__res_high_po_0p35 [expr {[mirror $r2_x] - 0.35}] $r2_y w 0.35 l 20 guard 0 full_metal 1
set r2_mid [expr {$r2_x + 0.175}]
foreach y {27.5 27.82} {
    both_via via1_at $r2_mid $y
}
both_rect m2 [expr {$r2_mid - 0.185}] 27.37 [expr {$r2_mid + 0.185}] 28.9
foreach y {28.4 29.0} {
    both_via via2_at $r2_mid $y
}
both_rect m3 [expr {$r2_mid - 0.2}] 28.2 [expr {$r2_mid + 0.2}] 30.6
foreach y {29.6 30.2} {
    both_via via3_at $r2_mid $y
}

# lower ends to the ring
both_rect m1 [expr {$r2_x + 0.05}] 0.5 [expr {$r2_x + 0.3}] [expr {$r2_y + 0.2}]

# V1 bias resistors outside the capacitors, mirrored, upper end onto the bottom plate
set r1_x 2.5
set r1_y 13.6
device r1p sky130_fd_pr__res_high_po_0p35 $r1_x $r1_y w 0.35 l 10 guard 0 full_metal 1
device r1n sky130_fd_pr__res_high_po_0p35 [expr {[mirror $r1_x] - 0.35}] $r1_y w 0.35 l 10 guard 0 full_metal 1
set r1_mid [expr {$r1_x + 0.175}]
foreach y {26.0 26.32} {
    both_via via1_at $r1_mid $y
}
both_rect m2 [expr {$r1_mid - 0.185}] 25.87 [expr {$r1_mid + 0.185}] 27.24
foreach y {26.7 27.3} {
    both_via via2_at $r1_mid $y
}
both_rect m3 [expr {$r1_mid - 0.2}] 26.5 [expr {$cap_x + 0.2}] 27.5

# lower ends on the vcm1 track along the bottom
both_rect m1 [expr {$r1_x + 0.05}] 1.2 [expr {$r1_x + 0.3}] [expr {$r1_y + 0.2}]
foreach y {1.34 1.66} {
    both_via via1_at $r1_mid $y
}
rect m2 [expr {$r1_mid - 0.16}] 1.3 [mirror [expr {$r1_mid - 0.16}]] 1.7

# V1 riser in met3 up to the port on the top edge
set v1_riser {5.0 7.0}
lassign $v1_riser v1_left v1_right
both_rect m3 $v1_left [expr {$cap_y + 20.0}] $v1_right $height

# substrate tap ring on vss
foreach {x1 y1 x2 y2} [list 0 0 $width 1 \
        0 [expr {$height - 1}] $width $height \
        0 0 1 $height \
        [expr {$width - 1}] 0 $width $height] {
    substrate_tap $x1 $y1 $x2 $y2
}

# vcm1 and vctrl down to the bottom edge, vctrl across vcm1 in met3
set vcm1_x [expr {$axis - 8.0}]
rect m2 $vcm1_x 0 [expr {$vcm1_x + 1.0}] 1.7
set vctrl_x [expr {$axis + 6.0}]
via1_quad [expr {$vctrl_x + 0.5}] 2.9
rect m2 $vctrl_x 2.6 [expr {$vctrl_x + 1.0}] 3.2
via2_at [expr {$vctrl_x + 0.2}] 2.9
via2_at [expr {$vctrl_x + 0.8}] 2.9
rect m3 $vctrl_x 0 [expr {$vctrl_x + 1.0}] 3.1

# ports, in the schematic's order
port_label v1p m3 $v1_left [expr {$height - 1}] $v1_right $height 1
port_label v1n m3 [mirror $v1_right] [expr {$height - 1}] [mirror $v1_left] $height 2
port_label v2p m4 $v2_left [expr {$height - 1}] $v2_right $height 3
port_label v2n m4 [mirror $v2_right] [expr {$height - 1}] [mirror $v2_left] $height 4
port_label vctrl m3 $vctrl_x 0 [expr {$vctrl_x + 1.0}] 1.0 5
port_label vcm1 m2 $vcm1_x 0 [expr {$vcm1_x + 1.0}] 1.0 6
port_label vss m1 [expr {$axis - 2.0}] 0.2 [expr {$axis + 2.0}] 0.8 7

finish_block discriminator
quit -noprompt
