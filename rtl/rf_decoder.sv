// ==============================================================================
// rf_decoder.sv    Tuning code to thermometer line decoder
// ==============================================================================

module rf_decoder (
    input  logic [3:0]  code,
    output logic [14:0] therm
);

    always_comb begin
        for (int line = 0; line < 15; line++)
            therm[line] = (code > line);
    end

endmodule
