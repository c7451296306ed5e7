# Parameters of the real-number model from the block benches at one corner

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval model_params {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # every macro the model includes, in the order of the file
    variable macros {
        DISC_POINTS DISC_VSTEP_V DISC_CENTRE_HZ DISC_Q DISC_V2_PER_V1
        DISC_V1_PER_VS_F1 DISC_V1_PER_VS_F2
        LIM_COUPLING LIM_STAGE1 LIM_STAGE2 LIM_STAGE3 LIM_GAIN_F1_PER_F2
        LIM_SMALL_IN_V LIM_LARGE_IN_V LIM_SWING_F1_V LIM_SWING_F2_V
        LIM_SMALL_F1_V LIM_SMALL_F2_V LIM_AMPM_F1_DEG LIM_AMPM_F2_DEG
        NOISE_V1_V2_PER_HZ NOISE_V2_V2_PER_HZ
        GIL_DET_40_V GIL_DET_90_V GIL_DET_140_V GIL_SLOPE_V_PER_DEG GIL_RIPPLE_V
        GIL_DRIVE_V GIL_POLE_HZ
        OTA_DIVIDER OTA_RFCF_POLE_HZ OTA_OFFSET_V OTA_I_ACQ_A OTA_I_TRACK_A
        OTA_GM_ACQ_S OTA_GM_TRACK_S OTA_C_F OTA_LEVEL_POINTS OTA_LEVEL_STEP_V
        OTA_SOURCE_ACQ OTA_SINK_ACQ OTA_SOURCE_TRACK OTA_SINK_TRACK OTA_C_LEVEL_F
        OTA_VCTRL_LOW_V OTA_VCTRL_HIGH_V
        COARSE_TAU_ACQ_S COARSE_TAU_TRACK_S COARSE_NEAR_V COARSE_FAR_V
        COARSE_TIMER_S COARSE_RELEASE_S
        SLICER_DELAY_S SLICER_OFFSET_V
        VCTRL_LEAK_A WAKE_RECOVER_S
    }
    variable tones {1.75e9 2.25e9}
}

# Running ngspice

proc model_params::write_deck {folder name body} {
    global env
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* daufsk: $name"
    puts $handle ".include \"$env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$env(SIGNOFF_NETLIST)\""
    puts $handle $body
    puts $handle ".end"
    close $handle
    return $deck
}

# Any of these voids a run, a failed measure included, since it keeps its old value
proc model_params::check_log {name text} {
    set patterns {
        {^\s*(error|fatal)\M(?!\s*=)}
        {simulation\(s\) aborted|interrupted due to error|Timestep too small}
        {no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file}
        {^Too (few|many) parameters for subcircuit}
        {^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!}
    }
    foreach line [split $text "\n"] {
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                error "model_params: $name: [string trim $line]"
            }
        }
    }
}

# Runs one deck in the folder and returns its log
#
# ngspice's notes go to stderr unbuffered while its output is buffered, and
# one written into the middle of a figure's line once voided the run (gmin
# stepping notes on the drawn OTA), so the two go to separate logs.
proc model_params::simulate {folder name body} {
    set deck [write_deck $folder $name $body]
    set log [file join $folder $name.log]
    set notes [file join $folder $name.stderr.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec -ignorestderr ngspice -b $deck > $log 2> $notes} message]
    cd $here
    if {$failed} {
        error "model_params: ngspice failed on $name: $message"
    }
    set handle [open $notes r]
    check_log $name [read $handle]
    close $handle
    set handle [open $log r]
    set text [read $handle]
    close $handle
    check_log $name $text
    return $text
}

# A block bench as a sub-deck body: no title, no cells from spice/, no .end, and
# its own includes made absolute, since the deck runs in the run folder
proc model_params::bench_body {path} {
    if {![file readable $path]} {
        error "model_params: no readable bench $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set folder [file dirname [file normalize $path]]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?\.\./spice/} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            if {[file pathtype $file] ne "absolute"} {
                set line ".include \"[file join $folder $file]\""
            }
        }
        lappend body $line
    }
    return [join $body "\n"]
}

