// Eleven-cell chain for the timed-path gate and the OpenSTA read check.
// The path a -> y runs through sg13g2_inv_1, through both inputs of
// sg13g2_nand2_1 (pin A of u2 and u6, pin B of u4) and through both inputs of
// sg13g2_nor2_1 (pin A of u8, pin B of u10). The side input en is held at 1
// and en_n at 0 (set_case_analysis in the SDC, DC sources in the SPICE deck).
module chain (a, en, en_n, y);
  input a, en, en_n;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10;
  sg13g2_inv_1   u1  (.Y(n1), .A(a));
  sg13g2_nand2_1 u2  (.Y(n2), .A(n1), .B(en));
  sg13g2_inv_1   u3  (.Y(n3), .A(n2));
  sg13g2_nand2_1 u4  (.Y(n4), .A(en), .B(n3));
  sg13g2_inv_1   u5  (.Y(n5), .A(n4));
  sg13g2_nand2_1 u6  (.Y(n6), .A(n5), .B(en));
  sg13g2_inv_1   u7  (.Y(n7), .A(n6));
  sg13g2_nor2_1  u8  (.Y(n8), .A(n7), .B(en_n));
  sg13g2_inv_1   u9  (.Y(n9), .A(n8));
  sg13g2_nor2_1  u10 (.Y(n10), .A(en_n), .B(n9));
  sg13g2_inv_1   u11 (.Y(y), .A(n10));
endmodule
