// a route through an enabled sg13g2_ebufn_2 whose enable is a live input: in to y through eleven
// cells, three more loading its nets, with te_b low in the playback; one and zero are held by
// case analysis
module enabled_buffer_route (in, te_b, one, zero, y);
  input in;
  input te_b;
  input one;
  input zero;
  output y;
  wire n1, n2, n3, n4, n5, n6, z, n8, n9, n10, n11, n12, side;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_nand2_2 u2 (.A(n1), .B(one), .Y(n2));
  sg13g2_a21oi_1 u3 (.A1(n2), .A2(one), .B1(zero), .Y(n3));
  sg13g2_xor2_1 u3_load (.A(n2), .B(zero), .X(side));
  sg13g2_mux2_1 u4 (.A0(n3), .A1(one), .S(zero), .X(n4));
  sg13g2_xor2_1 u5 (.A(n4), .B(one), .X(n5));
  tecapa_schmitt_1 u6 (.A(n5), .Y(n6));
  sg13g2_ebufn_2 u7 (.A(n6), .TE_B(te_b), .Z(z));
  sg13g2_inv_1 u8 (.A(z), .Y(n8));
  sg13g2_inv_1 u9 (.A(z), .Y(n9));
  sg13g2_inv_1 u10 (.A(z), .Y(n10));
  tecapa_schmitt_cascade_1 u11 (.A(n8), .Y(n11));
  sg13g2_mux2_1 u12 (.A0(zero), .A1(one), .S(n11), .X(n12));
  sg13g2_nand2_2 u13 (.A(one), .B(n12), .Y(y));
endmodule
