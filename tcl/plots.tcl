#!/usr/bin/env tclsh
# Draws the chain's main curves from sign-off run folders.
# usage: plots.tcl OUTPUT_FOLDER RUN_FOLDER...
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl waveform.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl pattern.tcl]

lassign $argv output
set runs [lrange $argv 1 end]
if {$output eq "" || [llength $runs] == 0} {
    puts stderr "usage: plots.tcl OUTPUT_FOLDER RUN_FOLDER..."
    exit 2
}
file mkdir $output
set work [file join $output .plotdata]
file mkdir $work
set bit_time 5e-9
set preamble_end [expr {$pattern::preamble_bits * $bit_time}]
set bits [pattern::prbs7]

# vctrl against time, one curve a run
set curves {}
foreach run $runs {
    set name [file tail $run]
    set table [waveform::read [file join $run chain.dat] {time control slicer}]
    set times [dict get $table time]
    set end [lindex $times end]
    set grid [measure::resample $times [dict get $table control] 0 $end 5e-9]
    set handle [open [file join $work $name.control] w]
    set n 0
    foreach value $grid {
        puts $handle [format "%.4g %.5g" [expr {$n * 5e-3}] $value]
        incr n
    }
    close $handle
    lappend curves "'[file join $work $name.control]' using 1:2 with lines title '[string map {_ { } lerr L=} $name]'"

    # eye of the slicer input over the PRBS7, folded on two bits
    if {$name eq "tt_lerr_0"} {
        lassign [measure::eye_height $times [dict get $table slicer] $bits $preamble_end $bit_time 10e-9] opening phase
        set start [expr {$preamble_end + $phase - $bit_time / 2}]
        set stop [expr {$preamble_end + 120 * $bit_time}]
        set eye [measure::resample $times [dict get $table slicer] $start $stop 10e-12]
        set handle [open [file join $work eye] w]
        set n 0
        foreach value $eye {
            set folded [expr {fmod($n * 10e-3, 2 * $bit_time * 1e9)}]
            if {$folded < 0.01} {
                puts $handle ""
            }
            puts $handle [format "%.4g %.5g" $folded [expr {$value * 1e3}]]
            incr n
        }
        close $handle
        set eye_title [format "tt, nominal L: eye %.0f mV" [expr {$opening * 1e3}]]
    }
}

set script [open [file join $work plots.gp] w]
puts $script "set terminal pngcairo size 800,480 font ',10'"
puts $script "set output '[file join $output vctrl_lock.png]'"
puts $script "set xlabel 'time (us)'\nset ylabel 'vctrl (V)'\nset key bottom right\nset grid"
set edge [expr {$preamble_end * 1e6}]
puts $script "set arrow from $edge, graph 0 to $edge, graph 1 nohead dashtype 2"
puts $script "plot [join $curves {, }]"
if {[info exists eye_title]} {
    puts $script "set output '[file join $output eye_tt.png]'"
    puts $script "set xlabel 'time (ns)'\nset ylabel 'slicer input (mV)'\nunset arrow\nset key off\nset title '$eye_title'"
    puts $script "plot '[file join $work eye]' using 1:2 with lines linewidth 0.5"
}
close $script
exec gnuplot [file join $work plots.gp]
file delete -force $work
