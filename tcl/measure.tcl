# Measurements on sampled waveforms: times in s, values in V or A

namespace eval measure {}

proc measure::check_series {times values what} {
    if {[llength $times] < 2} {
        error "measure: $what has [llength $times] points, too few"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: $what has [llength $times] times but [llength $values] values"
    }
}

# Index of the last sample at or before time (binary search)
proc measure::index_at {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $high]} {
        error "measure: time $time lies outside the waveform ([lindex $times 0] to [lindex $times $high])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::value_at {times values time} {
    set i [index_at $times $time]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i == [llength $times] - 1} {
        return $v0
    }
    set t1 [lindex $times $i+1]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# For ascending times, the index of the sample that starts each one's segment
proc measure::segments {times wanted} {
    set last [expr {[llength $times] - 1}]
    set first [lindex $times 0]
    set final [lindex $times $last]
    set found {}
    set i 0
    foreach time $wanted {
        if {$time < $first || $time > $final} {
            error "measure: time $time lies outside the waveform ($first to $final)"
        }
        while {$i < $last - 1 && [lindex $times $i+1] <= $time} {
            incr i
        }
        lappend found $i
    }
    return $found
}

# Ends of segment i: t0 t1 v0 v1
proc measure::segment {times values i} {
    return [list [lindex $times $i] [lindex $times $i+1] [lindex $values $i] [lindex $values $i+1]]
}

# Values on a uniform grid from..to, step apart
proc measure::resample {times values from to step} {
    check_series $times $values "a resampled waveform"
    set count [expr {int(round(($to - $from) / $step)) + 1}]
    set wanted {}
    for {set n 0} {$n < $count} {incr n} {
        lappend wanted [expr {$from + $n * $step}]
    }
    set grid {}
    foreach time $wanted i [segments $times $wanted] {
        lassign [segment $times $values $i] t0 t1 v0 v1
        set share [expr {$t1 > $t0 ? min(1.0, max(0.0, ($time - $t0) / ($t1 - $t0))) : 1.0}]
        lappend grid [expr {$v0 + ($v1 - $v0) * $share}]
    }
    return $grid
}

# Running trapezoid integral at each sample
proc measure::running_integral {times values} {
    set sums [list 0.0]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend sums $sum
    }
    return $sums
}

# Integral from the first sample up to each of the ascending times, with
# the waveform taken as straight between samples
proc measure::integral_at {times values sums wanted} {
    set results {}
    foreach time $wanted i [segments $times $wanted] {
        lassign [segment $times $values $i] t0 t1 v0 v1
        set span [expr {$time - $t0}]
        set slope [expr {$t1 > $t0 ? ($v1 - $v0) / ($t1 - $t0) : 0.0}]
        lappend results [expr {[lindex $sums $i] + $v0 * $span + 0.5 * $slope * $span * $span}]
    }
    return $results
}

# Time-weighted mean over from..to, exact for the sampled waveform
proc measure::mean {times values from to} {
    check_series $times $values "a mean"
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    lassign [integral_at $times $values [running_integral $times $values] [list $from $to]] start end
    return [expr {($end - $start) / ($to - $from)}]
}