# The top level for decks that place daufsk, since the netlist holds the leaf cells only
proc model_params::top_level {} {
    variable root
    set handle [open [file join $root spice daufsk.spice] r]
    set text [read $handle]
    close $handle
    if {![regexp {(?w)^\.subckt daufsk .*?^\.ends daufsk} $text subckt]} {
        error "model_params: spice/daufsk.spice holds no daufsk subcircuit"
    }
    return $subckt
}

# Figures

proc model_params::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# The value of `name = number`, the last such line; every line under the name must parse
proc model_params::figure {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp "^\\s*$name\\s*=(.*)$" $line -> rest]} {
            continue
        }
        set value [string trim $rest]
        if {![finite $value]} {
            error "model_params: figure $name is not a number: '[string trim $line]'"
        }
        set found $value
    }
    if {$found eq ""} {
        error "model_params: no figure $name"
    }
    return $found
}

proc model_params::figures {text names} {
    set values {}
    foreach name $names {
        dict set values $name [figure $text $name]
    }
    return $values
}

# A number with an optional SPICE scale suffix, such as 200n or 1.5meg
proc model_params::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]} {
        error "model_params: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# A constant .param of a bench, such as small=0.034 or ramp=200n
proc model_params::bench_param {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.param\s} $line]
            && [regexp "(?:^|\\s)$name\\s*=\\s*(\\S+)" $line -> value]} {
            if {[catch {spice_number $value} number]} {
                error "model_params: .param $name in $path is '$value', not a constant"
            }
            return $number
        }
    }
    error "model_params: no .param $name in $path"
}

# Frequency where a falling phase crosses level, by straight lines between points
proc model_params::falling_crossing {frequencies phases level} {
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
        p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] {
        if {$p0 >= $level && $p1 < $level} {
            return [expr {$f0 + ($f1 - $f0) * ($p0 - $level) / ($p0 - $p1)}]
        }
    }
    error "model_params: the phase never falls through $level degrees"
}

# Loaded Q of the model's phase law by least squares on tan(90 - theta):
# theta(f) = 90 - atan(Q loss(fc) / loss(f) (f/fc - fc/f)), loss(f) = 1 + (f0/f)^2, where
# f0 = 2.016 GHz sets the bench inductor's series and parallel loss. The loss term keeps
# the network's centre at the tones' RMS frequency, as the bench tank's is.
proc model_params::fit_q {centre frequencies phases} {
    set pi [expr {acos(-1)}]
    set tank 2.016e9
    set sxy 0.0
    set sxx 0.0
    foreach f $frequencies theta $phases {
        set loss_ratio [expr {(1 + ($tank / $centre) ** 2) / (1 + ($tank / $f) ** 2)}]
        set x [expr {$loss_ratio * ($f / $centre - $centre / $f)}]
        set y [expr {tan((90.0 - $theta) * $pi / 180)}]
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
    }
    if {$sxx == 0} {
        error "model_params: no tone away from the centre to fit Q"
    }
    set q [expr {$sxy / $sxx}]
    if {$q <= 0} {
        error "model_params: the fitted Q is $q, so the phase runs the wrong way"
    }
    return $q
}

# Tank time constant from two averages on the way to a final value
proc model_params::time_constant {t1 v1 t2 v2 final} {
    set r1 [expr {$final - $v1}]
    set r2 [expr {$final - $v2}]
    if {$t2 <= $t1 || $r1 == 0 || $r2 / $r1 <= 0 || abs($r2) >= abs($r1)} {
        error "model_params: no settling between $t1 s ($v1) and $t2 s ($v2) toward $final"
    }
    return [expr {($t2 - $t1) / log($r1 / $r2)}]
}

# Parameter file

proc model_params::format_value {value} {
    if {![finite $value]} {
        error "model_params: '$value' is not a finite number"
    }
    set text [format %.6g $value]
    if {[string index $text 0] eq "-"} {
        set text "($text)"
    }
    return $text
}

