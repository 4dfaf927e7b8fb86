* ircap timing characterisation: @TITLE@
* kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C, @NETLIST_KIND@ netlists.
* Each fixture is one cell instance with an ideal ramp on one input, the
* other inputs at a sensitising state, a load capacitor on the output and,
* for the tri-state arcs, a resistor to the rail opposite the driven level.
* The .control block runs one transient per (input transition, load) point:
* it alters the ramps, loads and resistors, runs, measures, frees the plot.
* Times of the input thresholds are those of the ideal ramps (known);
* the output crossings are measured.  To rerun it: ngspice -b @DECK@
* (with .spiceinit here).

* models: the kit's library file and corner section
@MODELS@
* the cells
@INCLUDES@
.temp @TEMP@
Vvdd vdd 0 @VDD@

@FIXTURES@

.control
@POINTS@
.endc
.end
