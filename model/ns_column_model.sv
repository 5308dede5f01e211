// Column comparator model

`timescale 1ns / 1ps

module ns_column_model (
    input  logic clk,
    input  logic phaz,
    input  logic phs,
    input  real  ch,
    input  real  ramp,
    output logic cmp
);

    // Channel parameters, set by configure from block runs at the corner
    real offset_v      = 0.0;
    real gain          = 1.0;
    real delay_ns      = 5.0;
    real noise_v       = 0.0;
    real sample_noise_v = 0.0;
    real drift_v_per_us = 0.0;
    int unsigned random_state = 32'h2545_F491;

    task automatic configure(input real offset, input real signal_gain, input real delay,
                             input real decision_noise, input real sample_noise,
                             input real drift, input int unsigned seed);
        offset_v       = offset;
        gain           = signal_gain;
        delay_ns       = delay;
        noise_v        = decision_noise;
        sample_noise_v = sample_noise;
        drift_v_per_us = drift;
        random_state   = seed == 0 ? 32'h2545_F491 : seed;
    endtask

    // Draw a uniform number in (0, 1) from a xorshift register
    // The generator is written out so that Icarus and Verilator draw the same sequence.
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    // Draw a unit normal number (Box-Muller)
    function automatic real normal();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    // Hold the plates' levels when the auto-zero opens
    real ch_az;
    real ramp_az;
    real ps;
    real sample_error;
    real release_ns;

    always @(negedge phaz) begin
        ch_az        = ch;
        ramp_az      = ramp;
        release_ns   = $realtime;
        sample_error = sample_noise_v * normal();
    end

    // Follow the channel while Ss is closed, and hold the plate while it floats
    always @(ch or phs)
        if (phs)
            ps = ch;

    // Decide at each rising clock edge
    // In auto-zero the preamp sits at its own offset, so the decision is that of a zero input.
    real difference;
    logic decision;

    always @(posedge clk) begin
        if (phaz)
            difference = -offset_v;
        else
            difference = (ramp - ramp_az) + gain * (ps - ch_az) - offset_v - sample_error
                       - drift_v_per_us * ($realtime - release_ns) / 1000.0;

        // Draw the noise only within 8 sigma of the threshold, where it can turn a decision
        if (difference < 8.0 * noise_v && difference > -8.0 * noise_v)
            difference += noise_v * normal();
        decision = difference > 0.0;
    end

    // Delay each change of decision to the output
    // Only changes are scheduled. The output is the same as with every decision scheduled,
    // and a frame runs in a third of the time in Verilator, whose timed assignments are slow.
    always @(decision)
        cmp <= #(delay_ns) decision;

    initial begin
        cmp          = 1'b0;
        decision     = 1'b0;
        ch_az        = 0.0;
        ramp_az      = 0.0;
        ps           = 0.0;
        sample_error = 0.0;
        release_ns   = 0.0;
    end

endmodule
