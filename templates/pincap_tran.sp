* ircap pin capacitance, transient method
* cell @CELL@ (@NETLIST_KIND@ netlist), kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  To rerun it: ngspice -b @DECK@ (with .spiceinit here).

* models: the kit's library file and corner section
@MODELS@
* the cell under test
.include "@NETLIST_FILE@"
.temp @TEMP@
* supply
Vvdd vdd 0 @VDD@

* fixtures: one per pin, state, slew and load
@FIXTURES@

* step control: a breakpoint every ramp / 20 over each ramp and a little
* after it, so the step is fine where the charge flows and grows on the
* flat settle windows (lib/ircap/tran.tcl step_lines)
@STEPS@

* analysis: every fixture in one transient
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.end
