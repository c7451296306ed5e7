# Figures of one run of the chain's packet, from the transistors' or the model's table
source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] pattern.tcl]

namespace eval chain {}

# A list of name and value pairs. The model's table has no supply current, so idd_ma
# is left out where the table has no current column.
proc chain::figures {path bit_ns} {
    set preamble_bits [pattern::preamble_count $bit_ns]
    set bit_time [expr {$bit_ns / 1e9}]
    set preamble_end [expr {$preamble_bits * $bit_time}]
    set prbs_end [expr {$preamble_end + 127 * $bit_time}]
    set run_end [expr {$prbs_end + $pattern::run_bits * $bit_time}]
    set window 200e-9
    set max_latency 10e-9

    if {![file readable $path]} {
        error "chain: no readable file $path"
    }
    set handle [open $path r]
    set header [gets $handle]
    close $handle
    set columns {time det slicer control data supply}
    set with_current [expr {"current" in [regexp -all -inline {\S+} $header]}]
    if {$with_current} {
        lappend columns current
    }
    set table [waveform::read $path $columns]
    dict with table {}
    set vdd [measure::mean $time $supply $preamble_end $prbs_end]
    set bits [pattern::prbs7]
    set bits_with_run [concat $bits [lrepeat $pattern::run_bits 1]]

    set lock [measure::lock_time $time $det $control $preamble_end $window]
    lassign [measure::bit_errors $time $data $bits $preamble_end $bit_time [expr {$vdd / 2}] $max_latency] errors latency
    set run_errors [lindex [measure::bit_errors $time $data $bits_with_run $preamble_end $bit_time [expr {$vdd / 2}] $max_latency] 0]
    lassign [measure::eye_height $time $slicer $bits $preamble_end $bit_time $max_latency] eye phase

    set figures [list \
        lock_us [expr {$lock * 1e6}] \
        bit_errors $errors \
        eye_mv [expr {$eye * 1e3}] \
        ripple_mv [expr {[measure::peak_to_peak $time $control $preamble_end $prbs_end] * 1e3}] \
        ctrl_margin_v [measure::rail_margin $time $control $preamble_end $prbs_end $vdd]]
    if {$with_current} {
        lappend figures idd_ma [expr {[measure::mean $time $current $preamble_end $prbs_end] * 1e3}]
    }
    lappend figures \
        det_avg_mv [expr {[measure::mean $time $det [expr {$preamble_end - $window}] $preamble_end] * 1e3}] \
        vctrl_lock_v [measure::mean $time $control [expr {$preamble_end - $window}] $preamble_end] \
        ripple_run_mv [expr {[measure::peak_to_peak $time $control $preamble_end $run_end] * 1e3}] \
        run_errors $run_errors \
        data_latency_ns [expr {$latency * 1e9}] \
        eye_phase_ns [expr {$phase * 1e9}]
    return $figures
}
