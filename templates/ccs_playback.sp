* ircap CCS playback: @TITLE@
* Each driver's output, per edge, drives the pad route and the pad load of
* the transistor-level run (pad_route.spice), as
*   CCS: a current source from the driver's output_current vectors,
*        interpolated (as OpenSTA does) at the input transition the
*        transistor run shows at the driver's input and at the total load;
*        its current is the table's at the near end's voltage (into the
*        lumped total load it gives back the table's waveform; behind the
*        route's resistance the near end runs ahead and draws the current
*        the driver gives at that voltage), switched on at the table's
*        first sample;
*   Thevenin: playback.tcl's ramp behind R, fitted at the same point.
* Times are those of the transistor run.  Ideal elements only.
* To rerun it: ngspice -b @DECK@

.include pad_route.spice

@BLOCKS@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
.end
