// daufsk with its ports carried in the phase domain: the IF input on inp/inn is its
// instantaneous frequency, carrier phase and peak differential amplitude, the bench
// inductor on lp/ln is its relative error, and vdd, vss, ibias and vctrl are reals. Every
// block advances on one internal step of +dt_ps picoseconds (10 by default). The blocks
// count as biased once ibias flows and vdd has reached the top of the control window, and
// they run while en is 1 and has been 1 for the recovery time. vss is carried for the port
// list only, and ibias only switches the bias on.
`timescale 1ns / 1fs
`include "daufsk_params.svh"

module daufsk (
    input  real  vdd,
    input  real  vss,
    input  real  in_frequency,
    input  real  in_phase,
    input  real  in_amplitude,
    input  real  tank_error,
    input  real  ibias,
    input  logic en,
    input  logic hold,
    output real  vctrl,
    output logic dout
);
    logic step = 1'b0;
    logic biased = 1'b0;
    logic powered = 1'b0;
    real step_seconds = 10e-12;
    // en high from the start counts as recovered, so the supply ramp alone sets the start
    real awake_seconds = `DAUFSK_WAKE_RECOVER_S;
    real det = 0.0;

    real v1_amplitude, v2_lead, v2_amplitude;
    real lo_lead, lo_amplitude, rf_lead, rf_amplitude;
    real slicer_in;
    logic tracking;

    // model step, half a step after the bench's own updates so that none race
    initial begin : stepping
        integer step_ps;
        if (!$value$plusargs("dt_ps=%d", step_ps)) step_ps = 10;
        if (step_ps <= 0) $fatal(1, "daufsk: +dt_ps=%0d is not a positive step", step_ps);
        step_seconds = step_ps * 1e-12;
        #(step_ps * 0.5e-3);
        forever begin
            biased = vdd >= `DAUFSK_OTA_VCTRL_HIGH_V && ibias > 0.0;
            if (biased && ($isunknown(en) || $isunknown(hold))) $fatal(1, "daufsk: en is %b and hold is %b, not driven levels", en, hold);
            if (en !== 1'b1) awake_seconds = 0.0;
            else if (biased && awake_seconds < `DAUFSK_WAKE_RECOVER_S) awake_seconds = awake_seconds + step_seconds;
            powered = biased && en === 1'b1 && awake_seconds >= `DAUFSK_WAKE_RECOVER_S;
            step = 1'b1;
            #(step_ps * 0.5e-3);
            step = 1'b0;
            #(step_ps * 0.5e-3);
        end
    end

    discriminator network (
        .step(step), .dt(step_seconds), .frequency(in_frequency), .amplitude(in_amplitude), .vctrl(vctrl), .tank_error(tank_error),
        .v1_amplitude(v1_amplitude), .v2_lead(v2_lead), .v2_amplitude(v2_amplitude));

    limiter #(.NOISE_DENSITY(`DAUFSK_NOISE_V1_V2_PER_HZ), .SEED_OFFSET(0)) limiter_a (
        .step(step), .dt(step_seconds), .powered(powered), .frequency(in_frequency),
        .in_lead(0.0), .in_amplitude(v1_amplitude), .out_lead(lo_lead), .out_amplitude(lo_amplitude));

    limiter #(.NOISE_DENSITY(`DAUFSK_NOISE_V2_V2_PER_HZ), .SEED_OFFSET(1)) limiter_b (
        .step(step), .dt(step_seconds), .powered(powered), .frequency(in_frequency),
        .in_lead(v2_lead), .in_amplitude(v2_amplitude), .out_lead(rf_lead), .out_amplitude(rf_amplitude));

    // outp drives detn and outn drives detp, so the output is the slicer's input and -det
    gilbert detector (
        .step(step), .dt(step_seconds), .frequency(in_frequency), .carrier_phase(in_phase),
        .lo_lead(lo_lead), .lo_amplitude(lo_amplitude), .rf_lead(rf_lead), .rf_amplitude(rf_amplitude),
        .out(slicer_in));

    always @(slicer_in) det = -slicer_in;

    ota centering (
        .step(step), .dt(step_seconds), .biased(biased), .powered(powered), .hold(hold === 1'b1), .vdd(vdd), .det(det),
        .vctrl(vctrl), .tracking(tracking));

    slicer decision (.step(step), .biased(biased), .powered(powered), .in(slicer_in), .dout(dout));
endmodule
