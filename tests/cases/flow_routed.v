// Routed decoder as written by the OpenROAD flow (6_final.v)
module rf_decoder (code,
    therm);
 input [3:0] code;
 output [14:0] therm;

 wire _00_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net23;
 wire net24;

 sg13g2_nor2_1 _10_ (.A(net3),
    .B(net23),
    .Y(_00_));
 sg13g2_inv_1 _11_ (.Y(net13),
    .A(_00_));
 sg13g2_nand2b_1 _13_ (.Y(net11),
    .B(_00_),
    .A_N(net24));
 sg13g2_nor2_1 _14_ (.A(net24),
    .B(net1),
    .Y(_02_));
 sg13g2_nand2_1 _15_ (.Y(net5),
    .A(_00_),
    .B(_02_));
 sg13g2_nand2_1 _16_ (.Y(_03_),
    .A(net24),
    .B(net1));
 sg13g2_nand2_1 _17_ (.Y(net12),
    .A(_00_),
    .B(_03_));
 sg13g2_a21o_1 _18_ (.A2(net2),
    .A1(net3),
    .B1(net23),
    .X(net15));
 sg13g2_o21ai_1 _19_ (.B1(net3),
    .Y(_04_),
    .A1(net24),
    .A2(net1));
 sg13g2_nand2b_1 _20_ (.Y(net14),
    .B(_04_),
    .A_N(net23));
 sg13g2_nand3_1 _21_ (.B(net24),
    .C(net1),
    .A(net3),
    .Y(_05_));
 sg13g2_nand2b_1 _22_ (.Y(net16),
    .B(_05_),
    .A_N(net23));
 sg13g2_nand2_2 _23_ (.Y(_06_),
    .A(net3),
    .B(net23));
 sg13g2_inv_1 _24_ (.Y(net7),
    .A(_06_));
 sg13g2_nor3_1 _25_ (.A(net3),
    .B(net24),
    .C(net1),
    .Y(_07_));
 sg13g2_nor2b_1 _26_ (.A(_07_),
    .B_N(net23),
    .Y(net17));
 sg13g2_o21ai_1 _27_ (.B1(net23),
    .Y(_08_),
    .A1(net3),
    .A2(net2));
 sg13g2_inv_1 _28_ (.Y(net18),
    .A(_08_));
 sg13g2_a21oi_1 _29_ (.A1(net24),
    .A2(net1),
    .Y(_09_),
    .B1(net3));
 sg13g2_nor2b_1 _30_ (.A(_09_),
    .B_N(net23),
    .Y(net6));
 sg13g2_nor2_1 _31_ (.A(_02_),
    .B(_06_),
    .Y(net8));
 sg13g2_and2_1 _32_ (.A(net24),
    .B(net7),
    .X(net9));
 sg13g2_nor2_1 _33_ (.A(_03_),
    .B(_06_),
    .Y(net10));
 sg13g2_buf_1 input1 (.A(code[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(code[1]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(code[2]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(code[3]),
    .X(net4));
 sg13g2_buf_1 output10 (.A(net10),
    .X(therm[14]));
 sg13g2_buf_1 output11 (.A(net11),
    .X(therm[1]));
 sg13g2_buf_1 output12 (.A(net12),
    .X(therm[2]));
 sg13g2_buf_1 output13 (.A(net13),
    .X(therm[3]));
 sg13g2_buf_1 output14 (.A(net14),
    .X(therm[4]));
 sg13g2_buf_1 output15 (.A(net15),
    .X(therm[5]));
 sg13g2_buf_1 output16 (.A(net16),
    .X(therm[6]));
 sg13g2_buf_1 output17 (.A(net4),
    .X(therm[7]));
 sg13g2_buf_1 output18 (.A(net17),
    .X(therm[8]));
 sg13g2_buf_1 output19 (.A(net18),
    .X(therm[9]));
 sg13g2_buf_1 output5 (.A(net5),
    .X(therm[0]));
 sg13g2_buf_1 output6 (.A(net6),
    .X(therm[10]));
 sg13g2_buf_1 output7 (.A(net7),
    .X(therm[11]));
 sg13g2_buf_1 output8 (.A(net8),
    .X(therm[12]));
 sg13g2_buf_1 output9 (.A(net9),
    .X(therm[13]));
 sg13g2_buf_1 place24 (.A(net4),
    .X(net23));
 sg13g2_buf_1 place25 (.A(net2),
    .X(net24));
endmodule
