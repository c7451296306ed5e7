package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl pattern.tcl]
source [file join $root tests signals.tcl]

# Lock cases

proc square_detector {times swing offset_until offset} {
    set values {}
    foreach time $times {
        set phase [expr {int(floor($time / 5e-9)) % 2}]
        set value [expr {$phase ? $swing : -$swing}]
        if {$time < $offset_until} {
            set value [expr {$value + $offset}]
        }
        lappend values $value
    }
    return $values
}

set lock_times [signals::times 0 2.635e-6 0.5e-9]

test lock-1 {locked at 1.5 us, then a skewed 90 mV ripple over the data} -body {
    set detector [square_detector $lock_times 0.39 1.2e-6 0.1]
    set control {}
    foreach time $lock_times {
        if {$time < 1.5417e-6} {
            set value [expr {0.3 + 1.2e6 * $time}]
        } else {
            set value [expr {0.3 + 1.2e6 * 1.5417e-6}]
        }
        if {$time > 2.0e-6} {
            set into [expr {fmod($time - 2.0e-6, 120e-9)}]
            set value [expr {$value + ($into < 20e-9 ? 0.09 * $into / 20e-9 : 0.09 * (1 - ($into - 20e-9) / 100e-9))}]
        }
        lappend control $value
    }
    set lock [measure::lock_time $lock_times $detector $control 2.0e-6]
    expr {abs($lock - 1.5e-6) < 2e-9}
} -result 1

test lock-2 {a control still ramping at 2 us is not locked} -body {
    set detector [square_detector $lock_times 0.39 0 0]
    set control {}
    foreach time $lock_times {
        lappend control [expr {0.3 + 0.6e6 * $time}]
    }
    measure::lock_time $lock_times $detector $control 2.0e-6
} -result 2.635e-6

test lock-3 {a flat control with an 80 mV detector average is not locked} -body {
    set detector [square_detector $lock_times 0.39 3e-6 0.08]
    set control [lrepeat [llength $lock_times] 0.9]
    measure::lock_time $lock_times $detector $control 2.0e-6
} -result 2.635e-6

test lock-4 {a 20 mV average is outside the 15 mV band, a 10 mV one inside} -body {
    set control [lrepeat [llength $lock_times] 0.9]
    set outside [measure::lock_time $lock_times [square_detector $lock_times 0.39 3e-6 0.02] $control 2.0e-6]
    set inside [measure::lock_time $lock_times [square_detector $lock_times 0.39 3e-6 0.01] $control 2.0e-6]
    list $outside [expr {abs($inside - 200e-9) < 2e-9}]
} -result {2.635e-6 1}

test lock-5 {a control that settles 60 mV from its end mean is not locked until it moves in} -body {
    set detector [square_detector $lock_times 0.39 0 0]
    set control {}
    foreach time $lock_times {
        lappend control [expr {$time < 1.0e-6 ? 0.96 : 0.9}]
    }
    set lock [measure::lock_time $lock_times $detector $control 2.0e-6]
    expr {abs($lock - 1.0e-6) < 2e-9}
} -result 1

test lock-7 {a carrier residue on the detector does not alias into its average} -body {
    # 4 GHz lands on every 1 ns grid point at its crest
    set times [signals::times 0 2.1e-6 10e-12]
    set detector [lmap time $times {expr {0.12 * cos(2 * 3.141592653589793 * 4.0e9 * $time) + ($time < 1.0e-6 ? 0.05 : 0.0)}}]
    set control [lrepeat [llength $times] 1.0]
    set lock [measure::lock_time $times $detector $control 2.0e-6]
    expr {abs($lock - 1.14e-6) < 5e-9}
} -result 1

test lock-6 {a window that does not fit before the preamble end fails} -body {
    measure::lock_time {0 1e-7} {0 0} {0 0} 1e-7
} -returnCodes error -match glob -result {*within one window*}

# Ripple, margin and mean

set slow_times [signals::times 0 1e-6 1e-9]

test ripple-1 {peak to peak of a triangle, measured inside its window only} -body {
    set values {}
    foreach time $slow_times {
        set value [expr {$time < 0.5e-6 ? 0.5 : 1.0 + 0.04 * sin(2 * 3.141592653589793 * 10e6 * $time)}]
        lappend values $value
    }
    format %.4f [measure::peak_to_peak $slow_times $values 0.5e-6 1e-6]
} -result 0.0800

test margin-1 {margin to the lower rail when the control sits low} -body {
    set values [lmap time $slow_times {expr {0.3 + 0.05 * sin(2 * 3.141592653589793 * 4e6 * $time)}}]
    format %.3f [measure::rail_margin $slow_times $values 0 1e-6 1.8]
} -result 0.250

