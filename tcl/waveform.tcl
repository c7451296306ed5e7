# Reads ngspice wrdata tables (wr_singlescale, wr_vecnames)

namespace eval waveform {}

# Returns a dict: column name -> list of values; the first column is time
proc waveform::read {path wanted} {
    if {![file readable $path]} {
        error "waveform: no readable file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform: $path holds [llength $lines] lines, too few for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set columns {}
    foreach name $wanted {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "waveform: $path has no column '$name' (it has: $names)"
        }
        lappend columns $index
    }
    foreach name $wanted {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "waveform: $path line $row has [llength $fields] fields, not $width"
        }
        foreach name $wanted index $columns {
            set value [lindex $fields $index]
            if {![string is double -strict $value]} {
                error "waveform: $path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    set times [dict get $table [lindex $wanted 0]]
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "waveform: $path: time runs backwards at $time"
        }
        set previous $time
    }
    return $table
}
