// ircap timing path: pad input -> receiver -> routed wire (SPEF net @NET@)
// -> tri-state driver, enabled (TE_B tied low) -> pad output.
module @MODULE@ (in, out);
  input in;
  output out;
  wire @NET@;
  @RX@ rx (.A(in), .Y(@NET@));
  @TB@ tb (.A(@NET@), .TE_B(1'b0), .Z(out));
endmodule
