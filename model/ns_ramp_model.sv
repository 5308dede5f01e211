// Bench ramp generator

`timescale 1ns / 1ps

// The ramp generator is not part of the slice. This model follows ramp_rst and ramp_run as the
// transistor benches' ramp does: VREF through auto-zero, 24 LSB below it from the release to
// count 0, and 1 LSB per clock while ramp_run is high. It steps at the falling clock edge, so
// that the comparators' rising-edge decision of count k sees the start plus k LSB.
module ns_ramp_model #(
    parameter real VREF     = 0.6,
    parameter real LSB      = 0.5 / 1024.0,
    parameter int  PEDESTAL = 24
) (
    input  logic clk,
    input  logic ramp_rst,
    input  logic ramp_run,
    output real  ramp
);

    initial ramp = VREF;

    always @(negedge clk)
        if (ramp_rst)
            ramp <= VREF - PEDESTAL * LSB;
        else if (ramp_run)
            ramp <= ramp + LSB;
        else
            ramp <= VREF;

endmodule
