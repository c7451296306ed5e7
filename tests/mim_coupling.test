package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout mim_coupling.tcl]

proc case_text {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc capacitor {text a b} {
    return [dict get [mim_coupling::capacitors $text] [mim_coupling::pair $a $b]]
}

set lone_12 [dict create 12.000,12.000 13.4129e-15]

# values
test value-suffix {scale suffixes and plain numbers} -body {
    lmap word {13.4f 0.5p 1e-15 2 4.7MEG} {format %.4g [mim_coupling::value $word]}
} -result {1.34e-14 5e-13 1e-15 2 4.7e+06}

test value-garbled {a word that is no number is an error} -body {
    mim_coupling::value 13.4ff
} -returnCodes error -match glob -result {*not a number*}

# lone MIM
test lone-figure {a MIM extracted alone gives its size and its own coupling} -body {
    lassign [mim_coupling::lone [case_text mim_lone.spice]] key farads
    list $key [format %.4g $farads]
} -result {12.000,12.000 1.341e-14}

test lone-two {a lone netlist with two MIMs is refused} -body {
    mim_coupling::lone [case_text mim_block.spice]
} -returnCodes error -match glob -result {*holds 3 MIMs*}

# block
test strip-remainder {the block's wiring beyond the MIM stays} -body {
    lassign [mim_coupling::strip [case_text mim_block.spice] $lone_12] text changes
    format %.4g [capacitor $text inp gatep]
} -result 2.855e-17

test strip-split {two lines of one pair are summed, one line carries the rest} -body {
    lassign [mim_coupling::strip [case_text mim_block.spice] $lone_12] text changes
    list [format %.4g [capacitor $text inn gaten]] [llength [lsearch -all -regexp [split $text \n] {^C\d+ (gaten inn|inn gaten) }]]
} -result {8.71e-17 1}

test strip-multiplier {M=2 takes off twice the lone figure} -body {
    lassign [mim_coupling::strip [case_text mim_block.spice] $lone_12] text changes
    format %.4g [capacitor $text out vss]
} -result 3.274e-15

test strip-others {capacitors between other nets are left as they are} -body {
    lassign [mim_coupling::strip [case_text mim_block.spice] $lone_12] text changes
    list [format %.4g [capacitor $text gatep vss]] [format %.4g [capacitor $text inp vss]]
} -result {2.5e-15 4.8e-15}

test strip-report {one comment line a node pair} -body {
    lassign [mim_coupling::strip [case_text mim_block.spice] $lone_12] text changes
    mim_coupling::report $changes
} -result {{* MIM's own coupling removed: gatep inp 13.41f, 0.02855f left} {* MIM's own coupling removed: gaten inn 13.41f, 0.0871f left} {* MIM's own coupling removed: out vss 26.83f, 3.274f left}}

test strip-slightly-under {a pair a little under the lone figure goes to zero and loses its line} -body {
    set text [string map {"C0 gatep inp 13.44145f" "C0 gatep inp 13.0f"} [case_text mim_block.spice]]
    lassign [mim_coupling::strip $text $lone_12] text changes
    dict exists [mim_coupling::capacitors $text] [mim_coupling::pair gatep inp]
} -result 0

test strip-far-under {a pair far under the lone figure is an error} -body {
    set text [string map {"C0 gatep inp 13.44145f" "C0 gatep inp 6.0f"} [case_text mim_block.spice]]
    mim_coupling::strip $text $lone_12
} -returnCodes error -match glob -result {*under the MIM's own*}

test strip-missing-pair {a MIM with no capacitor between its nets is an error} -body {
    set text [string map {"C0 gatep inp 13.44145f" ""} [case_text mim_block.spice]]
    mim_coupling::strip $text $lone_12
} -returnCodes error -match glob -result {*no capacitance between gatep and inp*}

test strip-unknown-size {a MIM size with no lone extraction is an error} -body {
    mim_coupling::strip [case_text mim_block.spice] [dict create 10.000,10.000 1e-14]
} -returnCodes error -match glob -result {*no lone extraction of a 12.0 x 12.0 MIM*}

cleanupTests
