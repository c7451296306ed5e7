// The slicer as an ideal comparator on detn - detp against its input threshold, whose
// decision reaches dout after the bench's delay at 80 mV. In power-down dout goes low
// along the same delay. Delays that change with input level or edge direction, and any
// hysteresis, are left out.
`timescale 1ns / 1fs
`include "daufsk_params.svh"

module slicer (
    input  wire  step,
    input  wire  biased,
    input  wire  powered,
    input  real  in,
    output logic dout
);
    logic decision = 1'bx;
    logic next;

    initial dout = 1'bx;

    // a decision is scheduled only when it changes, so pulses shorter than the delay survive
    always @(posedge step) begin
        if (biased) begin
            next = powered && in > `DAUFSK_SLICER_OFFSET_V;
            if (next !== decision) begin
                decision = next;
                dout <= #(`DAUFSK_SLICER_DELAY_S * 1e9) decision;
            end
        end
    end
endmodule
