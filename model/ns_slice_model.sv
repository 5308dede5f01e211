// Six-column slice model

`timescale 1ns / 1ps

module ns_slice_model (
    input  real        COL0, COL1, COL2, COL3, COL4, COL5,
    input  real        RAMP,
    input  logic       CLK,
    input  logic [5:1] SEL,
    input  logic       PHR,
    input  logic       PHS,
    input  logic       PHAZ,
    output logic [5:0] CMP
);

    // Switch map: each channel's level as weights of the six column buses plus a bias,
    // one set per DCS state, the identity wiring of ns_dcs3 until load_map reads a measured one
    real weight [6][6][6];
    real bias   [6][6];

    function automatic int channel_of(input int state, input int column);
        int node;
        node = (column / 2 + state % 3) % 3;
        return 2 * (state < 3 ? node : 2 - node) + column % 2;
    endfunction

    initial
        for (int state = 0; state < 6; state++)
            for (int channel = 0; channel < 6; channel++) begin
                bias[state][channel] = 0.0;
                for (int column = 0; column < 6; column++)
                    weight[state][channel][column] =
                        channel_of(state, column) == channel ? 1.0 : 0.0;
            end

    // Read a map as lines of "state channel column weight" and "state channel bias value"
    task automatic load_map(input string path);
        int    file;
        int    state, channel, column, fields;
        real   value;
        string word;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ns_slice_model: cannot open switch map %s", path);
        for (state = 0; state < 6; state++)
            for (channel = 0; channel < 6; channel++) begin
                bias[state][channel] = 0.0;
                for (column = 0; column < 6; column++)
                    weight[state][channel][column] = 0.0;
            end
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %s %f\n", state, channel, word, value);
            if (fields == 4 && word == "bias")
                bias[state][channel] = value;
            else if (fields == 4 && word.atoi() >= 0 && word.atoi() < 6 && word != "")
                weight[state][channel][word.atoi()] = value;
            else if (fields > 0)
                $fatal(1, "ns_slice_model: unreadable line in switch map %s", path);
        end
        $fclose(file);
    endtask

    // Set one channel's comparator parameters
    task automatic configure_channel(input int channel, input real offset, input real signal_gain,
                                     input real delay, input real decision_noise,
                                     input real sample_noise, input real drift,
                                     input int unsigned seed);
        case (channel)
            0: column[0].comparator.configure(offset, signal_gain, delay, decision_noise,
                                              sample_noise, drift, seed);
            1: column[1].comparator.configure(offset, signal_gain, delay, decision_noise,
                                              sample_noise, drift, seed);
            2: column[2].comparator.configure(offset, signal_gain, delay, decision_noise,
                                              sample_noise, drift, seed);
            3: column[3].comparator.configure(offset, signal_gain, delay, decision_noise,
                                              sample_noise, drift, seed);
            4: column[4].comparator.configure(offset, signal_gain, delay, decision_noise,
                                              sample_noise, drift, seed);
            5: column[5].comparator.configure(offset, signal_gain, delay, decision_noise,
                                              sample_noise, drift, seed);
            default: $fatal(1, "ns_slice_model: no channel %0d", channel);
        endcase
    endtask

    // Decode the select lines, -1 when no single state is selected
    int state;

    always @(SEL) begin
        state = -1;
        if ($onehot(SEL[3:1]) && $onehot(SEL[5:4]))
            state = (SEL[1] ? 0 : SEL[2] ? 1 : 2) + (SEL[5] ? 3 : 0);
    end

    // Route the buses to the channels
    // A channel with no state selected keeps its last level, as its floating node would.
    real column_level [6];
    real channel_level [6];

    assign column_level[0] = COL0;
    assign column_level[1] = COL1;
    assign column_level[2] = COL2;
    assign column_level[3] = COL3;
    assign column_level[4] = COL4;
    assign column_level[5] = COL5;

    always @(COL0 or COL1 or COL2 or COL3 or COL4 or COL5 or state)
        if (state >= 0)
            for (int channel = 0; channel < 6; channel++) begin
                real level;
                level = bias[state][channel];
                for (int column = 0; column < 6; column++)
                    level += weight[state][channel][column] * column_level[column];
                channel_level[channel] = level;
            end

    // Six channels
    for (genvar channel = 0; channel < 6; channel++) begin : column
        ns_column_model comparator (
            .clk(CLK), .phaz(PHAZ), .phs(PHS),
            .ch(channel_level[channel]), .ramp(RAMP), .cmp(CMP[channel])
        );
    end

endmodule
