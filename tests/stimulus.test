package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

source [file join $root tcl pattern.tcl]

test stimulus-1 {the committed FSK source is what the generator writes} -body {
    set fresh [makeFile {} fsk_fresh.inc]
    exec tclsh [file join $root tcl stimulus.tcl] $fresh [string repeat 1 $pattern::run_bits]
    expr {[read_file $fresh] eq [read_file [file join $root tests cases fsk_packet.inc]]}
} -cleanup {
    removeFile fsk_fresh.inc
} -result 1

test stimulus-1b {the committed 400 Mb/s source is what the generator writes} -body {
    set fresh [makeFile {} fsk_fresh_400.inc]
    exec tclsh [file join $root tcl stimulus.tcl] --bit-ns 2.5 $fresh [string repeat 1 $pattern::run_bits]
    expr {[read_file $fresh] eq [read_file [file join $root tests cases fsk_packet_400.inc]]}
} -cleanup {
    removeFile fsk_fresh_400.inc
} -result 1

test stimulus-2 {extra bits other than 0 and 1 are refused} -body {
    exec tclsh [file join $root tcl stimulus.tcl] [file join [temporaryDirectory] refused.inc] 10x1
} -returnCodes error -match glob -result {*must be 0 and 1*}

test stimulus-3 {the committed run ladder is what the generator writes} -body {
    set fresh [makeFile {} ladder_fresh.inc]
    exec tclsh [file join $root tcl stimulus.tcl] --ladder $fresh
    expr {[read_file $fresh] eq [read_file [file join $root tests cases run_ladder.inc]]}
} -cleanup {
    removeFile ladder_fresh.inc
} -result 1

test stimulus-4 {a run length that is not a number is refused} -body {
    exec tclsh [file join $root tcl stimulus.tcl] --ladder [file join [temporaryDirectory] refused.inc] 36 many
} -returnCodes error -match glob -result {*not a positive integer*}

test stimulus-5 {the bit file for the model holds the same packet as the PWL source} -body {
    set fresh [makeFile {} packet_bits.txt]
    exec tclsh [file join $root tcl stimulus.tcl] --bits $fresh 111
    string trim [read_file $fresh]
} -cleanup {
    removeFile packet_bits.txt
} -result [join [pattern::packet {1 1 1}] ""]

test stimulus-6 {at 2.5 ns a bit the preamble keeps its 2 us with 800 bits} -body {
    set fresh [makeFile {} packet_400.txt]
    exec tclsh [file join $root tcl stimulus.tcl] --bit-ns 2.5 --bits $fresh
    set bits [string trim [read_file $fresh]]
    list [string length $bits] [string range $bits 800 end]
} -cleanup {
    removeFile packet_400.txt
} -result [list [expr {800 + 127}] [join [pattern::prbs7] ""]]

test stimulus-7 {a bit time that does not divide the preamble is refused} -body {
    exec tclsh [file join $root tcl stimulus.tcl] --bit-ns 3 [file join [temporaryDirectory] refused.inc]
} -returnCodes error -match glob -result {*does not divide the 2 us preamble*}

test stimulus-8 {a bit time that is not a number is refused} -body {
    exec tclsh [file join $root tcl stimulus.tcl] --bit-ns fast [file join [temporaryDirectory] refused.inc]
} -returnCodes error -match glob -result {*positive number of ns*}

test stimulus-9 {the committed wake packet is what the generator writes} -body {
    set fresh [makeFile {} wake_fresh.inc]
    exec tclsh [file join $root tcl stimulus.tcl] --wake $fresh
    expr {[read_file $fresh] eq [read_file [file join $root tests cases wake_packet.inc]]}
} -cleanup {
    removeFile wake_fresh.inc
} -result 1

test stimulus-10 {the committed hold packet is what the generator writes} -body {
    set fresh [makeFile {} hold_fresh.inc]
    exec tclsh [file join $root tcl stimulus.tcl] --hold $fresh
    expr {[read_file $fresh] eq [read_file [file join $root tests cases hold_packet.inc]]}
} -cleanup {
    removeFile hold_fresh.inc
} -result 1

