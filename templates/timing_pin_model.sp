* input model of @CELL@/@PIN@ for @EDGE@ edges: Rin @RIN@ ohm (the gate
* poly branches of the pin in the Magic RC extraction, in parallel) in
* series with Cgg @CIN@ F (char_pincap, transient method, @NETLIST_KIND@)
.subckt @NAME@ p
Rin p g @RIN@
Cgg g 0 @CIN@
.ends
