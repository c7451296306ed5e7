// One limiter on the envelope of its input: the coupling gain, then three stages of
// y = S tanh(g x / S), with the stage gains and S taken between the two tones and S set so
// that the bench's large input gives its measured swing. The output lags by the AM-PM
// figure interpolated in input amplitude between the bench's small and large inputs, and
// with +noise=1 a seeded Gaussian phase of sigma sqrt(Sn/dt)/A a step stands for the input
// noise density Sn. Harmonics, edge rates and the amplitude part of the noise are left out.
`timescale 1ns / 1fs
`include "daufsk_params.svh"

module limiter #(
    parameter real NOISE_DENSITY = 0.0,
    parameter integer SEED_OFFSET = 0
) (
    input  wire step,
    input  real dt,
    input  wire powered,
    input  real frequency,
    input  real in_lead,
    input  real in_amplitude,
    output real out_lead,
    output real out_amplitude
);
    localparam real PI = 3.14159265358979;
    localparam real F1_HZ = 1.75e9;
    localparam real F2_HZ = 2.25e9;
    localparam real AMPM_SPAN_V = `DAUFSK_LIM_LARGE_IN_V - `DAUFSK_LIM_SMALL_IN_V;

    real swing_f1, swing_f2;
    real last_frequency = 0.0;
    real swing = 1.0;
    real gain1 = 0.0, gain2 = 0.0, gain3 = 0.0;
    real shift_per_volt = 0.0;
    real last_amplitude = -1.0;
    logic last_powered = 1'b0;
    real shift = 0.0;
    real sigma = 0.0;
    integer noisy = 0;
    integer seed = 1;

    function real stages(input real amplitude, input real f, input real level);
        real boost, y;
        boost = (1.0 + (`DAUFSK_LIM_GAIN_F1_PER_F2 - 1.0) * (F2_HZ - f) / (F2_HZ - F1_HZ)) ** (1.0 / 3.0);
        y = `DAUFSK_LIM_COUPLING * amplitude;
        y = level * $tanh(`DAUFSK_LIM_STAGE1 * boost * y / level);
        y = level * $tanh(`DAUFSK_LIM_STAGE2 * boost * y / level);
        return level * $tanh(`DAUFSK_LIM_STAGE3 * boost * y / level);
    endfunction

    // S that gives the measured output at the large input
    function real fitted_swing(input real f, input real measured);
        real low, high, middle;
        low = measured;
        high = 4.0 * measured;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (stages(`DAUFSK_LIM_LARGE_IN_V, f, middle) < measured) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    initial begin
        swing_f1 = fitted_swing(F1_HZ, `DAUFSK_LIM_SWING_F1_V);
        swing_f2 = fitted_swing(F2_HZ, `DAUFSK_LIM_SWING_F2_V);
        if (!$value$plusargs("noise=%d", noisy)) noisy = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        seed = seed * 2 + SEED_OFFSET;
        out_lead = 0.0;
        out_amplitude = 0.0;
    end

    always @(posedge step) begin : limit
        real share, boost, jitter, level, y;

        // per tone
        if (frequency != last_frequency) begin
            last_frequency = frequency;
            share = (F2_HZ - frequency) / (F2_HZ - F1_HZ);
            boost = (1.0 + (`DAUFSK_LIM_GAIN_F1_PER_F2 - 1.0) * share) ** (1.0 / 3.0);
            swing = swing_f2 + (swing_f1 - swing_f2) * share;
            gain1 = `DAUFSK_LIM_COUPLING * `DAUFSK_LIM_STAGE1 * boost / swing;
            gain2 = `DAUFSK_LIM_STAGE2 * boost;
            gain3 = `DAUFSK_LIM_STAGE3 * boost;
            shift_per_volt = (`DAUFSK_LIM_AMPM_F2_DEG + (`DAUFSK_LIM_AMPM_F1_DEG - `DAUFSK_LIM_AMPM_F2_DEG) * share)
                * PI / 180.0 / AMPM_SPAN_V;
            last_amplitude = -1.0;
        end

        // per input level
        if (in_amplitude != last_amplitude || powered != last_powered) begin
            last_amplitude = in_amplitude;
            last_powered = powered;
            level = in_amplitude < `DAUFSK_LIM_LARGE_IN_V ? in_amplitude : `DAUFSK_LIM_LARGE_IN_V;
            shift = shift_per_volt * (`DAUFSK_LIM_LARGE_IN_V - level);
            y = $tanh(gain2 * $tanh(gain1 * in_amplitude));
            out_amplitude <= powered ? swing * $tanh(gain3 * y) : 0.0;
            if (noisy == 1) sigma = in_amplitude > 0.0 ? $sqrt(NOISE_DENSITY / dt) / in_amplitude : 0.0;
        end

        if (noisy == 1) out_lead <= in_lead + shift + sigma * $dist_normal(seed, 0, 1000000) * 1e-6;
        else out_lead <= in_lead + shift;
    end
endmodule
