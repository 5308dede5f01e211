// Conversion controller for ngspice d_cosim

`timescale 1ns / 1ps

module ns_ctrl_cosim #(
    // Transistor benches run a 168-clock signal conversion: pedestal, offset margin and the
    // 128-code window. A bench whose codes lie lower may build a shorter image with -P.
    parameter int SIGNAL_CLOCKS = 168
) (
    input  logic [10:0] inputs,
    output logic [10:0] outputs
);

    logic       clk;
    logic       rst_n;
    logic       line_start;
    logic       dcs_en;
    logic       raw;
    logic [5:0] cmp;
    logic       phaz, phr, phs, ramp_rst, ramp_run, cmp_en;
    logic [5:1] sel;
    logic [10:0] dout;
    logic [2:0] dcol;
    logic       dvalid, uflow, oflow;

    // d_cosim maps the first node of the instance to the vector's top bit
    assign {clk, rst_n, line_start, dcs_en, raw} = inputs[10:6];
    assign cmp = {inputs[0], inputs[1], inputs[2], inputs[3], inputs[4], inputs[5]};
    // Send every output inverted, so that the low outputs d_cosim holds at the operating point
    // reach the slice as phases and selects high, the reset state in which no plate floats.
    // cmp_en takes the last node and the same inversion, so CMPEN is high at the operating
    // point and falls once the reset reaches the outputs.
    assign outputs = ~{phaz, phr, phs, sel[1], sel[2], sel[3], sel[4], sel[5], ramp_rst, ramp_run,
                       cmp_en};

    ns_ctrl #(.SIGNAL_CLOCKS(SIGNAL_CLOCKS)) core (
        .clk, .rst_n, .line_start, .dcs_en, .cmp, .raw,
        .phaz, .phr, .phs, .sel, .ramp_rst, .ramp_run, .cmp_en,
        .dout, .dcol, .dvalid, .uflow, .oflow
    );

    // Report line states and codes to the ngspice log
    always @(posedge clk) begin
        if (core.position == 0)
            $display("ns_ctrl: line state %0d", core.line_state);
        if (dvalid)
            $display("ns_ctrl: col %0d code %0d uflow %0d oflow %0d state %0d",
                     dcol, dout, uflow, oflow, core.buffer_state);
    end

endmodule