test margin-2 {margin to the upper rail when the control sits high} -body {
    set values [lmap time $slow_times {expr {1.5 + 0.05 * sin(2 * 3.141592653589793 * 4e6 * $time)}}]
    format %.3f [measure::rail_margin $slow_times $values 0 1e-6 1.8]
} -result 0.250

test margin-3 {the nearer rail wins when the low side comes first or last} -body {
    set falling [lmap time $slow_times {expr {1.7 - 1.5e6 * $time}}]
    set rising [lmap time $slow_times {expr {0.2 + 1.5e6 * $time}}]
    list [format %.3f [measure::rail_margin $slow_times $falling 0 1e-6 1.8]] \
        [format %.3f [measure::rail_margin $slow_times $rising 0 1e-6 1.62]]
} -result {0.100 -0.080}

test mean-1 {mean of a sine on an offset, and of a step} -body {
    set sine [lmap time $slow_times {expr {0.012 + 0.4 * sin(2 * 3.141592653589793 * 20e6 * $time)}}]
    set step [lmap time $slow_times {expr {$time < 0.75e-6 ? 0.0 : 8e-3}}]
    list [format %.4f [measure::mean $slow_times $sine 0 1e-6]] [format %.4f [measure::mean $slow_times $step 0.5e-6 1e-6]]
} -result {0.0120 0.0040}

# Bit errors and eye

set bits [pattern::prbs7]
set data_times [signals::times 0 700e-9 5e-12]

test errors-1 {clean data with 1.23 ns of latency} -body {
    set output [signals::nrz $data_times $bits 10e-9 5e-9 1.8 0.0 100e-12 1.23e-9]
    lassign [measure::bit_errors $data_times $output $bits 10e-9 5e-9 0.9 10e-9] errors latency
    list $errors [expr {$latency > 1.0e-9 && $latency < 3.0e-9}]
} -result {0 1}

test errors-2 {inverted data counts as errors} -body {
    set inverted [lmap bit $bits {expr {1 - $bit}}]
    set output [signals::nrz $data_times $inverted 10e-9 5e-9 1.8 0.0 100e-12 1.0e-9]
    lassign [measure::bit_errors $data_times $output $bits 10e-9 5e-9 0.9 10e-9] errors
    expr {$errors >= 50}
} -result 1

test errors-3 {one flipped bit is one error} -body {
    set flipped [lreplace $bits 40 40 [expr {1 - [lindex $bits 40]}]]
    set output [signals::nrz $data_times $flipped 10e-9 5e-9 1.8 0.0 100e-12 0.8e-9]
    lindex [measure::bit_errors $data_times $output $bits 10e-9 5e-9 0.9 10e-9] 0
} -result 1

test errors-4 {data two bits late is found within the latency range} -body {
    set output [signals::nrz $data_times $bits 10e-9 5e-9 1.8 0.0 100e-12 10.2e-9]
    measure::bit_errors $data_times $output $bits 10e-9 5e-9 0.9 15e-9
} -match glob -result {0 *}

test eye-1 {opening set by a weak one and a weak zero} -body {
    set ones [lsearch -all -exact $bits 1]
    set zeros [lsearch -all -exact $bits 0]
    set levels [dict create [lindex $ones 20] 0.2 [lindex $zeros 30] -0.25]
    set signal [signals::nrz $data_times $bits 10e-9 5e-9 0.3 -0.3 1e-9 0.7e-9 $levels]
    format %.3f [lindex [measure::eye_height $data_times $signal $bits 10e-9 5e-9 5e-9] 0]
} -result 0.450

test eye-2 {the worst is found whichever weak bit comes first} -body {
    set ones [lsearch -all -exact $bits 1]
    set zeros [lsearch -all -exact $bits 0]
    set early [dict create [lindex $zeros 2] -0.1 [lindex $ones end] 0.28]
    set late [dict create [lindex $ones 1] 0.28 [lindex $zeros end] -0.1]
    set first [signals::nrz $data_times $bits 10e-9 5e-9 0.3 -0.3 1e-9 0.7e-9 $early]
    set second [signals::nrz $data_times $bits 10e-9 5e-9 0.3 -0.3 1e-9 0.7e-9 $late]
    list [format %.3f [lindex [measure::eye_height $data_times $first $bits 10e-9 5e-9 5e-9] 0]] \
        [format %.3f [lindex [measure::eye_height $data_times $second $bits 10e-9 5e-9 5e-9] 0]]
} -result {0.380 0.380}

