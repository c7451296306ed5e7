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

cleanupTests
