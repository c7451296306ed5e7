#!/usr/bin/env tclsh
# Figures of the run-length sweep, from the table the deck wrote into its run folder
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl waveform.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl pattern.tcl]

set bit_time 5e-9
set preamble_end [expr {$pattern::preamble_bits * $bit_time}]
set window 200e-9
set max_latency 10e-9
set ripple_limit 0.1

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "run_length_post: SIGNOFF_DIR is not set, so there is no run to read"
    exit 1
}
set table [waveform::read [file join $env(SIGNOFF_DIR) run_length.dat] {time det control data supply}]
dict with table {}
set bits [pattern::run_ladder $pattern::ladder]
set vdd [measure::mean $time $supply $preamble_end [lindex $time end]]

puts [format "lock_us = %.6g" [expr {[measure::lock_time $time $det $control $preamble_end $window] * 1e6}]]

# Each run is judged over the reference PRBS7 before it, the run and the PRBS7
# after it, for peak to peak and errors, so that a pull that the run leaves
# behind shows. The peak to peak without the PRBS7 after it, as the chain's
# long-run row takes it, is printed too, with the number of bits of the run
# that it stays inside the limit for.
set results {1 {} 0 {}}
foreach run [pattern::ladder_runs $pattern::ladder] {
    dict with run {}
    set name [expr {$tone ? "ones" : "zeros"}]_$length
    set from [expr {$before * $bit_time}]
    set run_start [expr {$start * $bit_time}]
    set run_end [expr {($start + $length) * $bit_time}]
    set ripple [measure::peak_to_peak $time $control $from [expr {$end * $bit_time}]]
    set errors [lindex [measure::bit_errors $time $data [lrange $bits $before [expr {$end - 1}]] $from $bit_time [expr {$vdd / 2}] $max_latency] 0]
    dict lappend results $tone [list $length [expr {$errors == 0 && $ripple <= $ripple_limit}]]
    puts [format "%s_ripple_mv = %.6g" $name [expr {$ripple * 1e3}]]
    puts [format "%s_errors = %d" $name $errors]
    puts [format "%s_run_only_mv = %.6g" $name [expr {[measure::peak_to_peak $time $control $from $run_end] * 1e3}]]
    puts [format "%s_within_bits = %d" $name [measure::steps_within $time $control $from $run_start $bit_time $length $ripple_limit]]
}
puts "longest_ones = [measure::longest_passing [dict get $results 1]]"
puts "longest_zeros = [measure::longest_passing [dict get $results 0]]"
