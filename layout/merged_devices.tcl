# Mismatch of fingers that the extraction merged
#
# ext2spice merges parallel fingers into one instance with M=N, and N is
# fractional where fingers of other widths joined them. The kit's
# transistor cards draw one mismatch sample an instance and size it by
# sqrt(l*w*mult), where w is one finger's width and mult defaults to 1, so a
# merged device would carry the mismatch of a single finger. Passing
# mult=N as well sizes the sample by the whole device's area, as the
# schematic's one instance of the total width does.

namespace eval merged_devices {
    variable models {^sky130_fd_pr__[np]fet_}
}

# The netlist with mult=N added to every merged transistor; returns the text
# and the number of lines changed.
proc merged_devices::mult {text} {
    variable models
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            set model [lsearch -inline -regexp $words $models]
            set count [lsearch -inline -regexp -nocase $words {^m=}]
            if {$model ne "" && $count ne ""} {
                if {[lsearch -regexp -nocase $words {^mult=}] >= 0} {
                    error "merged_devices: a merged device already has mult: $line"
                }
                set n [string range $count 2 end]
                if {![string is double -strict $n] || $n <= 0} {
                    error "merged_devices: not a device count: $line"
                }
                if {$n != 1} {
                    append line " mult=$n"
                    incr changed
                }
            }
        }
        lappend lines $line
    }
    return [list [join $lines \n] $changed]
}
