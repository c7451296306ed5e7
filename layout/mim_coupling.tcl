# Capacitance between a MIM's own terminals, taken out of an extracted netlist
#
# The kit's Magic technology does not let the MIM top plate shield met4 from
# met3, so extraction adds the met4-over-met3 overlap of the top plate's own
# strap in parallel with every MIM, some 4 % of its value. The MIM model
# already holds the plate capacitance. A MIM extracted alone gives exactly
# what its own geometry adds; that much comes off the capacitor between its
# two nets, and whatever the block's wiring adds beyond it stays.

namespace eval mim_coupling {
    variable device sky130_fd_pr__cap_mim_m3_1

    # Values are allowed to come out this much below the lone figure and
    # are then taken as zero, since the block's wiring may shield a little
    # of the fringe. Anything lower means the netlist is not what we expect.
    variable shortfall 0.05
}

# a SPICE number with an optional scale suffix, in farads or plain units
proc mim_coupling::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
        error "mim_coupling: not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc mim_coupling::pair {a b} {
    return [lsort [list $a $b]]
}

# MIM device lines: a list of {a b w l m}
proc mim_coupling::devices {text} {
    variable device
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4 || [lindex $words 3] ne $device} continue
        if {![string match -nocase x* [lindex $words 0]]} continue
        set parameters {w {} l {} m 1}
        foreach word [lrange $words 4 end] {
            if {[regexp -nocase {^(w|l|m)=(.+)$} $word -> key number]} {
                dict set parameters [string tolower $key] [value $number]
            }
        }
        if {[dict get $parameters w] eq "" || [dict get $parameters l] eq ""} {
            error "mim_coupling: MIM without w and l: $line"
        }
        lappend found [list [lindex $words 1] [lindex $words 2] \
            [dict get $parameters w] [dict get $parameters l] [dict get $parameters m]]
    }
    return $found
}

# size key of a MIM, to the 5 nm grid
proc mim_coupling::size {w l} {
    return [format %.3f,%.3f $w $l]
}

# capacitor lines, as a dict from the sorted node pair to the total value
proc mim_coupling::capacitors {text} {
    set total {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string match -nocase c* [lindex $words 0]]} continue
        set nets [pair {*}[lrange $words 1 2]]
        if {![dict exists $total $nets]} {
            dict set total $nets 0.0
        }
        dict set total $nets [expr {[dict get $total $nets] + [value [lindex $words 3]]}]
    }
    return $total
}

# The netlist of one MIM extracted alone: its size key and the capacitance
# between its terminals.
proc mim_coupling::lone {text} {
    set mims [devices $text]
    if {[llength $mims] != 1} {
        error "mim_coupling: a lone MIM netlist holds [llength $mims] MIMs"
    }
    lassign [lindex $mims 0] a b w l m
    set capacitors [capacitors $text]
    set key [pair $a $b]
    if {![dict exists $capacitors $key]} {
        error "mim_coupling: no capacitance between the lone MIM's terminals"
    }
    return [list [size $w $l] [expr {[dict get $capacitors $key] / $m}]]
}

# The block's netlist with each MIM's own coupling taken off the capacitor
# between its nets. lone is a dict from size key to farads. Returns the new
# text and a list of {a b before after}.
proc mim_coupling::strip {text lone} {
    variable shortfall
    set removal {}
    foreach mim [devices $text] {
        lassign $mim a b w l m
        set key [size $w $l]
        if {![dict exists $lone $key]} {
            error "mim_coupling: no lone extraction of a $w x $l MIM"
        }
        if {$a eq $b} continue
        set nets [pair $a $b]
        if {![dict exists $removal $nets]} {
            dict set removal $nets 0.0
        }
        dict set removal $nets [expr {[dict get $removal $nets] + $m * [dict get $lone $key]}]
    }

    set capacitors [capacitors $text]
    set changes {}
    set remainder {}
    dict for {nets amount} $removal {
        if {![dict exists $capacitors $nets]} {
            error "mim_coupling: no capacitance between [join $nets { and }], where a MIM sits"
        }
        set before [dict get $capacitors $nets]
        set after [expr {$before - $amount}]
        if {$after < -$shortfall * $amount} {
            error "mim_coupling: [join $nets { and }] carry [format %.3g $before] F, under the MIM's own [format %.3g $amount] F"
        }
        if {$after < 0} {
            set after 0.0
        }
        dict set remainder $nets $after
        lappend changes [list {*}$nets $before $after]
    }

    # The first capacitor line of each pair carries the remainder; any
    # further line of the same pair goes.
    set lines {}
    set written {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 4 && [string match -nocase c* [lindex $words 0]]} {
            set nets [pair {*}[lrange $words 1 2]]
            if {[dict exists $remainder $nets]} {
                if {$nets in $written} continue
                lappend written $nets
                set after [dict get $remainder $nets]
                if {$after <= 0} continue
                set line [format "%s %s %s %.5gf" {*}[lrange $words 0 2] [expr {$after * 1e15}]]
            }
        }
        lappend lines $line
    }
    return [list [join $lines \n] $changes]
}

# comment lines for the netlist's head
proc mim_coupling::report {changes} {
    set lines {}
    foreach change $changes {
        lassign $change a b before after
        lappend lines [format "* MIM's own coupling removed: %s %s %.4gf, %.4gf left" \
            $a $b [expr {($before - $after) * 1e15}] [expr {$after * 1e15}]]
    }
    return $lines
}
