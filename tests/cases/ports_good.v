// ===========================================================================
// ports_good.v   small gate netlist in Yosys form
// ===========================================================================
module ports_small(clk, rst_n, a, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] a;
  wire [1:0] a;
  output [1:0] q;
  wire [1:0] q;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  sg13g2_nand2b_1 _2_ (
    .A_N(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  sg13g2_nor2_1 _3_ (
    .A(_0_),
    .B(1'h0),
    .Y(_1_)
  );
  sg13g2_dfrbp_1 _4_ (
    .CLK(clk),
    .D(_1_),
    .Q(q[0]),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _5_ (
    .CLK(clk),
    .D(a[1]),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  assign y = _1_;
endmodule
