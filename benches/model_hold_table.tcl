#!/usr/bin/env tclsh
# The hold figures of make hold-run as a table: model_hold_table.tcl FOLDER CORNER...
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_params.tcl]

set lerrs {-0.1 0.1}
set names {hold_errors hold_drift_mv lock_us bit_errors}

# The run of one corner and tank error, and its figures
proc run_figures {folder corner lerr names} {
    set runs [glob -nocomplain -directory [file join $folder $corner spec model_run] *_lerr_$lerr]
    if {[llength $runs] != 1} {
        error "model_hold_table: [llength $runs] runs of model_run at $corner with lerr $lerr in $folder"
    }
    set log [file join [lindex $runs 0] command.log]
    if {![file readable $log]} {
        error "model_hold_table: no readable $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return [model_params::figures $text $names]
}

lassign $argv folder
set corners [lrange $argv 1 end]
if {$folder eq "" || $corners eq {}} {
    puts stderr "usage: model_hold_table.tcl FOLDER CORNER..."
    exit 2
}

set failures {}
puts "| Corner | L error | hold_errors | hold_drift_mv | lock_us | bit_errors |"
puts "|---|---|---|---|---|---|"
foreach corner $corners {
    foreach lerr $lerrs {
        if {[catch {run_figures $folder $corner $lerr $names} figures]} {
            puts "| $corner | $lerr | none | none | none | none |"
            lappend failures $figures
            continue
        }
        dict with figures {}
        puts [format "| %s | %s | %d | %.3g | %.3f | %d |" $corner $lerr $hold_errors $hold_drift_mv $lock_us $bit_errors]
        if {$hold_errors != 0} {
            lappend failures "model_hold_table: $hold_errors bit errors with hold at $corner, lerr $lerr"
        }
    }
}
if {$failures ne {}} {
    puts stderr [join $failures "\n"]
    exit 1
}
