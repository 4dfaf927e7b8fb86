* ircap drive-waveform timing: @TITLE@
* kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C, @NETLIST_KIND@ netlists;
* input waveform: @SHAPE@.
* Each fixture is one cell instance with a piecewise-linear source on one
* input (an edge of the chosen shape, rising then falling), the other
* inputs at a sensitising state and a load capacitor on the output.
* The .control block runs one transient per (input transition, load)
* point: it alters the sources and loads, runs, measures the input's and
* the output's crossings, frees the plot.  To rerun it: ngspice -b @DECK@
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