# entries: {MACRO value source} with a list of values for a list macro
proc model_params::write {path corner entries} {
    variable macros
    set seen {}
    foreach entry $entries {
        if {[llength $entry] != 3} {
            error "model_params: entry '$entry' is not {macro value source}"
        }
        lassign $entry name value source
        if {$name ni $macros} {
            error "model_params: $name is not a model parameter"
        }
        if {[dict exists $seen $name]} {
            error "model_params: $name is given twice"
        }
        if {[llength $value] == 0} {
            error "model_params: $name has no value"
        }
        set texts {}
        foreach item $value {
            if {[catch {format_value $item} text]} {
                error "model_params: $name: $text"
            }
            lappend texts $text
        }
        dict set seen $name [list [join $texts ", "] $source]
    }
    foreach name $macros {
        if {![dict exists $seen $name]} {
            error "model_params: no value for $name"
        }
    }
    set lines [list "// Generated by tcl/model_params.tcl from the block benches at corner $corner"]
    foreach name $macros {
        lassign [dict get $seen $name] text source
        lappend lines "`define DAUFSK_$name $text // $source"
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Benches

proc model_params::discriminator {folder} {
    variable root
    variable tones
    set text [simulate $folder varactor [bench_body [file join $root benches varactor.sp]]]
    set lock [figure $text vlock_v]
    if {$lock < 0} {
        error "model_params: the varactor sweep found no lock point at lerr = 0"
    }
    set table [waveform::read [file join $folder varactor_table.dat] {control centre}]
    set controls [dict get $table control]
    set step [expr {[lindex $controls 1] - [lindex $controls 0]}]
    if {abs([lindex $controls 0]) > 1e-9 || $step <= 0} {
        error "model_params: the centre table does not start at 0 V in rising steps"
    }
    foreach previous [lrange $controls 0 end-1] control [lrange $controls 1 end] {
        if {abs($control - $previous - $step) > 1e-6} {
            error "model_params: the centre table's steps are not even at $control V"
        }
    }
    set sweep [waveform::read [file join $folder varactor_lock.dat] {frequency phase v2_per_v1 v1_per_vs}]
    dict with sweep {}
    set centre [falling_crossing $frequency $phase 90.0]
    set tone_phases {}
    set tone_gains {}
    foreach tone $tones {
        lappend tone_phases [measure::value_at $frequency $phase $tone]
        lappend tone_gains [measure::value_at $frequency $v1_per_vs $tone]
    }
    set q [fit_q $centre $tones $tone_phases]
    set source "varactor sweep at lerr = 0"
    return [dict create vlock $lock centre $centre tone_phases $tone_phases entries [list \
        [list DISC_POINTS [llength $controls] "$source: centre table points"] \
        [list DISC_VSTEP_V $step "$source: centre table step"] \
        [list DISC_CENTRE_HZ [dict get $table centre] "$source: 90-degree frequency of V2/V1"] \
        [list DISC_Q $q "$source: Q fitted to the tone phases at vlock_v = [format %.4g $lock]"] \
        [list DISC_V2_PER_V1 [measure::value_at $frequency $v2_per_v1 $centre] "$source: abs(V2/V1) at [format %.5g [expr {$centre / 1e9}]] GHz"] \
        [list DISC_V1_PER_VS_F1 [lindex $tone_gains 0] "$source: abs(V1/Vs) at 1.75 GHz"] \
        [list DISC_V1_PER_VS_F2 [lindex $tone_gains 1] "$source: abs(V1/Vs) at 2.25 GHz"]]]
}

proc model_params::limiter {folder} {
    variable root
    set bench [file join $root benches limiter.sp]
    set text [simulate $folder limiter [bench_body $bench]]
    set f [figures $text {gain_coupling gain_stage1 gain_stage2 gain_stage3 gain_total_db
        gain_total_1g75_db out_small_1g75_mv out_large_1g75_mv out_small_2g25_mv
        out_large_2g25_mv phase_shift_1g75_deg phase_shift_2g25_deg}]
    dict with f {}
    return [list \
        [list LIM_COUPLING $gain_coupling "limiter: gain_coupling"] \
        [list LIM_STAGE1 $gain_stage1 "limiter: gain_stage1"] \
        [list LIM_STAGE2 $gain_stage2 "limiter: gain_stage2"] \
        [list LIM_STAGE3 $gain_stage3 "limiter: gain_stage3"] \
        [list LIM_GAIN_F1_PER_F2 [expr {pow(10, ($gain_total_1g75_db - $gain_total_db) / 20)}] "limiter: gain_total_1g75_db against gain_total_db"] \
        [list LIM_SMALL_IN_V [bench_param $bench small] "limiter: .param small"] \
        [list LIM_LARGE_IN_V [bench_param $bench large] "limiter: .param large"] \
        [list LIM_SWING_F1_V [expr {$out_large_1g75_mv / 1e3}] "limiter: out_large_1g75_mv"] \
        [list LIM_SWING_F2_V [expr {$out_large_2g25_mv / 1e3}] "limiter: out_large_2g25_mv"] \
        [list LIM_SMALL_F1_V [expr {$out_small_1g75_mv / 1e3}] "limiter: out_small_1g75_mv"] \
        [list LIM_SMALL_F2_V [expr {$out_small_2g25_mv / 1e3}] "limiter: out_small_2g25_mv"] \
        [list LIM_AMPM_F1_DEG $phase_shift_1g75_deg "limiter: phase_shift_1g75_deg"] \
        [list LIM_AMPM_F2_DEG $phase_shift_2g25_deg "limiter: phase_shift_2g25_deg"]]
}

proc model_params::noise {folder vlock} {
    variable root
    set text [simulate $folder noise ".param lerr=0\n.param vlock=$vlock\n.include \"[file join $root benches model_noise.inc]\""]
    set f [figures $text {noise_v1_v2_per_hz noise_v2_v2_per_hz}]
    set source "limiter noise at 2 GHz, input-referred"
    return [list \
        [list NOISE_V1_V2_PER_HZ [dict get $f noise_v1_v2_per_hz] "$source: noise_v1_v2_per_hz"] \
        [list NOISE_V2_V2_PER_HZ [dict get $f noise_v2_v2_per_hz] "$source: noise_v2_v2_per_hz"]]
}

proc model_params::gilbert {folder} {
    variable root
    set bench [file join $root benches gilbert.sp]
    set text [simulate $folder gilbert [bench_body $bench]]
    set f [figures $text {det_40_mv det_90_mv det_140_mv slope_mv_deg ripple_mv}]
    dict with f {}
    set text [simulate $folder gilbert_step ".include \"[file join $root benches model_gilbert_step.inc]\""]
    set step [figures $text {step_start step_early step_late step_final step_early_s step_late_s}]
    dict with step {}
    if {abs($step_final - $step_start) < 0.05} {
        error "model_params: the phase step moved the Gilbert output by only [expr {$step_final - $step_start}] V"
    }
    set tau [time_constant $step_early_s $step_early $step_late_s $step_late $step_final]
    return [list \
        [list GIL_DET_40_V [expr {$det_40_mv / 1e3}] "gilbert: det_40_mv"] \
        [list GIL_DET_90_V [expr {$det_90_mv / 1e3}] "gilbert: det_90_mv"] \
        [list GIL_DET_140_V [expr {$det_140_mv / 1e3}] "gilbert: det_140_mv"] \
        [list GIL_SLOPE_V_PER_DEG [expr {$slope_mv_deg / 1e3}] "gilbert: slope_mv_deg"] \
        [list GIL_RIPPLE_V [expr {$ripple_mv / 1e3}] "gilbert: ripple_mv"] \
        [list GIL_DRIVE_V [expr {2 * [bench_param $bench loamp]}] "gilbert: twice .param loamp"] \
        [list GIL_POLE_HZ [expr {1 / (2 * acos(-1) * $tau)}] "gilbert step: settling of the period average after a phase step"]]
}

# Tables against the held output level from the OTA sub-deck's log: a dict of the
# level count, its step from 0 V, each named table, and each table at vlock
proc model_params::ota_levels {text names vlock} {
    set points [figure $text level_points]
    set step [figure $text level_step_v]
    if {$points != int($points) || $points < 2 || $step <= 0} {
        error "model_params: the OTA sub-deck's levels are $points points of $step V"
    }
    set points [expr {int($points)}]
    set last [expr {($points - 1) * $step}]
    if {$vlock < 0 || $vlock > $last} {
        error "model_params: the lock point $vlock V is outside the OTA levels 0 to $last V"
    }
    set levels [dict create points $points step $step]
    foreach name $names {
        set values {}
        for {set n 0} {$n < $points} {incr n} {
            lappend values [figure $text ${name}_$n]
        }
        set position [expr {$vlock / $step}]
        set n [expr {min(int($position), $points - 2)}]
        set low [lindex $values $n]
        set high [lindex $values [expr {$n + 1}]]
        dict set levels $name $values
        dict set levels ${name}_lock [expr {$low + ($high - $low) * ($position - $n)}]
    }
    return $levels
}

proc model_params::ota {folder vlock} {
    variable root
    set bench [file join $root benches ota_range.sp]
    set text [simulate $folder ota_range [bench_body $bench]]
    set range [figures $text {vctrl_low vctrl_high
        release_ns track_ns window_pos_mv window_neg_mv leave_pos_mv leave_neg_mv divider_ratio rfcf_pole_mhz}]
    set ramp [bench_param $bench ramp]
    set text [simulate $folder ota ".param vhold=$vlock\n.include \"[file join $root benches model_ota.inc]\""]
    set own [figures $text {offset_track_v offset_acq_v gm_track_s gm_acq_s i_track_pos i_track_neg
        i_acq_pos i_acq_neg tau_acq_s tau_track_s}]
    set levels [ota_levels $text {source_acq sink_acq source_track sink_track cap} $vlock]
    dict with range {}
    dict with own {}
    foreach current {i_track_pos i_acq_pos gm_track_s gm_acq_s} {
        if {[set $current] <= 0} {
            error "model_params: a positive detector output gives $current = [set $current], not a current into vctrl"
        }
    }
    foreach capacitance [dict get $levels cap] {
        if {$capacitance <= 0} {
            error "model_params: the capacitance on vctrl reads $capacitance F"
        }
    }
    set i_acq [expr {($i_acq_pos - $i_acq_neg) / 2}]
    set i_track [expr {($i_track_pos - $i_track_neg) / 2}]
    set relative {}
    foreach {name current} [list source_acq $i_acq sink_acq $i_acq source_track $i_track sink_track $i_track] {
        dict set relative $name [lmap value [dict get $levels $name] {expr {$value / $current}}]
    }
    set near [expr {(abs($window_pos_mv) + abs($window_neg_mv)) / 2e3}]
    set far [expr {(abs($leave_pos_mv) + abs($leave_neg_mv)) / 2e3}]
    set held "OTA sub-deck, output held at each level"
    return [list \
        [list OTA_DIVIDER $divider_ratio "ota_range: divider_ratio"] \
        [list OTA_RFCF_POLE_HZ [expr {$rfcf_pole_mhz * 1e6}] "ota_range: rfcf_pole_mhz"] \
        [list OTA_OFFSET_V $offset_track_v "OTA sub-deck: detector level for zero current, tracking"] \
        [list OTA_I_ACQ_A $i_acq "OTA sub-deck: current at a detector output of +-0.5 V, acquiring"] \
        [list OTA_I_TRACK_A $i_track "OTA sub-deck: current at a detector output of +-0.5 V, tracking"] \
        [list OTA_GM_ACQ_S $gm_acq_s "OTA sub-deck: slope of the current against the detector output over +-20 mV, acquiring"] \
        [list OTA_GM_TRACK_S $gm_track_s "OTA sub-deck: slope of the current against the detector output over +-20 mV, tracking"] \
        [list OTA_C_F [dict get $levels cap_lock] "$held: capacitance at 100 kHz at the lock point"] \
        [list OTA_LEVEL_POINTS [dict get $levels points] "$held: level_points"] \
        [list OTA_LEVEL_STEP_V [dict get $levels step] "$held: level_step_v, from 0 V"] \
        [list OTA_SOURCE_ACQ [dict get $relative source_acq] "$held: current at +0.5 V over OTA_I_ACQ_A"] \
        [list OTA_SINK_ACQ [dict get $relative sink_acq] "$held: current at -0.5 V over OTA_I_ACQ_A"] \
        [list OTA_SOURCE_TRACK [dict get $relative source_track] "$held: current at +0.5 V over OTA_I_TRACK_A"] \
        [list OTA_SINK_TRACK [dict get $relative sink_track] "$held: current at -0.5 V over OTA_I_TRACK_A"] \
        [list OTA_C_LEVEL_F [dict get $levels cap] "$held: capacitance at 100 kHz with the discriminator, no RF"] \
        [list OTA_VCTRL_LOW_V $vctrl_low "ota_range: vctrl_low"] \
        [list OTA_VCTRL_HIGH_V $vctrl_high "ota_range: vctrl_high"] \
        [list COARSE_TAU_ACQ_S $tau_acq_s "OTA sub-deck: average settling, acquiring"] \
        [list COARSE_TAU_TRACK_S $tau_track_s "OTA sub-deck: average settling, tracking"] \
        [list COARSE_NEAR_V $near "ota_range: window_pos_mv and window_neg_mv"] \
        [list COARSE_FAR_V $far "ota_range: leave_pos_mv and leave_neg_mv"] \
        [list COARSE_TIMER_S [expr {$track_ns * 1e-9}] "ota_range: track_ns"] \
        [list COARSE_RELEASE_S [expr {0.999 * $ramp + $release_ns * 1e-9}] "ota_range: release_ns after the ramp's 99.9 % point"]]
}

proc model_params::slicer {folder} {
    variable root
    set text [simulate $folder slicer [bench_body [file join $root benches slicer.sp]]]
    set delay [figure $text delay_80_ns]
    set text [simulate $folder slicer_offset ".include \"[file join $root benches model_slicer.inc]\""]
    set offset [figure $text slicer_offset_v]
    return [list \
        [list SLICER_DELAY_S [expr {$delay * 1e-9}] "slicer: delay_80_ns"] \
        [list SLICER_OFFSET_V $offset "slicer sub-deck: input threshold, inp - inn"]]
}

# The benches print the leakage's size only, so the model takes the larger as a
# current out of vctrl, the way it flows in both benches at tt.
proc model_params::mode_entries {leak_pd leak_hold recover} {
    if {$leak_pd < 0 || $leak_hold < 0} {
        error "model_params: the leakage reads $leak_pd nA in power-down and $leak_hold nA in hold, not sizes"
    }
    if {$recover <= 0} {
        error "model_params: the tails are back $recover ns after en rises"
    }
    if {$leak_pd >= $leak_hold} {
        set source "powerdown: leak_pd_na, above hold_leak's leak_hold_na of [format %.4g $leak_hold]"
    } else {
        set source "hold_leak: leak_hold_na, above powerdown's leak_pd_na of [format %.4g $leak_pd]"
    }
    return [list \
        [list VCTRL_LEAK_A [expr {max($leak_pd, $leak_hold) * 1e-9}] "$source, out of vctrl"] \
        [list WAKE_RECOVER_S [expr {$recover * 1e-9}] "powerdown: recover_ns"]]
}

proc model_params::modes {folder} {
    variable root
    set text [simulate $folder powerdown "[top_level]\n[bench_body [file join $root benches powerdown.sp]]"]
    set powerdown [figures $text {leak_pd_na recover_ns}]
    set text [simulate $folder hold_leak [bench_body [file join $root benches hold_leak.sp]]]
    return [mode_entries [dict get $powerdown leak_pd_na] [figure $text leak_hold_na] [dict get $powerdown recover_ns]]
}

# One block's benches in a child tclsh, started in the background; its entries go
# to a file in the folder, its output to a log
proc model_params::spawn {folder part args} {
    variable root
    set log [file join $folder part_$part.log]
    set script [file join $root tcl model_params.tcl]
    return [open |[list tclsh $script --part $part $folder {*}$args > $log 2>@1] w]
}

proc model_params::collect {folder part channel} {
    if {[catch {close $channel} message]} {
        set log [file join $folder part_$part.log]
        set handle [open $log r]
        set text [string trim [read $handle]]
        close $handle
        error "model_params: the $part benches failed: [lindex [split $text \n] end] (see $log)"
    }
    set handle [open [file join $folder part_$part.entries] r]
    set entries [read $handle]
    close $handle
    return $entries
}

# All benches into daufsk_params.svh in the folder; returns the entries. The
# discriminator runs first, since its lock point sets the noise and OTA decks,
# and the other blocks run beside it, each on one ngspice thread. MODEL_JOBS, when
# set, caps the benches that run at once, the discriminator's included.
proc model_params::run {folder corner} {
    global env
    set jobs 8
    if {[info exists env(MODEL_JOBS)]} {
        set jobs $env(MODEL_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "model_params: MODEL_JOBS is '$jobs', not a count of one or more"
        }
    }
    set waiting {limiter gilbert slicer modes}
    set running {}
    set results {}
    while {$waiting ne {} && [dict size $running] < $jobs - 1} {
        set waiting [lassign $waiting part]
        dict set running $part [spawn $folder $part]
    }
    if {[catch {discriminator $folder} disc]} {
        dict for {part channel} $running {
            catch {close $channel}
        }
        error $disc
    }
    set vlock [dict get $disc vlock]
    set waiting [concat {ota noise} $waiting]
    while {$waiting ne {} || [dict size $running] > 0} {
        if {$waiting ne {} && [dict size $running] < $jobs} {
            set waiting [lassign $waiting part]
            if {$part in {noise ota}} {
                dict set running $part [spawn $folder $part $vlock]
            } else {
                dict set running $part [spawn $folder $part]
            }
            continue
        }
        set part [lindex [dict keys $running] 0]
        dict set results $part [list [catch {collect $folder $part [dict get $running $part]} found] $found]
        dict unset running $part
    }
    set entries [dict get $disc entries]
    set failures {}
    foreach part {limiter noise gilbert ota slicer modes} {
        lassign [dict get $results $part] failed found
        if {$failed} {
            lappend failures $found
        } else {
            lappend entries {*}$found
        }
    }
    if {$failures ne {}} {
        error [join $failures "\n"]
    }
    write [file join $folder daufsk_params.svh] $corner $entries
    return $entries
}

# The value of one macro among the entries
proc model_params::value {entries name} {
    foreach entry $entries {
        if {[lindex $entry 0] eq $name} {
            return [lindex $entry 1]
        }
    }
    error "model_params: no entry $name"
}

# tclsh model_params.tcl --part NAME FOLDER ?VLOCK?: one block's entries into
# FOLDER/part_NAME.entries
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv flag part folder vlock
    if {$flag ne "--part" || $part ni {limiter gilbert slicer modes noise ota} || $folder eq ""} {
        puts stderr "usage: model_params.tcl --part limiter|gilbert|slicer|modes|noise|ota FOLDER ?VLOCK?"
        exit 2
    }
    if {[catch {
        if {$part in {noise ota}} {
            set entries [model_params::$part $folder $vlock]
        } else {
            set entries [model_params::$part $folder]
        }
        set handle [open [file join $folder part_$part.entries] w]
        puts $handle $entries
        close $handle
    } message]} {
        puts stderr $message
        exit 1
    }
}
