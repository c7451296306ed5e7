#!/usr/bin/env tclsh
# Figures of one chain run, from the table the deck wrote into its run folder
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl chain_figures.tcl]

set bit_ns $pattern::bit_ns_default
if {[lindex $argv 0] eq "--bit-ns"} {
    set bit_ns [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] > 0} {
    puts stderr "usage: chain_post.tcl \[--bit-ns NS\]"
    exit 2
}
if {[catch {pattern::preamble_count $bit_ns} message]} {
    puts stderr "chain_post: $message"
    exit 2
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "chain_post: SIGNOFF_DIR is not set, so there is no run to read"
    exit 1
}

if {[catch {chain::figures [file join $env(SIGNOFF_DIR) chain.dat] $bit_ns} figures]} {
    puts stderr "chain_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
