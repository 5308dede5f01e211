// Model line for the agree bench

`timescale 1ns / 1ps

module agree_tb;

    localparam real LSB       = 0.5 / 1024.0;
    localparam real RESET     = 1.5;
    localparam int  TRANSFER  = 94;

    // The transistor line runs the 168-clock image, so the model runs the same windows
    localparam int SIGNAL_CLOCKS = 168;
    localparam int PHS_OFF       = 118 + SIGNAL_CLOCKS;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic line_start = 1'b0;

    always #20 clk = ~clk;

    logic        phaz, phr, phs, ramp_rst, ramp_run;
    logic [5:1]  sel;
    logic [5:0]  cmp;
    logic [10:0] dout;
    logic [2:0]  dcol;
    logic        dvalid, uflow, oflow;
    real         ramp;
    real         level [6];
    real         step  [6];

    ns_ctrl #(.SIGNAL_CLOCKS(SIGNAL_CLOCKS)) ctrl (
        .clk, .rst_n, .line_start, .dcs_en(1'b1), .cmp, .raw(1'b0),
        .phaz, .phr, .phs, .sel, .ramp_rst, .ramp_run,
        .dout, .dcol, .dvalid, .uflow, .oflow
    );

    ns_ramp_model ramp_source (.clk, .ramp_rst, .ramp_run, .ramp);

    ns_slice_model slice (
        .COL0(level[0]), .COL1(level[1]), .COL2(level[2]),
        .COL3(level[3]), .COL4(level[4]), .COL5(level[5]),
        .RAMP(ramp), .CLK(clk), .SEL(sel), .PHR(phr), .PHS(phs), .PHAZ(phaz), .CMP(cmp)
    );

    // Step the pixels to their signal levels in the transfer phase
    always @(negedge clk)
        for (int column = 0; column < 6; column++)
            level[column] = ctrl.position >= TRANSFER && ctrl.position < PHS_OFF
                          ? RESET - step[column] * LSB : RESET;

    // Report codes in the controller wrapper's format
    always @(posedge clk) begin
        if (ctrl.position == 0)
            $display("ns_ctrl: line state %0d", ctrl.line_state);
        if (dvalid)
            $display("ns_ctrl: col %0d code %0d uflow %0d oflow %0d state %0d",
                     dcol, dout, uflow, oflow, ctrl.buffer_state);
    end

    // Read the channels and the bus steps, run the lines and the last one's read-out
    initial begin
        string path;
        int    file, channel, fields, lines;
        real   offset, gain, delay;
        for (int column = 0; column < 6; column++) begin
            step[column]  = 0.0;
            level[column] = RESET;
        end
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "agree_tb: no +params file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "agree_tb: cannot open %s", path);
        for (int column = 0; column < 6; column++) begin
            fields = $fscanf(file, "step %d %f\n", channel, step[column]);
            if (fields != 2 || channel != column)
                $fatal(1, "agree_tb: unreadable step line for column %0d", column);
        end
        for (int line = 0; line < 6; line++) begin
            fields = $fscanf(file, "channel %d %f %f %f\n", channel, offset, gain, delay);
            if (fields != 4 || channel != line)
                $fatal(1, "agree_tb: unreadable channel line %0d", line);
            case (channel)
                0: slice.column[0].comparator.configure(offset, gain, delay, 0.0, 0.0, 0.0, 1);
                1: slice.column[1].comparator.configure(offset, gain, delay, 0.0, 0.0, 0.0, 2);
                2: slice.column[2].comparator.configure(offset, gain, delay, 0.0, 0.0, 0.0, 3);
                3: slice.column[3].comparator.configure(offset, gain, delay, 0.0, 0.0, 0.0, 4);
                4: slice.column[4].comparator.configure(offset, gain, delay, 0.0, 0.0, 0.0, 5);
                default: slice.column[5].comparator.configure(offset, gain, delay, 0.0, 0.0, 0.0, 6);
            endcase
        end
        $fclose(file);
        if ($value$plusargs("map=%s", path))
            slice.load_map(path);

        if (!$value$plusargs("lines=%d", lines))
            lines = 1;
        if (lines < 1)
            $fatal(1, "agree_tb: %0d lines", lines);

        // Hold line_start through all but the last line, so that each starts at the last
        // one's end, 120 clocks past its signal conversion as in the transistor benches
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        line_start = 1'b1;
        repeat ((lines - 1) * (SIGNAL_CLOCKS + 120) + 1) @(negedge clk);
        line_start = 1'b0;
        repeat (SIGNAL_CLOCKS + 130) @(negedge clk);
        $display("agree_tb: done");
        $finish;
    end

endmodule
