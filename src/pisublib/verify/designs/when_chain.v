// Fourteen-cell chain through the when-conditioned and non-unate arcs, for the timed-path gate.
// The path a -> y runs through every input of sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_a21oi_1 and
// sg13g2_buf_8, and through every when state of the shipped typical corner's groups on the pins
// it takes; the side inputs are held by hi at 1 and lo at 0 (set_case_analysis in the SDC, DC
// sources in the SPICE deck):
//   u1  sg13g2_mux2_1  S   A0=1 A1=0       when (A0 * !A1)   negative
//   u2  sg13g2_xor2_1  A   B=0             when !B           positive
//   u3  sg13g2_xor2_1  B   A=1             when A            negative
//   u4  sg13g2_mux2_1  S   A0=0 A1=1       when (!A0 * A1)   positive
//   u5  sg13g2_a21oi_1 B1  A1=1 A2=0       when (A1 * !A2)   negative
//   u6  sg13g2_xor2_1  A   B=1             when B            negative
//   u7  sg13g2_xor2_1  B   A=0             when !A           positive
//   u8  sg13g2_a21oi_1 B1  A1=0 A2=1       when (!A1 * A2)   negative
//   u9  sg13g2_a21oi_1 B1  A1=0 A2=0       when (!A1 * !A2)  negative
//   u10 sg13g2_a21oi_1 A1  A2=1 B1=0                         negative
//   u11 sg13g2_a21oi_1 A2  A1=1 B1=0                         negative
//   u12 sg13g2_mux2_1  A0  A1=1 S=0                          positive
//   u13 sg13g2_mux2_1  A1  A0=0 S=1                          positive
//   u14 sg13g2_buf_8   A                                     positive
// Eight stages invert: y follows a.
module when_chain (a, hi, lo, y);
  input a, hi, lo;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13;
  sg13g2_mux2_1  u1  (.X(n1), .A0(hi), .A1(lo), .S(a));
  sg13g2_xor2_1  u2  (.X(n2), .A(n1), .B(lo));
  sg13g2_xor2_1  u3  (.X(n3), .A(hi), .B(n2));
  sg13g2_mux2_1  u4  (.X(n4), .A0(lo), .A1(hi), .S(n3));
  sg13g2_a21oi_1 u5  (.Y(n5), .A1(hi), .A2(lo), .B1(n4));
  sg13g2_xor2_1  u6  (.X(n6), .A(n5), .B(hi));
  sg13g2_xor2_1  u7  (.X(n7), .A(lo), .B(n6));
  sg13g2_a21oi_1 u8  (.Y(n8), .A1(lo), .A2(hi), .B1(n7));
  sg13g2_a21oi_1 u9  (.Y(n9), .A1(lo), .A2(lo), .B1(n8));
  sg13g2_a21oi_1 u10 (.Y(n10), .A1(n9), .A2(hi), .B1(lo));
  sg13g2_a21oi_1 u11 (.Y(n11), .A1(hi), .A2(n10), .B1(lo));
  sg13g2_mux2_1  u12 (.X(n12), .A0(n11), .A1(hi), .S(lo));
  sg13g2_mux2_1  u13 (.X(n13), .A0(lo), .A1(n12), .S(hi));
  sg13g2_buf_8   u14 (.X(y), .A(n13));
endmodule
