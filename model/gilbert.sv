// The Gilbert cell as a phase detector: its averaged outp - outn follows the phase of rf
// against lo through the bench's points at 40, 90 and 140 degrees, continued straight to
// 0 and 180 degrees as the triangular law of two square waves is, and scaled down for each
// drive below the bench's. A first-order pole smooths the average, and the carrier residue
// at the sum frequency, sized from the bench's ripple at 90 degrees and 2.016 GHz, is added
// after it. The quad's own delays and any residue at the tones themselves are left out.
`timescale 1ns / 1fs
`include "daufsk_params.svh"

module gilbert (
    input  wire step,
    input  real dt,
    input  real frequency,
    input  real carrier_phase,
    input  real lo_lead,
    input  real lo_amplitude,
    input  real rf_lead,
    input  real rf_amplitude,
    output real out
);
    localparam real PI = 3.14159265358979;
    // ripple bench: twice its 2.016 GHz drive
    localparam real RIPPLE_SUM_HZ = 4.032e9;
    localparam real LEAD_SLOPE = (`DAUFSK_GIL_DET_40_V - `DAUFSK_GIL_DET_90_V) / 50.0;
    localparam real LAG_SLOPE = (`DAUFSK_GIL_DET_140_V - `DAUFSK_GIL_DET_90_V) / 50.0;

    real average = 0.0;
    real last_dt = 0.0;
    real smoothing = 0.0;

    initial out = 0.0;

    always @(posedge step) begin : detect
        real phase, degrees, scale;
        if (dt != last_dt) begin
            last_dt = dt;
            smoothing = 1.0 - $exp(-2.0 * PI * `DAUFSK_GIL_POLE_HZ * dt);
        end

        // phase folded onto 0 to 180 degrees
        phase = rf_lead - lo_lead;
        degrees = (phase - 2.0 * PI * $floor(phase / (2.0 * PI) + 0.5)) * 180.0 / PI;
        if (degrees < 0.0) degrees = -degrees;

        scale = (lo_amplitude < `DAUFSK_GIL_DRIVE_V ? lo_amplitude / `DAUFSK_GIL_DRIVE_V : 1.0)
            * (rf_amplitude < `DAUFSK_GIL_DRIVE_V ? rf_amplitude / `DAUFSK_GIL_DRIVE_V : 1.0);
        average = average + smoothing * (scale * (`DAUFSK_GIL_DET_90_V
            + (degrees < 90.0 ? LEAD_SLOPE * (90.0 - degrees) : LAG_SLOPE * (degrees - 90.0))) - average);

        // residue at the sum frequency, falling with frequency above the output pole
        out <= average + 0.5 * `DAUFSK_GIL_RIPPLE_V * scale * RIPPLE_SUM_HZ / (2.0 * frequency)
            * $sin(phase) * $cos(2.0 * carrier_phase + lo_lead + rf_lead);
    end
endmodule