test eye-3 {inverted data closes the eye} -body {
    set signal [signals::nrz $data_times $bits 10e-9 5e-9 -0.3 0.3 1e-9 0.7e-9]
    expr {[lindex [measure::eye_height $data_times $signal $bits 10e-9 5e-9 5e-9] 0] < 0}
} -result 1

test eye-4 {a sample outside the waveform fails} -body {
    measure::eye_height {0 1e-9 2e-9} {0 0.1 0.2} {1 0} 0 5e-9 1e-9
} -returnCodes error -match glob -result {*outside the waveform*}

# Phase margin

proc integrator_with_pole {crossing pole} {
    set points {}
    foreach decade {-2 -1.5 -1 -0.5 -0.2 -0.1 0 0.1 0.2 0.5 1} {
        set frequency [expr {$crossing * 10 ** $decade}]
        set magnitude [expr {($crossing / $frequency) / sqrt(1 + ($frequency / $pole) ** 2)}]
        set phase [expr {-90.0 - atan($frequency / $pole) * 180 / 3.141592653589793}]
        lappend points [list $frequency [expr {20 * log10($magnitude)}] $phase]
    }
    return $points
}

test margin-phase-1 {integrator with its pole at the unity-gain frequency} -body {
    set result [measure::phase_margin [integrator_with_pole 1e6 1e6]]
    list [expr {abs([lindex $result 0] - 51.83) < 1.0}] [expr {abs([lindex $result 1] / 0.786e6 - 1) < 0.05}]
} -result {1 1}

test margin-phase-2 {a far pole leaves about 90 degrees} -body {
    set result [measure::phase_margin [integrator_with_pole 1e6 100e6]]
    expr {abs([lindex $result 0] - 89.4) < 1.0}
} -result 1

test margin-phase-3 {no crossover fails, with no margin} -body {
    measure::phase_margin {{1e3 -3 -95} {1e6 -20 -120} {1e9 -60 -170}}
} -returnCodes error -match glob -result {*never crosses 0 dB*}

test margin-phase-4 {a garbled point fails} -body {
    measure::phase_margin {{1e3 20 -95} {1e6 nan? -120}}
} -returnCodes error -match glob -result {*non-number*}

# Long runs of one tone

proc run_control {times start slope} {
    lmap time $times {expr {$time < $start ? 1.0 + 0.01 * sin(2 * 3.141592653589793 * 20e6 * $time) : 1.0 + $slope * ($time - $start)}}
}

set run_times [signals::times 0 1e-6 0.5e-9]

test within-1 {a 20 mV ripple then 0.29 V/us reaches 100 mV after 62 bits of 5 ns} -body {
    measure::steps_within $run_times [run_control $run_times 0.5e-6 0.29e6] 0 0.5e-6 5e-9 100 0.1
} -result 62

test within-2 {the same answer for a run that pulls the control down} -body {
    measure::steps_within $run_times [run_control $run_times 0.5e-6 -0.29e6] 0 0.5e-6 5e-9 100 0.1
} -result 62

test within-3 {a run shorter than the limit keeps its full count, a window already over it gives -1} -body {
    set control [run_control $run_times 0.5e-6 0.3e6]
    list [measure::steps_within $run_times $control 0 0.5e-6 5e-9 40 0.1] \
        [measure::steps_within $run_times $control 0 0.5e-6 5e-9 40 0.015]
} -result {40 -1}

test within-4 {a window that starts after its first step fails} -body {
    measure::steps_within $run_times [run_control $run_times 0.5e-6 0.3e6] 0.6e-6 0.5e-6 5e-9 10 0.1
} -returnCodes error -match glob -result {*must start*}

test within-5 {a garbled count fails} -body {
    measure::steps_within $run_times [run_control $run_times 0.5e-6 0.3e6] 0 0.5e-6 5e-9 ten 0.1
} -returnCodes error -match glob -result {*count of steps*}

test longest-1 {the first failure ends the ladder, in either order of listing} -body {
    list [measure::longest_passing {{36 1} {44 1} {52 0}}] [measure::longest_passing {{52 0} {44 1} {36 1}}] \
        [measure::longest_passing {{44 0} {36 1} {52 1}}]
} -result {44 44 36}

test longest-2 {a failure at the shortest length gives 0} -body {
    measure::longest_passing {{36 0} {44 1}}
} -result 0

test longest-3 {a missing or garbled result fails} -body {
    list [catch {measure::longest_passing {}}] [catch {measure::longest_passing {{36 yes}}}]
} -result {1 1}

