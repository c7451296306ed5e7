#!/usr/bin/env tclsh
# Figures of one hold run, from the table the deck wrote into its run folder
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl chain_figures.tcl]

if {[llength $argv] > 0} {
    puts stderr "usage: hold_chain_post.tcl"
    exit 2
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "hold_chain_post: SIGNOFF_DIR is not set, so there is no run to read"
    exit 1
}

if {[catch {chain::hold_figures [file join $env(SIGNOFF_DIR) hold_chain.dat]} figures]} {
    puts stderr "hold_chain_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
