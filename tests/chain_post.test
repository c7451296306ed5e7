package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl pattern.tcl]
source [file join $root tests signals.tcl]

# Chain tables with known figures

# The detector sits 50 mV off until 1.2 us, so its 200 ns average comes within
# 15 mV at 1.34 us. The control rises 30 mV over the PRBS7 and 40 mV more over
# the run of ones. One weak one and one weak zero leave a 150 mV eye.
proc chain_table {folder bit_ns} {
    set bit_time [expr {$bit_ns * 1e-9}]
    set first_edge 2e-6
    set prbs_end [expr {$first_edge + 127 * $bit_time}]
    set run_end [expr {$prbs_end + $pattern::run_bits * $bit_time}]
    set bits [concat [pattern::prbs7] [lrepeat $pattern::run_bits 1]]
    set times [signals::times 0 [expr {$run_end + 20e-9}] 0.25e-9]

    set ones [lsearch -all -exact [pattern::prbs7] 1]
    set zeros [lsearch -all -exact [pattern::prbs7] 0]
    set levels [dict create [lindex $ones 20] 0.1 [lindex $zeros 30] -0.05]
    set slicer [signals::nrz $times $bits $first_edge $bit_time 0.3 -0.3 0.5e-9 1.5e-9 $levels]
    set data [signals::nrz $times $bits $first_edge $bit_time 1.8 0.0 0.0 3.0e-9]

    file mkdir $folder
    set handle [open [file join $folder chain.dat] w]
    puts $handle " time det slicer control data supply current"
    foreach time $times level $slicer bit $data {
        set det [expr {$time < 1.2e-6 ? 0.05 : 0.0}]
        if {$time < $first_edge} {
            set control 0.9
        } elseif {$time < $prbs_end} {
            set control [expr {0.9 + 0.03 * ($time - $first_edge) / ($prbs_end - $first_edge)}]
        } elseif {$time < $run_end} {
            set control [expr {0.93 + 0.04 * ($time - $prbs_end) / ($run_end - $prbs_end)}]
        } else {
            set control 0.97
        }
        puts $handle [format " %.12e %.6e %.6e %.6e %.6e %.6e %.6e" $time $det \
            [expr {-$det + $level}] $control $bit 1.8 0.01]
    }
    close $handle
}

proc post {folder args} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set figures {}
    foreach line [split [exec tclsh [file join $root benches chain_post.tcl] {*}$args] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc rounded {figures names format} {
    lmap name $names {format $format [dict get $figures $name]}
}

set fast [file join [temporaryDirectory] chain_400]
set slow [file join [temporaryDirectory] chain_200]
chain_table $fast 2.5
chain_table $slow 5.0
set names {lock_us bit_errors run_errors eye_mv ripple_mv ripple_run_mv ctrl_margin_v vctrl_lock_v idd_ma}

test chain-post-1 {a 400 Mb/s table read at 2.5 ns a bit} -body {
    set figures [post $fast --bit-ns 2.5]
    list {*}[rounded $figures $names %.3f] [expr {abs([dict get $figures data_latency_ns] - 3.0) < 0.2}]
} -result {1.340 0.000 0.000 150.000 30.000 70.000 0.870 0.900 10.000 1}

test chain-post-2 {a 200 Mb/s table read at the default 5 ns gives the same figures} -body {
    set figures [post $slow]
    list {*}[rounded $figures $names %.3f] [expr {abs([dict get $figures data_latency_ns] - 3.0) < 0.2}]
} -result {1.340 0.000 0.000 150.000 30.000 70.000 0.870 0.900 10.000 1}

test chain-post-3 {the wrong bit time reads errors, or fails on a table too short for it} -body {
    set figures [post $slow --bit-ns 2.5]
    list [expr {[dict get $figures bit_errors] >= 30}] [catch {post $fast} message] \
        [string match *outside* $message]
} -result {1 1 1}

test chain-post-4 {a bit time that does not divide the preamble is refused} -body {
    post $fast --bit-ns 3
} -returnCodes error -match glob -result {*does not divide the 2 us preamble*}

test chain-post-5 {a missing bit time or an unknown option is refused} -body {
    list [catch {post $fast --bit-ns} first] [string match {*not a positive number*} $first] \
        [catch {post $fast --rate 400} second] [string match *usage* $second]
} -result {1 1 1 1}

test chain-post-6 {a run folder without a table fails} -body {
    post [file join [temporaryDirectory] no_run] --bit-ns 2.5
} -returnCodes error -match glob -result {*no readable file*}

file delete -force $fast $slow
cleanupTests
