// ==============================================================================
// unknown_pin.v    Mapped netlist naming a pin the cell lacks
// ==============================================================================

module rf_decoder(code, therm);
  input [3:0] code;
  wire [3:0] code;
  output [14:0] therm;
  wire [14:0] therm;
  sg13g2_nand2_1 _00_ (
    .A(code[0]),
    .C(code[1]),
    .Y(therm[0])
  );
endmodule
