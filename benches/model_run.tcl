#!/usr/bin/env tclsh
# The model alone on the chain's packet at one corner, bit time and tank error, then with hold
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_params.tcl]
source [file join $root tcl model_sim.tcl]
source [file join $root tcl chain_figures.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_LERR SIGNOFF_BIT_NS} {
    if {![info exists env($name)]} {
        puts stderr "model_run: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set bit_ns $env(SIGNOFF_BIT_NS)
set lerr $env(SIGNOFF_LERR)
set start_high [expr {[info exists env(SIGNOFF_START_HIGH)] ? $env(SIGNOFF_START_HIGH) : 0}]
set hold_ones 1000

# Bit errors over the PRBS7, the ones and the PRBS7 after the preamble, and the change
# of vctrl over the ones, from the hold run's table. One bit's mean at each end of the
# run keeps an edge's residue out of the change.
proc hold_figures {path bit_ns ones} {
    set bit_time [expr {$bit_ns / 1e9}]
    set preamble_end [expr {[pattern::preamble_count $bit_ns] * $bit_time}]
    set payload [concat [pattern::prbs7] [lrepeat $ones 1] [pattern::prbs7]]
    set ones_start [expr {$preamble_end + 127 * $bit_time}]
    set ones_end [expr {$ones_start + $ones * $bit_time}]
    set table [waveform::read $path {time control data supply}]
    dict with table {}
    set vdd [measure::mean $time $supply $preamble_end [expr {$preamble_end + [llength $payload] * $bit_time}]]
    set errors [lindex [measure::bit_errors $time $data $payload $preamble_end $bit_time [expr {$vdd / 2}] 10e-9] 0]
    set before [measure::mean $time $control $ones_start [expr {$ones_start + $bit_time}]]
    set after [measure::mean $time $control [expr {$ones_end - $bit_time}] $ones_end]
    return [list hold_errors $errors hold_drift_mv [expr {($after - $before) * 1e3}]]
}

if {[catch {
    model_params::run $folder $env(SIGNOFF_CORNER)
    set compiled [model_sim::compile $folder tb_chain]
    set arguments [list +bit_ns=$bit_ns +amp=0.06 +lerr=$lerr +start_high=$start_high +ramp_ns=200 +dt_ps=10 \
        +vdd=$env(SIGNOFF_VDD)]

    set bits [model_sim::bits $folder $bit_ns [string repeat 1 $pattern::run_bits]]
    model_sim::run $folder $compiled model [list +bits=$bits {*}$arguments +out=[file join $folder model.dat]]
    set figures [chain::figures [file join $folder model.dat] $bit_ns]

    # hold from the end of the preamble to the end of the packet
    set hold_bits [concat [pattern::preamble [pattern::preamble_count $bit_ns]] [pattern::prbs7] \
        [lrepeat $hold_ones 1] [pattern::prbs7]]
    set path [file join $folder hold_packet.txt]
    set handle [open $path w]
    puts $handle [join $hold_bits ""]
    close $handle
    set hold_ns [expr {[pattern::preamble_count $bit_ns] * $bit_ns}]
    model_sim::run $folder $compiled model_hold [list +bits=$path {*}$arguments +hold_ns=$hold_ns \
        +out=[file join $folder hold.dat]]
    lappend figures {*}[hold_figures [file join $folder hold.dat] $bit_ns $hold_ones]
} message]} {
    puts stderr $message
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
