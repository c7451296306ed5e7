# Painting helpers that every block script sources: coordinates in um,
# snapped to the 5 nm grid. Painting only: no generator, router or
# schematic writer lives here.
#
#   source [file join [file dirname [info script]] paint.tcl]
#   begin_block NAME
#   ... devices and wires ...
#   finish_block NAME

# An empty cell to draw in, whatever an earlier NAME.mag left behind
proc begin_block {name} {
    load $name -force
    units microns
    drc off
    select top cell
    select area
    delete
}

# The GDS, then Magic's own full rules, which switch the CIF output style
# and so run after the GDS is written
proc finish_block {name} {
    gds write $name
    select top cell
    puts "$name box: [box values]"
    drc on
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts "$name drc: $why, [llength $boxes] at [lrange $boxes 0 1]"
    }
    puts "$name drc errors: [drc list count total]"
}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Vias over a cut area x1 y1 x2 y2; the metal of both levels grows by ex
# and ey around the cuts. Magic cuts the area into as many vias as fit.
proc via1_span {x1 y1 x2 y2 {ex 0} {ey 0.03}} {
    rect m1 [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    rect m2 [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via2_span {x1 y1 x2 y2 {ex 0.05} {ey 0.025}} {
    rect m2 [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    rect m3 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via2 $x1 $y1 $x2 $y2
}

# One via centred at x y: via1 from a vertical met1 strip to a horizontal
# met2 track, via2 and via3 on square pads
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# four via1 at a 0.32 um pitch round x y
proc via1_quad {x y} {
    foreach dx {-0.16 0.16} {
        foreach dy {-0.16 0.16} {
            via1_at [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# an nx by ny array of via2 at a 0.6 um pitch, lower left cut centre at x y
proc via2_grid {x y nx ny} {
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            via2_at [expr {$x + 0.6 * $i}] [expr {$y + 0.6 * $j}]
        }
    }
}

# One generator instance with its lower left corner at x y; returns the
# box of the generated cell.
proc device {name generator x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$generator $name {*}$args
    return [box values]
}

# mirror an instance about its own vertical axis
proc flip {name} {
    select cell $name
    sideways
    select clear
}

# substrate contact band: metal1 over a p+ tap
proc substrate_tap {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect psd [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect li [expr {$x1 + 0.33}] [expr {$y1 + 0.33}] [expr {$x2 - 0.33}] [expr {$y2 - 0.33}]
    rect psc [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
    rect mcon [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
}

# n-well contact band: metal1 over an n+ tap
proc nwell_tap {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect li [expr {$x1 + 0.33}] [expr {$y1 + 0.33}] [expr {$x2 - 0.33}] [expr {$y2 - 0.33}]
    rect nsc [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
    rect mcon [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
}

# A label names a net in the extraction; a port label also makes it a
# pin of the subcircuit, in the schematic's order given by index.
proc net_label {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    net_label $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# device rows

# Every device has its gate contacts on the bottom only. Its source and
# drain strips rise into the track channel above its row and its gates
# drop into the channel below, so the two never cross. Offsets below are
# measured from the diffusion's lower left corner at these sizes.

# place a device with its diffusion's lower left corner at x y
proc fet {name type x y w l nf} {
    global fets
    set generator [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
        lvt sky130_fd_pr__pfet_01v8_lvt hvt sky130_fd_pr__pfet_01v8_hvt} $type]
    if {$type eq "n"} {
        device $name $generator $x [expr {$y - 0.44}] w $w l $l nf $nf topc 0 botc 1 guard 0 full_metal 1
        set pad {0.39 0.16}
    } else {
        device $name $generator [expr {$x - 0.18}] [expr {$y - 0.5}] w $w l $l nf $nf topc 0 botc 1 guard 0 full_metal 1
        set pad {0.435 0.205}
    }
    set pitch [expr {$l + 0.29}]
    set half [expr {$l > 0.3 ? $l / 2 - 0.02 : 0.145}]
    set fets($name) [list $x $y $w $nf $pitch $half {*}$pad]
}

proc strip_x {name k} {
    global fets
    lassign $fets($name) x y w nf pitch
    return [expr {$x + 0.145 + $k * $pitch}]
}

proc finger_x {name f} {
    global fets
    lassign $fets($name) x y w nf pitch
    return [expr {$x + 0.145 + ($f + 0.5) * $pitch}]
}

# strips ks up to a source-drain track, two via1 cuts each
proc rise {name ks y} {
    global fets
    lassign $fets($name) x0 y0 w
    foreach k $ks {
        set x [strip_x $name $k]
        rect m1 [expr {$x - 0.115}] [expr {$y0 + $w - 0.05}] [expr {$x + 0.115}] $y
        via1_span [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
    }
}

# gate pads joined along the bottom, one drop to a gate track
proc drop {name y} {
    global fets
    lassign $fets($name) x0 y0 w nf pitch half low high
    set first [finger_x $name 0]
    set last [finger_x $name [expr {$nf - 1}]]
    rect m1 [expr {$first - $half}] [expr {$y0 - $low}] [expr {$last + $half}] [expr {$y0 - $high}]
    rect m1 [expr {$first - 0.13}] [expr {$y - 0.16}] [expr {$first + 0.13}] [expr {$y0 - $high}]
    via1_at $first $y
}

# gates tied to strip k under the device, a dummy's to its first strip
# and a diode's to its drain
proc tie {name {k 0}} {
    global fets
    lassign $fets($name) x0 y0 w nf pitch half low high
    set strip [strip_x $name $k]
    set left [expr {min($strip - 0.115, [finger_x $name 0] - $half)}]
    set right [expr {max($strip + 0.115, [finger_x $name [expr {$nf - 1}]] + $half)}]
    rect m1 $left [expr {$y0 - $low}] $right [expr {$y0 - $high}]
    rect m1 [expr {$strip - 0.115}] [expr {$y0 - $low}] [expr {$strip + 0.115}] [expr {$y0 + 0.1}]
}

# one track segment, 0.64 um high for two via1 cuts or 0.3 um for a gate
proc track {y x1 x2 {height 0.64}} {
    rect m2 $x1 [expr {$y - $height / 2}] $x2 [expr {$y + $height / 2}]
}

# metal3 riser at x through the source-drain tracks ys, two via2 cuts
# stacked on each so the riser stays one cut wide, and the gate tracks gates
proc riser {x ys {gates {}}} {
    set all [concat $ys $gates]
    set bottom [tcl::mathfunc::min {*}$all]
    set top [tcl::mathfunc::max {*}$all]
    rect m3 [expr {$x - 0.2}] [expr {$bottom - 0.4}] [expr {$x + 0.2}] [expr {$top + 0.4}]
    foreach y $ys {
        via2_at $x [expr {$y - 0.2}]
        via2_at $x [expr {$y + 0.2}]
    }
    foreach y $gates {
        via2_at $x $y
    }
}
