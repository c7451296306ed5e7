#!/usr/bin/env tclsh
# Datasheet pictures from run folders of the sweeps, the varactor bench and the chain
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl waveform.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl pattern.tcl]

namespace eval datasheet {
    variable bit_time 5e-9
    variable eye_runs {tt_lerr_0 ff_cold_lerr_0.1}
    variable corner_colours {tt black ss_cold blue ss_hot red ff_cold dark-green}
}

# Colour by corner and dashes by tank error
proc datasheet::style {corner lerr} {
    variable corner_colours
    set style ""
    if {[dict exists $corner_colours $corner]} {
        set style "linecolor rgb '[dict get $corner_colours $corner]' "
    }
    if {$lerr < 0} {
        append style "dashtype 1"
    } elseif {$lerr > 0} {
        append style "dashtype 2"
    } else {
        append style "dashtype 4"
    }
    return $style
}

# Folders at and below folder that hold a table one of the pictures needs
proc datasheet::runs_below {folder} {
    set found {}
    set marks [list limiter_sweep.dat detector_sweep.dat chain.dat ber.dat]
    set held 0
    foreach mark $marks {
        if {[file exists [file join $folder $mark]]} {
            set held 1
        }
    }
    if {[file exists [file join $folder run.log]] && [file exists [file join $folder run.sp]]} {
        set handle [open [file join $folder run.log] r]
        if {[regexp -line {^vlock_v = } [read $handle]]} {
            set held 1
        }
        close $handle
    }
    if {$held} {
        lappend found $folder
    }
    foreach child [lsort [glob -nocomplain -type d -directory $folder *]] {
        lappend found {*}[runs_below $child]
    }
    return $found
}

