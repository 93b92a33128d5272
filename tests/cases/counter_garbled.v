// Netlist with an unclosed instance
module tiny(clk, q);
  input clk;
  wire clk;
  output q;
  wire q;
  kit__inv_1 _2_ (
    .A(clk),
    .Y(q)
  ;
endmodule
