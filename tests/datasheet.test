package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl datasheet_table.tcl]

set cases [file join $root tests cases]

test datasheet-1 {least, mean at tt and greatest of a row, in either order} -body {
    set values [datasheet::read_values [file join $cases values_small.csv]]
    list [datasheet::summary [dict get $values lock_time]] \
        [datasheet::summary [lreverse [dict get $values lock_time]]] \
        [datasheet::summary [dict get $values eye_height]]
} -result {{1 1.1 1.8 3} {1 1.1 1.8 3} {500 640 640 2}}

test datasheet-2 {a row that the run lacks fails the table} -body {
    datasheet::table [datasheet::read_values [file join $cases values_small.csv]]
} -returnCodes error -match glob -result {*has no row supply_current*}

test datasheet-3 {a missing values file fails} -body {
    datasheet::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*no values file*}

test datasheet-4 {a value that is not a number fails} -body {
    set garbled [makeFile "row,where,value,unit,netlist\nlock_time,tt lerr=0,1.2x,us,schematic" garbled.csv]
    datasheet::read_values $garbled
} -cleanup {
    removeFile garbled.csv
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
