# Gilbert-cell phase detector from the kit's device generators, wired by hand
source [file join [file dirname [info script]] paint.tcl]
begin_block gilbert
snap internal

# met4 down to a met2 track, via3 and via2 side by side on one met3 pad
proc landing {x y direction} {
    set far [expr {$x + $direction * 0.7}]
    rect m3 [expr {min($x, $far) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $far) + 0.3}] [expr {$y + 0.3}]
    via3_at $x $y
    via2_at $far $y
}

# Cell b's side of the block is cell a's mirrored about the centre line,
# so the side procs draw cell a's coordinates and mirror them for side -1.
proc side_x {side x} {
    global axis
    if {$side > 0} {return $x}
    return [expr {2 * $axis - $x}]
}

proc side_rect {side layer x1 y1 x2 y2} {
    set a [side_x $side $x1]
    set b [side_x $side $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# floorplan
set finger_x 17.9
set pitch 1.0
set axis [expr {$finger_x + 9.085}]
set mirror [expr {2 * $axis - $finger_x}]
set width [expr {2 * $axis}]
# loads: two rows of two 5.5 um segments, 1 um apart, under the vdd rail
set load_y 28.6
set load_segment 9.66
set load_upper_y [expr {$load_y + $load_segment + 1.0}]
set load_top [expr {$load_upper_y + $load_segment}]
set height [expr {$load_top + 3.24}]
set split [expr {$finger_x + 8.75}]

set tail_y 2.5
set lower_y 14.7
set upper_y 20.6
set resistor_x [expr {$finger_x - 13.5}]

# met2 tracks, bottom and top
array set track {
    vss     {3.3 4.3}
    tail_dc {6.0 6.6}
    tail_dc_b {7.2 7.8}
    vbl     {12.4 12.8}
    gate_n  {13.4 13.7}
    gate_p  {14.0 14.3}
    tail    {15.5 16.0}
    node_1  {16.8 17.1}
    node_2  {18.0 18.3}
    outp    {21.3 21.8}
    outn    {22.8 23.3}
    shield_low {25.05 25.35}
    lop     {25.5 25.8}
    lon     {25.95 26.25}
    shield  {26.4 26.7}
    rfp     {26.85 27.15}
    rfn     {27.3 27.6}
    shield_high {27.75 28.05}
}

proc track_mid {name} {
    global track
    lassign $track($name) bottom top
    return [expr {($bottom + $top) / 2.0}]
}

proc track_rect {name x1 x2} {
    global track
    lassign $track($name) bottom top
    rect m2 $x1 $bottom $x2 $top
}

# Strip, gate-contact and terminal offsets below are measured from the lower
# left corner of each generated cell at these sizes.

# tail row
# Both tails are one nf=20 row whose drain strips alternate between them,
# A B B A A B B A A B, so their centroids sit 0.3 um apart where two
# side-by-side devices had them 8.6 um apart. Gate contacts are on the bottom
# only, which leaves the strips free above.
set tail_left [expr {$axis - 9.525}]
set tail_x [expr {$tail_left + 1.48}]
set tail_right [expr {$tail_x + 16.49}]
set tail_args {w 10 l 0.5 nf 20 topc 0 botc 1 guard 0 full_metal 1}
set dummy_args {w 10 l 0.5 nf 1 topc 0 botc 1 guard 0 full_metal 1}
set tail_drains {a b b a a b b a a b}
device tail_dummy_a sky130_fd_pr__nfet_01v8 $tail_left $tail_y {*}$dummy_args
device tail sky130_fd_pr__nfet_01v8 $tail_x $tail_y {*}$tail_args
device tail_dummy_b sky130_fd_pr__nfet_01v8 $tail_right $tail_y {*}$dummy_args

# even strips to vss, odd ones to their tail's drain track
set vss_mid [track_mid vss]
for {set column 0} {$column <= 20} {incr column} {
    set strip [expr {$tail_x + 0.145 + 0.79 * $column}]
    if {$column % 2 == 0} {
        via1_at $strip [expr {$vss_mid - 0.25}]
        via1_at $strip [expr {$vss_mid + 0.25}]
    } elseif {[lindex $tail_drains [expr {$column / 2}]] eq "a"} {
        via1_at $strip [track_mid tail_dc]
    } else {
        via1_at $strip [track_mid tail_dc_b]
    }
}
rect m1 [expr {$tail_x + 0.31}] [expr {$tail_y - 0.15}] [expr {$tail_x + 15.78}] [expr {$tail_y + 0.28}]

# tail dummies tied off
foreach x [list $tail_left $tail_right] {
    via1_at [expr {$x + 0.145}] $vss_mid
    via1_at [expr {$x + 0.935}] $vss_mid
    rect m1 [expr {$x + 0.31}] 0.5 [expr {$x + 0.77}] [expr {$tail_y + 0.28}]
}
track_rect vss [expr {$finger_x - 2.0}] [expr {$mirror + 2.0}]
track_rect tail_dc [expr {$finger_x - 3.1}] [expr {$tail_x + 13.9}]
track_rect tail_dc_b [expr {$tail_x + 2.2}] [expr {$mirror + 3.1}]

# lower pairs
# One finger a device. XM2 and XM3 of cell a, then XM9 and XM10 of cell b,
# each pair in ABBAABBA so that both devices share a centroid and a linear
# gradient cancels. Gate contacts are on the bottom so drains can run
# straight up into the quad.
set lower_args {w 5 l 0.15 nf 1 topc 0 botc 1 guard 0 full_metal 1}
set lower_pattern {dummy a b b a a b b a a b b a a b b a dummy}
for {set position 0} {$position < 18} {incr position} {
    device lower_$position sky130_fd_pr__nfet_01v8 [expr {$finger_x + $position * $pitch}] $lower_y {*}$lower_args
}

# upper quads
# One finger a device, XM5 XM6 XM7 XM4 XM4 XM7 XM6 XM5 for cell a and the
# same order of XM12 to XM11 for cell b: each device's two fingers share the
# quad's centroid and lo and lon alternate along the row. Every finger
# stands on the lower finger that feeds its source.
set upper_args {w 4 l 0.15 nf 1 topc 1 botc 0 guard 0 full_metal 1}
set upper_gates {dummy lon lop lon lop lop lon lop lon rfn rfp rfn rfp rfp rfn rfp rfn dummy}
set upper_drains {dummy outp outp outn outn outn outn outp outp outp outp outn outn outn outn outp outp dummy}
for {set position 0} {$position < 18} {incr position} {
    device upper_$position sky130_fd_pr__nfet_01v8 [expr {$finger_x + $position * $pitch + 0.44}] $upper_y {*}$upper_args
}

# finger wiring
for {set position 0} {$position < 18} {incr position} {
    set x [expr {$finger_x + $position * $pitch}]
    rect m1 [expr {$x + 0.47}] [expr {$lower_y + 5.3}] [expr {$x + 0.70}] [expr {$upper_y + 0.3}]

    set kind [lindex $lower_pattern $position]
    if {$kind eq "dummy"} continue
    if {$kind eq "a"} {
        set gate gate_p
        set node node_1
    } else {
        set gate gate_n
        set node node_2
    }
    via1_at [expr {$x + 0.145}] [track_mid tail]
    via1_at [expr {$x + 0.585}] [track_mid $node]
    set gate_y [track_mid $gate]
    rect m1 [expr {$x + 0.22}] [expr {$gate_y - 0.16}] [expr {$x + 0.51}] [expr {$lower_y + 0.28}]
    via1_at [expr {$x + 0.365}] $gate_y

    via1_at [expr {$x + 1.025}] [track_mid [lindex $upper_drains $position]]
    set gate_y [track_mid [lindex $upper_gates $position]]
    rect m1 [expr {$x + 0.66}] [expr {$upper_y + 4.29}] [expr {$x + 0.95}] [expr {$gate_y + 0.16}]
    via1_at [expr {$x + 0.805}] $gate_y
}

# core tracks, cell a on the left half and cell b on the right
foreach name {node_1 node_2} {
    track_rect $name [expr {$finger_x + 0.9}] [expr {$split - 0.3}]
    track_rect $name [expr {$split + 0.3}] [expr {$finger_x + 17.1}]
}
track_rect tail [expr {$finger_x - 3.1}] [expr {$split - 0.3}]
track_rect tail [expr {$split + 0.3}] [expr {$mirror + 3.1}]
track_rect outp [expr {$finger_x - 4.1}] [expr {$finger_x + 17.4}]
track_rect outn [expr {$finger_x + 1.2}] [expr {$mirror + 4.1}]
foreach {name from to} {gate_p 2.465 -0.3  gate_n 3.295 -0.3} {
    track_rect $name [expr {$resistor_x + $from}] [expr {$split + $to}]
    track_rect $name [expr {$split - $to}] [expr {2 * $axis - $resistor_x - $from}]
}
track_rect vbl [expr {$resistor_x - 0.03}] [expr {2 * $axis - $resistor_x + 0.03}]

# Each lo and rf track runs the whole width: lo drives cell a's quad and
# cell b's coupling capacitors on the far side, rf the reverse. All four run
# as far as the lower capacitor's landing, so each carries the same length,
# and a vss track between lon and rfp keeps the two pairs apart. Two more
# outside the pairs give each of the four the same neighbours.
track_rect lop [expr {$finger_x + 0.6}] [expr {$mirror + 15.06}]
track_rect lon [expr {$finger_x + 0.6}] [expr {$mirror + 15.06}]
track_rect rfp [expr {$finger_x - 15.06}] [expr {$finger_x + 17.6}]
track_rect rfn [expr {$finger_x - 15.06}] [expr {$finger_x + 17.6}]
foreach name {shield_low shield shield_high} {
    track_rect $name 0.3 [expr {$width - 0.3}]
    via1_quad 0.75 [track_mid $name]
    via1_quad [expr {$width - 0.75}] [track_mid $name]
}

# substrate ring
proc band {layer inner outer} {
    global width height
    rect $layer $inner $inner [expr {$width - $inner}] $outer
    rect $layer $inner [expr {$height - $outer}] [expr {$width - $inner}] [expr {$height - $inner}]
    rect $layer $inner $inner $outer [expr {$height - $inner}]
    rect $layer [expr {$width - $outer}] $inner [expr {$width - $inner}] [expr {$height - $inner}]
}
band m1 0 1.2
band psd 0.3 0.9
band li 0.3 0.9
band psc 0.43 0.6
band mcon 0.65 0.82

# The spine beside each side of the core brings its tail current down to the
# ring and ties the dummies off. A tap runs under it, because the middle of
# the core is more than 15 um from the ring.
proc spine {side} {
    global finger_x upper_y vss_mid
    set left $finger_x
    side_rect $side m1 [expr {$left - 2.0}] 0.6 [expr {$left - 1.2}] [expr {$upper_y + 4.6}]
    side_rect $side psd [expr {$left - 1.9}] 0.6 [expr {$left - 1.3}] [expr {$upper_y + 4.4}]
    side_rect $side li [expr {$left - 1.9}] 0.6 [expr {$left - 1.3}] [expr {$upper_y + 4.4}]
    side_rect $side psc [expr {$left - 1.685}] 1.2 [expr {$left - 1.515}] [expr {$upper_y + 4.2}]
    side_rect $side mcon [expr {$left - 1.685}] 1.2 [expr {$left - 1.515}] [expr {$upper_y + 4.2}]
    via1_quad [side_x $side [expr {$left - 1.6}]] $vss_mid
}
spine 1
spine -1

# pair and quad dummies to the spines
foreach {position spine} [list 0 [expr {$finger_x - 1.2}] 17 [expr {$mirror + 1.2}]] {
    set x [expr {$finger_x + $position * $pitch}]
    set u [expr {$x + 0.44}]
    rect m1 [expr {min($spine, $x + 0.03)}] [expr {$lower_y + 2.5}] [expr {max($spine, $x + 0.70)}] [expr {$lower_y + 2.8}]
    rect m1 [expr {min($spine, $x + 0.22)}] [expr {$lower_y + 0.05}] [expr {max($spine, $x + 0.51)}] [expr {$lower_y + 0.28}]
    rect m1 [expr {min($spine, $u + 0.03)}] [expr {$upper_y + 2.0}] [expr {max($spine, $u + 0.70)}] [expr {$upper_y + 2.3}]
    rect m1 [expr {min($spine, $u + 0.22)}] [expr {$upper_y + 4.29}] [expr {max($spine, $u + 0.51)}] [expr {$upper_y + 4.52}]
}

# side columns, drawn for cell a and mirrored for cell b
proc side_column {side upper_track lower_track out_track dc_track suffix} {
    global finger_x axis track resistor_x
    set left $finger_x

    # tail link down to the tail's drain track
    side_rect $side m1 [expr {$left - 3.05}] [expr {[lindex $track($dc_track) 0] - 0.1}] [expr {$left - 2.45}] [expr {[lindex $track(tail) 1] + 0.1}]
    via1_quad [side_x $side [expr {$left - 2.75}]] [track_mid $dc_track]
    via1_quad [side_x $side [expr {$left - 2.75}]] [track_mid tail]

    # output up to its load
    side_rect $side m1 [expr {$left - 4.0}] [expr {[lindex $track($out_track) 0] - 0.1}] [expr {$left - 3.4}] 29.2
    via1_quad [side_x $side [expr {$left - 3.7}]] [track_mid $out_track]
    side_rect $side m1 [expr {$left - 4.0}] 28.7 [expr {$axis - 6.0}] 29.2

    # bias resistors
    # Eight 10 um segments, four in series for each resistor, under the
    # coupling capacitors. vbl is on the outer segments and the gates on the
    # middle two.
    set x [side_x $side $resistor_x]
    if {$side < 0} {set x [expr {$x - 6.16}]}
    device bias_$suffix sky130_fd_pr__res_high_po_0p35 $x 12.0 w 0.35 l 10 nx 8 guard 0
    foreach {first y1 y2} {0 25.8 26.13  2 25.8 26.13  4 25.8 26.13  6 25.8 26.13  1 12.03 12.3  5 12.03 12.3} {
        side_rect $side m1 [expr {$resistor_x + 0.05 + 0.83 * $first}] $y1 [expr {$resistor_x + 1.13 + 0.83 * $first}] $y2
    }
    via1_at [side_x $side [expr {$resistor_x + 0.175}]] [track_mid vbl]
    via1_at [side_x $side [expr {$resistor_x + 5.985}]] [track_mid vbl]
    via1_at [side_x $side [expr {$resistor_x + 2.665}]] [track_mid gate_p]
    via1_at [side_x $side [expr {$resistor_x + 3.495}]] [track_mid gate_n]

    # coupling capacitors
    # The two are stacked, rf to gate_p above and rf to gate_n below on
    # cell a's side, and flipped on cell b's so the columns mirror.
    set x [side_x $side [expr {$left - 14.86}]]
    if {$side < 0} {set x [expr {$x - 9.86}]}
    device couple_p_$suffix sky130_fd_pr__cap_mim_m3_1 $x 15.8 w 8 l 8
    device couple_n_$suffix sky130_fd_pr__cap_mim_m3_1 $x 6.2 w 8 l 8
    if {$side < 0} {
        flip couple_p_$suffix
        flip couple_n_$suffix
    }
    side_rect $side m3 [expr {$left - 5.2}] 15.8 [expr {$left - 4.0}] 16.4
    side_rect $side m3 [expr {$left - 4.6}] 13.9 [expr {$left - 4.0}] 16.4
    via2_at [side_x $side [expr {$left - 4.3}]] [track_mid gate_p]
    via2_at [side_x $side [expr {$left - 6.06}]] [track_mid gate_n]

    # Top plates reach their tracks in met4. The lower capacitor's plate goes
    # round the outside of the upper one, and every met3 landing keeps the
    # 1.34 um that unrelated met3 needs from a MIM.
    side_rect $side m4 [expr {$left - 10.3}] 23.0 [expr {$left - 9.7}] [expr {[track_mid $upper_track] + 0.2}]
    landing [side_x $side [expr {$left - 10.0}]] [track_mid $upper_track] $side
    side_rect $side m4 [expr {$left - 15.86}] 10.1 [expr {$left - 14.2}] 10.7
    side_rect $side m4 [expr {$left - 15.86}] 10.1 [expr {$left - 15.26}] [expr {[track_mid $lower_track] + 0.2}]
    landing [side_x $side [expr {$left - 15.56}]] [track_mid $lower_track] $side


    # Load capacitor over the side column. It is flipped on cell a's side so
    # the met4 strip on its bottom plate faces the ring and the top plate
    # can leave towards the load resistor.
    set x [side_x $side 2.0]
    if {$side < 0} {set x [expr {$x - 15.86}]}
    device hold_$suffix sky130_fd_pr__cap_mim_m3_1 $x 29.0 w 14 l 14
    if {$side > 0} {flip hold_$suffix}
    side_rect $side m4 15.0 29.5 [expr {$axis - 5.2}] 30.1
    landing [side_x $side [expr {$axis - 5.5}]] 29.8 $side
    side_rect $side m2 [expr {$axis - 4.9}] 29.65 [expr {$axis - 3.95}] 29.95
    via1_at [side_x $side [expr {$axis - 4.1}]] 29.8
    side_rect $side m3 0.3 36.0 2.2 36.8
    via2_at [side_x $side 0.6] 36.4
    side_rect $side m2 0.4 35.3 0.8 36.6
    via1_at [side_x $side 0.6] 35.55
}
side_column 1 rfp rfn outp tail_dc a
side_column -1 lop lon outn tail_dc_b b

# loads
# Each load is two 5.5 um segments in series, and the four segments form a
# cross-coupled quad: outp's lower segment and outn's upper one on cell a's
# side, the mirror on cell b's. Both loads then share one centroid, which
# side by side sat 7.2 um apart. The lower segments end on the outputs where
# the single loads did; the upper ones hang from the vdd rail.
proc load_segment {name x y} {
    device $name sky130_fd_pr__res_high_po_5p73 $x $y w 5.73 l 5.5 guard 0
}
set left_x [expr {$axis - 6.48}]
set right_x [expr {$axis + 0.75}]
load_segment load_p_out $left_x $load_y
load_segment load_n_supply $left_x $load_upper_y
load_segment load_n_out $right_x $load_y
load_segment load_p_supply $right_x $load_upper_y

# The segment heads carry metal1 over their last 2 um. Each link takes its
# 0.5 mA through four via1, and the n link through four via2 as well.
set upper_head [expr {$load_upper_y + 1.1}]
set lower_head [expr {$load_y + $load_segment - 1.1}]

# outp link on metal2: upper right head, down the right, across to the left
via1_quad [expr {$axis + 3.2}] $upper_head
via1_quad [expr {$axis - 3.2}] [expr {$lower_head + 0.3}]
rect m2 [expr {$axis + 2.88}] [expr {$lower_head}] [expr {$axis + 3.52}] [expr {$upper_head + 0.3}]
rect m2 [expr {$axis - 3.52}] [expr {$lower_head}] [expr {$axis + 3.52}] [expr {$lower_head + 0.6}]

# outn link on metal3, crossing over it
proc head_stack {x y} {
    via1_span [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] 0.03 0.03
    via2_span [expr {$x - 0.34}] [expr {$y - 0.34}] [expr {$x + 0.34}] [expr {$y + 0.34}]
}
head_stack [expr {$axis - 1.8}] $upper_head
head_stack [expr {$axis + 1.8}] [expr {$lower_head - 0.6}]
rect m3 [expr {$axis - 2.17}] [expr {$upper_head - 0.37}] [expr {$axis + 2.17}] [expr {$upper_head + 0.37}]
rect m3 [expr {$axis + 1.43}] [expr {$lower_head - 0.97}] [expr {$axis + 2.17}] [expr {$upper_head + 0.37}]

# supply rail over the upper heads
rect m1 [expr {$axis - 6.46}] [expr {$load_top - 0.76}] [expr {$axis + 6.46}] [expr {$load_top + 1.64}]

# ports
port_label vdd m1 [expr {$axis - 1.0}] [expr {$load_top + 0.64}] [expr {$axis + 1.0}] [expr {$load_top + 1.44}] 1
port_label vss m1 [expr {$axis - 1.0}] 0.2 [expr {$axis + 1.0}] 1.0 2
set index 3
foreach {name x} [list lop [expr {$finger_x + 0.7}] lon [expr {$finger_x + 0.7}] rfp [expr {$finger_x + 17.0}] rfn [expr {$finger_x + 17.0}]] {
    lassign $track($name) bottom top
    port_label $name m2 $x $bottom [expr {$x + 0.4}] $top $index
    incr index
}
port_label outp m1 [expr {$finger_x - 4.0}] 27.8 [expr {$finger_x - 3.4}] 28.4 7
port_label outn m1 [expr {$mirror + 3.4}] 27.8 [expr {$mirror + 4.0}] 28.4 8
port_label nbias m1 [expr {$tail_x + 3.0}] [expr {$tail_y - 0.15}] [expr {$tail_x + 4.0}] [expr {$tail_y + 0.28}] 9
lassign $track(vbl) bottom top
port_label vbl m2 [expr {$axis - 1.0}] $bottom [expr {$axis + 1.0}] $top 10

finish_block gilbert
quit -noprompt
