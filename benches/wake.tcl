#!/usr/bin/env tclsh
# Warm start: en rises with vctrl held offset from the chain's lock point
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_params.tcl]
source [file join $root tcl chain_figures.tcl]
source [file join $root tcl lock_points.tcl]

namespace eval wake {
    variable table [file join $root tests cases chain_lock_points.csv]
}

proc wake::number {name} {
    global env
    if {![info exists env($name)]} {
        error "wake: $name is not set"
    }
    set value $env($name)
    if {![string is double -strict $value]} {
        error "wake: $name is '$value', not a number"
    }
    return $value
}

proc wake::main {} {
    global root env
    variable table
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "wake: $name is not set"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set corner $env(SIGNOFF_CORNER)
    set lerr [number SIGNOFF_LERR]
    set offset [number SIGNOFF_OFFSET]
    set lock [lock_points::lookup $table $corner $lerr 0]
    set start [expr {$lock + $offset}]

    # The cells come from the netlist, so the top level goes in without its includes.
    set body [join [list [model_params::top_level] \
        ".param lerr=$lerr" \
        ".param vstart=[format %.4f $start]" \
        ".param wake=${pattern::wake_start_ns}n" \
        [model_params::bench_body [file join $root benches wake.inc]]] "\n"]
    model_params::simulate $folder wake $body

    set figures [chain::wake_figures [file join $folder wake.dat]]
    lappend figures vctrl_held_v $start chain_lock_v $lock
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {wake::main} message]} {
        puts stderr $message
        exit 1
    }
}
