package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_params.tcl]

# Figures from a log

set log {Note: Starting dynamic gmin stepping
tplh                =  2.1e-10 targ=  1.2e-08 trig=  1.1e-08
gain_stage1 = 3.1
gain_stage1 = 3.25
gain_stage2 = -4.5e-01
No. of Data Rows : 1}

test figure-1 {the last line under a name gives the figure} -body {
    list [model_params::figure $log gain_stage1] [model_params::figure $log gain_stage2]
} -result {3.25 -4.5e-01}

test figure-2 {a missing figure fails} -body {
    model_params::figure $log gain_stage3
} -returnCodes error -match glob -result {*no figure gain_stage3}

test figure-3 {a garbled line fails even when a good one follows} -body {
    model_params::figure "gain_stage1 = 3.2x\ngain_stage1 = 3.2" gain_stage1
} -returnCodes error -match glob -result {*not a number*3.2x*}

test figure-4 {nan and a measure line with more on it fail} -body {
    list [catch {model_params::figure "slope = nan" slope}] [catch {model_params::figure $log tplh}]
} -result {1 1}

test check-log-1 {an ngspice error or a failed measure voids the run, notes do not} -body {
    list [catch {model_params::check_log deck "Error: RHS \"v(x3.gatep)\" invalid"}] \
        [catch {model_params::check_log deck "meas tran t50 when v(a)=0.5 failed!"}] \
        [catch {model_params::check_log deck $log}]
} -result {1 1 0}

test spice-number-1 {scale suffixes} -body {
    lmap text {200n 1.5meg 2.25g 40f 1m 0.034 -3e-2} {format %.4g [model_params::spice_number $text]}
} -result {2e-07 1.5e+06 2.25e+09 4e-14 0.001 0.034 -0.03}

test spice-number-2 {an expression is not a constant} -body {
    model_params::spice_number {{vdd-0.35}}
} -returnCodes error -match glob -result {*not a SPICE number}

# Fits

proc tank_phase {q centre f} {
    set loss_ratio [expr {(1 + (2.016e9 / $centre) ** 2) / (1 + (2.016e9 / $f) ** 2)}]
    expr {90.0 - atan($q * $loss_ratio * ($f / $centre - $centre / $f)) * 180 / acos(-1)}
}

test fit-q-1 {Q of 5 comes back from the phases at both tones} -body {
    set phases [lmap f {1.75e9 2.25e9} {tank_phase 5.0 2.016e9 $f}]
    format %.4f [model_params::fit_q 2.016e9 {1.75e9 2.25e9} $phases]
} -result 5.0000

test fit-q-1b {Q of 4.5 comes back with the centre away from 2.016 GHz} -body {
    set phases [lmap f {1.75e9 2.25e9} {tank_phase 4.5 2.1e9 $f}]
    format %.4f [model_params::fit_q 2.1e9 {1.75e9 2.25e9} $phases]
} -result 4.5000

test fit-q-2 {phases that rise with frequency fail} -body {
    set phases [lmap f {1.75e9 2.25e9} {expr {180 - [tank_phase 5.0 2.016e9 $f]}}]
    model_params::fit_q 2.016e9 {1.75e9 2.25e9} $phases
} -returnCodes error -match glob -result {*wrong way}

test crossing-1 {a falling phase crosses 90 degrees between two points} -body {
    model_params::falling_crossing {1.9e9 2.0e9 2.1e9} {100.0 95.0 85.0} 90.0
} -result 2050000000.0

test crossing-2 {a phase that never falls through the level fails} -body {
    model_params::falling_crossing {1.9e9 2.0e9} {80.0 70.0} 90.0
} -returnCodes error -match glob -result {*never falls*}

test time-constant-1 {an exponential toward a final value gives its time constant} -body {
    set tau 3e-10
    set values [lmap t {6.0e-8 6.04e-8} {expr {-0.2 + 0.4 * exp(-($t - 5.9e-8) / $tau)}}]
    format %.4g [model_params::time_constant 6.0e-8 [lindex $values 0] 6.04e-8 [lindex $values 1] -0.2]
} -result 3e-10

test time-constant-2 {growing away from the final value fails} -body {
    model_params::time_constant 1e-9 0.1 2e-9 0.05 0.2
} -returnCodes error -match glob -result {*no settling*}

# Bench bodies

test bench-body-1 {title, cells from spice/ and .end go, own includes become absolute} -setup {
    set folder [makeDirectory model_params_bench]
    set path [file join $folder block.sp]
    set handle [open $path w]
    puts $handle "* block bench\n.include ../spice/bias.spice\n.param lerr=0\n.include sweep.inc\n.end"
    close $handle
} -body {
    model_params::bench_body $path
} -cleanup {
    removeDirectory model_params_bench
} -result ".param lerr=0\n.include \"[file join [file normalize [file join [temporaryDirectory] model_params_bench]] sweep.inc]\"\n"

# OTA tables against the held output level

set levels_log {level_points = 3
level_step_v = 0.5
source_0 = 8e-05
source_1 = 2.4e-05
source_2 = 1.2e-05
sink_0 = 4e-05
sink_1 = -2.4e-05
sink_2 = -2.6e-05}

test ota-levels-1 {tables in level order and their values at the lock point} -body {
    set levels [model_params::ota_levels $levels_log {source sink} 0.75]
    list [dict get $levels points] [dict get $levels step] [dict get $levels source] \
        [format %.4g [dict get $levels source_lock]] [format %.4g [dict get $levels sink_lock]]
} -result {3 0.5 {8e-05 2.4e-05 1.2e-05} 1.8e-05 -2.5e-05}

