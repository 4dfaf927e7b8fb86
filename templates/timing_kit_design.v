// ircap timing_kit: a small design for Yosys with the shipped cells of an
// ircap library timed at the kit's points, each cell instantiated.  No
// logic is left for abc: the library holds no inverter or NAND to map it
// to, and no other library is read beside it.
module @MODULE@ (a, b, c, s, oe_n, bus);
  input a, b, c, s, oe_n;
  output bus;
  wire sum, cout, m, g, k;
  @FA@ fa (.A(a), .B(b), .CIN(c), .SUM(sum), .COUT(cout));
  @MUX2I@ mx (.A0(sum), .A1(cout), .S(s), .Y(m));
  @A2BB2O@ ao (.A1_N(m), .A2_N(a), .B1(b), .B2(c), .X(g));
  @CLKBUF@ cb (.A(g), .X(k));
  @EBUFN@ eb (.A(k), .TE_B(oe_n), .Z(bus));
endmodule