# Lock after a warm start

# 1010 at 200 Mb/s on the slicer input from back on, flat at zero before, as
# when both detector outputs sit at the supply
proc wake_slicer {times back swing} {
    lmap time $times {
        expr {$time < $back ? 0.0 : (int(floor(($time - $back) / 5e-9)) % 2 ? -$swing : $swing)}
    }
}

proc wake_detector {slicer times offset_until offset} {
    lmap value $slicer time $times {expr {-$value + ($time < $offset_until ? $offset : 0.0)}}
}

set wake_times [signals::times 0 2.0e-6 0.5e-9]

test wake-1 {a flat zero detector, a still control and no swing are not a lock} -body {
    # a 30 mV carrier residue is no swing
    set slicer [lmap time $wake_times {expr {0.015 * sin(2 * 3.141592653589793 * 4.0e9 * $time)}}]
    set detector [lrepeat [llength $wake_times] 0.0]
    set control [lrepeat [llength $wake_times] 0.9]
    set chain [measure::lock_time $wake_times $detector $control 1.3e-6]
    set wake [measure::wake_lock_time $wake_times $detector $control $slicer 0.3e-6 1.3e-6]
    list [expr {$chain < 0.3e-6}] [expr {abs($wake - 1.7e-6) < 1e-12}]
} -result {1 1}

# the swing window's start in place of its end reads 10 ns early here
test wake-2 {the swing back 50 ns after en, then a settled loop, locks one window later} -body {
    set slicer [wake_slicer $wake_times 0.35e-6 0.3]
    set detector [wake_detector $slicer $wake_times 0 0]
    set control [lrepeat [llength $wake_times] 0.9]
    set lock [measure::wake_lock_time $wake_times $detector $control $slicer 0.3e-6 1.3e-6]
    expr {abs($lock - 0.25e-6) < 2e-9}
} -result 1

test wake-3 {a 40 mV detector average until 0.7 us holds the lock to 0.525 us from en} -body {
    # the window's average falls to 15 mV once 75 ns of the offset are left in
    # it; a doubled window reads 0.65 us and a time from zero 0.825 us
    set slicer [wake_slicer $wake_times 0.34e-6 0.3]
    set detector [wake_detector $slicer $wake_times 0.7e-6 0.04]
    set control [lmap time $wake_times {expr {$time < 0.6e-6 ? 1.05 - 0.667e6 * ($time - 0.3e-6) : 0.85}}]
    set lock [measure::wake_lock_time $wake_times $detector $control $slicer 0.3e-6 1.3e-6]
    expr {abs($lock - 0.525e-6) < 2e-9}
} -result 1

test wake-4 {the swing window's end is the time the swing is back} -body {
    set slicer [wake_slicer $wake_times 0.4e-6 0.3]
    set back [measure::swing_return $wake_times $slicer 0.3e-6 10e-9 0.08]
    list [expr {abs($back - 0.4e-6) < 1e-12}] [measure::swing_return $wake_times $slicer 0.3e-6 10e-9 0.7]
} -result {1 {}}

test wake-5 {a swing back too late for one window before the preamble end reports the full length} -body {
    set slicer [wake_slicer $wake_times 1.15e-6 0.3]
    set detector [wake_detector $slicer $wake_times 0 0]
    set control [lrepeat [llength $wake_times] 0.9]
    set lock [measure::wake_lock_time $wake_times $detector $control $slicer 0.3e-6 1.3e-6]
    expr {abs($lock - 1.7e-6) < 1e-12}
} -result 1

test wake-6 {a short slicer column, a garbled sample or en after the preamble fails} -body {
    set slicer [wake_slicer $wake_times 0.35e-6 0.3]
    set detector [wake_detector $slicer $wake_times 0 0]
    set control [lrepeat [llength $wake_times] 0.9]
    set garbled [lreplace $slicer 900 900 nan?]
    list [catch {measure::wake_lock_time $wake_times $detector $control [lrange $slicer 0 end-1] 0.3e-6 1.3e-6} short] \
        [string match {*slicer input*} $short] \
        [catch {measure::wake_lock_time $wake_times $detector $control $garbled 0.3e-6 1.3e-6}] \
        [catch {measure::wake_lock_time $wake_times $detector $control $slicer 1.4e-6 1.3e-6} late] \
        [string match {*before the preamble ends*} $late]
} -result {1 1 1 1 1}

test rising-1 {an edge is found between samples, and only after from} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    set values {0 1.8 0 0 1.8 1.8}
    list [expr {abs([measure::rising_crossing $times $values 0.9 0] - 0.5e-9) < 1e-15}] \
        [expr {abs([measure::rising_crossing $times $values 0.9 1.5e-9] - 3.5e-9) < 1e-15}]
} -result {1 1}