test ota-levels-2 {the lock point on the last level reads the last value} -body {
    format %.4g [dict get [model_params::ota_levels $levels_log sink 1.0] sink_lock]
} -result -2.6e-05

test ota-levels-3 {a missing level or a lock point outside the levels fails} -body {
    list [catch {model_params::ota_levels [string map {"source_2 =" "source_x ="} $levels_log] source 0.5} message] $message \
        [catch {model_params::ota_levels $levels_log source 1.2} message] $message
} -result {1 {model_params: no figure source_2} 1 {model_params: the lock point 1.2 V is outside the OTA levels 0 to 1.0 V}}

test ota-levels-4 {a level count that is not a whole number of two or more fails} -body {
    list [catch {model_params::ota_levels [string map {"level_points = 3" "level_points = 2.5"} $levels_log] source 0.5}] \
        [catch {model_params::ota_levels [string map {"level_points = 3" "level_points = 1"} $levels_log] source 0.0}]
} -result {1 1}

# Leakage and recovery from the power-down and hold benches

test mode-entries-1 {the larger leakage goes in, as a current, with the bench that gave it} -body {
    set entries [model_params::mode_entries 0.012 0.3 41.5]
    list [format %.4g [model_params::value $entries VCTRL_LEAK_A]] \
        [string match "hold_leak: leak_hold_na*0.012*" [lindex $entries 0 2]] \
        [format %.4g [model_params::value $entries WAKE_RECOVER_S]]
} -result {3e-10 1 4.15e-08}

test mode-entries-2 {equal leakages name the power-down bench} -body {
    string match "powerdown: leak_pd_na*" [lindex [model_params::mode_entries 0.2 0.2 30] 0 2]
} -result 1

test mode-entries-3 {a negative leakage or a recovery that is not positive fails} -body {
    list [catch {model_params::mode_entries -0.1 0.2 30}] [catch {model_params::mode_entries 0.1 0.2 0}] \
        [catch {model_params::mode_entries 0.1 0.2 -5}]
} -result {1 1 1}

test jobs-1 {a job count that is not one or more fails before any bench runs} -setup {
    set saved [array get env MODEL_JOBS]
} -body {
    set results {}
    foreach jobs {0 two -1} {
        set env(MODEL_JOBS) $jobs
        lappend results [catch {model_params::run [temporaryDirectory] tt} message] [string match "*MODEL_JOBS*" $message]
    }
    set results
} -cleanup {
    unset -nocomplain env(MODEL_JOBS)
    array set env $saved
} -result {1 1 1 1 1 1}

test top-level-1 {the top level comes from spice/ without its includes} -body {
    set subckt [model_params::top_level]
    list [string match ".subckt daufsk *" $subckt] [string match "*.ends daufsk" $subckt] [string match "*.include*" $subckt]
} -result {1 1 0}

# Parameter file

proc full_entries {} {
    set entries {}
    foreach name $model_params::macros {
        lappend entries [list $name 1.5 "bench: $name"]
    }
    return $entries
}

proc replace_entry {entries name value} {
    set index [lsearch -index 0 -exact $entries $name]
    lset entries $index 1 $value
    return $entries
}

test write-1 {known values, a list and a negative value} -setup {
    set path [file join [temporaryDirectory] params_good.svh]
} -body {
    set entries [replace_entry [full_entries] DISC_CENTRE_HZ {2.2e9 2.1e9 2.0e9}]
    set entries [replace_entry $entries OTA_OFFSET_V -0.00257]
    model_params::write $path tt $entries
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    list [llength $lines] [string match "*model_params.tcl*corner tt*" [lindex $lines 0]] \
        [lsearch -inline -glob $lines {`define DAUFSK_DISC_CENTRE_HZ *}] \
        [lsearch -inline -glob $lines {`define DAUFSK_OTA_OFFSET_V *}] \
        [lsearch -inline -glob $lines {`define DAUFSK_DISC_Q *}]
} -cleanup {
    file delete $path
} -result [list [expr {[llength $model_params::macros] + 1}] 1 \
    {`define DAUFSK_DISC_CENTRE_HZ 2.2e+09, 2.1e+09, 2e+09 // bench: DISC_CENTRE_HZ} \
    {`define DAUFSK_OTA_OFFSET_V (-0.00257) // bench: OTA_OFFSET_V} \
    {`define DAUFSK_DISC_Q 1.5 // bench: DISC_Q}]

test write-2 {a missing macro fails and writes nothing} -setup {
    set path [file join [temporaryDirectory] params_missing.svh]
    file delete $path
} -body {
    set entries [lsearch -all -inline -not -index 0 -exact [full_entries] GIL_POLE_HZ]
    list [catch {model_params::write $path tt $entries} message] $message [file exists $path]
} -result {1 {model_params: no value for GIL_POLE_HZ} 0}

test write-3 {a garbled value fails} -body {
    model_params::write [file join [temporaryDirectory] params_garbled.svh] tt \
        [replace_entry [full_entries] SLICER_DELAY_S 2.3e-10x]
} -returnCodes error -match glob -result {*SLICER_DELAY_S*not a finite number}

test write-4 {an unknown or repeated macro fails} -body {
    set entries [full_entries]
    list [catch {model_params::write [file join [temporaryDirectory] params_extra.svh] tt [linsert $entries 0 {LIM_GAIN 2 bench}]}] \
        [catch {model_params::write [file join [temporaryDirectory] params_twice.svh] tt [linsert $entries 0 {DISC_Q 2 bench}]}]
} -result {1 1}

cleanupTests
