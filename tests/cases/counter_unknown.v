// Tiny gate netlist for the writer tests

module tiny(clk, rst_n, sel, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input sel;
  wire sel;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire [1:0] _1_;
  wire one;
  kit__inv_1 _2_ (
    .A(q[0]),
    .Y(_1_[0])
  );
  kit__mux4_1 _3_ (
    .X(_0_),
    .S(sel),
    .A1(one),
    .A0(q[1])
  );
  kit__dfrtp_1 _4_ (
    .CLK(clk),
    .D(_1_[0]),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  kit__dfrtp_1 _5_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  kit__conb_1 _6_ (
    .HI(one)
  );
endmodule
