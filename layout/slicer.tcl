# slicer layout from the kit's device generators, wired by hand
source [file join [file dirname [info script]] paint.tcl]
begin_block slicer

# floorplan, three device rows inside a substrate ring
set width 31.5
set height 52.8
set right [expr {$width - 0.5}]

set row1 3.5
set row2 18.5
set row3_top 41.8

# channel levels
array set level {
    g1_nbias 2.0   g1_en 2.6
    c1_vss 14.4    c1_tailsw 15.3  c1_tail 16.2
    g2_inp 17.1    g2_inn 17.65
    c2_vss 27.4    c2_qn 28.3      c2_tail 29.2   c2_qp 30.1
    g3_qn 31.3     g3_mir 32.0     g3_qp 32.7     g3_sout 33.4   g3_sleep 33.95  g3_en 34.5  g3_x1 35.05
    c3_x1 42.7     c3_dout 43.6    c3_sout 44.5   c3_mir 45.4    c3_awake 46.3  c3_sleep 47.2  c3_vdd 48.1
    c3_vss 49.0
}

# row 1, the tails and their power-down switches
# XM14 is two fingers of XM13's size.
fet xm1 n 3.0 $row1 10 0.5 4
fet xm13 n 7.3 $row1 6 0.15 1
fet xm14a n 8.9 $row1 6 0.15 1
fet xm14b n 9.9 $row1 6 0.15 1
fet xm4 n 11.2 $row1 10 0.5 8

drop xm1 $level(g1_nbias)
drop xm4 $level(g1_nbias)
foreach name {xm13 xm14a xm14b} {
    drop $name $level(g1_en)
}
rise xm1 {0 2 4} $level(c1_vss)
rise xm4 {0 2 4 6 8} $level(c1_vss)
rise xm1 {1 3} $level(c1_tailsw)
rise xm13 0 $level(c1_tailsw)
rise xm14a 0 $level(c1_tailsw)
rise xm14b 0 $level(c1_tailsw)
rise xm4 {1 3 5 7} $level(c1_tailsw)
rise xm13 1 $level(c1_tail)
rise xm14a 1 $level(c1_tail)
rise xm14b 1 $level(c1_tail)

track $level(g1_nbias) 0 [expr {[finger_x xm4 0] + 0.2}] 0.3
track $level(g1_en) 0 [expr {[finger_x xm14b 0] + 0.2}] 0.3
track $level(c1_vss) 0.2 $right
track $level(c1_tailsw) 3.7 8.2
track $level(c1_tailsw) 8.7 17.6
track $level(c1_tail) 7.6 8.9
track $level(c1_tail) 9.1 15.3

# row 2, first pair XM2 (A) and XM3 (B) in ABBA between dummies. The
# halves of each device share one centroid, so a linear gradient along the
# row cancels out of the preamp's offset
set pair1 {d1l 3.0 xm2a 4.05 xm3a 5.1 xm3b 6.15 xm2b 7.2 d1r 8.25}
foreach {name x} $pair1 {
    fet $name n $x $row2 5 0.15 1
}

# second pair XM5 (A) and XM6 (B), the same pattern
set pair2 {d2l 10.0 xm5a 11.05 xm6a 12.1 xm6b 13.15 xm5b 14.2 d2r 15.25}
foreach {name x} $pair2 {
    fet $name n $x $row2 8 0.15 1
}

foreach name {d1l d1r d2l d2r} {
    tie $name
    rise $name {0 1} $level(c2_vss)
}
foreach {name gate drain} {xm2a inp qn xm2b inp qn xm3a inn qp xm3b inn qp
        xm5a inp qn xm5b inp qn xm6a inn qp xm6b inn qp} {
    drop $name $level(g2_$gate)
    rise $name 0 $level(c2_tail)
    rise $name 1 $level(c2_$drain)
}

