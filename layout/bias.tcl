# bias layout from the kit's device generators, wired by hand
source [file join [file dirname [info script]] paint.tcl]
begin_block bias

# a track over the x positions xs, from the first to the last
proc net {y xs {height 0.64}} {
    track $y [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] $height
}

# floorplan, an nfet row, a pfet row and a resistor row with their
# channels, and the MIMs to their right
set width 66.4
set height 65.0
set right [expr {$width - 0.5}]

set row1 3.9
set row2 23.5
set load_y 45.4

# channel levels
array set level {
    g1_nbias 2.0  g1_en 2.55  g1_sleep 3.1
    c1_vss 9.8  c1_ibias 10.7  c1_prefsw 11.6  c1_pref 12.5  c1_scmi 13.4  c1_ncmi 14.3
    c1_sbl 15.2  c1_nbl 16.1  c1_sleep 17.0  c1_vcmi 17.9  c1_vbl 18.8  c1_vcas 19.7
    c1_vcm1bottom 20.6
    g2_pref 21.6  g2_en 22.15  g2_sleep 22.7
    c2_pref 29.4  c2_ncmi 30.3  c2_nbl 31.2  c2_sleep 32.1  c2_vcas 33.0  c2_vcm1top 33.9
    c2_vdd 34.8
    r_ibias 37.5  r_nbias 38.4  r_scmi 39.3  r_ncmi 40.2  r_nbl 41.1  r_sbl 42.0
    r_vcm1top 42.9  r_vcm1 43.8  r_vcm1bottom 44.7
    t_vss 60.3  t_vcmi 61.2  t_vbl 62.1
}

# riser x positions
array set riser_x {
    ibias 3.2  nbias 4.5  pref 5.2  scmi 6.5  ncmi 7.8  nbl 9.1  sbl 10.4
    vcm1top 11.7  vcm1bottom 13.0  sleep 14.3  en 15.0  vcmi 15.7  vbl 16.4  vcas 17.1
}

# nfet row
# XM0, the master diode, beside XM1, which copies it into the pfet
# reference, between dummies. Both see the same neighbours and gradient.
fet d0l n 2.5 $row1 5 0.5 1
fet xm0 n 3.9 $row1 5 0.5 2
fet xm1 n 6.1 $row1 5 0.5 2
fet d0r n 8.3 $row1 5 0.5 1
fet xm7 n 10.0 $row1 4 0.15 1
# XM5 next to XM6, so the two reference legs track
fet xm5 n 11.3 $row1 3.3 0.15 1
fet xm6 n 12.6 $row1 2.5 0.15 1
fet xm20 n 14.0 $row1 0.42 0.15 1
fet xm9 n 15.1 $row1 0.84 0.15 1
fet xm10 n 16.2 $row1 0.84 0.15 1
fet xm12 n 17.3 $row1 0.84 0.15 1
fet xm13 n 18.4 $row1 0.84 0.15 1

foreach name {d0l d0r} {
    tie $name
    rise $name {0 1} $level(c1_vss)
}
tie xm0 1
rise xm0 {0 2} $level(c1_vss)
rise xm0 1 $level(c1_ibias)
drop xm1 $level(g1_nbias)
rise xm1 {0 2} $level(c1_vss)
rise xm1 1 $level(c1_prefsw)
drop xm7 $level(g1_en)
rise xm7 0 $level(c1_prefsw)
rise xm7 1 $level(c1_pref)
tie xm5 1
rise xm5 0 $level(c1_scmi)
rise xm5 1 $level(c1_ncmi)
tie xm6 1
rise xm6 0 $level(c1_sbl)
rise xm6 1 $level(c1_nbl)
foreach {name gate drain} {xm20 en sleep  xm9 sleep vcmi  xm10 sleep vbl  xm12 sleep vcas  xm13 en vcm1bottom} {
    drop $name $level(g1_$gate)
    rise $name 0 $level(c1_vss)
    rise $name 1 $level(c1_$drain)
}

# pfet reference mirror
# XM2, XM3 and XM4 in halves, XM3 XM2 XM4 XM4 XM2 XM3 between dummies, so
# all three share one centroid and the legs carry the reference current
# through a linear gradient. One gate bar runs under all six halves.
fet d2l p 2.5 $row2 5 0.5 1
foreach {name x} {xm3a 3.9 xm2a 6.1 xm4a 8.3 xm4b 10.5 xm2b 12.7 xm3b 14.9} {
    fet $name p $x $row2 5 0.5 2
    rise $name {0 2} $level(c2_vdd)
}
fet d2r p 17.1 $row2 5 0.5 1
fet xm8 p 19.0 $row2 0.84 0.15 1
fet xm21 p 20.1 $row2 0.84 0.5 1
fet xm11 p 21.6 $row2 2 0.5 1
fet xm14 p 23.1 $row2 0.84 0.5 1