proc datasheet::write_columns {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

# Centre frequency against control and the lock point, from the varactor bench's
# table where it writes one, else from its log, one measured crossing a control
# step from 0 V
proc datasheet::centre_table {folder} {
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
    if {![regexp -line {^vlock_v = (\S+)$} $log -> lock] || ![string is double -strict $lock]} {
        error "datasheet: [file join $folder run.log] prints no lock point"
    }
    set path [file join $folder varactor_table.dat]
    if {[file exists $path]} {
        set table [waveform::read $path {control centre}]
        set rows [lmap control [dict get $table control] centre [dict get $table centre] {
            format "%.4f %.3f" $control [expr {$centre / 1e6}]
        }]
        return [list $rows $lock]
    }

    set handle [open [file join $folder run.sp] r]
    set deck [read $handle]
    close $handle
    if {![regexp -line {^let step = (\S+)$} $deck -> step] || ![string is double -strict $step]} {
        error "datasheet: [file join $folder run.sp] sets no control step"
    }
    set centres {}
    foreach line [split $log "\n"] {
        if {![string match crossing* $line]} {
            continue
        }
        if {![regexp {^crossing\s+=\s+(\S+)$} $line -> value] || ![string is double -strict $value]} {
            error "datasheet: [file join $folder run.log] has a crossing it did not measure: '$line'"
        }
        lappend centres $value
    }
    if {![regexp -line {^\.param vdd=(\S+)$} $deck -> supply]} {
        error "datasheet: [file join $folder run.sp] sets no supply"
    }
    set expected [expr {int(floor($supply / $step + 1e-9)) + 1}]
    if {[llength $centres] != $expected} {
        error "datasheet: [file join $folder run.log] holds [llength $centres] centres, not $expected"
    }
    set rows {}
    set n 0
    foreach centre $centres {
        lappend rows [format "%.4f %.3f" [expr {$n * $step}] [expr {$centre / 1e6}]]
        incr n
    }
    return [list $rows $lock]
}

# corner, tank error and start of a chain run from its folder name
proc datasheet::chain_case {name} {
    if {![regexp {^(.+)_lerr_([-0-9.]+)(_start_high_1)?$} $name -> corner lerr high]} {
        error "datasheet: chain run folder '$name' does not name its corner and lerr"
    }
    return [list $corner $lerr [expr {$high ne {}}]]
}

# Slicer input over the PRBS7, one bit period a trace from one crossing to the
# next, with the sampling phase that opens the eye most. The crossing is where
# the transitions pass closest to zero, searched over the bit before that phase.
proc datasheet::eye_traces {table path} {
    variable bit_time
    set preamble_end [expr {$pattern::preamble_bits * $bit_time}]
    set bits [pattern::prbs7]
    set times [dict get $table time]
    set slicer [dict get $table slicer]
    lassign [measure::eye_height $times $slicer $bits $preamble_end $bit_time 10e-9] opening phase
    set step 10e-12
    set per_bit [expr {int(round($bit_time / $step))}]
    set start [expr {$preamble_end + $phase - $bit_time}]
    set grid [measure::resample $times $slicer $start [expr {$start + 128 * $bit_time}] $step]

    set best {}
    for {set n 0} {$n < $per_bit} {incr n} {
        set cost 0.0
        for {set k 1} {$k < 127} {incr k} {
            if {[lindex $bits $k] != [lindex $bits $k-1]} {
                set cost [expr {$cost + abs([lindex $grid [expr {$k * $per_bit + $n}]])}]
            }
        }
        if {$best eq {} || $cost < $best} {
            set best $cost
            set crossing $n
        }
    }

    set handle [open $path w]
    for {set k 0} {$k < 127} {incr k} {
        for {set n 0} {$n <= $per_bit} {incr n} {
            set value [lindex $grid [expr {$k * $per_bit + $crossing + $n}]]
            puts $handle [format "%.3f %.2f" [expr {$n * $step * 1e9}] [expr {$value * 1e3}]]
        }
        puts $handle ""
    }
    close $handle
    return [list $opening [expr {($per_bit - $crossing) * $step * 1e9}]]
}

proc datasheet::terminal {script path} {
    puts $script "reset"
    puts $script "set terminal pngcairo noenhanced size 640,400 font ',9'"
    puts $script "set output '$path'"
    puts $script "set grid"
}

lassign $argv output
set folders [lrange $argv 1 end]
if {$output eq "" || [llength $folders] == 0} {
    puts stderr "usage: datasheet_plots.tcl OUTPUT_FOLDER RUN_FOLDER..."
    exit 2
}

# runs by the table they hold
set limiter_runs {}
set detector_runs {}
set varactor_runs {}
set chain_runs {}
set ber_runs {}
foreach folder $folders {
    if {![file isdirectory $folder]} {
        puts stderr "datasheet_plots: no folder $folder"
        exit 1
    }
    set runs [datasheet::runs_below [file normalize $folder]]
    if {$runs eq {}} {
        puts stderr "datasheet_plots: $folder holds no sweep, varactor or chain run"
        exit 1
    }
    foreach run $runs {
        if {[file exists [file join $run limiter_sweep.dat]]} {
            lappend limiter_runs $run
        } elseif {[file exists [file join $run detector_sweep.dat]]} {
            lappend detector_runs $run
        } elseif {[file exists [file join $run ber.dat]]} {
            lappend ber_runs $run
        } elseif {[file exists [file join $run chain.dat]]} {
            lappend chain_runs $run
        } else {
            lappend varactor_runs $run
        }
    }
}

file mkdir $output
set work [file join $output .datasheet]
file mkdir $work
set script [open [file join $work plots.gp] w]
set pictures {}

# limiter output against input level
if {$limiter_runs ne {}} {
    set curves {}
    foreach run $limiter_runs {
        set table [waveform::read [file join $run limiter_sweep.dat] {input_mv output_peak_mv output_fundamental_mv}]
        set data [file join $work limiter_[llength $curves]]
        datasheet::write_columns $data [lmap x [dict get $table input_mv] peak [dict get $table output_peak_mv] \
            first [dict get $table output_fundamental_mv] {list $x $peak $first}]
        set label [file tail $run]
        lappend curves "'$data' using 1:2 with linespoints title '$label, peak'" \
            "'$data' using 1:3 with linespoints dashtype 2 title '$label, fundamental'"
    }
    set path [file join $output limiter_sweep.png]
    datasheet::terminal $script $path
    puts $script "set logscale x\nset xlabel 'input (mV peak differential)'\nset ylabel 'output (mV peak differential)'"
    puts $script "set key bottom right\nset title 'Limiter at 2.016 GHz'"
    puts $script "plot [join $curves {, }]"
    lappend pictures $path
}

# averaged detector output against frequency
if {$detector_runs ne {}} {
    set curves {}
    foreach run $detector_runs {
        set table [waveform::read [file join $run detector_sweep.dat] {frequency_mhz det_mv}]
        set data [file join $work detector_[llength $curves]]
        datasheet::write_columns $data [lmap f [dict get $table frequency_mhz] det [dict get $table det_mv] {list $f $det}]
        lappend curves "'$data' using 1:2 with linespoints title '[file tail $run]'"
    }
    set path [file join $output detector_sweep.png]
    datasheet::terminal $script $path
    puts $script "set xlabel 'input frequency (MHz)'\nset ylabel 'detector average (mV)'\nset key top right"
    puts $script "set title 'Detector at the typical lock point, 60 mV source'"
    foreach tone {1750 2250} {
        puts $script "set arrow from $tone, graph 0 to $tone, graph 1 nohead dashtype 2"
    }
    puts $script "set xzeroaxis"
    puts $script "plot [join $curves {, }]"
    lappend pictures $path
}

# bit-error ratio against input level; a level with no errors is drawn at the
# ratio that one error would have given, as an open mark
if {$ber_runs ne {}} {
    set curves {}
    foreach run $ber_runs {
        set table [waveform::read [file join $run ber.dat] {level_mv bits errors ratio}]
        set counted {}
        set clean {}
        foreach level [dict get $table level_mv] bits [dict get $table bits] ratio [dict get $table ratio] {
            if {$ratio > 0} {
                lappend counted [list $level $ratio]
            } else {
                lappend clean [list $level [expr {1.0 / $bits}]]
            }
        }
        set per_level [lindex [dict get $table bits] 0]
        set data [file join $work ber_[llength $curves]]
        datasheet::write_columns $data $counted
        lappend curves "'$data' using 1:2 with linespoints pointtype 7 title 'errors counted'"
        if {$clean ne {}} {
            datasheet::write_columns $data.clean $clean
            lappend curves "'$data.clean' using 1:2 with points pointtype 6 title 'no errors (one error shown)'"
        }
    }
    set path [file join $output ber.png]
    datasheet::terminal $script $path
    puts $script "set logscale y\nset format y '%.0e'\nset xlabel 'input (mV peak differential at the source)'"
    puts $script "set ylabel 'bit-error ratio'\nset key top right\nset yrange \[1e-6:1\]"
    puts $script "set title 'Model at tt with noise from .noise, $per_level bits a level'"
    puts $script "plot [join $curves {, }]"
    lappend pictures $path
}

# discriminator centre against control
if {$varactor_runs ne {}} {
    set curves {}
    set marks {}
    foreach run $varactor_runs {
        lassign [datasheet::centre_table $run] rows lock
        set data [file join $work centre_[llength $curves]]
        datasheet::write_columns $data $rows
        lappend curves "'$data' using 1:2 with lines title '[file tail $run], lock at [format %.3f $lock] V'"
        lappend marks $lock
    }
    set path [file join $output centre_vctrl.png]
    datasheet::terminal $script $path
    puts $script "set xlabel 'vctrl (V)'\nset ylabel 'centre frequency (MHz)'\nset key top right"
    puts $script "set title 'Discriminator centre against control'"
    foreach lock $marks {
        puts $script "set arrow from $lock, graph 0 to $lock, graph 1 nohead dashtype 2"
    }
    puts $script "plot [join $curves {, }]"
    lappend pictures $path
}

# vctrl against time from each rail, and the eyes
if {$chain_runs ne {}} {
    set from_low {}
    set from_high {}
    set eyes {}
    foreach run [lsort $chain_runs] {
        set name [file tail $run]
        lassign [datasheet::chain_case $name] corner lerr high
        set table [waveform::read [file join $run chain.dat] {time control slicer}]
        set times [dict get $table time]
        set grid [measure::resample $times [dict get $table control] 0 [lindex $times end] 5e-9]
        set data [file join $work $name.control]
        set n 0
        datasheet::write_columns $data [lmap value $grid {
            set row [format "%.4g %.5g" [expr {$n * 5e-3}] $value]
            incr n
            set row
        }]
        if {$lerr == 0} {
            set title "[string map {_ { }} $corner], nominal L"
        } else {
            set title [format "%s, L %+g %%" [string map {_ { }} $corner] [expr {$lerr * 100}]]
        }
        set curve "'$data' using 1:2 with lines [datasheet::style $corner $lerr] title '$title'"
        if {$high} {
            lappend from_high $curve
        } else {
            lappend from_low $curve
        }
        if {$name in $datasheet::eye_runs} {
            set traces [file join $work $name.eye]
            lassign [datasheet::eye_traces $table $traces] opening sampling
            lappend eyes $name $traces $title $opening $sampling
        }
    }
    set path [file join $output vctrl_corners.png]
    puts $script "reset"
    puts $script "set terminal pngcairo noenhanced size 960,400 font ',9'"
    puts $script "set output '$path'"
    puts $script "set multiplot layout 1,2"
    set edge [expr {$pattern::preamble_bits * $datasheet::bit_time * 1e6}]
    foreach {curves heading} [list $from_low "From 0 V" $from_high "From VDD"] {
        if {$curves eq {}} {
            continue
        }
        puts $script "set grid\nset xlabel 'time (us)'\nset ylabel 'vctrl (V)'\nset key top right opaque font ',8'"
        puts $script "set yrange \[0:2\]\nset title '$heading'"
        puts $script "set arrow 1 from $edge, graph 0 to $edge, graph 1 nohead dashtype 2"
        puts $script "plot [join $curves {, }]"
    }
    puts $script "unset multiplot"
    lappend pictures $path

    if {$eyes eq {}} {
        puts stderr "datasheet_plots: the chain runs hold neither of [join $datasheet::eye_runs { and }] for the eyes"
        exit 1
    }
    foreach {name traces title opening sampling} $eyes {
        set path [file join $output eye_$name.png]
        datasheet::terminal $script $path
        puts $script "set xlabel 'time from the crossing (ns)'\nset ylabel 'slicer input (mV)'\nset key off"
        puts $script "set title '$title: eye [format %.0f [expr {$opening * 1e3}]] mV at the dashed line'"
        puts $script "set arrow from $sampling, graph 0 to $sampling, graph 1 nohead dashtype 2"
        puts $script "plot '$traces' using 1:2 with lines linewidth 0.5"
        lappend pictures $path
    }
}

close $script
if {[catch {exec gnuplot [file join $work plots.gp] 2>@ stderr} message]} {
    puts stderr "datasheet_plots: gnuplot failed: $message"
    exit 1
}
foreach path $pictures {
    if {![file exists $path] || [file size $path] == 0} {
        puts stderr "datasheet_plots: gnuplot wrote no $path"
        exit 1
    }
    puts "wrote $path"
}
file delete -force $work
