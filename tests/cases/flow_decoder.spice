* Simulated decoder from rtl/synth.tcl, with the kit cells' pin lists only

.subckt sg13g2_inv_1 Y A VDD VSS
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends

.subckt sg13g2_and2_1 X A B VDD VSS
.ends

.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends

.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
.ends

.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
.ends

.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
.ends

.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends

.subckt sg13g2_buf_1 X A VDD VSS
.ends

.subckt rf_decoder vdd vss code0 code1 code2 code3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
x_06_ _00_ code3 vdd vss sg13g2_inv_1
x_07_ _01_ code2 code3 vdd vss sg13g2_nand2_1
x_08_ therm11 _01_ vdd vss sg13g2_inv_1
x_09_ _02_ code1 code0 vdd vss sg13g2_nand2_1
x_10_ therm13 code1 therm11 vdd vss sg13g2_and2_1
x_11_ therm14 _01_ _02_ vdd vss sg13g2_nor2_1
x_12_ _03_ code1 code0 vdd vss sg13g2_nor2_1
x_13_ therm12 _01_ _03_ vdd vss sg13g2_nor2_1
x_14_ therm10 _00_ _02_ _01_ vdd vss sg13g2_o21ai_1
x_15_ _04_ code2 code1 code3 vdd vss sg13g2_o21ai_1
x_16_ therm9 _04_ vdd vss sg13g2_inv_1
x_17_ therm8 _00_ _03_ _01_ vdd vss sg13g2_o21ai_1
x_18_ _05_ code2 code3 vdd vss sg13g2_nor2_1
x_19_ therm3 _05_ vdd vss sg13g2_inv_1
x_20_ therm5 code2 code1 code3 vdd vss sg13g2_a21o_1
x_21_ therm6 _00_ _02_ _05_ vdd vss sg13g2_a21oi_1
x_22_ therm4 code2 code0 therm5 vdd vss sg13g2_a21o_1
x_23_ therm2 _02_ _05_ vdd vss sg13g2_nand2_1
x_24_ therm1 code1 _05_ vdd vss sg13g2_nand2b_1
x_25_ therm0 _03_ _05_ vdd vss sg13g2_nand2_1
x_26_ therm7 code3 vdd vss sg13g2_buf_1
.ends rf_decoder
