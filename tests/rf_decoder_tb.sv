// ==============================================================================
// rf_decoder_tb.sv    Self-checking bench for the thermometer decoder
// ==============================================================================

`timescale 1ns / 1ps

module rf_decoder_tb;

    logic [3:0]  code;
    logic [14:0] therm;

    int failures        = 0;
    int unknown_outputs = 0;
    int vectors         = 0;

    rf_decoder dut (.code(code), .therm(therm));

    // ------------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------------

    // Shifts in one high line per code step, independent of the design's compare.
    function automatic logic [14:0] expected_lines(input int value);
        logic [14:0] lines;
        lines = '0;
        repeat (value) lines = {lines[13:0], 1'b1};
        return lines;
    endfunction

    task automatic apply_and_check(input int value);
        code = value[3:0];
        #1;
        vectors++;

        for (int line = 0; line < 15; line++)
            if (therm[line] !== 1'b0 && therm[line] !== 1'b1)
                unknown_outputs++;

        if (therm !== expected_lines(value)) begin
            failures++;
            $display("mismatch at code %0d: got %b, expected %b", value, therm, expected_lines(value));
        end
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    initial begin
        // Power-up with unknown inputs
        #1;
        $display("power-up outputs with unknown code: %b", therm);

        for (int value = 0; value < 16; value++) begin
            code = 'x;
            #1;
            apply_and_check(value);
        end

        for (int value = 0; value < 16; value++) begin
            code = 'z;
            #1;
            apply_and_check(value);
        end

        // Every code
        for (int value = 0; value < 16; value++)
            apply_and_check(value);

        // Every transition, both directions
        for (int from = 0; from < 16; from++)
            for (int to = 0; to < 16; to++)
                if (from != to) begin
                    apply_and_check(from);
                    apply_and_check(to);
                end

        $display("checked %0d vectors", vectors);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
