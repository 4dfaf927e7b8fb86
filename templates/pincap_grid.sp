* ircap pin capacitance over a grid: input transition x output load
* cell @CELL@ (@NETLIST_KIND@ netlist), kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C
* input transition @SLEW@ s (full ramp @TRAMP_RISE@ s rising, @TRAMP_FALL@ s falling),
* loads @LOADS@ F on every output.
* Each fixture below drives one input pin with one ramp (rising or falling,
* from the .op state) from an ideal source, holds the other inputs in a
* sensitising state, loads the outputs, and integrates the current its
* source delivers over the whole ramp (C) and over the two receiver
* segments: near slew threshold to delay threshold (C1), delay threshold
* to far slew threshold (C2).  C = charge / voltage step of the window.
* To rerun it: ngspice -b @DECK@ (with .spiceinit here).

* models: the kit's library file and corner section
@MODELS@
* the cell under test
.include "@NETLIST_FILE@"
.temp @TEMP@
* supply
Vvdd vdd 0 @VDD@

* fixtures: one per pin, state, load and edge
@FIXTURES@

* analysis: every fixture in one transient, to the end of the slower ramp
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.end
