* ircap pin capacitance, small-signal (AC) method along one branch
* cell @CELL@ (@NETLIST_KIND@ netlist), kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C
* As pincap_ac.sp (port 1 the pin, port 2 the output, copies "a" and "b"),
* but the operating point at each bias is found from the cell's internal
* node voltages on the @BRANCH@ branch, as the quasi-static ramp left them
* (.nodeset): an operating point solved from scratch inside a Schmitt
* trigger's hysteresis window may land on either stable state, or on the
* unstable one between them.  To rerun it: ngspice -b @DECK@.

* models: the kit's library file and corner section
@MODELS@
* the netlists under test
@INCLUDES@
.temp @TEMP@
* supply; vbias is the pin's DC level, the ns_* the internal nodes' start
* values, changed by the control block
Vvdd vdd 0 @VDD@
.param vbias=@VBIAS0@

* fixtures
@FIXTURES@

* the branch: internal nodes of each fixture
@NODESETS@

.control
set wr_singlescale
@STEPS@
let ircap_ac_done = 1
print ircap_ac_done
.endc
.end