test stimulus-11 {the wake packet starts at en rising and ends 1 us of preamble and a PRBS7 later} -body {
    set text [read_file [file join $root tests cases wake_packet.inc]]
    set points [regexp -all -inline -line {^\+ (\S+)n (\S+)$} $text]
    set pairs [lmap {all time ones} $points {list $time $ones}]
    list [lrange $pairs 0 2] [lindex $pairs end]
} -result {{{0 0} {300 0} {305 5}} {1935 820}}

test stimulus-12 {the hold packet has its 1000 ones after the 2 us preamble and the PRBS7} -body {
    set bits [pattern::hold_packet]
    set run_start [expr {400 + 127}]
    list [llength $bits] [lsort -unique [lrange $bits $run_start [expr {$run_start + 999}]]] \
        [expr {[lrange $bits end-126 end] eq [pattern::prbs7]}]
} -result {1654 1 1}

test stimulus-13 {the wake and hold packets take no extra bits or bit time} -body {
    list [catch {exec tclsh [file join $root tcl stimulus.tcl] --wake [file join [temporaryDirectory] refused.inc] 111}] \
        [catch {exec tclsh [file join $root tcl stimulus.tcl] --bit-ns 2.5 --hold [file join [temporaryDirectory] refused.inc]}]
} -result {1 1}

# Lock points of chain runs

source [file join $root tcl lock_points.tcl]

proc lock_table {folders} {
    global root
    set fresh [makeFile {} lock_points_fresh.csv]
    set here [pwd]
    cd [file join $root tests cases]
    set failed [catch {exec tclsh [file join $root tcl lock_points.tcl] $fresh {*}$folders} message]
    cd $here
    if {$failed} {
        error $message
    }
    return [read_file $fresh]
}

test lock-points-1 {the fixture's runs give one row each, sorted, with the start rail from the name} -body {
    lock_table lock_points
} -cleanup {
    removeFile lock_points_fresh.csv
} -result {# Generated by tcl/lock_points.tcl from lock_points; do not edit.
corner,lerr,start_high,vctrl_lock_v
ff_cold,-0.1,0,1.3000
ss_cold,0.1,1,0.6200
tt,-0.1,0,1.0153
tt,0.1,0,0.8339
}

test lock-points-2 {a garbled, missing or unlocked lock point fails} -body {
    list [catch {lock_table lock_points_garbled} garbled] [string match {*'vctrl_lock_v = 0.9.1' is not a number*} $garbled] \
        [catch {lock_table lock_points_missing} missing] [string match {*prints vctrl_lock_v 0 times*} $missing] \
        [catch {lock_table lock_points_unlocked} unlocked] [string match {*never locked*} $unlocked]
} -cleanup {
    removeFile lock_points_fresh.csv
} -result {1 1 1 1 1 1}

test lock-points-3 {the same run twice, a folder with no runs or a name without lerr fails} -body {
    list [catch {lock_table {lock_points lock_points}} twice] [string match {*two runs of*} $twice] \
        [catch {lock_table .}] [catch {lock_points::run_case tt_start_high_0.0}]
} -cleanup {
    removeFile lock_points_fresh.csv
} -result {1 1 1 1}

test lock-points-4 {the lookup finds a lock point and refuses a corner the table lacks} -body {
    set table [makeFile {} lock_points_fresh.csv]
    lock_points::write $table [list [file join $root tests cases lock_points]]
    list [lock_points::lookup $table tt 0.1] [lock_points::lookup $table ss_cold 0.1 1] \
        [catch {lock_points::lookup $table ss_cold 0.1 0}] [catch {lock_points::lookup $table nokit_corner 0}]
} -cleanup {
    removeFile lock_points_fresh.csv
} -result {0.8339 0.6200 1 1}

test lock-points-5 {the committed table holds a lock point from 0 V for each locked corner and each tank end} -body {
    set table [file join $root tests cases chain_lock_points.csv]
    set found {}
    foreach corner {tt ss_cold ss_hot ff_cold} {
        foreach lerr {-0.1 0.1} {
            lappend found [string is double -strict [lock_points::lookup $table $corner $lerr 0]]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1}

cleanupTests
