* ircap timing path, transistor level: @TITLE@
* kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C, @NETLIST_KIND@ cell netlists.
* An ideal ramp (input transition @SLEW@ s, full ramp @TRAMP@ s) on the
* pad input drives each path below: receiver -> routed wire -> driver,
* which drives the off-chip load.  The crossings of the receiver output
* (_y), the wire end (_a) and the pad output (_z) are measured for the
* rising (edge 1) and the falling (edge 2) input.
* To rerun it: ngspice -b @DECK@ (with .spiceinit here).

* models: the kit's library file and corner section
@MODELS@
* the cells and the wire
@INCLUDES@
.temp @TEMP@
Vvdd vdd 0 @VDD@
Vin in 0 PWL(0 0 @T1@ 0 @T2@ @VDD@ @T3@ @VDD@ @T4@ 0)

@PATHS@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
.end
