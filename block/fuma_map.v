// techmap of the Fuma flow, applied after extract_fa and before abc: full adders, votes and the sized adder copy

(* techmap_celltype = "$fa" *)
module _fuma_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  (* force_downto *)
  input [WIDTH-1:0] A, B, C;
  (* force_downto *)
  output [WIDTH-1:0] X, Y;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bit
      FA_X1 add (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]), .CO(X[i]));
    end
  endgenerate
endmodule

// a ripple of four sized full adders, carry in at bit 0
(* techmap_celltype = "adder4_sized" *)
module _fuma_adder4_sized (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;
  wire [4:0] carry;

  assign carry[0] = ci;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : bit
      FAP_X1 add (.A(a[i]), .B(b[i]), .CI(carry[i]), .S(s[i]), .CO(carry[i + 1]));
    end
  endgenerate
  assign co = carry[4];
endmodule

(* techmap_celltype = "vote" *)
module _fuma_vote (a, b, c, y);
  input a, b, c;
  output y;

  MAJ3_X1 vote (.A(a), .B(b), .C(c), .Y(y));
endmodule

(* techmap_celltype = "vote_sized" *)
module _fuma_vote_sized (a, b, c, y);
  input a, b, c;
  output y;

  MAJ3P_X1 vote (.A(a), .B(b), .C(c), .Y(y));
endmodule

(* techmap_celltype = "vote_inverted" *)
module _fuma_vote_inverted (a, b, c, y);
  input a, b, c;
  output y;
  wire y_n;

  MIN3_X1 vote (.A(a), .B(b), .C(c), .Y(y_n));
  INV_X1 inv (.A(y_n), .Y(y));
endmodule