proc measure::extremes {times values from to} {
    check_series $times $values "a window"
    set low Inf
    set high -Inf
    set i [index_at $times $from]
    set last [index_at $times $to]
    foreach time [list $from $to] {
        set value [value_at $times $values $time]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    for {set n [expr {$i + 1}]} {$n <= $last} {incr n} {
        set value [lindex $values $n]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [list $low $high]
}

proc measure::peak_to_peak {times values from to} {
    lassign [extremes $times $values $from $to] low high
    return [expr {$high - $low}]
}

# Least distance to either rail over from..to
proc measure::rail_margin {times values from to supply} {
    lassign [extremes $times $values $from $to] low high
    return [expr {min($low, $supply - $high)}]
}

# Lock: the earliest time after which, up to the end of the preamble,
# the detector averaged over the window stays within det_tolerance of zero
# and the control within control_tolerance of its mean over the last window.
# A run that never locks reports its full length.
proc measure::lock_time {times detector control preamble_end {window 200e-9} {det_tolerance 0.015} {control_tolerance 0.05} {step 1e-9}} {
    check_series $times $detector "the detector"
    check_series $times $control "the control"
    set start [lindex $times 0]
    set length [lindex $times end]
    if {$preamble_end - $window < $start} {
        error "measure: the preamble ends at $preamble_end, within one window of the start"
    }
    set control_mean [mean $times $control [expr {$preamble_end - $window}] $preamble_end]

    # window averages from the exact running integral, so that the carrier
    # residue on the detector cannot alias into them
    set count [expr {int(floor(($preamble_end - $start - $window) / $step + 1e-9))}]
    set ends {}
    set starts {}
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$preamble_end - ($count - $n) * $step}]
        lappend ends $time
        lappend starts [expr {max($start, $time - $window)}]
    }
    set sums [running_integral $times $detector]
    set upper [integral_at $times $detector $sums $ends]
    set lower [integral_at $times $detector $sums $starts]
    set levels [resample $times $control [lindex $ends 0] $preamble_end $step]

    set locked_from {}
    for {set n $count} {$n >= 0} {incr n -1} {
        set average [expr {([lindex $upper $n] - [lindex $lower $n]) / $window}]
        set offset [expr {abs([lindex $levels $n] - $control_mean)}]
        if {abs($average) > $det_tolerance || $offset > $control_tolerance} {
            break
        }
        set locked_from [lindex $ends $n]
    }
    if {$locked_from eq {}} {
        return $length
    }
    return $locked_from
}

# Bit errors at the bit centres for the best single latency.
# Returns {errors latency}, the latency in the middle of the widest run of
# latencies that give the fewest errors; a level above threshold reads as one.
proc measure::bit_errors {times output bits first_edge bit_time threshold max_latency {step 10e-12}} {
    check_series $times $output "the data output"
    if {[llength $bits] == 0} {
        error "measure: no bits to compare"
    }
    set count [llength $bits]
    set to [expr {$first_edge + $count * $bit_time + $max_latency}]
    set grid [resample $times $output $first_edge $to $step]
    set latencies [expr {int(round($max_latency / $step))}]
    set tally {}
    for {set shift 0} {$shift <= $latencies} {incr shift} {
        set errors 0
        set k 0
        foreach bit $bits {
            set n [expr {int(round((($k + 0.5) * $bit_time) / $step)) + $shift}]
            set read [expr {[lindex $grid $n] > $threshold ? 1 : 0}]
            if {$read != $bit} {
                incr errors
            }
            incr k
        }
        lappend tally $errors
    }
    set best [tcl::mathfunc::min {*}$tally]
    set widest 0
    set middle 0
    set run 0
    for {set shift 0} {$shift <= $latencies} {incr shift} {
        if {[lindex $tally $shift] == $best} {
            incr run
            if {$run > $widest} {
                set widest $run
                set middle [expr {$shift - ($run - 1) / 2.0}]
            }
        } else {
            set run 0
        }
    }
    return [list $best [expr {$middle * $step}]]
}

