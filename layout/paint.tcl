# Painting helpers that every block script sources: coordinates in um,
# snapped to the 5 nm grid. Painting only: no generator, router or
# schematic writer lives here.
#
#   source [file join [file dirname [info script]] paint.tcl]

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