foreach name {d2l d2r} {
    tie $name
    rise $name {0 1} $level(c2_vdd)
}
drop xm3a $level(g2_pref)
rect m1 [expr {[finger_x xm3a 0] - 0.23}] [expr {$row2 - 0.435}] [expr {[finger_x xm3b 1] + 0.23}] [expr {$row2 - 0.205}]
foreach name {xm2a xm2b} {
    rise $name 1 $level(c2_pref)
}
foreach name {xm3a xm3b} {
    rise $name 1 $level(c2_ncmi)
}
foreach name {xm4a xm4b} {
    rise $name 1 $level(c2_nbl)
}
foreach {name gate drain} {xm8 en pref  xm21 en sleep  xm11 sleep vcas  xm14 sleep vcm1top} {
    drop $name $level(g2_$gate)
    rise $name 0 $level(c2_vdd)
    rise $name 1 $level(c2_$drain)
}

# n-well over the pfet row, tapped to vdd above its channel
rect nwell 1.5 [expr {$row2 - 0.9}] 25.5 37.0
nwell_tap 1.6 35.6 25.0 36.6
foreach x {1.9 24.7} {
    rect m1 [expr {$x - 0.2}] [expr {$level(c2_vdd) - 0.32}] [expr {$x + 0.2}] 35.8
    via1_span [expr {$x - 0.13}] [expr {$level(c2_vdd) - 0.29}] [expr {$x + 0.13}] [expr {$level(c2_vdd) + 0.29}]
}

# resistor row, one bar every 0.83 um, with XR0, XR1, XR2, XR4 and XR3,
# then XR5 and XR6 as twenty 10 um bars in one array. XR2 and XR4 set the
# two reference levels and sit side by side. XR5 and XR6 stand side by
# side in one orientation, since their ratio sets vcm1 at half the supply.
set bar0 2.675
proc bar {i} {
    global bar0
    return [expr {$bar0 + 0.83 * $i}]
}
device xr0 sky130_fd_pr__res_high_po_0p35 [expr {[bar 0] - 0.175}] $load_y w 0.35 l 10 nx 2 guard 0
device xr1 sky130_fd_pr__res_high_po_0p35 [expr {[bar 2] - 0.175}] $load_y w 0.35 l 7 guard 0
device xr2 sky130_fd_pr__res_high_po_0p35 [expr {[bar 3] - 0.175}] $load_y w 0.35 l 10 guard 0
device xr4 sky130_fd_pr__res_high_po_0p35 [expr {[bar 4] - 0.175}] $load_y w 0.35 l 10 guard 0
device xr3 sky130_fd_pr__res_high_po_0p35 [expr {[bar 5] - 0.175}] $load_y w 0.35 l 1.2 guard 0
device xr56 sky130_fd_pr__res_high_po_0p35 [expr {[bar 6] - 0.175}] $load_y w 0.35 l 10 nx 20 guard 0

# bar ends, the bottom head of every bar and the top head of a bar of length l
set bottom_head [list [expr {$load_y + 0.03}] [expr {$load_y + 2.135}]]
proc top_head {l} {
    global load_y
    set top [expr {$load_y + $l + 4.16}]
    return [list [expr {$top - 2.135}] [expr {$top - 0.03}]]
}

