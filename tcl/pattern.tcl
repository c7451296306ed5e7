# Bit patterns of the chain bench

namespace eval pattern {
    variable bit_ns 5.0
    variable preamble_bits 400
}

# PRBS7, x^7 + x^6 + 1, seed all ones; the first seven bits are the seed
proc pattern::prbs7 {{count 127}} {
    set state [lrepeat 7 1]
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bits [lindex $state 6]
        set new [expr {[lindex $state 6] ^ [lindex $state 5]}]
        set state [linsert [lrange $state 0 5] 0 $new]
    }
    return $bits
}

proc pattern::preamble {{count 400}} {
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bits [expr {($i + 1) % 2}]
    }
    return $bits
}

# Preamble, PRBS7, then any extra bits
proc pattern::packet {{extra {}}} {
    variable preamble_bits
    return [concat [preamble $preamble_bits] [prbs7] $extra]
}

# Time spent in ones (ns) at each bit edge, as PWL pairs
proc pattern::ones_time {bits {bit_ns 5.0}} {
    set points [list 0 0]
    set ones 0.0
    set time 0.0
    set previous -1
    foreach bit $bits {
        set time [expr {$time + $bit_ns}]
        if {$bit} {
            set ones [expr {$ones + $bit_ns}]
        }
        lappend points $time $ones
    }
    return [merge_segments $points]
}

# Drop the inner points of straight runs
proc pattern::merge_segments {points} {
    set kept [lrange $points 0 1]
    set count [expr {[llength $points] / 2}]
    for {set i 1} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i - 2}] [expr {2 * $i + 3}]] t0 v0 t1 v1 t2 v2
        set slope_in [expr {($v1 - $v0) / ($t1 - $t0)}]
        set slope_out [expr {($v2 - $v1) / ($t2 - $t1)}]
        if {abs($slope_in - $slope_out) > 1e-12} {
            lappend kept $t1 $v1
        }
    }
    return [concat $kept [lrange $points end-1 end]]
}
