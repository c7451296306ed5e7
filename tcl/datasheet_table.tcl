#!/usr/bin/env tclsh
# Electrical characteristics for the datasheet from a sign-off run's values.csv

namespace eval datasheet {
    # row, parameter, conditions, unit, netlist
    variable rows {
        supply_current "Supply current" "over the PRBS7, L nominal" mA extracted
        lock_time "Lock time from 0 V" "L at -10 and +10 %" us extracted
        lock_time_from_vdd "Lock time from VDD" "L at +10 %" us extracted
        eye_height "Slicer-input eye, differential" "PRBS7, 60 mV input" mV extracted
        control_ripple "vctrl ripple, peak to peak" "over the PRBS7" mV extracted
        control_ripple_long_run "vctrl ripple, peak to peak" "PRBS7 and 31 ones" mV extracted
        control_margin "vctrl distance to either rail" "over the PRBS7" V extracted
        bit_errors "Bit errors over the PRBS7" "60 mV input" "" extracted
        loop_phase_margin "Centering loop phase margin" "worse tail step" deg extracted
        centre_error "Centre error from offsets" "40 mismatch samples at ss_cold" MHz extracted
        time_to_tracking_hot "Time to tracking" "ff, 85 C, from the release of the start-up hold, OTA with an ideal quiet detector" ns extracted
        startup_acquiring "Coarse detector acquiring after a supply ramp" "200 ns and 20 us ramps with the detector 100 mV off zero during the ramp, share of vdd" "" extracted
        powerdown_current "Supply current in power-down" "en at 0, bias current left out" uA extracted
        powerdown_current_hot "Supply current in power-down" "en at 0, ff, 1.98 V, 85 C" uA extracted
        powerdown_leakage "Leakage into vctrl in power-down" "en at 0, vctrl at 1.0 V" nA extracted
        hold_leakage "Leakage into vctrl with hold at 1" "detector at a full tone, vctrl at 1.0 V" nA extracted
        powerdown_step "Step on vctrl when en falls" "" mV extracted
        hold_step "Step on vctrl when hold rises" "" mV extracted
        wake_lock_time_typical "Lock after en rises" "vctrl 50 mV above the lock point, 1 us preamble" us extracted
    }
}

# Values of one row: a list of {where value} pairs
proc datasheet::read_values {path} {
    if {![file readable $path]} {
        error "datasheet: no values file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the values header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "datasheet: unreadable line '$line'"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "datasheet: '$value' of $row at $where is not a number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc datasheet::number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

# Least, typical (mean of the tt runs) and greatest value of a row
proc datasheet::summary {pairs} {
    set all {}
    set typical {}
    foreach pair $pairs {
        lassign $pair where value
        lappend all $value
        if {[lindex $where 0] eq "tt"} {
            lappend typical $value
        }
    }
    set least [tcl::mathfunc::min {*}$all]
    set most [tcl::mathfunc::max {*}$all]
    if {$typical eq {}} {
        set mean "-"
    } else {
        set mean [number [expr {[tcl::mathop::+ {*}$typical] / double([llength $typical])}]]
    }
    return [list [number $least] $mean [number $most] [llength $all]]
}

proc datasheet::table {values} {
    variable rows
    set lines [list "| Parameter | Conditions | Min | Typ | Max | Unit | Runs | Netlist |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach {row parameter conditions unit netlist} $rows {
        if {![dict exists $values $row]} {
            error "datasheet: the run has no row $row"
        }
        lassign [summary [dict get $values $row]] least typical most count
        lappend lines "| $parameter | $conditions | $least | $typical | $most | $unit | $count | $netlist |"
    }
    return [join $lines "\n"]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: datasheet_table.tcl VALUES_CSV"
        exit 2
    }
    if {[catch {puts [datasheet::table [datasheet::read_values [lindex $argv 0]]]} message]} {
        puts stderr $message
        exit 1
    }
}
