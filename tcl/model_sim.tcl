# Compiles and runs the real-number model in a run folder that holds daufsk_params.svh

namespace eval model_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# One testbench against the parameters in folder; returns the compiled file. The
# bit-error bench builds on the chain bench, so both files go in.
proc model_sim::compile {folder testbench} {
    variable root
    if {![file readable [file join $folder daufsk_params.svh]]} {
        error "model_sim: no daufsk_params.svh in $folder"
    }
    set output [file join $folder $testbench.vvp]
    set log [file join $folder $testbench.compile.log]
    set files [list model/tb_chain.sv]
    if {$testbench ne "tb_chain"} {
        lappend files model/$testbench.sv
    }
    set previous [pwd]
    cd $root
    set failed [catch {exec iverilog -g2012 -I $folder -o $output -s $testbench \
        -c model/sources.f {*}$files > $log 2>@1} message]
    cd $previous
    if {$failed} {
        error "model_sim: iverilog failed on $testbench: $message (see $log)"
    }
    return $output
}

# Runs a compiled testbench with plusargs; returns its output
proc model_sim::run {folder compiled name arguments} {
    variable root
    set log [file join $folder $name.log]
    set previous [pwd]
    cd $root
    set failed [catch {exec vvp -n $compiled {*}$arguments > $log 2>@1} message]
    cd $previous
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$failed} {
        error "model_sim: $name failed: $message (see $log)"
    }
    foreach line [split $text "\n"] {
        if {[regexp {^(FATAL|ERROR|Error)} $line]} {
            error "model_sim: $name: $line"
        }
    }
    return $text
}

# A bit file for the packet at a bit time, written into folder
proc model_sim::bits {folder bit_ns extra} {
    variable root
    set path [file join $folder packet_[string map {. _} $bit_ns].txt]
    exec tclsh [file join $root tcl stimulus.tcl] --bit-ns $bit_ns --bits $path $extra
    return $path
}
