module small_gates(a, b, clk, rst_n, y, q);
  input a;
  input b;
  input clk;
  input rst_n;
  output y;
  output [1:0] q;
  wire _0_;
  testkit__nand2_1 _1_ (
    .B(b),
    .A(a),
    .Y(_0_)
  );
  testkit__dfrtp_1 \flop[0] (
    .Q(q[0]),
    .RESET_B(rst_n),
    .D(_0_),
    .CLK(clk)
  );
  testkit__dfrtp_1 \flop[1] (
    .Q(q[1]),
    .RESET_B(rst_n),
    .D(q[0]),
    .CLK(clk)
  );
  assign y = _0_;
endmodule
