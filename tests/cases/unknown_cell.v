// ==============================================================================
// unknown_cell.v    Mapped netlist with a cell the kit lacks
// ==============================================================================

module rf_decoder(code, therm);
  input [3:0] code;
  wire [3:0] code;
  output [14:0] therm;
  wire [14:0] therm;
  sg13g2_inv_1 _00_ (
    .A(code[0]),
    .Y(therm[0])
  );
  sg13g2_thermo4_1 _01_ (
    .A(code[3]),
    .Y(therm[14])
  );
endmodule
