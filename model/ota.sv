// The centering loop after the detector: the RF-CF is a first-order average of det with
// its divider, and the OTA drives a tanh of its input between the currents it sources and
// sinks at full imbalance, both taken at the present vctrl in the tail step in use, into
// the capacitance on vctrl at that level, until vctrl reaches either end of the control
// window. The coarse detector averages the same signal (fast while acquiring, slow while
// tracking), enters tracking after the timer has run inside the near window, leaves it
// beyond the far level, and is held acquiring until the start-up release and while the
// tails are off. With the filter capacitor's switch open (hold, or power-down once biased)
// only the leakage current reaches vctrl. The OTA's finite gain, the comparators' own
// delays, the supply's effect on the window and the switch's charge step are left out.
`timescale 1ns / 1fs
`include "daufsk_params.svh"

module ota (
    input  wire step,
    input  real dt,
    input  wire biased,
    input  wire powered,
    input  wire hold,
    input  real vdd,
    input  real det,
    output real vctrl,
    output reg  tracking
);
    localparam real PI = 3.14159265358979;
    localparam integer LEVELS = `DAUFSK_OTA_LEVEL_POINTS;

    // full-imbalance currents relative to the lock point's, and the capacitance, by level
    real source_acquiring [0:LEVELS-1] = '{`DAUFSK_OTA_SOURCE_ACQ};
    real sink_acquiring [0:LEVELS-1] = '{`DAUFSK_OTA_SINK_ACQ};
    real source_tracking [0:LEVELS-1] = '{`DAUFSK_OTA_SOURCE_TRACK};
    real sink_tracking [0:LEVELS-1] = '{`DAUFSK_OTA_SINK_TRACK};
    real capacitance [0:LEVELS-1] = '{`DAUFSK_OTA_C_LEVEL_F};

    real rfcf = 0.0;
    real coarse = 0.0;
    real timer = 0.0;
    real ramp_start = -1.0;
    real now = 0.0;
    real control = 0.0;
    reg in_tracking = 1'b0;
    real last_dt = 0.0;
    real rfcf_smoothing = 0.0;
    real acquiring_smoothing = 0.0;
    real tracking_smoothing = 0.0;
    real looked_up_at = -1.0;
    real looked_up_dt = 0.0;
    reg looked_up_tracking = 1'b0;
    real middle = 0.0;
    real half = 0.0;
    real gm = 0.0;
    real step_per_capacitance = 0.0;

    initial if (LEVELS < 2) $fatal(1, "ota: the level tables need two points or more");

    function real capacitance_at(input real level);
        real position;
        integer n;
        position = level / `DAUFSK_OTA_LEVEL_STEP_V;
        position = position < 0.0 ? 0.0 : (position > LEVELS - 1 ? LEVELS - 1 : position);
        n = position >= LEVELS - 1 ? LEVELS - 2 : $rtoi(position);
        return capacitance[n] + (position - n) * (capacitance[n+1] - capacitance[n]);
    endfunction

    initial begin
        vctrl = 0.0;
        tracking = 1'b0;
    end

    always @(posedge step) begin : centre
        real level, tail, position, fraction, source, sink, current, next, high;
        integer n;
        now = now + dt;
        if (ramp_start < 0.0 && vdd > 0.0) ramp_start = now;
        if (dt != last_dt) begin
            last_dt = dt;
            rfcf_smoothing = 1.0 - $exp(-2.0 * PI * `DAUFSK_OTA_RFCF_POLE_HZ * dt);
            acquiring_smoothing = 1.0 - $exp(-dt / `DAUFSK_COARSE_TAU_ACQ_S);
            tracking_smoothing = 1.0 - $exp(-dt / `DAUFSK_COARSE_TAU_TRACK_S);
        end

        if (biased) begin
            rfcf = rfcf + rfcf_smoothing * (`DAUFSK_OTA_DIVIDER * det - rfcf);
            level = rfcf / `DAUFSK_OTA_DIVIDER;
            coarse = coarse + (in_tracking ? tracking_smoothing : acquiring_smoothing) * (level - coarse);
        end

        // coarse detector
        if (powered) begin
            if (now - ramp_start < `DAUFSK_COARSE_RELEASE_S) begin
                in_tracking = 1'b0;
                timer = 0.0;
            end else if (!in_tracking) begin
                timer = (coarse < `DAUFSK_COARSE_NEAR_V && coarse > -`DAUFSK_COARSE_NEAR_V) ? timer + dt : 0.0;
                if (timer >= `DAUFSK_COARSE_TIMER_S) in_tracking = 1'b1;
            end else if (coarse > `DAUFSK_COARSE_FAR_V || coarse < -`DAUFSK_COARSE_FAR_V) begin
                in_tracking = 1'b0;
                timer = 0.0;
            end
        end else if (biased) begin
            in_tracking = 1'b0;
            timer = 0.0;
        end

        // OTA into the filter capacitance
        if (powered && !hold) begin
            // Look the tables up again only once vctrl has moved 1 mV or the tail step has
            // changed, which keeps the step cost near that of a fixed current.
            if (looked_up_at < 0.0 || control - looked_up_at > 1e-3 || looked_up_at - control > 1e-3
                || in_tracking != looked_up_tracking || dt != looked_up_dt) begin
                looked_up_at = control;
                looked_up_dt = dt;
                looked_up_tracking = in_tracking;
                tail = in_tracking ? `DAUFSK_OTA_I_TRACK_A : `DAUFSK_OTA_I_ACQ_A;
                gm = in_tracking ? `DAUFSK_OTA_GM_TRACK_S : `DAUFSK_OTA_GM_ACQ_S;
                position = control / `DAUFSK_OTA_LEVEL_STEP_V;
                position = position < 0.0 ? 0.0 : (position > LEVELS - 1 ? LEVELS - 1 : position);
                n = position >= LEVELS - 1 ? LEVELS - 2 : $rtoi(position);
                fraction = position - n;
                if (in_tracking) begin
                    source = source_tracking[n] + fraction * (source_tracking[n+1] - source_tracking[n]);
                    sink = sink_tracking[n] + fraction * (sink_tracking[n+1] - sink_tracking[n]);
                end else begin
                    source = source_acquiring[n] + fraction * (source_acquiring[n+1] - source_acquiring[n]);
                    sink = sink_acquiring[n] + fraction * (sink_acquiring[n+1] - sink_acquiring[n]);
                end
                middle = 0.5 * tail * (source + sink);
                half = 0.5 * tail * (source - sink);
                step_per_capacitance = dt / (capacitance[n] + fraction * (capacitance[n+1] - capacitance[n]));
            end
            current = half > 0.0 ? middle + half * $tanh(gm * (level - `DAUFSK_OTA_OFFSET_V) / half) : middle;
            next = control + current * step_per_capacitance;
            high = vdd < `DAUFSK_OTA_VCTRL_HIGH_V ? vdd : `DAUFSK_OTA_VCTRL_HIGH_V;
            // the OTA only pushes control towards the window, so a start outside it holds there
            if (current > 0.0 && control < high) control = next < high ? next : high;
            if (current < 0.0 && control > `DAUFSK_OTA_VCTRL_LOW_V) control = next > `DAUFSK_OTA_VCTRL_LOW_V ? next : `DAUFSK_OTA_VCTRL_LOW_V;
        end else if (biased) begin
            // switch open: only the leakage reaches vctrl, out of it and no further than a rail
            next = control - `DAUFSK_VCTRL_LEAK_A * dt / capacitance_at(control);
            control = next < 0.0 ? 0.0 : (next > vdd ? vdd : next);
        end
        vctrl <= control;
        tracking <= in_tracking;
    end
endmodule