# Vertical eye opening: least one minus greatest zero, at the best phase.
# Returns {opening latency}; a closed eye gives a negative opening.
proc measure::eye_height {times signal bits first_edge bit_time max_latency {step 10e-12}} {
    check_series $times $signal "the slicer input"
    set ones [lsearch -all -exact $bits 1]
    set zeros [lsearch -all -exact $bits 0]
    if {[llength $ones] == 0 || [llength $zeros] == 0} {
        error "measure: an eye needs both ones and zeros"
    }
    set count [llength $bits]
    set to [expr {$first_edge + $count * $bit_time + $max_latency}]
    set grid [resample $times $signal $first_edge $to $step]
    set per_bit [expr {$bit_time / $step}]
    set best {}
    set best_latency {}
    set latencies [expr {int(round($max_latency / $step))}]
    for {set shift 0} {$shift <= $latencies} {incr shift} {
        set low Inf
        foreach k $ones {
            set low [expr {min($low, [lindex $grid [expr {int(round($k * $per_bit)) + $shift}]])}]
        }
        set high -Inf
        foreach k $zeros {
            set high [expr {max($high, [lindex $grid [expr {int(round($k * $per_bit)) + $shift}]])}]
        }
        set opening [expr {$low - $high}]
        if {$best eq {} || $opening > $best} {
            set best $opening
            set best_latency [expr {$shift * $step}]
        }
    }
    return [list $best $best_latency]
}

# Phase margin from loop-gain points {frequency magnitude_db phase_deg}.
# The phase is that of the loop gain whose -180 degrees is instability.
proc measure::phase_margin {points} {
    if {[llength $points] < 2} {
        error "measure: a loop gain needs at least two frequencies"
    }
    set previous {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "measure: loop-gain point '$point' is not frequency, dB and degrees"
        }
        lassign $point frequency gain phase
        foreach value $point {
            if {![string is double -strict $value]} {
                error "measure: loop-gain point '$point' holds a non-number"
            }
        }
        if {$previous ne {}} {
            lassign $previous f0 g0 p0
            if {$g0 >= 0 && $gain < 0} {
                set share [expr {$g0 / ($g0 - $gain)}]
                set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
                set at_crossing [expr {$p0 + $share * ($phase - $p0)}]
                return [list [expr {180.0 + $at_crossing}] $crossing]
            }
        }
        set previous $point
    }
    error "measure: the loop gain never crosses 0 dB between [lindex $points 0 0] and [lindex $points end 0] Hz"
}

# How many steps past start the window from..start can grow, one step at a
# time, before its peak to peak exceeds limit. Returns a count from 0 to count,
# or -1 when from..start alone is over the limit.
proc measure::steps_within {times values from start step count limit} {
    check_series $times $values "a growing window"
    if {$start < $from} {
        error "measure: a growing window must start ($from) before its first step ($start)"
    }
    if {![string is integer -strict $count] || $count < 0 || $step <= 0} {
        error "measure: a growing window needs a positive step and a count of steps, not $step and $count"
    }
    lassign [extremes $times $values $from $start] low high
    if {$high - $low > $limit} {
        return -1
    }
    for {set k 1} {$k <= $count} {incr k} {
        set left [expr {$start + ($k - 1) * $step}]
        lassign [extremes $times $values $left [expr {$left + $step}]] step_low step_high
        set low [expr {min($low, $step_low)}]
        set high [expr {max($high, $step_high)}]
        if {$high - $low > $limit} {
            return [expr {$k - 1}]
        }
    }
    return $count
}

# Longest length such that it and every shorter one passed, from {length passed}
# pairs in any order; 0 when the shortest failed
proc measure::longest_passing {results} {
    if {[llength $results] == 0} {
        error "measure: no run lengths to judge"
    }
    foreach result $results {
        if {[llength $result] != 2 || ![string is integer -strict [lindex $result 0]] || [lindex $result 1] ni {0 1}} {
            error "measure: '$result' is not a run length and a pass flag"
        }
    }
    set longest 0
    foreach result [lsort -integer -index 0 $results] {
        lassign $result length passed
        if {!$passed} {
            break
        }
        set longest $length
    }
    return $longest
}

