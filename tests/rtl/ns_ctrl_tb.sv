// Conversion controller testbench

`timescale 1ns / 1ps

// One controller with models of its switch matrix and comparators
module ns_ctrl_tb_slice #(
    parameter int SIGNAL_CLOCKS = 1072
) (
    input logic clk,
    input logic rst_n
);

    localparam int PEDESTAL      = 24;
    localparam int PHR_OFF       = 40;
    localparam int PHAZ_OFF      = 42;
    localparam int OFFSET_FIRST  = 45;
    localparam int OFFSET_CLOCKS = 48;
    localparam int SIGNAL_FIRST  = 118;
    localparam int PHS_OFF       = SIGNAL_FIRST + SIGNAL_CLOCKS;
    localparam int LINE_LAST     = PHS_OFF + 1;
    localparam int NEVER         = 1 << 20;

    logic        line_start = 1'b0;
    logic        dcs_en     = 1'b1;
    logic        raw        = 1'b0;
    logic [5:0]  cmp        = '1;
    logic        phaz, phr, phs, ramp_rst, ramp_run;
    logic [5:1]  sel;
    logic [10:0] dout;
    logic [2:0]  dcol;
    logic        dvalid, uflow, oflow;

    ns_ctrl #(.SIGNAL_CLOCKS(SIGNAL_CLOCKS)) dut (
        .clk, .rst_n, .line_start, .dcs_en, .cmp, .raw,
        .phaz, .phr, .phs, .sel, .ramp_rst, .ramp_run,
        .dout, .dcol, .dvalid, .uflow, .oflow
    );

    int    passed      = 0;
    int    failed      = 0;
    int    unknown     = 0;
    int    errors      = 0;
    int    code_errors = 0;
    string tag;

    initial tag = $sformatf("[%0d]", SIGNAL_CLOCKS);

    task automatic expect_that(input bit ok, input string what);
        if (!ok) begin
            errors++;
            $display("%s   error: %s", tag, what);
        end
    endtask

    // Codes are checked while other cases run, so they keep their own error count
    task automatic expect_code(input bit ok, input string what);
        if (!ok) begin
            code_errors++;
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

    // Model pixels in LSB per column and comparator offsets in counts per channel
    int column_value [6];
    int channel_offset [6];

    function automatic int offset_trip(input int channel);
        return PEDESTAL + channel_offset[channel];
    endfunction

    function automatic int signal_trip(input int channel);
        int column;
        column = column_of(sel, channel);
        if (column < 0 || column_value[column] == NEVER)
            return NEVER;
        return PEDESTAL + channel_offset[channel] + column_value[column];
    endfunction

    // Take the line's trip counts once the select lines have settled
    int offset_trips [6];
    int signal_trips [6];

    always @(negedge clk) begin
        if (edge_index == 4)
            for (int ch = 0; ch < 6; ch++) begin
                offset_trips[ch] = offset_trip(ch);
                signal_trips[ch] = signal_trip(ch);
            end
    end

    // Drive every comparator high outside the windows, where the controller must ignore it
    // A decision taken at an edge of a conversion reaches the controller at the next edge.
    bit comparators_high = 0;

    always @(negedge clk) begin
        int next_edge;
        next_edge = edge_index + 1;
        if (comparators_high)
            cmp <= '1;
        else if (next_edge > OFFSET_FIRST && next_edge <= OFFSET_FIRST + OFFSET_CLOCKS)
            for (int ch = 0; ch < 6; ch++)
                cmp[ch] <= next_edge - OFFSET_FIRST - 1 >= offset_trips[ch];
        else if (next_edge > SIGNAL_FIRST && next_edge <= SIGNAL_FIRST + SIGNAL_CLOCKS)
            for (int ch = 0; ch < 6; ch++)
                cmp[ch] <= next_edge - SIGNAL_FIRST - 1 >= signal_trips[ch];
        else
            cmp <= '1;
    end

    // Count unknown outputs once reset has been applied
    wire [29:0] outputs = {phaz, phr, phs, sel, ramp_rst, ramp_run, dout, dcol, dvalid, uflow, oflow};
    bit         reset_seen = 0;

    always @(negedge rst_n) reset_seen = 1;

    always @(negedge clk) begin
        if (reset_seen && ^outputs === 1'bx)
            unknown++;
    end

    task automatic check_reset(input string name, input logic [2:0] phases);
        expect_that(^outputs !== 1'bx, $sformatf("an output is X or Z: %b", outputs));
        expect_that({phaz, phr, phs} == phases, $sformatf("phases %b, not %b", {phaz, phr, phs}, phases));
        expect_that({ramp_rst, ramp_run, dvalid} == 3'b0, "a ramp control or dvalid is high");
        expect_that(sel == 5'b01001, $sformatf("sel = %b, not the identity", sel));
        close_case(name);
    endtask

    // Predict the codes of the finished line in column order
    int    expected_code  [6];
    bit    expected_under [6];
    bit    expected_over  [6];
    int    expected_state;
    string expected_name;
    bit    expecting = 0;
    int    received  = 0;
    int    arrival_edge [6];
    int    arrival_state [6];
    string received_text;
    bit    must_chain;

    task automatic take_expected(input string name, input bit chained);
        for (int column = 0; column < 6; column++) begin
            int  ch;
            int  offset_count;
            int  signal_count;
            int  value;
            bit  offset_tripped;
            bit  signal_tripped;

            ch = channel_of(sel, column);
            expect_code(ch >= 0, $sformatf("no channel reads column %0d", column));
            if (ch < 0)
                ch = 0;

            offset_tripped = offset_trip(ch) < OFFSET_CLOCKS;
            signal_tripped = signal_trip(ch) < SIGNAL_CLOCKS;
            offset_count = offset_tripped ? (offset_trip(ch) < 0 ? 0 : offset_trip(ch)) : OFFSET_CLOCKS - 1;
            signal_count = signal_tripped ? (signal_trip(ch) < 0 ? 0 : signal_trip(ch)) : SIGNAL_CLOCKS - 1;
            value = raw ? signal_count : signal_count - offset_count;

            expected_code[column]  = value < 0 ? 0 : value > 1023 ? 1023 : value;
            expected_under[column] = signal_count == 0 || (!raw && (offset_count == 0 || value < 0));
            expected_over[column]  = !signal_tripped || (!raw && !offset_tripped) || value > 1023;
        end
        expected_state = state_of(sel);
        expected_name  = name;
        must_chain     = chained;
        received       = 0;
        received_text  = "";
        expecting      = 1;
    endtask

    // Check each code's column, value, flags and arrival
    always @(negedge clk) begin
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
            if (received == 6) begin
                expecting = 0;
                if (must_chain)
                    for (int c = 0; c < 6; c++)
                        expect_code(arrival_edge[c] == c,
                                    $sformatf("%s: column %0d left at edge %0d of the next line",
                                              expected_name, c, arrival_edge[c]));
                close_code_case($sformatf("%s (state %0d, read in state %0d): codes%s", expected_name,
                                          expected_state, arrival_state[0], received_text));
            end
        end
    end

    // Start and run lines
    int line_states [$];

    task automatic set_line(input int v0, v1, v2, v3, v4, v5,
                            input int o0, o1, o2, o3, o4, o5,
                            input bit switching, input bit raw_mode);
        column_value   = '{v0, v1, v2, v3, v4, v5};
        channel_offset = '{o0, o1, o2, o3, o4, o5};
        dcs_en = switching;
        raw    = raw_mode;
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

    task automatic run_line(input string name, input bit chained);
        start_line();
        while (edge_index != LINE_LAST)
            @(negedge clk);
        take_expected(name, chained);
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
    task automatic check_timing(input string name);
        logic [5:1] line_sel;
        start_line();
        line_sel = sel;
        for (int e = 0; e <= LINE_LAST + 8; e++) begin
            if (e > 0)
                @(negedge clk);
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
                take_expected("codes after the timing line", 0);
        end
        expect_that(select_valid(line_sel), $sformatf("select lines %b", line_sel));
        close_case(name);
    endtask

    // Step the LFSR through whole lines and compare its states
    task automatic check_lfsr(input string name);
        bit [9:0] first;
        bit [9:0] reference;
        bit       seen [1024];
        int       distinct;
        int       mismatches;
        int       state_count [6];

        // Hold every comparator high, so that the captures stay still and the run is short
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
            if (line % 256 == 0)
                $display("%s   LFSR line %0d of 1023", tag, line);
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

    localparam int NEVER = 1 << 20;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;

    always #20 clk = ~clk;

    // Stop the product clock while the LFSR runs through its period on the other slice
    logic product_on = 1'b1;
    wire  product_clk = clk & product_on;

    ns_ctrl_tb_slice #(.SIGNAL_CLOCKS(1072)) product (.clk(product_clk), .rst_n);
    ns_ctrl_tb_slice #(.SIGNAL_CLOCKS(168))  bench   (.clk, .rst_n);

    initial begin
        int passed;
        int failed;

        // Apply reset and check the idle outputs
        #1 rst_n = 1'b0;
        #1;
        product.check_reset("outputs known and in auto-zero in reset", 3'b111);
        bench.check_reset("outputs known and in auto-zero in reset", 3'b111);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        product.check_reset("outputs known and in the select phase after reset", 3'b000);

        // Run codes across lines, both ends of the range, dcs_en and raw
        product.set_line(100, 250, 377, 512, 640, 900,  -3, 5, 0, -8, 2, -10,  1, 0);
        product.run_line("first line", 1);
        product.set_line(901, 33, 768, 5, 444, 1000,  -3, 5, 0, -8, 2, -10,  1, 0);
        product.run_line("second line, read during the third", 1);

        // -1 must not wrap to 1023, signal trips at 1024..1039 must not wrap to 0..15
        product.set_line(-1, 1010, 1030, -40, NEVER, 0,  -3, 5, 0, -8, 2, -10,  1, 0);
        product.run_line("range ends: -1, 1010, 1030, -40, never, 0", 1);

        // Hold channel 0 high at count 0 and keep channel 2 from tripping
        product.set_line(200, 300, 400, 500, 600, 700,  -24, 5, 30, -8, 2, -10,  1, 0);
        product.run_line("offset conversion ends", 1);

        product.set_line(11, 22, 33, 44, 55, 66,  -3, 5, 0, -8, 2, -10,  0, 0);
        product.run_line("dcs_en low, identity", 1);

        product.set_line(0, 500, 1010, 1023, -30, NEVER,  -3, 5, 0, -8, 2, -10,  1, 1);
        product.run_line("raw signal counts", 0);
        product.wait_drained("raw signal counts");

        $display("[1072] line states after reset: %0d %0d %0d %0d %0d %0d",
                 product.line_states[0], product.line_states[1], product.line_states[2],
                 product.line_states[3], product.line_states[4], product.line_states[5]);
        product.expect_that(product.line_states[0] != 0, "first line after reset in state 0");
        product.expect_that(product.line_states[1] != product.line_states[0],
                            "first two lines in the same state");
        product.expect_that(product.line_states[0] == 1 && product.line_states[1] == 3
                            && product.line_states[2] == 2 && product.line_states[3] == 0,
                            "first four line states are not 1 3 2 0");
        product.expect_that(product.line_states[4] == 0, "dcs_en low did not give state 0");
        product.close_case("line states 1 3 2 0 after reset, state 0 with dcs_en low");

        // Check the timing table, then the LFSR over its period
        bench.set_line(10, 20, 30, 40, 50, 60,  -3, 5, 0, -8, 2, -10,  1, 0);
        bench.check_timing("line timing of the 168-clock signal conversion");
        bench.wait_drained("codes after the timing line");
        bench.expect_that(bench.line_states[0] != 0, "first line after reset in state 0");
        bench.close_case($sformatf("first line after reset in state %0d", bench.line_states[0]));
        product_on = 1'b0;
        bench.check_lfsr("LFSR period");
        product_on = 1'b1;

        // Count unknown outputs since reset
        $display("unknown outputs after reset: %0d", product.unknown + bench.unknown);
        bench.expect_that(product.unknown + bench.unknown == 0, "unknown outputs after reset");
        bench.close_case("no unknown output after reset");

        passed = product.passed + bench.passed;
        failed = product.failed + bench.failed;
        $display("%0d passed, %0d failed", passed, failed);

        // $finish_and_return is Icarus's own, and gives vvp a non-zero exit status
        $finish_and_return(failed != 0);
    end

endmodule
