// notch-stripe conversion controller

`timescale 1ns / 1ps

module ns_ctrl #(
    parameter int SIGNAL_CLOCKS = 1072
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        line_start,
    input  logic        dcs_en,
    input  logic [5:0]  cmp,
    input  logic        raw,
    output logic        phaz,
    output logic        phr,
    output logic        phs,
    output logic [5:1]  sel,
    output logic        ramp_rst,
    output logic        ramp_run,
    output logic        cmp_en,
    output logic [10:0] dout,
    output logic [2:0]  dcol,
    output logic        dvalid,
    output logic        uflow,
    output logic        oflow
);

    // Count line edges from the one that samples line_start
    localparam int PHASE_ON      = 4;
    // The release comes three edges ahead of count 0, so the preamp has 120 ns to leave its
    // auto-zero state and a channel with a few millivolts of latch and preamp offset does not
    // read count 0 as tripped.
    localparam int PHR_OFF       = 40;
    localparam int PHAZ_OFF      = 42;
    localparam int OFFSET_FIRST  = 45;
    localparam int OFFSET_CLOCKS = 48;
    localparam int OFFSET_LAST   = OFFSET_FIRST + OFFSET_CLOCKS - 1;
    localparam int SIGNAL_FIRST  = 118;
    localparam int SIGNAL_LAST   = SIGNAL_FIRST + SIGNAL_CLOCKS - 1;
    localparam int PHS_OFF       = SIGNAL_LAST + 1;
    localparam int LINE_LAST     = PHS_OFF + 1;
    localparam int DECISION_DELAY = 1;
    // The latch clock driver takes cmp_en at the falling edge, so the gated clock runs one edge
    // behind it.
    localparam int CLOCK_LEAD     = 1;

    localparam int POSITION_BITS = $clog2(LINE_LAST + 1);
    localparam int COUNT_BITS    = 11;
    localparam logic [9:0] LFSR_SEED = 10'h0FF;

    typedef logic [POSITION_BITS-1:0] position_t;
    typedef logic [COUNT_BITS-1:0] count_t;

    // Find the channel that reads a column in a DCS state
    function automatic logic [2:0] channel_of(input logic [2:0] state, input logic [2:0] column);
        logic       mirror;
        logic [2:0] rotation;
        logic [2:0] sum;
        logic [1:0] node;
        mirror   = state >= 3'd3;
        rotation = mirror ? state - 3'd3 : state;
        sum      = {1'b0, column[2:1]} + rotation;
        node     = 2'(sum >= 3'd3 ? sum - 3'd3 : sum);
        return {mirror ? 2'd2 - node : node, column[0]};
    endfunction

    // Decode a DCS state into select lines
    function automatic logic [5:1] select_lines(input logic [2:0] state);
        logic [5:1] lines;
        lines = '0;
        case (state)
            3'd0, 3'd3: lines[1] = 1'b1;
            3'd1, 3'd4: lines[2] = 1'b1;
            default:    lines[3] = 1'b1;
        endcase
        lines[4] = state < 3'd3;
        lines[5] = state >= 3'd3;
        return lines;
    endfunction

    // Step through the line, then wait at its last edge for line_start
    position_t position;
    position_t position_next;
    logic      start;
    logic      idle;
    logic      last_edge;

    assign idle      = position == position_t'(LINE_LAST);
    assign start     = idle && line_start;
    assign last_edge = position == position_t'(PHS_OFF);

    always_comb begin
        if (start)
            position_next = '0;
        else if (idle)
            position_next = position;
        else
            position_next = position + 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            position <= position_t'(LINE_LAST);
        else
            position <= position_next;
    end

    // Mark the edges that sample the comparators
    logic offset_window;
    logic signal_window;

    assign offset_window = position_next >= OFFSET_FIRST && position_next <= OFFSET_LAST;
    assign signal_window = position_next >= SIGNAL_FIRST && position_next <= SIGNAL_LAST;

    // Mark the edges that capture the decisions
    // The latch decides at a rising edge and its output reaches the controller at the next one,
    // so each capture trails its conversion by one edge. Count 0 then holds the first decision
    // after the release and not the one taken while the preamp was still in auto-zero.
    logic offset_capture;
    logic signal_capture;

    assign offset_capture = position_next >= OFFSET_FIRST + DECISION_DELAY
                         && position_next <= OFFSET_LAST + DECISION_DELAY;
    assign signal_capture = position_next >= SIGNAL_FIRST + DECISION_DELAY
                         && position_next <= SIGNAL_LAST + DECISION_DELAY;

    // Mark the edges whose latch decisions the conversions count
    logic clock_window;

    assign clock_window = (position_next >= OFFSET_FIRST - CLOCK_LEAD
                           && position_next <= OFFSET_LAST - CLOCK_LEAD)
                       || (position_next >= SIGNAL_FIRST - CLOCK_LEAD
                           && position_next <= SIGNAL_LAST - CLOCK_LEAD);

    // Register phases, ramp controls and the clock enable from the next position
    always_ff @(posedge clk or negedge rst_n) begin
        // Hold the column in auto-zero during reset, so no sampling plate floats at power-up
        if (!rst_n) begin
            phaz     <= 1'b1;
            phr      <= 1'b1;
            phs      <= 1'b1;
            ramp_rst <= 1'b0;
            ramp_run <= 1'b0;
            cmp_en   <= 1'b0;
        end else begin
            phaz     <= position_next >= PHASE_ON && position_next < PHAZ_OFF;
            phr      <= position_next >= PHASE_ON && position_next < PHR_OFF;
            phs      <= position_next >= PHASE_ON && position_next < PHS_OFF;
            ramp_rst <= (position_next >= PHAZ_OFF && position_next < OFFSET_FIRST)
                      || (position_next > OFFSET_LAST && position_next < SIGNAL_FIRST);
            ramp_run <= offset_window || signal_window;
            cmp_en   <= clock_window;
        end
    end

    // Step the LFSR x^10 + x^7 + 1 and pick the line state
    logic [9:0] lfsr;
    logic [9:0] lfsr_next;
    logic [2:0] line_state;
    logic [2:0] state_next;

    assign lfsr_next  = {lfsr[8:0], lfsr[9] ^ lfsr[6]};
    assign state_next = dcs_en ? 3'(lfsr_next % 10'd6) : 3'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr       <= LFSR_SEED;
            line_state <= 3'd0;
            sel        <= select_lines(3'd0);
        end else if (start) begin
            lfsr       <= lfsr_next;
            line_state <= state_next;
            sel        <= select_lines(state_next);
        end
    end

    // Run the Gray count one clock ahead, so that the edge of count k captures k
    count_t count;
    count_t count_next;
    count_t gray;

    always_comb begin
        if ((offset_capture && position_next != OFFSET_LAST + DECISION_DELAY)
                || (signal_capture && position_next != SIGNAL_LAST + DECISION_DELAY))
            count_next = count + 1'b1;
        else
            count_next = '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

    // Capture each channel's first trip
    // A channel follows the count until it trips, so one that never trips holds the
    // last count of the window.
    count_t     offset_count [6];
    count_t     signal_count [6];
    logic [5:0] offset_tripped;
    logic [5:0] signal_tripped;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset_tripped <= '0;
            signal_tripped <= '0;
            for (int ch = 0; ch < 6; ch++) begin
                offset_count[ch] <= '0;
                signal_count[ch] <= '0;
            end
        end else if (start) begin
            offset_tripped <= '0;
            signal_tripped <= '0;
        end else begin
            for (int ch = 0; ch < 6; ch++) begin
                if (offset_capture && !offset_tripped[ch]) begin
                    offset_count[ch]   <= gray;
                    offset_tripped[ch] <= cmp[ch];
                end
                if (signal_capture && !signal_tripped[ch]) begin
                    signal_count[ch]   <= gray;
                    signal_tripped[ch] <= cmp[ch];
                end
            end
        end
    end

    // Subtract, clamp and flag each channel
    logic [9:0] code  [6];
    logic [5:0] under;
    logic [5:0] over;

    for (genvar ch = 0; ch < 6; ch++) begin : channel
        count_t              offset_binary;
        count_t              signal_binary;
        logic [COUNT_BITS:0] offset_value;
        logic [COUNT_BITS:0] signal_value;
        logic [COUNT_BITS:0] result;
        logic                negative;
        logic                above;

        assign offset_binary[COUNT_BITS-1] = offset_count[ch][COUNT_BITS-1];
        assign signal_binary[COUNT_BITS-1] = signal_count[ch][COUNT_BITS-1];
        for (genvar i = COUNT_BITS - 2; i >= 0; i--) begin : gray_bit
            assign offset_binary[i] = offset_binary[i+1] ^ offset_count[ch][i];
            assign signal_binary[i] = signal_binary[i+1] ^ signal_count[ch][i];
        end

        assign offset_value = {1'b0, offset_binary};
        assign signal_value = {1'b0, signal_binary};
        assign result       = raw ? signal_value : signal_value - offset_value;
        assign negative     = result[COUNT_BITS];
        assign above        = !negative && result > 12'd1023;

        assign code[ch]  = negative ? 10'd0 : above ? 10'd1023 : result[9:0];
        assign under[ch] = signal_value == '0 || (!raw && (offset_value == '0 || negative));
        assign over[ch]  = !signal_tripped[ch] || (!raw && !offset_tripped[ch]) || above;
    end

    // Load the output buffer at the last edge of the line
    logic [9:0] buffer_code [6];
    logic [5:0] buffer_under;
    logic [5:0] buffer_over;
    logic [2:0] buffer_state;
    logic       draining;
    logic [2:0] drain_column;
    logic [2:0] drain_channel;

    assign drain_channel = channel_of(buffer_state, drain_column);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            buffer_under <= '0;
            buffer_over  <= '0;
            buffer_state <= 3'd0;
            for (int ch = 0; ch < 6; ch++)
                buffer_code[ch] <= '0;
        end else if (last_edge) begin
            buffer_under <= under;
            buffer_over  <= over;
            buffer_state <= line_state;
            for (int ch = 0; ch < 6; ch++)
                buffer_code[ch] <= code[ch];
        end
    end

    // Send the codes in column order, one per clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            draining     <= 1'b0;
            drain_column <= 3'd0;
            dout         <= '0;
            dcol         <= 3'd0;
            dvalid       <= 1'b0;
            uflow        <= 1'b0;
            oflow        <= 1'b0;
        end else begin
            if (last_edge) begin
                draining     <= 1'b1;
                drain_column <= 3'd0;
            end else if (draining) begin
                draining     <= drain_column != 3'd5;
                drain_column <= drain_column + 1'b1;
            end

            dvalid <= draining;
            if (draining) begin
                dout  <= {1'b0, buffer_code[drain_channel]};
                dcol  <= drain_column;
                uflow <= buffer_under[drain_channel];
                oflow <= buffer_over[drain_channel];
            end
        end
    end

endmodule
