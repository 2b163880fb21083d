// Seven-cell chain of sg13g2_inv_1 and sg13g2_nand2_1 for the timed-path gate and the OpenSTA
// read check of a library that holds those two cells whole (scale's, which may leave out arcs
// of sg13g2_nor2_1).
// The path a -> y runs through sg13g2_inv_1 and through both inputs of
// sg13g2_nand2_1: pin A of u2 and u6, pin B of u4. The side input en is held
// at 1 (set_case_analysis in the SDC, a DC source at VDD in the SPICE deck).
module chain_inv_nand2 (a, en, y);
  input a, en;
  output y;
  wire n1, n2, n3, n4, n5, n6;
  sg13g2_inv_1   u1 (.Y(n1), .A(a));
  sg13g2_nand2_1 u2 (.Y(n2), .A(n1), .B(en));
  sg13g2_inv_1   u3 (.Y(n3), .A(n2));
  sg13g2_nand2_1 u4 (.Y(n4), .A(en), .B(n3));
  sg13g2_inv_1   u5 (.Y(n5), .A(n4));
  sg13g2_nand2_1 u6 (.Y(n6), .A(n5), .B(en));
  sg13g2_inv_1   u7 (.Y(y), .A(n6));
endmodule
