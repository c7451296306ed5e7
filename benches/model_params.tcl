#!/usr/bin/env tclsh
# Parameters of the real-number model at one corner, into daufsk_params.svh in the run folder
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_params.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model_params: $name is not set"
        exit 1
    }
}

if {[catch {model_params::run $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER)} entries]} {
    puts stderr $entries
    exit 1
}

proc value {name} {
    global entries
    return [model_params::value $entries $name]
}

foreach {name figure} [list \
    disc_q [value DISC_Q] \
    lim_swing_f2_mv [expr {[value LIM_SWING_F2_V] * 1e3}] \
    gil_pole_mhz [expr {[value GIL_POLE_HZ] / 1e6}] \
    ota_offset_mv [expr {[value OTA_OFFSET_V] * 1e3}] \
    ota_c_pf [expr {[value OTA_C_F] * 1e12}] \
    coarse_tau_track_ns [expr {[value COARSE_TAU_TRACK_S] * 1e9}] \
    slicer_offset_mv [expr {[value SLICER_OFFSET_V] * 1e3}] \
    noise_v1_nv_rthz [expr {sqrt([value NOISE_V1_V2_PER_HZ]) * 1e9}]] {
    puts [format "%s = %.6g" $name $figure]
}
