#!/usr/bin/env tclsh
# Bit errors against input level on the model at one corner, with the limiters' and the
# tank's noise from .noise added as seeded Gaussian noise
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_params.tcl]
source [file join $root tcl model_sim.tcl]
source [file join $root tcl ber.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model_ber: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
# The ratio falls from about one half to zero between 15 and 30 mV, so the levels
# crowd there. A 50 ps step reads the same counts as 20 ps in 3000-bit trials at 15
# and 20 mV, in less than half the time.
set levels {10 15 17 20 22 25 30 60}
set bits 100000
set step_ps 50
set jobs 8

# one run a level, each with its own seed, several at once
proc start {folder compiled level bits step_ps} {
    set log [file join $folder ber_$level.log]
    set arguments [list +amp=[expr {$level / 1000.0}] +noise=1 +seed=[expr {1000 + $level}] \
        +ber_bits=$bits +dt_ps=$step_ps]
    # opened for writing, since the run's output goes to its log
    return [open |[list vvp -n $compiled {*}$arguments > $log 2>@1] w]
}

proc finish {folder level channel} {
    if {[catch {close $channel} message]} {
        error "model_ber: the run at $level mV failed: $message"
    }
    set handle [open [file join $folder ber_$level.log] r]
    set text [read $handle]
    close $handle
    foreach name {bits errors} {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\d+)\\s*$" $text -> value]} {
            error "model_ber: no $name in the run at $level mV"
        }
        set found($name) $value
    }
    return [list $found(bits) $found(errors)]
}

if {[catch {
    model_params::run $folder $env(SIGNOFF_CORNER)
    set compiled [model_sim::compile $folder tb_ber]
    cd $root
    set running {}
    set results [dict create]
    foreach level $levels {
        if {[llength $running] / 2 >= $jobs} {
            set running [lassign $running oldest_level oldest_channel]
            dict set results $oldest_level [finish $folder $oldest_level $oldest_channel]
        }
        lappend running $level [start $folder $compiled $level $bits $step_ps]
    }
    foreach {level channel} $running {
        dict set results $level [finish $folder $level $channel]
    }
} message]} {
    puts stderr $message
    exit 1
}

# table and figures
set table [open [file join $folder ber.dat] w]
puts $table "level_mv bits errors ratio"
set ratios {}
set counts {}
foreach level $levels {
    lassign [dict get $results $level] run_bits errors
    if {$run_bits < $bits} {
        puts stderr "model_ber: the run at $level mV counted $run_bits bits, not $bits"
        exit 1
    }
    set ratio [expr {double($errors) / $run_bits}]
    lappend ratios $ratio
    lappend counts $errors
    puts $table [format "%g %d %d %.6g" $level $run_bits $errors $ratio]
    puts [format "errors_%dmv = %d" $level $errors]
}
close $table
puts [format "bits_per_level = %d" $bits]
foreach {name script} {
    sensitivity_1e3_mv {ber::crossing $levels $ratios 1e-3}
    zero_error_mv {ber::zero_error $levels $counts}
} {
    if {[catch $script value]} {
        puts stderr "model_ber: $name: $value"
        exit 1
    }
    puts [format "%s = %.4g" $name $value]
}
