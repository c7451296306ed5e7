#!/usr/bin/env tclsh
# Centering loop: lock point, detector gain and the OTA's response, then phase margin
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl waveform.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_LERR} {
    if {![info exists env($name)]} {
        puts stderr "loop: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set lerr $env(SIGNOFF_LERR)
set benches [file join $root benches]
set delta 0.025

proc simulate {name body} {
    global folder env
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* loop bench: $name"
    puts $handle ".include \"$env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$env(SIGNOFF_NETLIST)\""
    puts $handle $body
    puts $handle ".end"
    close $handle
    set log [file join $folder $name.log]
    set notes [file join $folder $name.stderr.log]
    cd $folder
    # notes on stderr apart, so that none lands inside a figure's line
    if {[catch {exec -ignorestderr ngspice -b $deck > $log 2> $notes} message]} {
        error "loop: ngspice failed on $name: $message"
    }
    set text ""
    foreach file [list $notes $log] {
        set handle [open $file r]
        append text [read $handle] "\n"
        close $handle
    }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|error:)|Timestep too small|simulation\(s\) aborted} $line]} {
            error "loop: $name: $line"
        }
    }
    return $text
}

proc figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "loop: no figure $name in the log"
    }
    return $value
}

# lock point from the discriminator sweep
set text [simulate lockpoint ".param lerr=$lerr\n.include \"[file join $benches loop_lock.inc]\""]
set vlock [figure $text vlock_v]
if {$vlock < 0} {
    error "loop: the discriminator has no lock point at lerr = $lerr"
}

# detector gain from two open-loop transients either side of lock
set detector {}
foreach level [list [expr {$vlock - $delta}] [expr {$vlock + $delta}]] {
    set text [simulate kd_[format %.0f [expr {$level * 1000}]] \
        ".param lerr=$lerr\n.param vhold=$level\n.include \"[file join $benches loop_kd.inc]\""]
    lappend detector [figure $text detector]
}
set kd [expr {([lindex $detector 1] - [lindex $detector 0]) / (2 * $delta)}]
if {$kd >= 0} {
    error "loop: the detector rises with vctrl (Kd = $kd V/V), so the loop feeds back positively"
}

# OTA response in each tail step, and the loop gain -Kd H
set margins {}
foreach {step level} [list tracking 0 acquisition $vdd] {
    simulate ota_$step ".param vlock=$vlock\n.param step_level=$level\n.include \"[file join $benches loop_ota.inc]\""
    set table [waveform::read [file join $folder ota_ac.dat] {frequency gain phase}]
    set points {}
    foreach frequency [dict get $table frequency] gain [dict get $table gain] phase [dict get $table phase] {
        lappend points [list $frequency [expr {$gain + 20 * log10(-$kd)}] $phase]
    }
    lassign [measure::phase_margin $points] margin crossing
    dict set margins $step [list $margin $crossing]
    puts [format "pm_%s_deg = %.4g" $step $margin]
    puts [format "crossover_%s_mhz = %.4g" $step [expr {$crossing / 1e6}]]
}

lassign [dict get $margins tracking] worst crossing
lassign [dict get $margins acquisition] other other_crossing
if {$other < $worst} {
    set worst $other
    set crossing $other_crossing
}
puts [format "vlock_v = %.4g" $vlock]
puts [format "kd_v_per_v = %.4g" $kd]
puts [format "phase_margin_deg = %.4g" $worst]
puts [format "crossover_mhz = %.4g" [expr {$crossing / 1e6}]]
