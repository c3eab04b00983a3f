// a four-bit ripple-carry adder in triple-modular redundancy: three adders on the same inputs, each output voted

// the adder; kept as its own module so that synthesis cannot merge the three copies
(* keep_hierarchy *)
module adder4 (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;

  assign {co, s} = a + b + ci;
endmodule

// the third copy of the adder, which the Fuma flow maps onto the sized full adder
(* keep_hierarchy *)
module adder4_sized (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;

  adder4 add (.a(a), .b(b), .ci(ci), .s(s), .co(co));
endmodule

// the majority of three copies
module vote (a, b, c, y);
  input a, b, c;
  output y;

  assign y = (a & b) | (b & c) | (c & a);
endmodule

// the same vote, which the Fuma flow maps onto the sized majority gate
module vote_sized (a, b, c, y);
  input a, b, c;
  output y;

  vote v (.a(a), .b(b), .c(c), .y(y));
endmodule

// the same vote, which the Fuma flow maps onto a minority gate and an inverter
module vote_inverted (a, b, c, y);
  input a, b, c;
  output y;

  vote v (.a(a), .b(b), .c(c), .y(y));
endmodule

module tmr_adder (a, b, ci, s, co, version);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;
  output [1:0] version;

  wire [4:0] sum0, sum1, sum2;

  adder4 add0 (.a(a), .b(b), .ci(ci), .s(sum0[3:0]), .co(sum0[4]));
  adder4 add1 (.a(a), .b(b), .ci(ci), .s(sum1[3:0]), .co(sum1[4]));
  adder4_sized add2 (.a(a), .b(b), .ci(ci), .s(sum2[3:0]), .co(sum2[4]));

  vote_sized vote0 (.a(sum0[0]), .b(sum1[0]), .c(sum2[0]), .y(s[0]));
  vote_inverted vote1 (.a(sum0[1]), .b(sum1[1]), .c(sum2[1]), .y(s[1]));
  vote vote2 (.a(sum0[2]), .b(sum1[2]), .c(sum2[2]), .y(s[2]));
  vote vote3 (.a(sum0[3]), .b(sum1[3]), .c(sum2[3]), .y(s[3]));
  vote vote4 (.a(sum0[4]), .b(sum1[4]), .c(sum2[4]), .y(co));

  // a constant the system reads back: the block's version
  assign version = 2'b10;
endmodule
