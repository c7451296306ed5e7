package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl pattern.tcl]

test prbs-1 {PRBS7 opens with the seed and holds 64 ones in 127 bits} -body {
    set bits [pattern::prbs7]
    list [join [lrange $bits 0 13] ""] [llength $bits] [llength [lsearch -all -exact $bits 1]]
} -result {11111110000001 127 64}

test prbs-2 {PRBS7 repeats after 127 bits and not before} -body {
    set bits [pattern::prbs7 254]
    set first [lrange $bits 0 126]
    set repeats [expr {$first eq [lrange $bits 127 end]}]
    set shifted 0
    for {set shift 1} {$shift < 127} {incr shift} {
        if {[lrange $bits $shift [expr {$shift + 126}]] eq $first} {
            incr shifted
        }
    }
    list $repeats $shifted
} -result {1 0}

test preamble-1 {the preamble is 1010, starting with a one} -body {
    join [pattern::preamble 6] ""
} -result 101010

test ones-time-1 {time in ones rises only during ones} -body {
    pattern::ones_time {1 1 0 1 0 0} 5.0
} -result {0 0 10.0 10.0 15.0 10.0 20.0 15.0 30.0 15.0}

test ones-time-2 {the packet is preamble, PRBS7, then the extra bits} -body {
    set packet [pattern::packet {1 1 1}]
    list [llength $packet] [lrange $packet end-2 end] [lrange $packet 398 401]
} -result {530 {1 1 1} {1 0 1 1}}

test ladder-1 {each length gives two PRBS7s and ones, two PRBS7s and zeros, and a PRBS7 closes} -body {
    set bits [pattern::run_ladder {3 5}]
    set runs [pattern::ladder_runs {3 5}]
    set found {}
    foreach run $runs {
        dict with run {}
        lappend found [join [lrange $bits $start [expr {$start + $length - 1}]] ""] \
            [expr {[lrange $bits $before [expr {$start - 1}]] eq [pattern::prbs7]}]
    }
    list [llength $bits] $found [expr {[dict get [lindex $runs end] end] == [llength $bits]}]
} -result {1559 {111 1 000 1 11111 1 00000 1} 1}

test ladder-2 {a run length that is not a positive integer fails} -body {
    list [catch {pattern::run_ladder {4 0}}] [catch {pattern::run_ladder {4 x}}]
} -result {1 1}

test wake-1 {the wake packet is 1 us of 1010, then PRBS7} -body {
    set bits [pattern::wake_packet]
    list [llength $bits] [join [lrange $bits 0 3] ""] [expr {[lrange $bits 200 end] eq [pattern::prbs7]}]
} -result {327 1010 1}

test delayed-1 {a delay moves every point and holds the first value before it} -body {
    pattern::delayed {0 0 5.0 5.0 10.0 5.0} 300
} -result {0 0 300 0 305.0 5.0 310.0 5.0}

test delayed-2 {no delay leaves the points, a negative or garbled one fails} -body {
    list [pattern::delayed {0 0 5.0 5.0} 0] [catch {pattern::delayed {0 0} -5}] [catch {pattern::delayed {0 0} soon}]
} -result {{0 0 5.0 5.0} 1 1}

cleanupTests
