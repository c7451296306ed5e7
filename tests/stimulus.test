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

cleanupTests
