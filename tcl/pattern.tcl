# Bit patterns of the chain bench

namespace eval pattern {
    variable bit_ns 5.0
    variable bit_ns_default 5.0
    # 2 us of 1010 at 200 Mb/s
    variable preamble_bits 400
    # ones after the PRBS7, the longest run of a PRBS31; the Makefile's RUN_BITS must match
    variable run_bits 31
    # run lengths of the run-length sweep, the last longer than any run that it tolerates
    variable ladder {32 56}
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

# Preamble, PRBS7, then any extra bits. The preamble lasts 2 us at any rate, so a
# bit time other than 5 ns scales its count.
proc pattern::packet {{extra {}} {bit_ns 5.0}} {
    return [concat [preamble [preamble_count $bit_ns]] [prbs7] $extra]
}

# Preamble bits for a bit time in ns: 400 at 5 ns, 800 at 2.5 ns
proc pattern::preamble_count {bit_ns} {
    variable preamble_bits
    variable bit_ns_default
    if {![string is double -strict $bit_ns] || $bit_ns <= 0} {
        error "pattern: bit time '$bit_ns' is not a positive number of ns"
    }
    set count [expr {$preamble_bits * $bit_ns_default / $bit_ns}]
    if {abs($count - round($count)) > 1e-9} {
        error "pattern: a bit time of $bit_ns ns does not divide the 2 us preamble"
    }
    return [expr {int(round($count))}]
}

# Preamble, then for each length and tone two PRBS7s and the run, then a last
# PRBS7 to show what the last run leaves behind. The first PRBS7 lets the loop
# recover from the run before, so that the second is a settled reference.
proc pattern::run_ladder {lengths} {
    variable preamble_bits
    set bits [preamble $preamble_bits]
    foreach length $lengths {
        if {![string is integer -strict $length] || $length < 1} {
            error "pattern: run length '$length' is not a positive integer"
        }
        foreach tone {1 0} {
            set bits [concat $bits [prbs7] [prbs7] [lrepeat $length $tone]]
        }
    }
    return [concat $bits [prbs7]]
}

# Bit indices of each run in the ladder: a dict a run with its tone, its length,
# the first bit of the reference PRBS7 just before it, its own first bit, and the
# bit after the PRBS7 that follows it
proc pattern::ladder_runs {lengths} {
    variable preamble_bits
    set runs {}
    set next $preamble_bits
    foreach length $lengths {
        foreach tone {1 0} {
            set run [expr {$next + 2 * 127}]
            set next [expr {$run + $length}]
            lappend runs [dict create tone $tone length $length before [expr {$run - 127}] \
                start $run end [expr {$next + 127}]]
        }
    }
    return $runs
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

# Warm start and hold packets
namespace eval pattern {
    # 1 us of 1010 after en rises, the short preamble of a warm start
    variable wake_preamble_bits 200
    # en rises this long after time zero, 100 ns past the supply ramp
    variable wake_start_ns 300
    # ones with hold at 1, far past the 32-bit run that the loop tolerates
    variable hold_run_bits 1000
}

proc pattern::wake_packet {} {
    variable wake_preamble_bits
    return [concat [preamble $wake_preamble_bits] [prbs7]]
}

# The chain's 2 us preamble, PRBS7, the run of ones, then PRBS7
proc pattern::hold_packet {} {
    variable hold_run_bits
    return [packet [concat [lrepeat $hold_run_bits 1] [prbs7]]]
}

# PWL pairs moved later by delay, flat at the first value before it
proc pattern::delayed {points delay} {
    if {![string is double -strict $delay] || $delay < 0} {
        error "pattern: delay '$delay' is not a time of zero or more"
    }
    if {$delay == 0} {
        return $points
    }
    set moved [list 0 [lindex $points 1]]
    foreach {time value} $points {
        lappend moved [expr {$time + $delay}] $value
    }
    return $moved
}
