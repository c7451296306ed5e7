#!/usr/bin/env tclsh
# Figures of one chain run, from the table the deck wrote into its run folder
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl waveform.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl pattern.tcl]

set bit_time 5e-9
set preamble_end [expr {$pattern::preamble_bits * $bit_time}]
set prbs_end [expr {$preamble_end + 127 * $bit_time}]
set run_end [expr {$prbs_end + $pattern::run_bits * $bit_time}]
set window 200e-9
set max_latency 10e-9

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "chain_post: SIGNOFF_DIR is not set, so there is no run to read"
    exit 1
}
set table [waveform::read [file join $env(SIGNOFF_DIR) chain.dat] {time det slicer control data supply current}]
dict with table {}
set vdd [measure::mean $time $supply $preamble_end $prbs_end]
set bits [pattern::prbs7]
set bits_with_run [concat $bits [lrepeat $pattern::run_bits 1]]

set lock [measure::lock_time $time $det $control $preamble_end $window]
lassign [measure::bit_errors $time $data $bits $preamble_end $bit_time [expr {$vdd / 2}] $max_latency] errors latency
set run_errors [lindex [measure::bit_errors $time $data $bits_with_run $preamble_end $bit_time [expr {$vdd / 2}] $max_latency] 0]
lassign [measure::eye_height $time $slicer $bits $preamble_end $bit_time $max_latency] eye phase

foreach {name value} [list \
    lock_us [expr {$lock * 1e6}] \
    bit_errors $errors \
    eye_mv [expr {$eye * 1e3}] \
    ripple_mv [expr {[measure::peak_to_peak $time $control $preamble_end $prbs_end] * 1e3}] \
    ctrl_margin_v [measure::rail_margin $time $control $preamble_end $prbs_end $vdd] \
    idd_ma [expr {[measure::mean $time $current $preamble_end $prbs_end] * 1e3}] \
    det_avg_mv [expr {[measure::mean $time $det [expr {$preamble_end - $window}] $preamble_end] * 1e3}] \
    vctrl_lock_v [measure::mean $time $control [expr {$preamble_end - $window}] $preamble_end] \
    ripple_run_mv [expr {[measure::peak_to_peak $time $control $preamble_end $run_end] * 1e3}] \
    run_errors $run_errors \
    data_latency_ns [expr {$latency * 1e9}] \
    eye_phase_ns [expr {$phase * 1e9}]] {
    puts [format "%s = %.6g" $name $value]
}
