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

cleanupTests
