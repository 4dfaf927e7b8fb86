* ircap pin capacitance, quasi-static charge method
* cell @CELL@ (@NETLIST_KIND@ netlist), kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C
* Each fixture below drives one input pin with a slow rising then falling
* ramp (@TRAMP@ each) from an ideal source, holds the other inputs in a
* sensitising state and the outputs at DC, and integrates the current its
* source delivers: C = charge / swing, between end states.  Slow enough
* that the cell follows every bias on its own branch (a Schmitt trigger's
* internal node jumps at its trip point, inside the ramp), and a pin that
* conducts (a keeper) gives its conduction charge back on the other ramp.
* The control block writes each pin's voltage, delivered charge and the
* cell's internal nodes over time (qs_<fixture>.txt), the branches the
* small-signal sweep follows.  To rerun it: ngspice -b @DECK@.

* models: the kit's library file and corner section
@MODELS@
* the cell under test
.include "@NETLIST_FILE@"
.temp @TEMP@
* a ramp of @TRAMP@ delivers its charge as a current hundreds of times
* smaller than the keeper's, so the tolerances are tightened: at 1e-5 a
* tenfold change moved no value by more than 0.05 %
.options reltol=1e-5 abstol=1e-15
* supply
Vvdd vdd 0 @VDD@

* fixtures: one per pin and state
@FIXTURES@

.control
set wr_singlescale
tran @TSTEP@ @TSTOP@ 0 @TMAX@
@WRITES@
let ircap_qs_done = 1
print ircap_qs_done
.endc
.end
