package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ber.tcl]

test ber-1 {the 1e-3 level is interpolated in log ratio} -body {
    format %.3f [ber::crossing {10 20 30} {1e-1 1e-2 1e-4} 1e-3]
} -result 25.000

test ber-2 {a level with no errors ends the search} -body {
    ber::crossing {10 20 30} {1e-1 1e-2 0} 1e-3
} -result 30

test ber-3 {levels that do not rise are refused} -body {
    ber::crossing {20 10 30} {1e-1 1e-2 0} 1e-3
} -returnCodes error -match glob -result {*must rise*}

test ber-4 {a sweep that never reaches the target fails} -body {
    ber::crossing {10 20} {1e-1 1e-2} 1e-3
} -returnCodes error -match glob -result {*never falls*}

test ber-5 {zero errors must hold at every higher level} -body {
    list [ber::zero_error {10 20 30 40} {50 0 2 0}] [ber::zero_error {10 20 30 40} {50 3 0 0}]
} -result {40 30}

test ber-6 {errors at the highest level fail} -body {
    ber::zero_error {10 20} {5 1}
} -returnCodes error -match glob -result {*highest level had errors*}

cleanupTests
