// Frame testbench of the slice model

`timescale 1ns / 1ps

// Slices sit side by side, each with its own controller, on one bench ramp. Every bus shows
// its reset level from PHAZ's rise and steps to its signal level when the offset conversion
// ends. A bus lies delta LSB below the reset level, with
// delta = base + column_step * column + line_step * line.
//
// Plusargs: +channels=FILE (one line per channel: index offset_v gain delay_ns noise_v
// sample_noise_v drift_v_per_us seed), +map=FILE, +out=FILE, +lines=N, +dcs_en=0|1, +raw=0|1,
// +reset_v, +base_lsb, +column_step_lsb, +line_step_lsb.
module ns_frame_tb #(
    parameter int SLICES = 16
) ();

    localparam int  COLUMNS = 6 * SLICES;
    localparam real LSB     = 0.5 / 1024.0;

    // Read the run settings
    string channel_file;
    string map_file;
    string out_file;
    int    lines       = 1;
    int    dcs_setting = 1;
    int    raw_setting = 0;
    real   reset_v     = 1.5;
    real   base_lsb    = 0.5;
    real   column_step = 0.0;
    real   line_step   = 0.0;

    real         offset       [COLUMNS];
    real         gain         [COLUMNS];
    real         delay        [COLUMNS];
    real         noise        [COLUMNS];
    real         sample_noise [COLUMNS];
    real         drift        [COLUMNS];
    int unsigned seed         [COLUMNS];

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic dcs_en;
    logic raw;
    int   out;

    initial begin
        int file, index, fields, count;
        real values [6];
        int unsigned value_seed;

        if (!$value$plusargs("channels=%s", channel_file))
            $fatal(1, "ns_frame_tb: no +channels file");
        if (!$value$plusargs("out=%s", out_file))
            $fatal(1, "ns_frame_tb: no +out file");
        if (!$value$plusargs("map=%s", map_file))
            map_file = "";
        void'($value$plusargs("lines=%d", lines));
        void'($value$plusargs("dcs_en=%d", dcs_setting));
        void'($value$plusargs("raw=%d", raw_setting));
        void'($value$plusargs("reset_v=%f", reset_v));
        void'($value$plusargs("base_lsb=%f", base_lsb));
        void'($value$plusargs("column_step_lsb=%f", column_step));
        void'($value$plusargs("line_step_lsb=%f", line_step));
        dcs_en = dcs_setting != 0;
        raw    = raw_setting != 0;

        // Read one line of parameters for every channel
        file = $fopen(channel_file, "r");
        if (file == 0)
            $fatal(1, "ns_frame_tb: cannot open %s", channel_file);
        count = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %f %f %f %f %f %f %d\n", index, values[0], values[1],
                             values[2], values[3], values[4], values[5], value_seed);
            if (fields == 8 && index >= 0 && index < COLUMNS) begin
                offset[index]       = values[0];
                gain[index]         = values[1];
                delay[index]        = values[2];
                noise[index]        = values[3];
                sample_noise[index] = values[4];
                drift[index]        = values[5];
                seed[index]         = value_seed;
                count++;
            end else if (fields > 0) begin
                $fatal(1, "ns_frame_tb: unreadable line in %s", channel_file);
            end
        end
        $fclose(file);
        if (count != COLUMNS)
            $fatal(1, "ns_frame_tb: %s holds %0d channels, not %0d", channel_file, count, COLUMNS);

        out = $fopen(out_file, "w");
        if (out == 0)
            $fatal(1, "ns_frame_tb: cannot write %s", out_file);
    end

    // Run the clock and release the reset
    always #20 clk = ~clk;

    initial begin
        #100 rst_n = 1'b1;
    end

    // Place the slices with their controllers
    real ramp;
    real bus [COLUMNS];

    logic        phaz     [SLICES];
    logic [5:1]  sel      [SLICES];
    logic        ramp_rst [SLICES];
    logic        ramp_run [SLICES];
    logic [10:0] dout     [SLICES];
    logic [2:0]  dcol     [SLICES];
    logic        dvalid   [SLICES];
    logic        uflow    [SLICES];
    logic        oflow    [SLICES];

    ns_ramp_model ramp_source (
        .clk(clk), .ramp_rst(ramp_rst[0]), .ramp_run(ramp_run[0]), .ramp(ramp)
    );

    for (genvar s = 0; s < SLICES; s++) begin : slices
        logic [5:0] cmp;
        logic       phr;
        logic       phs;

        ns_ctrl ctrl (
            .clk(clk), .rst_n(rst_n), .line_start(1'b1), .dcs_en(dcs_en), .cmp(cmp), .raw(raw),
            .phaz(phaz[s]), .phr(phr), .phs(phs), .sel(sel[s]),
            .ramp_rst(ramp_rst[s]), .ramp_run(ramp_run[s]),
            .dout(dout[s]), .dcol(dcol[s]), .dvalid(dvalid[s]), .uflow(uflow[s]), .oflow(oflow[s])
        );

        ns_slice_model slice (
            .COL0(bus[6 * s]), .COL1(bus[6 * s + 1]), .COL2(bus[6 * s + 2]),
            .COL3(bus[6 * s + 3]), .COL4(bus[6 * s + 4]), .COL5(bus[6 * s + 5]),
            .RAMP(ramp), .CLK(clk), .SEL(sel[s]), .PHR(phr), .PHS(phs), .PHAZ(phaz[s]),
            .CMP(cmp)
        );

        // Configure the channels once the files are read
        initial begin
            #1;
            for (int channel = 0; channel < 6; channel++)
                slice.configure_channel(channel, offset[6 * s + channel], gain[6 * s + channel],
                                        delay[6 * s + channel], noise[6 * s + channel],
                                        sample_noise[6 * s + channel], drift[6 * s + channel],
                                        seed[6 * s + channel]);
            if (map_file != "")
                slice.load_map(map_file);
        end
    end

    // Decode a set of select lines into a DCS state, -1 for none
    function automatic int state_of(input logic [5:1] lines);
        if (!$onehot(lines[3:1]) || !$onehot(lines[5:4]))
            return -1;
        return (lines[1] ? 0 : lines[2] ? 1 : 2) + (lines[5] ? 3 : 0);
    endfunction

    // Show each line's levels on the buses
    int  line        = -1;
    bit  signal_side = 1'b0;
    int  line_state [$];

    initial
        for (int k = 0; k < COLUMNS; k++)
            bus[k] = reset_v;

    // Count lines from the first after reset, since PHAZ rises from unknown at time 0 too
    always @(posedge phaz[0]) if (rst_n) begin
        line++;
        signal_side = 1'b0;
        line_state.push_back(state_of(sel[0]));
        for (int k = 0; k < COLUMNS; k++)
            bus[k] = reset_v;
    end

    always @(negedge ramp_run[0])
        if (!signal_side && line >= 0) begin
            signal_side = 1'b1;
            for (int k = 0; k < COLUMNS; k++)
                bus[k] = reset_v - (base_lsb + column_step * k + line_step * line) * LSB;
        end

    // Collect the codes in column order and write one line of the file per frame line
    int code [COLUMNS];
    int flag [COLUMNS];
    int done [SLICES];
    int written = 0;

    initial
        for (int s = 0; s < SLICES; s++)
            done[s] = 0;

    always @(negedge clk) begin
        for (int s = 0; s < SLICES; s++)
            if (dvalid[s]) begin
                code[6 * s + dcol[s]] = int'(dout[s]);
                flag[6 * s + dcol[s]] = int'(uflow[s]) + 2 * int'(oflow[s]);
                if (dcol[s] == 3'd5)
                    done[s]++;
            end
        if (dvalid[0] && dcol[0] == 3'd5) begin
            for (int s = 1; s < SLICES; s++)
                if (done[s] != done[0])
                    $fatal(1, "ns_frame_tb: slice %0d is not in step with slice 0", s);
            $fwrite(out, "%0d %0d", written, line_state[written]);
            for (int k = 0; k < COLUMNS; k++)
                $fwrite(out, " %0d", code[k]);
            for (int k = 0; k < COLUMNS; k++)
                $fwrite(out, " %0d", flag[k]);
            $fwrite(out, "\n");
            written++;
            if (written == lines) begin
                $fclose(out);
                $display("ns_frame_tb: %0d lines of %0d columns", written, COLUMNS);
                $finish;
            end
        end
    end

    // Stop a run that no longer delivers lines
    initial begin
        #1;
        #(real'(lines + 2) * 1300.0 * 40.0);
        $fatal(1, "ns_frame_tb: only %0d of %0d lines after the run's time", written, lines);
    end

endmodule
