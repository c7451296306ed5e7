package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merged_devices.tcl]

proc case_text {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc line_of {text name} {
    return [lsearch -inline -regexp [split $text \n] "^$name "]
}

test mult-merged {a merged pair carries mult for its whole area} -body {
    lassign [merged_devices::mult [case_text merged_block.spice]] text changed
    list $changed [lrange [line_of $text X0] end-1 end]
} -result {3 {M=8 mult=8}}

test mult-fractional {fingers of other widths give a fractional count, kept as it is} -body {
    lassign [merged_devices::mult [case_text merged_block.spice]] text changed
    lindex [line_of $text X2] end
} -result mult=3.6

test mult-single {a device with no M, M=1 or no transistor model is left alone} -body {
    set before [case_text merged_block.spice]
    lassign [merged_devices::mult $before] text changed
    expr {[line_of $text X3] eq [line_of $before X3] && [line_of $text X4] eq [line_of $before X4] \
        && [line_of $text X5] eq [line_of $before X5] && [line_of $text C0] eq [line_of $before C0]}
} -result 1

test mult-twice {a device that already has mult is refused} -body {
    lassign [merged_devices::mult [case_text merged_block.spice]] text changed
    merged_devices::mult $text
} -returnCodes error -match glob -result {*already has mult*}

test mult-garbled {a count that is no number is refused} -body {
    merged_devices::mult [string map {M=8 M=eight} [case_text merged_block.spice]]
} -returnCodes error -match glob -result {*not a device count*}

cleanupTests
