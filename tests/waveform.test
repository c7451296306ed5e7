package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl waveform.tcl]
set cases [file join $root tests cases]

test waveform-1 {columns are read by name, in the order asked} -body {
    set table [waveform::read [file join $cases waveform_good.dat] {time vctrl det}]
    list [dict get $table vctrl] [lindex [dict get $table det] end]
} -result {{9.000000000000000e-01 9.100000000000000e-01 9.200000000000000e-01} 3.000000000000000e-02}

test waveform-2 {a missing file fails} -body {
    waveform::read [file join $cases no_such_run.dat] {time det}
} -returnCodes error -match glob -result {*no readable file*}

test waveform-3 {a garbled number fails with its line} -body {
    waveform::read [file join $cases waveform_garbled.dat] {time det}
} -returnCodes error -match glob -result {*line 3*not a number*}

test waveform-4 {a short row fails} -body {
    waveform::read [file join $cases waveform_cut.dat] {time det}
} -returnCodes error -match glob -result {*line 3 has 2 fields*}

test waveform-5 {a missing column fails} -body {
    waveform::read [file join $cases waveform_good.dat] {time dout}
} -returnCodes error -match glob -result {*no column 'dout'*}

cleanupTests
