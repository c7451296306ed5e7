# centering OTA layout from the kit's device generators, wired by hand
source [file join [file dirname [info script]] paint.tcl]
begin_block ota

# Each terminal drops to a metal 2 track on a metal 1 strip with two via1
# cuts. A net in more than one channel, or on a capacitor, climbs a metal 3
# column in the bus between the capacitors and the rows.

set track_pitch 0.8
set rail_height 1.0
set row_gap 0.4

array set generator {
    n sky130_fd_pr__nfet_01v8
    p sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    r035 sky130_fd_pr__res_high_po_0p35
    r141 sky130_fd_pr__res_high_po_1p41
}

# floorplan in x: capacitor field, vss spine, bus columns, rows, vdd spine
set mim_right 92.4
set vss_x [expr {$mim_right + 2.0}]
set bus_left [expr {$vss_x + 3.0}]
set bus_pitch 1.1

# Bus columns, left to right. Ports and the capacitor nets sit on the left so
# their landings stay short. vctrl runs between the two filter nodes and
# nbias between the two averages, so neither pair couples directly.
set bus_nets {
    filterp vctrl filtern averagep nbias averagen timer enslow
    detp detn en hold
    mirror tail drive bottomp bottomn close closeb released
    speedp speedn acquire track waiting asleep awake ready starting chargebias
    abovenear belownear abovefar belowfar
}
set index 0
foreach net $bus_nets {
    set bus_x($net) [expr {$bus_left + 0.37 + $index * $bus_pitch}]
    incr index
}
set core_left [expr {$bus_left + $index * $bus_pitch + 1.5}]

# The comparators and their loads stand in groups on a common pitch, one
# above the other, and each comparator's load and output nodes climb short
# metal 3 columns over the middle of its input pair instead of the bus.
set group_pitch 26.0
set local_nets {}
foreach tag {nearp nearn farp farn} k {0 1 2 3} {
    set bus_x(load$tag) [expr {$core_left + $k * $group_pitch + 9.0}]
    set bus_x($tag) [expr {$core_left + $k * $group_pitch + 10.1}]
    lappend local_nets load$tag $tag
}

# track y of each net in each channel, and the x of every via on it
array set track_y {}
array set track_xs {}
array set bus_ys {}
array set bus_landings {}

proc strip_x {cx l nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# one via1 landing of a vertical metal 1 strip at x on track y, two cuts
proc landing1 {x y} {
    via1_span [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
}

# terminal at x on net, reaching the device at y_device; side is below or above
proc terminal {channel side net x y_device kind} {
    global track_y track_xs rail_top
    if {($kind eq "n" && $net eq "vss") || ($kind eq "p" && $net eq "vdd")} {
        if {$side ne "below"} {error "supply $net above a row at $x"}
        rect m1 [expr {$x - 0.115}] [expr {$rail_top - 0.2}] [expr {$x + 0.115}] $y_device
        return
    }
    set key "$channel,$side,$net"
    if {![info exists track_y($key)]} {error "no track for $net in $channel $side"}
    set y $track_y($key)
    if {$side eq "below"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.32}] [expr {$x + 0.115}] $y_device
    } else {
        rect m1 [expr {$x - 0.115}] $y_device [expr {$x + 0.115}] [expr {$y + 0.32}]
    }
    landing1 $x $y
    lappend track_xs($key) $x
}

# tracks of one channel, bottom to top; an entry of several nets shares a height
proc channel {channel side tracks y0} {
    global track_y track_pitch
    set y [expr {$y0 + 0.32}]
    foreach entry $tracks {
        foreach net $entry {
            set track_y($channel,$side,$net) $y
        }
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y0 + [llength $tracks] * $track_pitch}]
}

