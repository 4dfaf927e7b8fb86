// ircap timing_kit: a small design for Yosys with the shipped cells of an
// ircap library timed at the kit's points: each cell instantiated, and
// logic that abc maps onto the library's own cells.
module @MODULE@ (a, b, c, s, oe_n, x, y, z, bus);
  input a, b, c, s, oe_n;
  output x, y, z;
  output bus;
  wire sum, cout, m, g, k;
  @FA@ fa (.A(a), .B(b), .CIN(c), .SUM(sum), .COUT(cout));
  @MUX2I@ mx (.A0(sum), .A1(cout), .S(s), .Y(m));
  @A2BB2O@ ao (.A1_N(m), .A2_N(a), .B1(b), .B2(c), .X(g));
  @CLKBUF@ cb (.A(g), .X(k));
  @EBUFN@ eb (.A(k), .TE_B(oe_n), .Z(bus));
  // logic for abc to map
  assign x = s ? ~b : ~a;
  assign y = (~a & ~b) | (c & s);
  assign z = a ^ b ^ c;
endmodule
