// ==============================================================================
// garbled_netlist.v    Mapped netlist cut off inside an instance
// ==============================================================================

module rf_decoder(code, therm);
  input [3:0] code;
  wire [3:0] code;
  output [14:0] therm;
  wire [14:0] therm;
  wire _00_;
  sg13g2_inv_1 _06_ (
    .A(code[3]),
    .Y(_00_
  sg13g2_nand2_1 _07_ (