# Earliest sample time, from from + window on, at which the peak to peak over
# the window just before it exceeds limit; {} when it never does. The extremes
# are kept in two monotonic queues, so a long waveform costs one pass.
proc measure::swing_return {times values from window limit} {
    check_series $times $values "the swing"
    if {$window <= 0} {
        error "measure: a swing window must be positive, not $window"
    }
    set last [expr {[llength $times] - 1}]
    set first [index_at $times $from]
    set highs [lrepeat [llength $times] 0]
    set lows [lrepeat [llength $times] 0]
    set high_head 0
    set high_tail 0
    set low_head 0
    set low_tail 0
    for {set j $first} {$j <= $last} {incr j} {
        set value [lindex $values $j]
        while {$high_tail > $high_head && [lindex $values [lindex $highs $high_tail-1]] <= $value} {
            incr high_tail -1
        }
        lset highs $high_tail $j
        incr high_tail
        while {$low_tail > $low_head && [lindex $values [lindex $lows $low_tail-1]] >= $value} {
            incr low_tail -1
        }
        lset lows $low_tail $j
        incr low_tail

        set time [lindex $times $j]
        if {$time < $from + $window} {
            continue
        }
        set lower [expr {$time - $window}]
        while {[lindex $times [lindex $highs $high_head]] < $lower} {
            incr high_head
        }
        while {[lindex $times [lindex $lows $low_head]] < $lower} {
            incr low_head
        }
        set at_lower [value_at $times $values $lower]
        set high [expr {max($at_lower, [lindex $values [lindex $highs $high_head]])}]
        set low [expr {min($at_lower, [lindex $values [lindex $lows $low_head]])}]
        if {$high - $low > $limit} {
            return $time
        }
    }
    return {}
}

# The samples from time on, the first one interpolated at time
proc measure::from_time {times values time} {
    set i [index_at $times $time]
    set kept [lrange $values $i+1 end]
    if {[lindex $times $i+1] ne {} && [lindex $times $i+1] == $time} {
        return [list [lrange $times $i+1 end] $kept]
    }
    return [list [linsert [lrange $times $i+1 end] 0 $time] [linsert $kept 0 [value_at $times $values $time]]]
}

# Lock after en rises at wake, in seconds from wake. While the tails are off
# both detector outputs sit at the supply and vctrl stands still, which the
# chain's lock condition takes for lock, so the search starts only once the
# slicer input swings by more than swing_limit peak to peak over swing_window.
# Two bit times hold a whole one and a whole zero of the 1010 preamble at any
# latency, so the window sees the full swing; one bit time can straddle an edge
# and see half of it. A run whose swing never returns, or that never locks,
# reports its full length from wake.
proc measure::wake_lock_time {times detector control slicer wake preamble_end {swing_window 10e-9} {swing_limit 0.08} {window 200e-9} {det_tolerance 0.015} {control_tolerance 0.05} {step 1e-9}} {
    check_series $times $detector "the detector"
    check_series $times $control "the control"
    check_series $times $slicer "the slicer input"
    foreach value $slicer {
        if {![string is double -strict $value]} {
            error "measure: the slicer input holds '$value', not a number"
        }
    }
    set end [lindex $times end]
    if {$wake < [lindex $times 0] || $wake >= $preamble_end || $preamble_end > $end} {
        error "measure: en rises at $wake, which must lie within the waveform ([lindex $times 0] to $end) and before the preamble ends at $preamble_end"
    }
    set length [expr {$end - $wake}]
    set back [swing_return $times $slicer $wake $swing_window $swing_limit]
    if {$back eq {} || $back > $preamble_end - $window} {
        return $length
    }
    lassign [from_time $times $detector $back] kept_times kept_detector
    lassign [from_time $times $control $back] kept_times kept_control
    set lock [lock_time $kept_times $kept_detector $kept_control $preamble_end $window $det_tolerance $control_tolerance $step]
    return [expr {$lock - $wake}]
}

# First time from from on at which values rise through level, interpolated
proc measure::rising_crossing {times values level from} {
    check_series $times $values "a rising edge"
    set i [index_at $times $from]
    set last [expr {[llength $times] - 1}]
    for {} {$i < $last} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    error "measure: the signal never rises through $level after $from"
}
