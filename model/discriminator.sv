// The C1-L-C2 network with the bench inductor, in the phase domain. V2 leads V1 by
// theta = 90 - atan(Qf (f/fc - fc/f)) degrees and follows it through a first-order lag of
// tau = Q/(pi fc), where fc is the varactor table's centre at vctrl divided by sqrt(1 + lerr)
// and Qf is Q corrected for the bench inductor's loss, which grows below 2.016 GHz, so the
// network centres at the tones' RMS frequency as the bench tank does. V1 is the source EMF
// times abs(V1/Vs), taken as linear in f between the tones, and V2 is V1 times abs(V2/V1) at
// the centre, scaled for the loss and for theta. The varactor's own delay and the change
// of the source impedance with detuning are left out.
`timescale 1ns / 1fs
`include "daufsk_params.svh"

module discriminator (
    input  wire step,
    input  real dt,
    input  real frequency,
    input  real amplitude,
    input  real vctrl,
    input  real tank_error,
    output real v1_amplitude,
    output real v2_lead,
    output real v2_amplitude
);
    localparam real PI = 3.14159265358979;
    // bench tank: series and parallel loss set at 2.016 GHz
    localparam real TANK_HZ = 2.016e9;
    // tones of the amplitude figures
    localparam real F1_HZ = 1.75e9;
    localparam real F2_HZ = 2.25e9;
    localparam integer POINTS = `DAUFSK_DISC_POINTS;

    real centre_table [0:POINTS-1] = '{`DAUFSK_DISC_CENTRE_HZ};
    real theta = PI / 2;
    real last_frequency = 0.0;
    real loss_at_f = 1.0;
    real v1_per_vs = 0.0;
    real table_scale = 1.0;
    real last_error = 0.0;

    initial if (POINTS < 2) $fatal(1, "discriminator: the centre table needs two points or more");

    always @(posedge step) begin : network
        real position, fc, loss_at_fc, target;
        integer n;

        // per tone
        if (frequency != last_frequency) begin
            last_frequency = frequency;
            loss_at_f = 1.0 + (TANK_HZ / frequency) * (TANK_HZ / frequency);
            v1_per_vs = `DAUFSK_DISC_V1_PER_VS_F1
                + (`DAUFSK_DISC_V1_PER_VS_F2 - `DAUFSK_DISC_V1_PER_VS_F1) * (frequency - F1_HZ) / (F2_HZ - F1_HZ);
        end
        if (tank_error != last_error) begin
            last_error = tank_error;
            table_scale = 1.0 / $sqrt(1.0 + tank_error);
        end

        // centre from the table
        position = vctrl / `DAUFSK_DISC_VSTEP_V;
        if (position <= 0.0) fc = centre_table[0];
        else if (position >= POINTS - 1) fc = centre_table[POINTS-1];
        else begin
            n = $rtoi(position);
            fc = centre_table[n] + (centre_table[n+1] - centre_table[n]) * (position - n);
        end
        fc = fc * table_scale;

        loss_at_fc = 1.0 + (TANK_HZ / fc) * (TANK_HZ / fc);
        target = PI / 2 - $atan(`DAUFSK_DISC_Q * loss_at_fc / loss_at_f * (frequency / fc - fc / frequency));
        theta = theta + (1.0 - $exp(-dt * PI * fc / `DAUFSK_DISC_Q)) * (target - theta);

        v1_amplitude <= amplitude * v1_per_vs;
        v2_lead <= theta;
        v2_amplitude <= amplitude * v1_per_vs * `DAUFSK_DISC_V2_PER_V1
            * frequency / fc * loss_at_fc / loss_at_f * $sin(theta);
    end
endmodule