test rising-2 {a signal that never rises fails} -body {
    measure::rising_crossing {0 1e-9 2e-9} {1.8 0.9 0} 0.9 0
} -returnCodes error -match glob -result {*never rises*}

# Figures of the wake and hold tables

source [file join $root tcl chain_figures.tcl]

proc write_table {path columns rows} {
    set handle [open $path w]
    puts $handle " [join $columns { }]"
    foreach row $rows {
        puts $handle " [join [lmap value $row {format %.12e $value}] { }]"
    }
    close $handle
}

# en rises at 300.5 ns and the swing is back at 350 ns; the detector sits
# 40 mV off until 0.7 us, so the lock is at 0.825 us. One weak one and one weak
# zero leave a 150 mV eye over the PRBS7.
test wake-figures-1 {a wake table with known lock, swing, eye and errors} -body {
    set times [signals::times 0 2.0e-6 0.25e-9]
    set bits [pattern::wake_packet]
    set ones [lsearch -all -exact $bits 1]
    set zeros [lsearch -all -exact $bits 0]
    set levels [dict create [lindex $ones 120] 0.1 [lindex $zeros 130] -0.05]
    set slicer [signals::nrz $times $bits 0.3e-6 5e-9 0.3 -0.3 0.5e-9 1.5e-9 $levels]
    set data [signals::nrz $times [pattern::prbs7] 1.3e-6 5e-9 1.8 0.0 0.0 3.0e-9]
    set rows {}
    foreach time $times level $slicer bit $data {
        set level [expr {$time < 0.35e-6 ? 0.0 : $level}]
        set det [expr {-$level + ($time < 0.7e-6 ? 0.04 : 0.0)}]
        set enable [expr {$time < 0.3e-6 ? 0.0 : min(1.8, 1.8 * ($time - 0.3e-6) / 1e-9)}]
        lappend rows [list $time $det $level 0.9 $bit 1.8 $enable]
    }
    set path [file join [temporaryDirectory] wake.dat]
    write_table $path {time det slicer control data supply enable} $rows
    set figures [chain::wake_figures $path]
    file delete $path
    list [format %.4f [dict get $figures wake_lock_us]] [format %.2f [dict get $figures wake_swing_ns]] \
        [dict get $figures wake_bit_errors] [format %.1f [dict get $figures wake_eye_mv]] \
        [format %.3f [dict get $figures wake_vctrl_lock_v]] [format %.3f [dict get $figures wake_vctrl_start_v]]
} -result {0.5245 49.50 0 150.0 0.900 0.900}

test wake-figures-2 {a table whose en never rises fails} -body {
    set path [file join [temporaryDirectory] wake.dat]
    set times [signals::times 0 2.0e-6 1e-9]
    write_table $path {time det slicer control data supply enable} [lmap time $times {list $time 0 0 0.9 0 1.8 0}]
    chain::wake_figures $path
} -cleanup {
    file delete [file join [temporaryDirectory] wake.dat]
} -returnCodes error -match glob -result {*never rises*}

# hold at 1 from 2 us; vctrl drifts 4 mV over the 5 us of ones
test hold-figures-1 {a hold table with known drift, errors and lock} -body {
    set times [signals::times 0 8.3e-6 0.25e-9]
    set bits [concat [pattern::prbs7] [lrepeat 1000 1] [pattern::prbs7]]
    set slicer [signals::nrz $times $bits 2e-6 5e-9 0.3 -0.3 0.5e-9 1.5e-9]
    set data [signals::nrz $times $bits 2e-6 5e-9 1.8 0.0 0.0 3.0e-9]
    set rows {}
    foreach time $times level $slicer bit $data {
        set det [expr {$time < 1.2e-6 ? 0.05 : 0.0}]
        set control [expr {0.9 + 0.004 * min(1.0, max(0.0, ($time - 2.635e-6) / 5e-6))}]
        lappend rows [list $time $det $level $control $bit 1.8]
    }
    set path [file join [temporaryDirectory] hold_chain.dat]
    write_table $path {time det slicer control data supply} $rows
    set figures [chain::hold_figures $path]
    file delete $path
    list [dict get $figures hold_bit_errors] [format %.3f [dict get $figures hold_drift_mv]] \
        [format %.3f [dict get $figures hold_lock_us]] [format %.1f [dict get $figures hold_span_mv]]
} -result {0 3.996 1.340 4.0}

cleanupTests
