// ircap timing: a small design for Yosys with the I/O cells: a pad input
// through the receiver, a register bank (mapped to the kit's flip-flops),
// and the registers driving a tri-state bus through the three drivers.
module @MODULE@ (clk, oe_n, pad_in, d, bus);
  input clk, oe_n, pad_in;
  input [3:0] d;
  output [3:0] bus;
  reg [3:0] q;
  wire rx_y;
  @RX@ rx (.A(pad_in), .Y(rx_y));
  always @(posedge clk) q <= d ^ {4{rx_y}};
  @TB2@ tb0 (.A(q[0]), .TE_B(oe_n), .Z(bus[0]));
  @TB4@ tb1 (.A(q[1]), .TE_B(oe_n), .Z(bus[1]));
  @TB8@ tb2 (.A(q[2]), .TE_B(oe_n), .Z(bus[2]));
  @TB4@ tb3 (.A(q[3]), .TE_B(oe_n), .Z(bus[3]));
endmodule
