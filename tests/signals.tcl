# Synthetic waveforms with known answers, for the measurement tests

namespace eval signals {}

proc signals::times {from to step} {
    set times {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        lappend times [expr {$from + $n * $step}]
    }
    return $times
}

# NRZ levels for bits starting at first_edge, with linear edges of edge seconds
proc signals::nrz {times bits first_edge bit_time high low {edge 0.0} {latency 0.0} {levels {}}} {
    set values {}
    set count [llength $bits]
    foreach time $times {
        set local [expr {$time - $first_edge - $latency}]
        set k [expr {int(floor($local / $bit_time))}]
        if {$k < 0 || $k >= $count} {
            lappend values $low
            continue
        }
        set level [level_of $bits $k $high $low $levels]
        set into [expr {$local - $k * $bit_time}]
        if {$edge > 0 && $into < $edge} {
            set before [expr {$k > 0 ? [level_of $bits [expr {$k - 1}] $high $low $levels] : $low}]
            set level [expr {$before + ($level - $before) * $into / $edge}]
        }
        lappend values $level
    }
    return $values
}

proc signals::level_of {bits k high low levels} {
    if {[dict exists $levels $k]} {
        return [dict get $levels $k]
    }
    return [expr {[lindex $bits $k] ? $high : $low}]
}
