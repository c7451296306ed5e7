package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

test stimulus-1 {the committed FSK source is what the generator writes} -body {
    set fresh [makeFile {} fsk_fresh.inc]
    exec tclsh [file join $root tcl stimulus.tcl] $fresh 111111111111111111111111
    expr {[read_file $fresh] eq [read_file [file join $root tests cases fsk_packet.inc]]}
} -cleanup {
    removeFile fsk_fresh.inc
} -result 1

test stimulus-2 {extra bits other than 0 and 1 are refused} -body {
    exec tclsh [file join $root tcl stimulus.tcl] [file join [temporaryDirectory] refused.inc] 10x1
} -returnCodes error -match glob -result {*must be 0 and 1*}

cleanupTests
