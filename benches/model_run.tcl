#!/usr/bin/env tclsh
# The model alone on the chain's packet at one corner, bit time and tank error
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

if {[catch {
    model_params::run $folder $env(SIGNOFF_CORNER)
    set compiled [model_sim::compile $folder tb_chain]
    set bits [model_sim::bits $folder $bit_ns [string repeat 1 $pattern::run_bits]]
    model_sim::run $folder $compiled model [list +bits=$bits +bit_ns=$bit_ns +amp=0.06 \
        +lerr=$lerr +start_high=$start_high +ramp_ns=200 +dt_ps=10 +vdd=$env(SIGNOFF_VDD) \
        +out=[file join $folder model.dat]]
    set figures [chain::figures [file join $folder model.dat] $bit_ns]
} message]} {
    puts stderr $message
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
