* ircap timing playback: models neither OpenSTA nor Yosys reads, in ngspice
* kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C, @NETLIST_KIND@ cell netlists.
* (a) the receiver and the routed wire load the driver's input model
*     (series Rin, Cgg to ground) in place of the driver's transistors;
* (b) each driver's output as a Thevenin source (a ramp behind a resistor,
*     fitted from the driver's tables) into the pad load.
* The same input ramp as the path deck (@SLEW@ s input transition).
* To rerun it: ngspice -b @DECK@ (with .spiceinit here).

@MODELS@
@INCLUDES@
.temp @TEMP@
Vvdd vdd 0 @VDD@
Vin in 0 PWL(0 0 @T1@ 0 @T2@ @VDD@ @T3@ @VDD@ @T4@ 0)

@MODELS_SUBCKT@

@BLOCKS@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
.end