# bottom heads down to their tracks
proc head_drop {x y} {
    global load_y
    rect m1 [expr {$x - 0.125}] [expr {$y - 0.32}] [expr {$x + 0.125}] [expr {$load_y + 0.5}]
    via1_span [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
}
# top heads up to their tracks
proc head_rise {x l y} {
    lassign [top_head $l] bottom
    rect m1 [expr {$x - 0.125}] [expr {$bottom + 0.5}] [expr {$x + 0.125}] [expr {$y + 0.32}]
    via1_span [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
}
# heads of bars i and i+1 joined at the bottom or the top
proc link {i end l} {
    global load_y
    if {$end eq "bottom"} {
        set y1 [expr {$load_y + 0.1}]
    } else {
        set y1 [expr {[lindex [top_head $l] 1] - 0.5}]
    }
    rect m1 [expr {[bar $i] - 0.125}] $y1 [expr {[bar [expr {$i + 1}]] + 0.125}] [expr {$y1 + 0.4}]
}

head_drop [bar 0] $level(r_ibias)
head_drop [bar 1] $level(r_nbias)
link 0 top 10
head_drop [bar 2] $level(r_scmi)
head_rise [bar 2] 7 $level(t_vss)
head_drop [bar 3] $level(r_ncmi)
head_rise [bar 3] 10 $level(t_vcmi)
head_drop [bar 4] $level(r_nbl)
head_rise [bar 4] 10 $level(t_vbl)
head_drop [bar 5] $level(r_sbl)
head_rise [bar 5] 1.2 $level(t_vss)

# XR5 is bars 0 to 9 of the array and XR6 bars 10 to 19, in one meander,
# and vcm1 is the bottom link between the two
for {set i 0} {$i < 19} {incr i} {
    link [expr {$i + 6}] [expr {$i % 2 ? "bottom" : "top"}] 10
}
head_drop [bar 6] $level(r_vcm1top)
set vcm1_x [expr {([bar 15] + [bar 16]) / 2}]
rect m1 [expr {$vcm1_x - 0.13}] [expr {$load_y + 0.1}] [expr {$vcm1_x + 0.13}] [expr {$load_y + 0.5}]
head_drop $vcm1_x $level(r_vcm1)
head_drop [bar 25] $level(r_vcm1bottom)

# tracks, one level a net in each channel
proc two {name} {
    global riser_x
    return [list $riser_x($name) [expr {$riser_x($name) + 0.4}]]
}
net $level(g1_nbias) [list 0.55 [finger_x xm1 0] $riser_x(nbias)] 0.3
net $level(g1_en) [list 0.55 [finger_x xm7 0] [finger_x xm13 0] $riser_x(en)] 0.3
net $level(g1_sleep) [list [finger_x xm9 0] [finger_x xm12 0] $riser_x(sleep)] 0.3
track $level(c1_vss) 0.2 $right
net $level(c1_ibias) [concat [strip_x xm0 1] [two ibias]]
net $level(c1_prefsw) [list [strip_x xm1 1] [strip_x xm7 0]]
net $level(c1_pref) [concat [strip_x xm7 1] [two pref]]
net $level(c1_scmi) [concat [strip_x xm5 0] [two scmi]]
net $level(c1_ncmi) [concat [strip_x xm5 1] [two ncmi]]
net $level(c1_sbl) [concat [strip_x xm6 0] [two sbl]]
net $level(c1_nbl) [concat [strip_x xm6 1] [two nbl]]
net $level(c1_sleep) [list [strip_x xm20 1] $riser_x(sleep)]
net $level(c1_vcmi) [list 0.55 [strip_x xm9 1] $riser_x(vcmi)]
net $level(c1_vbl) [list 0.55 [strip_x xm10 1] $riser_x(vbl)]
net $level(c1_vcas) [list 0.55 [strip_x xm12 1] $riser_x(vcas)]
net $level(c1_vcm1bottom) [concat [strip_x xm13 1] [two vcm1bottom]]
net $level(g2_pref) [concat [finger_x xm3a 0] [two pref]] 0.3
net $level(g2_en) [list [finger_x xm8 0] [finger_x xm21 0] $riser_x(en)] 0.3
net $level(g2_sleep) [list [finger_x xm11 0] [finger_x xm14 0] $riser_x(sleep)] 0.3
net $level(c2_pref) [concat [strip_x xm2a 1] [strip_x xm8 1] [two pref]]
net $level(c2_ncmi) [concat [strip_x xm3a 1] [strip_x xm3b 1] [two ncmi]]
net $level(c2_nbl) [concat [strip_x xm4a 1] [strip_x xm4b 1] [two nbl]]
net $level(c2_sleep) [list [strip_x xm21 1] $riser_x(sleep)]
net $level(c2_vcas) [list [strip_x xm11 1] $riser_x(vcas)]
net $level(c2_vcm1top) [concat [strip_x xm14 1] [two vcm1top]]
track $level(c2_vdd) 0.2 24.9
net $level(r_ibias) [concat 0.55 [bar 0] [two ibias]]
net $level(r_nbias) [list [bar 1] $riser_x(nbias)]
net $level(r_scmi) [concat [bar 2] [two scmi]]
net $level(r_ncmi) [concat [bar 3] [two ncmi]]
net $level(r_nbl) [concat [bar 4] [two nbl]]
net $level(r_sbl) [concat [bar 5] [two sbl]]
net $level(r_vcm1top) [concat [bar 6] [two vcm1top]]
net $level(r_vcm1) [list 0.55 $vcm1_x]
net $level(r_vcm1bottom) [concat [bar 25] [two vcm1bottom]]
track $level(t_vss) 0.2 [expr {[bar 5] + 0.35}]
net $level(t_vcmi) [list [bar 3] $riser_x(vcmi)]
net $level(t_vbl) [list [bar 4] $riser_x(vbl)]

# risers between the channels
riser $riser_x(ibias) [list $level(c1_ibias) $level(r_ibias)]
riser $riser_x(pref) [list $level(c1_pref) $level(c2_pref)] $level(g2_pref)
riser $riser_x(scmi) [list $level(c1_scmi) $level(r_scmi)]
riser $riser_x(ncmi) [list $level(c1_ncmi) $level(c2_ncmi) $level(r_ncmi)]
riser $riser_x(nbl) [list $level(c1_nbl) $level(c2_nbl) $level(r_nbl)]
riser $riser_x(sbl) [list $level(c1_sbl) $level(r_sbl)]
riser $riser_x(vcm1top) [list $level(c2_vcm1top) $level(r_vcm1top)]
riser $riser_x(vcm1bottom) [list $level(c1_vcm1bottom) $level(r_vcm1bottom)]
riser $riser_x(nbias) {} [list $level(g1_nbias) $level(r_nbias)]
riser $riser_x(sleep) {} [list $level(g1_sleep) $level(c1_sleep) $level(g2_sleep) $level(c2_sleep)]
riser $riser_x(en) {} [list $level(g1_en) $level(g2_en)]
riser $riser_x(vcmi) {} [list $level(c1_vcmi) $level(t_vcmi)]
riser $riser_x(vbl) {} [list $level(c1_vbl) $level(t_vbl)]
riser $riser_x(vcas) {} [list $level(c1_vcas) $level(c2_vcas)]

# MIMs, bottom plates on vss
# The two small ones stand right of the nfet row, the two large ones in a
# column beyond them. Each top plate faces left and reaches its riser on
# metal 4, above every other top plate.
set small_x 19.8
set cap_x 32.9
device xc1 sky130_fd_pr__cap_mim_m3_1 $small_x 1.2 w 10 l 10
device xc2 sky130_fd_pr__cap_mim_m3_1 $small_x 13.2 w 10 l 10
device xc0 sky130_fd_pr__cap_mim_m3_1 $cap_x 1.2 w 30 l 30
device xc3 sky130_fd_pr__cap_mim_m3_1 $cap_x 33.2 w 30 l 30
foreach {name y plate} [list vcmi 6.5 [expr {$small_x + 0.7}] vbl 20.0 [expr {$small_x + 0.7}] \
        nbias 26.5 [expr {$cap_x + 1.0}] vcas 36.0 [expr {$cap_x + 1.0}]] {
    rect m4 [expr {$riser_x($name) - 0.2}] [expr {$y - 0.3}] $plate [expr {$y + 0.3}]
    via3_at $riser_x($name) $y
}
rect m3 [expr {$riser_x(vcmi) - 0.2}] 6.3 [expr {$riser_x(vcmi) + 0.2}] $level(c1_vcmi)
rect m3 [expr {$riser_x(vcas) - 0.2}] $level(c2_vcas) [expr {$riser_x(vcas) + 0.2}] 36.2

# bottom plates onto the ring, the large ones on the right and the small
# ones, joined at their right end, at the bottom
proc plate_to_ring {x1 y1 x2 y2 vx vy} {
    rect m3 $x1 $y1 $x2 $y2
    via2_at $vx [expr {$vy - 0.3}]
    via2_at $vx [expr {$vy + 0.3}]
    via1_span [expr {$vx - 0.13}] [expr {$vy - 0.45}] [expr {$vx + 0.13}] [expr {$vy + 0.45}]
}
set ring_x [expr {$width - 0.5}]
plate_to_ring [expr {$ring_x - 1.4}] 9.0 [expr {$ring_x + 0.4}] 12.0 $ring_x 10.5
plate_to_ring [expr {$ring_x - 1.4}] 41.0 [expr {$ring_x + 0.4}] 44.0 $ring_x 42.5
plate_to_ring 24.0 0.05 26.0 1.6 25.0 0.5
rect m3 [expr {$small_x + 11.1}] 11.4 [expr {$small_x + 11.8}] 13.4

# substrate ring on vss, the vss tracks landing on both sides
substrate_tap 0 0 $width 1
substrate_tap 0 [expr {$height - 1}] $width $height
substrate_tap 0 0 1 $height
substrate_tap [expr {$width - 1}] 0 $width $height
foreach y [list $level(c1_vss) $level(t_vss)] {
    via1_span 0.37 [expr {$y - 0.29}] 0.63 [expr {$y + 0.29}]
}
via1_span [expr {$width - 0.63}] [expr {$level(c1_vss) - 0.29}] [expr {$width - 0.37}] [expr {$level(c1_vss) + 0.29}]

# ports, in the schematic's order, on the left edge
set index 1
foreach {name layer y} [list vdd m2 $level(c2_vdd) vss m1 0.5 ibias m2 $level(r_ibias) en m2 $level(g1_en) \
        nbias m2 $level(g1_nbias) vcm1 m2 $level(r_vcm1) vcmi m2 $level(c1_vcmi) vbl m2 $level(c1_vbl) \
        vcas m2 $level(c1_vcas)] {
    port_label $name $layer 0.2 [expr {$y - 0.1}] 0.6 [expr {$y + 0.1}] $index
    incr index
}

finish_block bias
quit -noprompt
