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

# Figures of a warm start: the wake packet from en rising, with en as a column.
# Lock and swing count from en's edge at half the supply.
proc chain::wake_figures {path} {
    set bit_time [expr {$pattern::bit_ns_default / 1e9}]
    set packet_start [expr {$pattern::wake_start_ns * 1e-9}]
    set preamble_end [expr {$packet_start + $pattern::wake_preamble_bits * $bit_time}]
    set prbs_end [expr {$preamble_end + 127 * $bit_time}]
    set window 200e-9
    set max_latency 10e-9

    set table [waveform::read $path {time det slicer control data supply enable}]
    dict with table {}
    set vdd [measure::mean $time $supply $preamble_end $prbs_end]
    set wake [measure::rising_crossing $time $enable [expr {$vdd / 2}] 0]
    if {$wake > $preamble_end - $window} {
        error "chain: en rises at [expr {$wake * 1e6}] us, too late for the wake packet"
    }
    set bits [pattern::prbs7]

    set lock [measure::wake_lock_time $time $det $control $slicer $wake $preamble_end]
    set back [measure::swing_return $time $slicer $wake 10e-9 0.08]
    if {$back eq {}} {
        set back [lindex $time end]
    }
    lassign [measure::bit_errors $time $data $bits $preamble_end $bit_time [expr {$vdd / 2}] $max_latency] errors latency
    lassign [measure::eye_height $time $slicer $bits $preamble_end $bit_time $max_latency] eye phase

    return [list \
        wake_lock_us [expr {$lock * 1e6}] \
        wake_bit_errors $errors \
        wake_eye_mv [expr {$eye * 1e3}] \
        wake_vctrl_lock_v [measure::mean $time $control [expr {$preamble_end - $window}] $preamble_end] \
        wake_vctrl_start_v [measure::value_at $time $control $wake] \
        wake_swing_ns [expr {($back - $wake) * 1e9}] \
        wake_det_avg_mv [expr {[measure::mean $time $det [expr {$preamble_end - $window}] $preamble_end] * 1e3}] \
        data_latency_ns [expr {$latency * 1e9}]]
}

# Figures of the hold packet: the chain's preamble with hold at 0, then PRBS7,
# the run of ones and PRBS7 with hold at 1
proc chain::hold_figures {path} {
    set bit_time [expr {$pattern::bit_ns_default / 1e9}]
    set preamble_end [expr {$pattern::preamble_bits * $bit_time}]
    set run_start [expr {$preamble_end + 127 * $bit_time}]
    set run_end [expr {$run_start + $pattern::hold_run_bits * $bit_time}]
    set packet_end [expr {$run_end + 127 * $bit_time}]
    set window 200e-9
    set max_latency 10e-9

    set table [waveform::read $path {time det slicer control data supply}]
    dict with table {}
    set vdd [measure::mean $time $supply $preamble_end $packet_end]
    set bits [concat [pattern::prbs7] [lrepeat $pattern::hold_run_bits 1] [pattern::prbs7]]

    set lock [measure::lock_time $time $det $control $preamble_end $window]
    lassign [measure::bit_errors $time $data $bits $preamble_end $bit_time [expr {$vdd / 2}] $max_latency] errors latency
    lassign [measure::eye_height $time $slicer $bits $preamble_end $bit_time $max_latency] eye phase
    # one bit's mean at each end of the run, so that no edge's residue counts
    set before [measure::mean $time $control $run_start [expr {$run_start + $bit_time}]]
    set after [measure::mean $time $control [expr {$run_end - $bit_time}] $run_end]

    return [list \
        hold_bit_errors $errors \
        hold_drift_mv [expr {($after - $before) * 1e3}] \
        hold_lock_us [expr {$lock * 1e6}] \
        hold_eye_mv [expr {$eye * 1e3}] \
        hold_vctrl_lock_v [measure::mean $time $control [expr {$preamble_end - $window}] $preamble_end] \
        hold_span_mv [expr {[measure::peak_to_peak $time $control $preamble_end $packet_end] * 1e3}] \
        data_latency_ns [expr {$latency * 1e9}]]
}
