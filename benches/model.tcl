#!/usr/bin/env tclsh
# Real-number model against the transistor chain at one corner
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_params.tcl]
source [file join $root tcl model_sim.tcl]
source [file join $root tcl chain_figures.tcl]

namespace eval model {}

# One run of the model's chain bench; returns the chain bench's figures of its table
proc model::simulate {folder name bits vdd amp lerr start_high} {
    set table [file join $folder $name.dat]
    model_sim::run $folder [file join $folder tb_chain.vvp] $name [list +bits=$bits +bit_ns=5 \
        +amp=$amp +lerr=$lerr +start_high=$start_high +ramp_ns=200 +dt_ps=10 +vdd=$vdd +out=$table]
    return [chain::figures $table 5]
}

# The transistor chain at nominal L from 0 V, in a folder of its own, started in
# the background so that it runs beside the block benches
proc model::chain_start {folder} {
    global root
    set chain [file join $folder chain]
    file mkdir $chain
    set body "[model_params::top_level]\n[model_params::bench_body [file join $root benches chain.sp]]\n.param lerr=0\n.param start_high=0"
    set deck [model_params::write_deck $chain chain $body]
    set here [pwd]
    cd $chain
    set channel [open |[list ngspice -b $deck > [file join $chain chain.log] 2>@1] w]
    cd $here
    return $channel
}

# Waits for the chain, then reads its eye with chain_post
proc model::chain_finish {folder channel} {
    global root
    set chain [file join $folder chain]
    if {[catch {close $channel} message]} {
        error "model: ngspice failed on the chain: $message"
    }
    set handle [open [file join $chain chain.log] r]
    set text [read $handle]
    close $handle
    model_params::check_log chain $text
    if {[catch {exec env SIGNOFF_DIR=$chain tclsh [file join $root benches chain_post.tcl] 2>@1} text]} {
        error "model: chain_post failed: $text"
    }
    return [model_params::figure $text eye_mv]
}

proc model::main {} {
    global root env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "model: $name is not set"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set vdd $env(SIGNOFF_VDD)

    set chain [chain_start $folder]
    if {[catch {model_params::run $folder $env(SIGNOFF_CORNER)} message]} {
        catch {close $chain}
        error $message
    }
    model_sim::compile $folder tb_chain
    set bits [model_sim::bits $folder 5 [string repeat 1 $pattern::run_bits]]

    # nominal tank, then the stretch cases at 30 mV from the harder rail of each
    set nominal [simulate $folder model_nominal $bits $vdd 0.06 0 0]
    set stretch 0
    foreach {name lerr start_high} {model_low_l -0.15 0 model_high_l 0.15 1} {
        incr stretch [dict get [simulate $folder $name $bits $vdd 0.03 $lerr $start_high] bit_errors]
    }

    set chain_eye [chain_finish $folder $chain]
    if {$chain_eye <= 0} {
        error "model: the transistor chain's eye is closed ($chain_eye mV)"
    }
    set model_eye [dict get $nominal eye_mv]
    foreach {name value} [list \
        eye_error_pct [expr {100 * abs($model_eye - $chain_eye) / $chain_eye}] \
        stretch_errors $stretch \
        lock_us [dict get $nominal lock_us] \
        eye_mv $model_eye \
        ripple_mv [dict get $nominal ripple_mv] \
        bit_errors [dict get $nominal bit_errors] \
        chain_eye_mv $chain_eye] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
