// Conversion controller testbench

`timescale 1ns / 1ps

// One controller on the slice model and the bench ramp
module ns_ctrl_tb_slice #(
    parameter int SIGNAL_CLOCKS = 1072
) (
    input logic clk,
    input logic rst_n
);

    localparam int  PEDESTAL      = 24;
    localparam int  PHR_OFF       = 40;
    localparam int  PHAZ_OFF      = 42;
    localparam int  OFFSET_FIRST  = 45;
    localparam int  OFFSET_CLOCKS = 48;
    localparam int  STEP_EDGE     = 94;
    localparam int  SIGNAL_FIRST  = 118;
    localparam int  PHS_OFF       = SIGNAL_FIRST + SIGNAL_CLOCKS;
    localparam int  LINE_LAST     = PHS_OFF + 1;
    localparam real LSB           = 0.5 / 1024.0;
    localparam real RESET_LEVEL   = 1.5;
    localparam int  MESSAGES      = 20;

    logic        line_start = 1'b0;
    logic        dcs_en     = 1'b1;
    logic        raw        = 1'b0;
    logic [5:0]  cmp;
    logic [5:0]  model_cmp;
    logic        phaz, phr, phs, ramp_rst, ramp_run, cmp_en;
    logic [5:1]  sel;
    logic [10:0] dout;
    logic [2:0]  dcol;
    logic        dvalid, uflow, oflow;
    real         ramp;
    real         bus [6];

    ns_ctrl #(.SIGNAL_CLOCKS(SIGNAL_CLOCKS)) dut (
        .clk, .rst_n, .line_start, .dcs_en, .cmp, .raw,
        .phaz, .phr, .phs, .sel, .ramp_rst, .ramp_run, .cmp_en,
        .dout, .dcol, .dvalid, .uflow, .oflow
    );

    // Gate the latch clock as ns_clkdrv does
    // The driver takes cmp_en at the falling edge and passes the rising edges that follow, so
    // every code below is converted with the latch clock stopped outside the conversions.
    logic clock_enable;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            clock_enable <= 1'b0;
        else
            clock_enable <= cmp_en;
    end

    // Slice model and bench ramp
    // The LFSR run holds every comparator high and stops the model's clock, so that the
    // captures stay still and the 1023 lines take seconds.
    bit   comparators_high = 0;
    logic model_clk;
    bit   latch_pulsed = 0;

    assign model_clk = clk & clock_enable & !comparators_high;

    always @(posedge model_clk) latch_pulsed = 1;
    assign cmp       = comparators_high ? '1 : model_cmp;

    ns_ramp_model ramp_source (.clk, .ramp_rst, .ramp_run, .ramp);

    ns_slice_model slice (
        .COL0(bus[0]), .COL1(bus[1]), .COL2(bus[2]), .COL3(bus[3]), .COL4(bus[4]), .COL5(bus[5]),
        .RAMP(ramp), .CLK(model_clk), .SEL(sel), .PHR(phr), .PHS(phs), .PHAZ(phaz),
        .CMP(model_cmp)
    );

    // Check counters
    int    passed          = 0;
    int    failed          = 0;
    int    failures        = 0;
    int    unknown_outputs = 0;
    int    errors          = 0;
    int    code_errors     = 0;
    string tag;

    initial tag = $sformatf("[%0d]", SIGNAL_CLOCKS);

    task automatic expect_that(input bit ok, input string what);
        if (!ok) begin
            errors++;
            failures++;
            if (errors <= MESSAGES)
                $display("%s   error: %s", tag, what);
        end
    endtask

    // Codes are checked while other cases run, so they keep their own error count
    task automatic expect_code(input bit ok, input string what);
        if (!ok) begin
            code_errors++;
            failures++;
            if (code_errors <= MESSAGES)
                $display("%s   error: %s", tag, what);
        end
    endtask

    task automatic close_case(input string name);
        report(name, errors);
        errors = 0;
    endtask

    task automatic close_code_case(input string name);
        report(name, code_errors);
        code_errors = 0;
    endtask

    task automatic report(input string name, input int count);
        if (count == 0) begin
            passed++;
            $display("%s PASS %s", tag, name);
        end else begin
            failed++;
            $display("%s FAIL %s (%0d errors)", tag, name, count);
        end

        // Flush every result, because vvp buffers what it prints into a pipe
        $fflush();
    endtask

    // Number the edges of the line as the timing table does, -1 when idle
    int edge_index = -1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            edge_index <= -1;
        else if (line_start && (edge_index < 0 || edge_index == LINE_LAST))
            edge_index <= 0;
        else if (edge_index >= 0 && edge_index < LINE_LAST)
            edge_index <= edge_index + 1;
        else
            edge_index <= -1;
    end

    // Decode the select lines as ns_dcs3 wires them
    function automatic bit select_valid(input logic [5:1] lines);
        return ^lines !== 1'bx && $countones(lines[3:1]) == 1 && lines[4] != lines[5];
    endfunction

    function automatic int state_of(input logic [5:1] lines);
        if (!select_valid(lines))
            return -1;
        return (lines[1] ? 0 : lines[2] ? 1 : 2) + (lines[5] ? 3 : 0);
    endfunction

    function automatic int column_of(input logic [5:1] lines, input int channel);
        int rotation;
        int node;
        if (!select_valid(lines))
            return -1;
        rotation = lines[1] ? 0 : lines[2] ? 1 : 2;
        node = lines[4] ? channel / 2 : 2 - channel / 2;
        for (int i = 0; i < 3; i++)
            if ((i + rotation) % 3 == node)
                return 2 * i + channel % 2;
        return -1;
    endfunction

    function automatic int channel_of(input logic [5:1] lines, input int column);
        for (int ch = 0; ch < 6; ch++)
            if (column_of(lines, ch) == column)
                return ch;
        return -1;
    endfunction

    function automatic logic [10:0] gray_of(input int count);
        return 11'(count ^ (count >> 1));
    endfunction

    // Set each channel's offset in LSB and its decision delay
    // Offsets sit a quarter LSB above a whole count and pixel steps half an LSB above their
    // code, so every trip lies a quarter LSB from a count and the ideal result is the code.
    real  channel_offset [6];
    event channels_changed;

    for (genvar ch = 0; ch < 6; ch++) begin : setup
        always @(channels_changed)
            slice.column[ch].comparator.configure(channel_offset[ch] * LSB, 1.0, 5.0 + 0.3 * ch,
                                                  0.0, 0.0, 0.0, 0);
    end

    // Drive the buses, reset level from the line start and the signal from the transfer
    int column_code [6];

    initial
        for (int column = 0; column < 6; column++)
            bus[column] = RESET_LEVEL;

    always @(negedge clk) begin
        if (edge_index == 0)
            for (int column = 0; column < 6; column++)
                bus[column] = RESET_LEVEL;
        else if (edge_index == STEP_EDGE)
            for (int column = 0; column < 6; column++)
                bus[column] = RESET_LEVEL - (column_code[column] + 0.5) * LSB;
    end

    // Check the Gray count after every edge of a line
    int          gray_errors = 0;
    int          gray_edges  = 0;
    logic [10:0] gray_before = '0;

    function automatic int count_after(input int edge_number);
        if (edge_number >= OFFSET_FIRST && edge_number < OFFSET_FIRST + OFFSET_CLOCKS)
            return edge_number - OFFSET_FIRST;
        if (edge_number >= SIGNAL_FIRST && edge_number < SIGNAL_FIRST + SIGNAL_CLOCKS)
            return edge_number - SIGNAL_FIRST;
        return 0;
    endfunction

    always @(negedge clk) begin
        if (rst_n && edge_index >= 0) begin
            int          count;
            logic [10:0] change;
            // Store the change before counting its ones, which Icarus 13 miscounts in an expression
            count  = count_after(edge_index);
            change = dut.gray ^ gray_before;
            gray_edges++;
            if (dut.gray !== gray_of(count) || (count > 0 && $countones(change) != 1)) begin
                gray_errors++;
                failures++;
                if (gray_errors <= MESSAGES)
                    $display("%s   error: Gray count %b after edge %0d, expected %b", tag, dut.gray,
                             edge_index, gray_of(count));
            end
            gray_before = dut.gray;
        end
    end

    task automatic close_gray_case(input string name);
        report($sformatf("%s, %0d edges", name, gray_edges), gray_errors);
        gray_errors = 0;
    endtask

    // Count unknown outputs, each port on its own
    wire [27:0] outputs = {phaz, phr, phs, sel, ramp_rst, ramp_run, cmp_en, dout, dcol, dvalid, uflow,
                           oflow};
    bit         reset_seen     = 0;
    int         unknown_clocks = 0;

    function automatic int unknown_ports();
        return int'(^phaz === 1'bx) + int'(^phr === 1'bx) + int'(^phs === 1'bx)
             + int'(^sel === 1'bx) + int'(^ramp_rst === 1'bx) + int'(^ramp_run === 1'bx)
             + int'(^cmp_en === 1'bx) + int'(^dout === 1'bx) + int'(^dcol === 1'bx) + int'(^dvalid === 1'bx)
             + int'(^uflow === 1'bx) + int'(^oflow === 1'bx);
    endfunction

    always @(negedge rst_n) reset_seen = 1;

    always @(negedge clk) begin
        if (reset_seen && ^outputs === 1'bx) begin
            unknown_clocks++;
            failures++;
        end
    end

    task automatic check_reset(input string name, input logic [2:0] phases);
        int unknown;
        unknown = unknown_ports();
        unknown_outputs += unknown;
        expect_that(unknown == 0, $sformatf("%0d outputs X or Z: %b", unknown, outputs));
        expect_that({phaz, phr, phs} === phases, $sformatf("phases %b, not %b", {phaz, phr, phs}, phases));
        expect_that({ramp_rst, ramp_run, cmp_en, dvalid} === 4'b0,
                    $sformatf("ramp_rst, ramp_run, cmp_en and dvalid %b, not 0000",
                              {ramp_rst, ramp_run, cmp_en, dvalid}));
        expect_that(sel === 5'b01001, $sformatf("sel %b, not the identity", sel));
        close_case(name);
    endtask

    task automatic close_unknown_case(input string name);
        report(name, unknown_clocks);
    endtask

    // Predict the codes and captures of the finished line
    int    expected_code  [6];
    bit    expected_under [6];
    bit    expected_over  [6];
    int    expected_state;
    string expected_name;
    bit    expecting = 0;
    bit    report_line;
    int    received  = 0;
    int    frame_codes = 0;
    int    arrival_edge [6];
    int    arrival_state [6];
    string received_text;
    bit    must_chain;

    function automatic int first_count(input real threshold);
        return $rtoi($floor(threshold)) + 1;
    endfunction

    function automatic bit clear_of_counts(input real threshold);
        real fraction;
        fraction = threshold - $floor(threshold);
        return fraction > 0.05 && fraction < 0.95;
    endfunction

    task automatic take_expected(input string name, input bit chained, input bit reported);
        expect_code(!expecting, $sformatf("%s: %0d of 6 codes arrived", expected_name, received));
        for (int column = 0; column < 6; column++) begin
            int  ch;
            real offset_threshold;
            real signal_threshold;
            int  offset_trip;
            int  signal_trip;
            int  offset_count;
            int  signal_count;
            int  value;
            bit  offset_tripped;
            bit  signal_tripped;

            ch = channel_of(sel, column);
            expect_code(ch >= 0, $sformatf("%s: no channel reads column %0d", name, column));
            if (ch < 0)
                ch = 0;

            // Trip at the first count above the threshold, in LSB from the ramp start
            offset_threshold = PEDESTAL + channel_offset[ch];
            signal_threshold = offset_threshold + column_code[column] + 0.5;
            expect_code(clear_of_counts(offset_threshold) && clear_of_counts(signal_threshold),
                        $sformatf("%s: channel %0d trips within 0.05 LSB of a count", name, ch));
            offset_trip    = first_count(offset_threshold);
            signal_trip    = first_count(signal_threshold);
            offset_tripped = offset_trip < OFFSET_CLOCKS;
            signal_tripped = signal_trip < SIGNAL_CLOCKS;
            offset_count   = !offset_tripped ? OFFSET_CLOCKS - 1 : offset_trip < 0 ? 0 : offset_trip;
            signal_count   = !signal_tripped ? SIGNAL_CLOCKS - 1 : signal_trip < 0 ? 0 : signal_trip;
            value = raw ? signal_count : signal_count - offset_count;

            expected_code[column]  = value < 0 ? 0 : value > 1023 ? 1023 : value;
            expected_under[column] = signal_count == 0 || (!raw && (offset_count == 0 || value < 0));
            expected_over[column]  = !signal_tripped || (!raw && !offset_tripped) || value > 1023;

            expect_code(dut.offset_count[ch] === gray_of(offset_count),
                        $sformatf("%s: channel %0d offset capture %b, expected count %0d", name, ch,
                                  dut.offset_count[ch], offset_count));
            expect_code(dut.signal_count[ch] === gray_of(signal_count),
                        $sformatf("%s: channel %0d signal capture %b, expected count %0d", name, ch,
                                  dut.signal_count[ch], signal_count));
        end
        expected_state = state_of(sel);
        expected_name  = name;
        must_chain     = chained;
        report_line    = reported;
        received       = 0;
        received_text  = "";
        expecting      = 1;
    endtask

    // Check each code's column, value, flags and arrival
    always @(negedge clk) begin
        if (rst_n && dvalid === 1'b1 && !expecting && !comparators_high)
            expect_code(0, $sformatf("code %0d for column %0d outside a line's six", dout, dcol));
        if (rst_n && dvalid === 1'b1 && expecting) begin
            int column;
            column = received;
            expect_code(dcol === 3'(column),
                        $sformatf("%s: code %0d has dcol %0d", expected_name, column, dcol));
            expect_code(dout === 11'(expected_code[column]),
                        $sformatf("%s: column %0d code %0d, expected %0d", expected_name, column,
                                  dout, expected_code[column]));
            expect_code(uflow === expected_under[column] && oflow === expected_over[column],
                        $sformatf("%s: column %0d flags uflow %b oflow %b, expected %b %b",
                                  expected_name, column, uflow, oflow,
                                  expected_under[column], expected_over[column]));
            arrival_edge[column]  = edge_index;
            arrival_state[column] = state_of(sel);
            received_text = {received_text, $sformatf(" %0d", dout)};
            if (uflow)
                received_text = {received_text, "u"};
            if (oflow)
                received_text = {received_text, "o"};
            received++;
            if (!report_line)
                frame_codes++;
            if (received == 6) begin
                expecting = 0;
                if (must_chain)
                    for (int c = 0; c < 6; c++)
                        expect_code(arrival_edge[c] == c,
                                    $sformatf("%s: column %0d left at edge %0d of the next line",
                                              expected_name, c, arrival_edge[c]));
                if (report_line)
                    close_code_case($sformatf("%s (state %0d, read in state %0d): codes%s",
                                              expected_name, expected_state, arrival_state[0],
                                              received_text));
            end
        end
    end

    // Set the pixel codes and modes of the next line
    int line_states [$];

    task automatic set_line(input int v0, v1, v2, v3, v4, v5, input bit switching, raw_mode);
        column_code = '{v0, v1, v2, v3, v4, v5};
        dcs_en = switching;
        raw    = raw_mode;
    endtask

    task automatic set_offsets(input real o0, o1, o2, o3, o4, o5);
        channel_offset = '{o0, o1, o2, o3, o4, o5};
        -> channels_changed;
    endtask

    // Start a line at the next rising edge, back to back with the last one
    task automatic start_line;
        while (!(edge_index < 0 || edge_index == LINE_LAST))
            @(negedge clk);
        line_start = 1'b1;
        @(negedge clk);
        line_start = 1'b0;
        line_states.push_back(state_of(sel));
    endtask

    task automatic run_line(input string name, input bit chained, input bit reported = 1);
        start_line();
        while (edge_index != LINE_LAST)
            @(negedge clk);
        take_expected(name, chained, reported);
    endtask

    task automatic wait_drained(input string name);
        repeat (10) @(negedge clk);
        if (expecting) begin
            expect_code(0, $sformatf("%s: %0d of 6 codes left", expected_name, received));
            expecting = 0;
            close_code_case(name);
        end
    endtask

    // Check every output after every edge of one line
    // cmp_en leads the decisions by one edge, and the gated clock must pulse exactly at the
    // edges whose decisions a conversion counts: 45 to 92 and 118 to 117 + N.
    function automatic bit counted_decision(input int edge_number);
        return (edge_number >= OFFSET_FIRST && edge_number < OFFSET_FIRST + OFFSET_CLOCKS)
            || (edge_number >= SIGNAL_FIRST && edge_number < PHS_OFF);
    endfunction

    task automatic check_timing(input string name);
        logic [5:1] line_sel;
        int         pulses;
        latch_pulsed = 0;
        pulses = 0;
        start_line();
        line_sel = sel;
        for (int e = 0; e <= LINE_LAST + 8; e++) begin
            if (e > 0)
                @(negedge clk);
            expect_that(cmp_en === counted_decision(e + 1),
                        $sformatf("cmp_en %b after edge %0d", cmp_en, e));
            expect_that(latch_pulsed === counted_decision(e),
                        $sformatf("latch clock %s at edge %0d", latch_pulsed ? "pulsed" : "idle", e));
            pulses += latch_pulsed;
            latch_pulsed = 0;
            expect_that(phaz === (e >= 4 && e < PHAZ_OFF), $sformatf("phaz %b after edge %0d", phaz, e));
            expect_that(phr === (e >= 4 && e < PHR_OFF), $sformatf("phr %b after edge %0d", phr, e));
            expect_that(phs === (e >= 4 && e < PHS_OFF), $sformatf("phs %b after edge %0d", phs, e));
            expect_that(ramp_rst === ((e >= PHAZ_OFF && e < OFFSET_FIRST) || (e >= OFFSET_FIRST + OFFSET_CLOCKS && e < SIGNAL_FIRST)),
                        $sformatf("ramp_rst %b after edge %0d", ramp_rst, e));
            expect_that(ramp_run === ((e >= OFFSET_FIRST && e < OFFSET_FIRST + OFFSET_CLOCKS)
                                      || (e >= SIGNAL_FIRST && e < PHS_OFF)),
                        $sformatf("ramp_run %b after edge %0d", ramp_run, e));
            expect_that(sel === line_sel, $sformatf("sel %b after edge %0d, line started with %b",
                                                    sel, e, line_sel));
            expect_that(dvalid === (e > LINE_LAST && e <= LINE_LAST + 6),
                        $sformatf("dvalid %b after edge %0d", dvalid, e));
            if (e == LINE_LAST)
                take_expected("codes after the timing line", 0, 1);
        end
        expect_that(select_valid(line_sel), $sformatf("select lines %b", line_sel));
        expect_that(pulses == OFFSET_CLOCKS + SIGNAL_CLOCKS,
                    $sformatf("%0d latch clock pulses in the line, expected %0d", pulses,
                              OFFSET_CLOCKS + SIGNAL_CLOCKS));
        close_case($sformatf("%s, %0d latch clock pulses", name, pulses));
    endtask

    // Step the LFSR through whole lines and compare its states
    task automatic check_lfsr(input string name);
        bit [9:0] first;
        bit [9:0] reference;
        bit       seen [1024];
        int       distinct;
        int       mismatches;
        int       state_count [6];

        comparators_high = 1;
        dcs_en = 1'b1;
        raw    = 1'b0;
        start_line();
        first = dut.lfsr;
        reference = first;
        distinct = 0;
        mismatches = 0;
        state_count = '{0, 0, 0, 0, 0, 0};
        for (int line = 0; line < 1023; line++) begin
            if (line > 0) begin
                start_line();
                reference = {reference[8:0], reference[9] ^ reference[6]};
            end
            if (line % 256 == 0) begin
                $display("%s   LFSR line %0d of 1023", tag, line);
                $fflush();
            end
            expect_that(dut.lfsr != 0, $sformatf("LFSR at zero on line %0d", line));
            if (dut.lfsr != reference || state_of(sel) != reference % 6)
                mismatches++;
            if (!seen[dut.lfsr])
                distinct++;
            seen[dut.lfsr] = 1;
            if (state_of(sel) >= 0)
                state_count[state_of(sel)]++;
        end
        start_line();
        expect_that(mismatches == 0, $sformatf("%0d lines differ from x^10 + x^7 + 1 or its state mod 6",
                                               mismatches));
        expect_that(distinct == 1023, $sformatf("%0d distinct LFSR states in 1023 lines", distinct));
        expect_that(dut.lfsr == first, "LFSR does not return to its first state after 1023 lines");
        expect_that(state_count[0] == 170 && state_count[1] == 171 && state_count[2] == 171
                    && state_count[3] == 171 && state_count[4] == 170 && state_count[5] == 170,
                    $sformatf("states 0..5 taken %0d %0d %0d %0d %0d %0d times",
                              state_count[0], state_count[1], state_count[2],
                              state_count[3], state_count[4], state_count[5]));
        close_case($sformatf("%s: %0d distinct, states 0..5 taken %0d %0d %0d %0d %0d %0d times",
                             name, distinct, state_count[0], state_count[1], state_count[2],
                             state_count[3], state_count[4], state_count[5]));
    endtask

endmodule


module ns_ctrl_tb;

    localparam int NO_TRIP = 1100;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;

    always #20 clk = ~clk;

    // Clock one slice at a time once reset is checked
    logic product_on = 1'b1;
    logic bench_on   = 1'b1;
    wire  product_clk = clk & product_on;
    wire  bench_clk   = clk & bench_on;

    ns_ctrl_tb_slice #(.SIGNAL_CLOCKS(1072)) product (.clk(product_clk), .rst_n);
    ns_ctrl_tb_slice #(.SIGNAL_CLOCKS(168))  bench   (.clk(bench_clk), .rst_n);

    task automatic summarize;
        $display("failures = %0d", product.failures + bench.failures);
        $display("unknown_outputs = %0d", product.unknown_outputs + bench.unknown_outputs);
        $display("%0d passed, %0d failed", product.passed + bench.passed,
                 product.failed + bench.failed);
    endtask

    initial begin
        int          frame_lines;
        int unsigned random_state;
        bit          staircase_seen [6];
        int          staircase_states;
        int          codes [6];

        if (!$value$plusargs("frame_lines=%d", frame_lines))
            frame_lines = 256;

        // Apply reset and check every output in it and after it
        // +no_reset leaves the controllers unreset, which the reset checks must count.
        #1 rst_n = $test$plusargs("no_reset") ? 1'b1 : 1'b0;
        #1;
        product.check_reset("outputs known and in auto-zero in reset", 3'b111);
        bench.check_reset("outputs known and in auto-zero in reset", 3'b111);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        product.check_reset("outputs known and in the select phase after reset", 3'b000);
        bench.check_reset("outputs known and in the select phase after reset", 3'b000);
        if ($test$plusargs("reset_only")) begin
            summarize();
            $finish(0);
        end
        bench_on = 1'b0;

        // Run codes across lines and through the double buffer
        product.set_offsets(-3.75, 4.25, -0.75, -8.75, 1.25, -10.75);
        product.set_line(100, 250, 377, 512, 640, 900,  1, 0);
        product.run_line("first line", 1);
        product.set_line(901, 33, 768, 5, 444, 1000,  1, 0);
        product.run_line("second line, read during the third", 1);

        // Trip channels 3 and 5 at counts 1039 and 1037, which a 10-bit count would wrap
        product.set_line(1023, 1023, 1023, 1023, 1023, 1023,  1, 0);
        product.run_line("full scale on every column", 1);

        // Give a result of -1, which must not wrap to 1023, and the other range ends
        product.set_line(-1, 1010, 1030, -40, NO_TRIP, 0,  1, 0);
        product.run_line("range ends: -1, 1010, 1030, -40, no trip, 0", 1);

        // Hold channel 0 high at count 0 and keep channel 2 from tripping
        product.set_offsets(-24.75, 4.25, 29.25, -8.75, 1.25, -10.75);
        product.set_line(200, 300, 400, 500, 600, 700,  1, 0);
        product.run_line("offset conversion ends", 1);
        product.set_offsets(-3.75, 4.25, -0.75, -8.75, 1.25, -10.75);

        product.set_line(11, 22, 33, 44, 55, 66,  0, 0);
        product.run_line("dcs_en low, identity", 1);
        product.expect_that(product.state_of(product.sel) == 0,
                            $sformatf("state %0d with dcs_en low", product.state_of(product.sel)));
        product.close_case("dcs_en low holds state 0");

        product.set_line(0, 500, 1010, 1023, -30, NO_TRIP,  1, 1);
        product.run_line("raw signal counts", 1);

        $display("[1072] line states after reset: %0d %0d %0d %0d", product.line_states[0],
                 product.line_states[1], product.line_states[2], product.line_states[3]);
        product.expect_that(product.line_states[0] != product.line_states[1],
                            "first two lines in the same state");
        product.expect_that(product.line_states[0] == 1 && product.line_states[1] == 3
                            && product.line_states[2] == 2 && product.line_states[3] == 0,
                            "first four line states are not 1 3 2 0");
        product.close_case("line states 1 3 2 0 after reset");

        // Run a column staircase until every state has restored its order
        staircase_states = 0;
        for (int line = 0; line < 30 && staircase_states < 6; line++) begin
            int state;
            product.set_line(37, 218, 399, 580, 761, 942,  1, 0);
            product.run_line($sformatf("staircase line %0d", line), 1);
            state = product.state_of(product.sel);
            if (state >= 0 && !staircase_seen[state]) begin
                staircase_seen[state] = 1;
                staircase_states++;
            end
        end
        product.expect_that(staircase_states == 6, "a state never ran the staircase");
        product.close_case($sformatf("staircase run in %0d of 6 states", staircase_states));

        // Run one frame of xorshift codes and check every code
        random_state = 32'h1357_9BDF;
        for (int line = 0; line < frame_lines; line++) begin
            for (int column = 0; column < 6; column++) begin
                random_state ^= random_state << 13;
                random_state ^= random_state >> 17;
                random_state ^= random_state << 5;
                codes[column] = random_state % 1024;
            end
            if (line % 32 == 0) begin
                $display("[1072]   frame line %0d of %0d", line, frame_lines);
                $fflush();
            end
            product.set_line(codes[0], codes[1], codes[2], codes[3], codes[4], codes[5],  1, 0);
            product.run_line($sformatf("frame line %0d", line), line < frame_lines - 1, 0);
        end
        repeat (10) @(negedge clk);
        product.expect_code(product.frame_codes == 6 * frame_lines,
                            $sformatf("%0d codes in a frame of %0d lines", product.frame_codes,
                                      frame_lines));
        product.close_code_case($sformatf("frame of %0d lines, every code checked", frame_lines));
        product.close_gray_case("Gray count after every edge");
        product.close_unknown_case("no output X or Z at any clock after reset");

        // Check the timing table, then the LFSR over its period
        product_on = 1'b0;
        bench_on   = 1'b1;
        bench.set_offsets(-3.75, 4.25, -0.75, -8.75, 1.25, -10.75);
        bench.set_line(10, 20, 30, 40, 50, 60,  1, 0);
        bench.check_timing("line timing of the 168-clock signal conversion");
        bench.wait_drained("codes after the timing line");
        bench.expect_that(bench.line_states[0] != 0, "first line after reset in state 0");
        bench.close_case($sformatf("first line after reset in state %0d", bench.line_states[0]));
        bench.check_lfsr("LFSR period");
        bench.close_gray_case("Gray count after every edge");
        bench.close_unknown_case("no output X or Z at any clock after reset");

        summarize();
        $finish(0);
    end

endmodule