# draw the tracks of a channel once its terminals are known
proc draw_tracks {channel side tracks} {
    global track_y track_xs bus_x bus_ys
    foreach entry $tracks {
        set spans {}
        foreach net $entry {
            set key "$channel,$side,$net"
            if {![info exists track_xs($key)]} {error "track $net in $channel $side has no terminal"}
            set xs [lsort -real $track_xs($key)]
            set x1 [expr {[lindex $xs 0] - 0.2}]
            set x2 [expr {[lindex $xs end] + 0.2}]
            if {[info exists bus_x($net)]} {
                set x1 [expr {min($x1, $bus_x($net) - 0.45)}]
                set x2 [expr {max($x2, $bus_x($net) + 0.45)}]
                lappend bus_ys($net) $track_y($key)
            }
            foreach span $spans {
                lassign $span a b
                if {$x1 < $b + 0.3 && $a < $x2 + 0.3} {error "tracks overlap in $channel $side: $entry"}
            }
            lappend spans [list $x1 $x2]
            rect m2 $x1 [expr {$track_y($key) - 0.32}] $x2 [expr {$track_y($key) + 0.32}]
        }
    }
}

# supply rails: a p tap under vss, an n tap under vdd
proc ntap_band {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect li [expr {$x1 + 0.33}] [expr {$y1 + 0.33}] [expr {$x2 - 0.33}] [expr {$y2 - 0.33}]
    rect nsc [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
    rect mcon [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
}

# One row: rail, source and drain tracks, devices, gate tracks. An item is
#   dev NAME TYPE W L NF {strip nets, left to right} GATE
#   res NAME TYPE W L BOTTOM TOP [down]
#   gap X
#   at X (from the left end of the rows)
#   tap
# A gate "dummy" ties the whole device to the rail. Resistor ends named -tag
# are joined to the neighbour's end of the same tag. "down" brings the top
# end down beside the body to the lower tracks.
proc row {name kind items below above} {
    global y generator rail_top core_left core_right vss_x vdd_x row_gap rail_height
    global row_right

    # rail
    set rail_top [expr {$y + $rail_height}]
    if {$kind eq "p"} {
        ntap_band [expr {$core_left - 0.5}] $y [expr {$vdd_x + 1.5}] $rail_top
    } else {
        substrate_tap $vss_x $y $core_right $rail_top
    }

    # devices stand on the lower channel
    set y_device [expr {[channel $name below $below [expr {$rail_top + 0.3}]] + $row_gap}]
    set x $core_left
    set top $y_device
    set links {}
    set placed {}
    set taps {}
    foreach item $items {
        set type [lindex $item 0]
        if {$type eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        if {$type eq "at"} {
            set target [expr {$core_left + [lindex $item 1]}]
            if {$target < $x} {error "row $name passes [lindex $item 1] at [expr {$x - $core_left}]"}
            set x $target
            continue
        }
        if {$type eq "tap"} {
            lappend taps [expr {$x + 0.2}]
            set x [expr {$x + 1.9}]
            continue
        }
        lassign $item type device_name device_type w l
        if {$type eq "dev"} {
            lassign [lrange $item 5 end] nf strips gate
            set box [device $device_name $generator($device_type) $x $y_device \
                w $w l $l nf $nf topc 1 botc 0 guard 0 full_metal 1]
        } else {
            lassign [lrange $item 5 end] bottom_net top_net route
            set box [device $device_name $generator($device_type) $x $y_device \
                w $w l $l guard 0 full_metal 1]
        }
        lassign $box bx1 by1 bx2 by2
        lappend placed [list $type $device_type $box [list $l {*}[lrange $item 5 end]]]
        set top [expr {max($top, $by2)}]
        set x [expr {$bx2 + 0.34}]
    }
    set y_gates [expr {$top + $row_gap}]
    set y_next [expr {[channel $name above $above $y_gates] + 0.3}]

    # wiring
    foreach entry $placed {
        lassign $entry type device_type box rest
        lassign $box bx1 by1 bx2 by2
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set strip_kind [expr {$kind eq "p" ? "p" : "n"}]
        if {$type eq "dev"} {
            lassign $rest l nf strips gate
            set strip_bottom [expr {$by1 + 0.45}]
            if {$gate eq "dummy"} {
                set left [expr {[strip_x $cx $l $nf 0] - 0.115}]
                set right [expr {[strip_x $cx $l $nf $nf] + 0.115}]
                rect m1 $left $strip_bottom $right [expr {$by2 - 0.15}]
            }
            for {set k 0} {$k <= $nf} {incr k} {
                terminal $name below [lindex $strips $k] [strip_x $cx $l $nf $k] $strip_bottom $strip_kind
            }
            if {$gate ne "dummy"} {
                for {set k 0} {$k < $nf} {incr k} {
                    terminal $name above $gate [strip_x $cx $l $nf [expr {$k + 0.5}]] [expr {$by2 - 0.15}] $strip_kind
                }
            }
        } else {
            lassign $rest l bottom_net top_net route
            set half [expr {$device_type eq "r141" ? 0.655 : 0.125}]
            foreach end {bottom top} net [list $bottom_net $top_net] {
                if {[string index $net 0] eq "-"} {
                    lappend links [list $net $end $cx $half $by1 $by2]
                    continue
                }
                if {$end eq "bottom"} {
                    terminal $name below $net $cx [expr {$by1 + 1.0}] $strip_kind
                } elseif {$route eq "down"} {
                    # top end led down on the right of the body
                    set side [expr {$cx + $half + 0.65}]
                    rect m1 [expr {$cx - $half}] [expr {$by2 - 1.2}] [expr {$side + 0.115}] [expr {$by2 - 0.8}]
                    rect m1 [expr {$side - 0.115}] [expr {$by1 + 2.5}] [expr {$side + 0.115}] [expr {$by2 - 0.8}]
                    terminal $name below $net $side [expr {$by1 + 2.6}] $strip_kind
                } else {
                    terminal $name above $net $cx [expr {$by2 - 1.0}] $strip_kind
                }
            }
        }
    }

    # Taps in the row itself where the channel below is tall, each tied down to the rail
    foreach tap_x $taps {
        if {$kind eq "p"} {
            ntap_band $tap_x $y_device [expr {$tap_x + 1.1}] [expr {$y_device + 2.0}]
        } else {
            substrate_tap $tap_x $y_device [expr {$tap_x + 1.1}] [expr {$y_device + 2.0}]
        }
        rect m1 [expr {$tap_x + 0.4}] [expr {$rail_top - 0.2}] [expr {$tap_x + 0.7}] [expr {$y_device + 0.5}]
    }

    # joined resistor ends
    foreach tag [lsort -unique [lmap link $links {lindex $link 0}]] {
        foreach end {bottom top} {
            set ends [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $links $tag] $end]
            if {[llength $ends] == 0} continue
            if {[llength $ends] != 2} {error "resistor link $tag $end has [llength $ends] ends"}
            lassign [lindex $ends 0] - - xa half by1 by2
            lassign [lindex $ends 1] - - xb
            if {$end eq "bottom"} {
                rect m1 [expr {min($xa, $xb) - $half}] [expr {$by1 + 0.3}] [expr {max($xa, $xb) + $half}] [expr {$by1 + 1.8}]
            } else {
                rect m1 [expr {min($xa, $xb) - $half}] [expr {$by2 - 1.8}] [expr {max($xa, $xb) + $half}] [expr {$by2 - 0.3}]
            }
        }
    }

    draw_tracks $name below $below
    draw_tracks $name above $above

    # one well over a pfet row, its channel and its tap
    if {$kind eq "p"} {
        rect nwell [expr {$core_left - 0.7}] [expr {$y - 0.2}] [expr {$vdd_x + 1.7}] [expr {$top + 0.2}]
    }
    set row_right($name) $x
    set y $y_next
}

set core_right [expr {$core_left + 106.0}]
set vdd_x [expr {$core_right + 1.0}]
set y 0.0

# tails, dividers' switches, filter switch, logic nfets
row logic_n n {
    {tap}
    {dev m96 n 6 0.5 1 {vctrl drive} close}
    {dev m95 n 2 0.15 1 {tail sink} en}
    {dev m5 n 1.5 0.5 1 {vss sink} nbias}
    {dev m7 n 2 0.15 1 {sink boost} acquire}
    {dev m6 n 4.1 0.5 1 {boost vss} nbias}
    {dev m92 n 2 0.15 1 {vss bottomp} en}
    {dev m93 n 2 0.15 1 {bottomn vss} en}
    {tap}
    {dev m80 n 0.42 0.15 1 {vss released} hold}
    {dev m83 n 0.84 0.15 1 {vss stack} released}
    {dev m82 n 0.84 0.15 1 {stack closeb} en}
    {dev m86 n 0.42 0.15 1 {vss close} closeb}
    {dev m63 n 1 0.15 1 {speedp averagep} acquire}
    {dev m65 n 1 0.15 1 {averagen speedn} acquire}
    {tap}
    {dev m501 n 2 2 1 {waiting replicatail} averagep}
    {dev m502 n 2 2 1 {replicatail waiting} averagen}
    {dev m509 n 1 0.15 1 {replicatail replicaswitch} en}
    {dev m503 n 2.8 0.5 1 {replicaswitch vss} nbias}
    {tap}
    {dev m512 n 0.42 0.15 1 {vss asleep} enslow}
    {dev m514 n 0.42 0.15 1 {vss awake} asleep}
    {dev m505 n 0.42 0.15 1 {vss ready} waiting}
    {dev m507 n 0.42 0.15 1 {vss starting} ready}
    {dev m50 n 1.5 0.5 1 {vss chargeswitch} nbias}
    {dev m71 n 1 0.15 1 {chargeswitch chargebias} en}
    {tap}
    {dev m56 n 0.42 0.5 1 {timer reset} acquire}
    {dev m57 n 0.42 0.5 1 {reset vss} abovenear}
    {dev m58 n 0.42 0.5 1 {vss reset} belownear}
    {dev m59 n 0.42 0.5 1 {timer vss} abovefar}
    {dev m60 n 0.42 0.5 1 {vss timer} belowfar}
    {dev m61 n 0.42 0.5 1 {timer vss} starting}
    {dev m67 n 0.42 0.15 1 {vss acquire} timer}
    {dev m69 n 0.42 0.15 1 {vss track} acquire}
    {tap}
} {
    vctrl drive tail {sink stack replicatail chargeswitch reset} {boost replicaswitch}
    bottomp bottomn released closeb close speedp averagep speedn averagen
    waiting asleep awake ready starting chargebias timer acquire track
} {
    close averagep en nbias acquire hold released closeb averagen enslow asleep
    waiting ready abovenear belownear abovefar belowfar starting timer
}

# mirror, filter switch pfet, logic pfets
# XM3 and XM4 side by side, so a gradient moves both alike
row logic_p p {
    {tap}
    {dev m97 p 8 0.5 2 {drive vctrl drive} closeb}
    {gap 0.7}
    {dev m3 plvt 4 2 4 {vdd mirror vdd mirror vdd} mirror}
    {dev m4 plvt 4 2 4 {vdd drive vdd drive vdd} mirror}
    {tap}
    {dev m94 p 0.42 0.15 1 {vdd mirror} en}
    {dev m98 p 0.84 0.5 1 {vdd drive} en}
    {dev m81 p 0.84 0.15 1 {vdd released} hold}
    {dev m84 p 0.84 0.15 1 {vdd closeb} en}
    {dev m85 p 0.84 0.15 1 {closeb vdd} released}
    {dev m87 p 0.84 0.15 1 {vdd close} closeb}
    {tap}
    {dev m72 p 0.42 0.15 1 {vdd chargebias} en}
    {dev m51 p 1 1 1 {vdd chargebias} chargebias}
    {dev m52 p 1 1 1 {vdd charge} chargebias}
    {dev m504 p 1 1 1 {vdd waiting} chargebias}
    {tap}
    {dev m53 p 0.84 0.15 1 {charge inside} abovenear}
    {dev m54 p 0.84 0.15 1 {inside timer} belownear}
    {dev m55 p 0.84 0.15 1 {timer charge} acquire}
    {dev m68 p 0.84 0.15 1 {vdd acquire} timer}
    {dev m70 p 0.84 0.15 1 {vdd track} acquire}
    {tap}
    {dev m510 p 0.42 0.15 1 {vdd waiting} en}
    {dev m511 p 0.42 0.15 1 {waiting vdd} awake}
    {dev m513 p 0.84 0.15 1 {vdd asleep} enslow}
    {dev m515 p 0.84 0.15 1 {vdd awake} asleep}
    {dev m506 p 0.84 0.15 1 {vdd ready} waiting}
    {dev m508 p 0.84 0.15 1 {vdd starting} ready}
    {tap}
} {
    drive vctrl mirror released closeb close chargebias {charge} inside timer acquire track
    waiting asleep awake ready starting
} {
    closeb mirror en hold released chargebias abovenear belownear acquire timer
    awake enslow asleep waiting ready
}

# input pair
# ABBAABBA in two-finger units, XM1 as A and XM2 as B, with a dummy at each
# end: both devices share one centroid, so a linear gradient along the row
# cancels out of the offset. Both drains and both gates each run on one track
# over the whole row.
set pair {
    {dev pair_dl n 10 4 1 {vss vss} dummy}
    {dev m1_1 n 10 4 2 {tail mirror tail} filterp}
    {dev m2_1 n 10 4 2 {tail drive tail} filtern}
    {dev m2_2 n 10 4 2 {tail drive tail} filtern}
    {dev m1_2 n 10 4 2 {tail mirror tail} filterp}
    {dev m1_3 n 10 4 2 {tail mirror tail} filterp}
    {dev m2_3 n 10 4 2 {tail drive tail} filtern}
    {dev m2_4 n 10 4 2 {tail drive tail} filtern}
    {dev m1_4 n 10 4 2 {tail mirror tail} filterp}
    {dev pair_dr n 10 4 1 {vss vss} dummy}
}
row pair n $pair {mirror tail drive} {filtern {} filterp}

# resistors
# The RF-CF dividers interleave as XR2 XR4 XR1 XR3 XR2 XR4, one half of each
# long leg either side of the short legs: each divider's two legs share a
# centroid, so a gradient leaves both ratios alike and the OTA offset alone.
# The averaging resistors fold into ten 29.9 um segments each.
set resistors {}
lappend resistors {res r9a r035 0.35 41 en -wake}
lappend resistors {gap 0.5}
lappend resistors {res r9b r035 0.35 41 enslow -wake}
lappend resistors {gap 1.5}
# ten segments a side, joined in turn at the top and at the bottom
proc average_segments {side source target} {
    set segments {}
    for {set k 1} {$k <= 10} {incr k} {
        if {$k == 1} {
            set bottom $source
        } elseif {$k == 10} {
            set bottom $target
        } else {
            set bottom -b$side[expr {$k / 2}]
        }
        set top -t$side[expr {($k + 1) / 2}]
        lappend segments [list res r${side}_$k r035 0.35 29.9 $bottom $top] {gap 0.5}
    }
    return $segments
}

lappend resistors {*}[average_segments 5 filterp averagep]
lappend resistors {gap 1.0}
lappend resistors {res r7 r035 0.35 40 filterp speedp}
lappend resistors {gap 1.5}
lappend resistors {res r2a r141 1.41 48.475 filterp midp} {gap 0.7}
lappend resistors {res r4a r141 1.41 48.475 filtern midn} {gap 0.7}
lappend resistors {res r1 r141 1.41 31.92 filterp detp} {gap 0.7}
lappend resistors {res r3 r141 1.41 31.92 filtern detn} {gap 0.7}
lappend resistors {res r2b r141 1.41 48.475 bottomp midp} {gap 0.7}
lappend resistors {res r4b r141 1.41 48.475 bottomn midn}
lappend resistors {gap 1.5}
lappend resistors {res r8 r035 0.35 40 filtern speedn}
lappend resistors {gap 1.0}
lappend resistors {*}[average_segments 6 filtern averagen]
row resistors r $resistors {
    en enslow filterp averagep bottomp filtern bottomn averagen
} {
    speedp midp detp detn midn speedn
}
# comparator loads side by side, their power-down pull-ups and inverters,
# the fast-average pfets
set loads {}
foreach tag {nearp nearn farp farn} k {1 2 3 4} above {abovenear belownear abovefar belowfar} {
    lappend loads [list at [expr {($k - 1) * $group_pitch}]] {tap}
    lappend loads [list dev m${k}03 plvt 4 4 1 [list vdd load$tag] load$tag]
    lappend loads [list dev m${k}04 plvt 4 4 1 [list vdd $tag] load$tag]
    lappend loads {gap 0.7}
    lappend loads [list dev m${k}09 p 0.42 0.15 1 [list vdd $tag] en]
    lappend loads [list dev m${k}07 p 0.84 0.15 1 [list vdd $above] $tag]
}
lappend loads {tap}
lappend loads {dev m64 plvt 4 0.35 1 {speedp averagep} track}
lappend loads {dev m66 plvt 4 0.35 1 {averagen speedn} track}
row loads p $loads {
    {loadnearp loadnearn loadfarp loadfarn} {nearp nearn farp farn}
    abovenear belownear abovefar belowfar averagep speedp speedn averagen
} {
    {loadnearp loadnearn loadfarp loadfarn} en {nearp nearn farp farn} track
}

# window comparators
# Each input pair is ABBA in single-finger halves between dummies: the two
# halves of each device share a centroid, so a gradient does not move the
# window threshold. The source resistor and the tail follow on the right.
set comparators {}
foreach tag {nearp nearn farp farn} k {1 2 3 4} plus {averagen averagep averagen averagep} \
        minus {averagep averagen averagep averagen} above {abovenear belownear abovefar belowfar} \
        length {6.8 6.8 11.5 11.5} tail_width {1.5 1.5 4.4 4.4} {
    lappend comparators [list at [expr {($k - 1) * $group_pitch}]] {tap}
    lappend comparators [list dev d${k}l n 4 2 1 {vss vss} dummy]
    lappend comparators [list dev m${k}01a n 4 2 1 [list tail$tag load$tag] $plus]
    lappend comparators [list dev m${k}02a n 4 2 1 [list source$tag $tag] $minus]
    lappend comparators [list dev m${k}02b n 4 2 1 [list $tag source$tag] $minus]
    lappend comparators [list dev m${k}01b n 4 2 1 [list load$tag tail$tag] $plus]
    lappend comparators [list dev d${k}r n 4 2 1 {vss vss} dummy]
    lappend comparators {gap 0.8}
    lappend comparators [list res r${k}0 r035 0.35 $length tail$tag source$tag down]
    lappend comparators {gap 1.2}
    lappend comparators [list dev m${k}08 n 1 0.15 1 [list tail$tag tail${tag}switch] en]
    lappend comparators [list dev m${k}05 n $tail_width 0.5 1 [list tail${tag}switch vss] nbias]
    lappend comparators [list dev m${k}06 n 0.42 0.15 1 [list vss $above] $tag]
}
lappend comparators {tap}
row comparators n $comparators {
    {tailnearp tailnearn tailfarp tailfarn} {sourcenearp sourcenearn sourcefarp sourcefarn}
    {tailnearpswitch tailnearnswitch tailfarpswitch tailfarnswitch}
    {loadnearp loadnearn loadfarp loadfarn} {nearp nearn farp farn}
    abovenear belownear abovefar belowfar
} {
    averagep en nbias averagen {nearp nearn farp farn}
}

set core_top $y
foreach name [array names row_right] {
    if {$row_right($name) > $core_right} {error "row $name ends at $row_right($name), past $core_right"}
}

# capacitor field
# The bottom plates of every MIM are vss and share one metal 3 sheet, so no
# plate needs a strap of its own and no unrelated metal 3 comes near a MIM.
# Top plates leave on metal 4 lanes to their bus columns.
# The generator draws at most 30 um on a side and says nothing when asked
# for more, so a larger plate stops the script.
proc mim {name w x y} {
    if {$w > 30} {error "MIM $name: $w um is over the generator's 30 um"}
    return [device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $w]
}

proc landing3 {x y} {
    rect m3 [expr {$x - 0.37}] [expr {$y - 0.45}] [expr {$x + 0.37}] [expr {$y + 0.45}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.36}] [expr {$x + 0.16}] [expr {$y + 0.36}]
}

# lane from a top plate at x, y_plate to the bus column of net at y_lane
proc lane {net x y_plate y_lane} {
    global bus_x bus_landings
    rect m4 [expr {$x - 1.0}] [expr {min($y_plate, $y_lane - 0.5)}] [expr {$x + 1.0}] [expr {max($y_plate, $y_lane + 0.5)}]
    rect m4 [expr {$x - 1.0}] [expr {$y_lane - 0.5}] [expr {$bus_x($net) + 0.4}] [expr {$y_lane + 0.5}]
    landing3 $bus_x($net) $y_lane
    lappend bus_landings($net) $y_lane
}

# lower row: XC8a and XC8b, their lanes below
set lower_y 8.2
set x 0
set lane_y 1.5
foreach name {c8a c8b} {
    set box [mim $name 22.6 $x $lower_y]
    lane enslow [expr {$x + 11.3}] [expr {$lower_y + 0.8}] $lane_y
    set x [expr {[lindex $box 2] + 1.4}]
    set lane_y [expr {$lane_y + 1.6}]
}

# middle row: XC5, XC6, XC7, their lanes above
set middle_y [expr {$lower_y + 23.0 + 1.4}]
set x 0
set lane_y 66.1
foreach name {c5 c6 c7} w {28.13 28.13 25.5} net {averagep averagen timer} {
    set box [mim $name $w $x $middle_y]
    lane $net [expr {$x + $w / 2.0}] [expr {$middle_y + $w - 0.8}] $lane_y
    set x [expr {[lindex $box 2] + 1.4}]
    set lane_y [expr {$lane_y - 1.6}]
}

# RF-CF capacitors between the averages and the filter, level with the pair's
# gate tracks and the dividers, so that filterp and filtern climb short columns
set rfcf_y 68.5
set box [mim c1 12.3 0 $rfcf_y]
lane filterp 6.5 [expr {$rfcf_y + 11.5}] [expr {$rfcf_y + 15.8}]
set box [mim c2 12.3 [expr {[lindex $box 2] + 1.4}] $rfcf_y]
lane filtern [expr {[lindex $box 0] + 6.5}] [expr {$rfcf_y + 11.5}] [expr {$rfcf_y + 14.2}]

# filter capacitor: twelve 28 um units, three columns of four, joined
# column by column on metal 4 and across the top to vctrl
set filter_y [expr {$rfcf_y + 17.8}]
set unit 28.0
for {set column 0} {$column < 3} {incr column} {
    for {set level 0} {$level < 4} {incr level} {
        set box [mim c3_${column}_$level $unit [expr {$column * 31.26}] [expr {$filter_y + $level * 29.8}]]
        lassign $box bx1 by1 bx2 by2
        rect m4 [expr {$bx1 + 10.0}] [expr {$by2 - 1.0}] [expr {$bx1 + 18.0}] [expr {$by2 + 2.0}]
    }
}
set filter_top [expr {$filter_y + 3 * 29.8 + 28.4}]
set vctrl_y [expr {$filter_top + 2.0}]
rect m4 0 [expr {$vctrl_y - 1.0}] [expr {$bus_x(vctrl) + 0.4}] [expr {$vctrl_y + 1.0}]
landing3 $bus_x(vctrl) $vctrl_y
lappend bus_landings(vctrl) $vctrl_y
rect m3 0 $lower_y $mim_right $filter_top

# sheet to the vss spine
foreach y0 {20.0 60.0 110.0 160.0 200.0} {
    rect m3 $mim_right $y0 [expr {$vss_x + 1.5}] [expr {$y0 + 1.0}]
    via2_span [expr {$vss_x + 0.2}] [expr {$y0 + 0.2}] [expr {$vss_x + 1.3}] [expr {$y0 + 0.8}]
    rect m2 [expr {$vss_x + 0.1}] [expr {$y0 + 0.1}] [expr {$vss_x + 1.4}] [expr {$y0 + 2.4}]
    via1_span [expr {$vss_x + 0.2}] [expr {$y0 + 1.6}] [expr {$vss_x + 1.3}] [expr {$y0 + 2.3}] 0.03 0.03
}

# spines
set top [expr {max($core_top, $vctrl_y + 1.0) + 1.0}]
rect m1 $vss_x 0 [expr {$vss_x + 1.5}] $top
rect m1 $vdd_x 0 [expr {$vdd_x + 1.5}] $top

# bus columns; the ports run on to the top edge
set ports {detp detn nbias en hold}
foreach net [concat $bus_nets $local_nets] {
    if {![info exists bus_ys($net)]} {error "bus column $net has no track"}
    set ys [lsort -real [concat $bus_ys($net) [lindex [array get bus_landings $net] 1]]]
    set x $bus_x($net)
    set y2 [expr {[lindex $ys end] + 0.45}]
    if {$net in $ports} {set y2 $top}
    if {[llength $ys] < 2 && !($net in $ports)} {puts "bus column $net serves one track"}
    rect m3 [expr {$x - 0.37}] [expr {[lindex $ys 0] - 0.45}] [expr {$x + 0.37}] $y2
    foreach y [lsort -unique -real $bus_ys($net)] {
        via2_span [expr {$x - 0.34}] [expr {$y - 0.14}] [expr {$x + 0.34}] [expr {$y + 0.14}]
    }
}

# ports, in the schematic's order
port_label vdd m1 $vdd_x [expr {$top - 2.0}] [expr {$vdd_x + 1.5}] [expr {$top - 0.5}] 1
port_label vss m1 $vss_x [expr {$top - 2.0}] [expr {$vss_x + 1.5}] [expr {$top - 0.5}] 2
set index 3
foreach net {detp detn} {
    port_label $net m3 [expr {$bus_x($net) - 0.37}] [expr {$top - 1.0}] [expr {$bus_x($net) + 0.37}] $top $index
    incr index
}
port_label vctrl m4 0 [expr {$vctrl_y - 1.0}] 1.0 [expr {$vctrl_y + 1.0}] 5
set index 6
foreach net {nbias en hold} {
    port_label $net m3 [expr {$bus_x($net) - 0.37}] [expr {$top - 1.0}] [expr {$bus_x($net) + 0.37}] $top $index
    incr index
}

# Benches probe these inner nets by their schematic names, and the
# extraction keeps a name only where the top cell labels the net.
foreach net {acquire ready filterp filtern averagep averagen nearp nearn farp farn drive} {
    set y [lindex [lsort -real $bus_ys($net)] 0]
    net_label $net m3 [expr {$bus_x($net) - 0.37}] [expr {$y - 0.45}] [expr {$bus_x($net) + 0.37}] [expr {$y + 0.45}]
}

finish_block ota
quit -noprompt
