// The slicer as an ideal comparator on detn - detp against its input threshold, whose
// decision reaches dout after the bench's delay at 80 mV. Delays that change with input
// level or edge direction, and any hysteresis, are left out.
`timescale 1ns / 1fs
`include "daufsk_params.svh"

module slicer (
    input  wire  step,
    input  wire  powered,
    input  real  in,
    output logic dout
);
    logic decision = 1'bx;

    initial dout = 1'bx;

    // a decision is scheduled only when it changes, so pulses shorter than the delay survive
    always @(posedge step) begin
        if (powered && (in > `DAUFSK_SLICER_OFFSET_V) !== decision) begin
            decision = in > `DAUFSK_SLICER_OFFSET_V;
            dout <= #(`DAUFSK_SLICER_DELAY_S * 1e9) decision;
        end
    end
endmodule