# G2 and C2 tracks. The second pair's gates share the first pair's levels,
# XM5 takes qp on inp's level and XM6 qn on inn's. Its drains share them
# the same way, mir beside qn and sout beside qp. qn and qp keep the tail
# level between them, since they swing in opposite directions.
track $level(g2_inp) 0 7.8 0.3
track $level(g2_inn) 0 6.8 0.3
track $level(g2_inp) 10.3 14.8 0.3
track $level(g2_inn) 8.7 13.8 0.3
track $level(c2_vss) 0.2 $right
track $level(c2_tail) 3.9 8.8
track $level(c2_tail) 9.1 15.3
track $level(c2_qn) 4.3 9.5
track $level(c2_qn) 11.3 16.0
track $level(c2_qp) 5.4 11.9
track $level(c2_qp) 12.4 16.9

# row 3, the loads, the lvt mirror and the output stage
# The loads stand side by side in one orientation, so a gradient moves
# both preamp outputs alike.
set load_y 30.9
device xr1 sky130_fd_pr__res_high_po_0p69 2.2 $load_y w 0.69 l 5.6 guard 0 full_metal 1
device xr2 sky130_fd_pr__res_high_po_0p69 4.6 $load_y w 0.69 l 5.6 guard 0 full_metal 1
foreach x {2.545 4.945} y [list $level(g3_qn) $level(g3_qp)] {
    via1_span [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
    rect m1 [expr {$x - 0.295}] [expr {$load_y + 7.6}] [expr {$x + 0.295}] [expr {$level(c3_vdd) + 0.32}]
    via1_span [expr {$x - 0.13}] [expr {$level(c3_vdd) - 0.29}] [expr {$x + 0.13}] [expr {$level(c3_vdd) + 0.29}]
}

# Row 3 lines up at the top, and the fast nodes take the lowest tracks
# above it. Both strips of a device rise side by side, so x1, dout and
# sout then run only a short way beside their neighbours.

# XM7 and XM8 side by side between dummies, so the mirror's two sides see
# the same neighbours
fet d3l lvt 7.6 [expr {$row3_top - 4}] 4 0.35 1
fet xm7 lvt 8.9 [expr {$row3_top - 4}] 4 0.35 2
fet xm8 lvt 10.8 [expr {$row3_top - 4}] 4 0.35 2
fet d3r lvt 12.7 [expr {$row3_top - 4}] 4 0.35 1

# The output stage sits together at the row's right end, nfets beyond the
# n-well, so x1 and dout stay short. Their wiring slows the edges most.
fet xm15 p 14.6 [expr {$row3_top - 0.42}] 0.42 0.15 1
fet xm16 p 15.7 [expr {$row3_top - 0.42}] 0.42 0.15 1
fet xm21 p 16.8 [expr {$row3_top - 0.84}] 0.84 0.5 1
fet xm18a hvt 18.4 [expr {$row3_top - 4}] 4 0.15 1
fet xm18b hvt 19.5 [expr {$row3_top - 4}] 4 0.15 1
fet xm12a p 20.8 [expr {$row3_top - 4}] 4 0.15 1
fet xm12b p 21.9 [expr {$row3_top - 4}] 4 0.15 1
fet xm10 p 23.0 [expr {$row3_top - 6}] 6 0.15 1
fet xm9 n 25.6 [expr {$row3_top - 1}] 1 0.15 1
fet xm11 n 26.7 [expr {$row3_top - 2}] 2 0.15 1
fet xm17 n 27.8 [expr {$row3_top - 0.42}] 0.42 0.15 1
fet xm20 n 28.9 [expr {$row3_top - 0.42}] 0.42 0.15 1

foreach name {d3l d3r} {
    tie $name
    rise $name {0 1} $level(c3_vdd)
}
foreach {name drain} {xm7 mir xm8 sout} {
    drop $name $level(g3_mir)
    rise $name {0 2} $level(c3_vdd)
    rise $name 1 $level(c3_$drain)
}
foreach {name gate source drain} {xm15 en vdd mir  xm16 en vdd sout  xm21 en vdd sleep
        xm18a sleep vdd awake  xm18b sleep vdd awake  xm12a x1 awake dout  xm12b x1 awake dout
        xm10 sout vdd x1  xm9 sout vss x1  xm11 x1 vss dout  xm17 sleep vss dout  xm20 en vss sleep} {
    drop $name $level(g3_$gate)
    rise $name 0 $level(c3_$source)
    rise $name 1 $level(c3_$drain)
}

track $level(g3_qn) 2.2 9.5
track $level(g3_en) 1.6 29.5 0.3
track $level(g3_qp) 4.6 11.9
track $level(g3_mir) 9.1 16.0 0.3
track $level(g3_sout) 16.4 26.2 0.3
track $level(g3_sleep) 18.5 28.4 0.3
track $level(g3_x1) 20.9 27.3 0.3
track $level(c3_vdd) 2.2 $width
track $level(c3_mir) 9.4 16.0
track $level(c3_sout) 11.3 16.9
track $level(c3_awake) 18.7 22.3
track $level(c3_x1) 23.3 26.4
track $level(c3_dout) 21.1 $width
track $level(c3_sleep) 17.5 29.7
track $level(c3_vss) 25.5 $right

# risers between the channels
riser 1.8 {} [list $level(g1_en) $level(g3_en)]
riser 7.9 [list $level(c1_tail) $level(c2_tail)]
riser 14.9 [list $level(c1_tail) $level(c2_tail)]
riser 9.0 [list $level(c2_qn) $level(g3_qn)] $level(g2_inn)
riser 11.5 [list $level(c2_qp) $level(g3_qp)] $level(g2_inp)
riser 15.6 [list $level(c2_qn) $level(c3_mir)] $level(g3_mir)
riser 16.6 [list $level(c2_qp) $level(c3_sout)] $level(g3_sout)
riser 24.4 {} [list $level(g3_x1) $level(c3_x1)]
riser 25.3 {} [list $level(g3_sleep) $level(c3_sleep)]

# n-well over the pfets, tapped to vdd along its top
rect nwell 6.2 [expr {$row3_top - 6.9}] 24.7 51.3
nwell_tap 6.6 49.8 24.4 50.8
foreach x {6.8 24.2} {
    rect m1 [expr {$x - 0.2}] [expr {$level(c3_vdd) - 0.32}] [expr {$x + 0.2}] 50.0
    via1_span [expr {$x - 0.13}] [expr {$level(c3_vdd) - 0.29}] [expr {$x + 0.13}] [expr {$level(c3_vdd) + 0.29}]
}

# substrate ring on vss, the vss tracks landing on both sides
substrate_tap 0 0 $width 1
substrate_tap 0 [expr {$height - 1}] $width $height
substrate_tap 0 0 1 $height
substrate_tap [expr {$width - 1}] 0 $width $height
# The second pair's far end is more than 15 um from the ring, so a tap
# strip stands beside it.
substrate_tap 17.0 18.0 18.0 27.7
via1_span 17.37 [expr {$level(c2_vss) - 0.29}] 17.63 [expr {$level(c2_vss) + 0.29}]
foreach y [list $level(c1_vss) $level(c2_vss)] {
    via1_span 0.37 [expr {$y - 0.29}] 0.63 [expr {$y + 0.29}]
}
foreach y [list $level(c1_vss) $level(c2_vss) $level(c3_vss)] {
    via1_span [expr {$width - 0.63}] [expr {$y - 0.29}] [expr {$width - 0.37}] [expr {$y + 0.29}]
}

# ports, in the schematic's order
port_label vdd m2 [expr {$width - 0.5}] [expr {$level(c3_vdd) - 0.3}] $width [expr {$level(c3_vdd) + 0.3}] 1
port_label vss m1 10 0.2 14 0.8 2
port_label inp m2 0 [expr {$level(g2_inp) - 0.15}] 0.5 [expr {$level(g2_inp) + 0.15}] 3
port_label inn m2 0 [expr {$level(g2_inn) - 0.15}] 0.5 [expr {$level(g2_inn) + 0.15}] 4
port_label dout m2 [expr {$width - 0.5}] [expr {$level(c3_dout) - 0.3}] $width [expr {$level(c3_dout) + 0.3}] 5
port_label nbias m2 0 [expr {$level(g1_nbias) - 0.15}] 0.5 [expr {$level(g1_nbias) + 0.15}] 6
port_label en m2 0 [expr {$level(g1_en) - 0.15}] 0.5 [expr {$level(g1_en) + 0.15}] 7

finish_block slicer
quit -noprompt
