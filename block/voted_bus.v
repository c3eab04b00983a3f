// eight voted bits: each output is the majority of three buffered copies
module voted_bus (a, b, c, y, z, s, co, yp, sp, cop, hi, lo);
  input [7:0] a, b, c;
  output [7:0] y;
  output z, s, co, yp, sp, cop, hi, lo;

  wire [7:0] a_buf, b_buf, c_buf;
  wire y0_n;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : slice
      BUF_X2 buf_a (.A(a[i]), .X(a_buf[i]));
      BUF_X2 buf_b (.A(b[i]), .X(b_buf[i]));
      BUF_X2 buf_c (.A(c[i]), .X(c_buf[i]));
      MAJ3_X1 vote (.A(a_buf[i]), .B(b_buf[i]), .C(c_buf[i]), .Y(y[i]));
    end
  endgenerate

  // a second vote of bit 0 through the minority gate
  MIN3_X1 vote_n (.A(a_buf[0]), .B(b_buf[0]), .C(c_buf[0]), .Y(y0_n));
  INV_X1 vote_inv (.A(y0_n), .Y(z));

  // the three buffered copies of bit 1 added
  FA_X1 add (.A(a_buf[1]), .B(b_buf[1]), .CI(c_buf[1]), .S(s), .CO(co));

  // the sized cells: a second vote of bit 2, and the three buffered copies of bit 2 added
  MAJ3P_X1 vote_p (.A(a_buf[2]), .B(b_buf[2]), .C(c_buf[2]), .Y(yp));
  FAP_X1 add_p (.A(a_buf[2]), .B(b_buf[2]), .CI(c_buf[2]), .S(sp), .CO(cop));

  TIE tie (.HI(hi), .LO(lo));
endmodule
