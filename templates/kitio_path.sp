* ircap timing path through the kit's own I/O pads, transistor level: @TITLE@
* kit @KIT@, corner @CORNER@: core @VDD@ V, pad @VPAD@ V, @TEMP@ C, @NETLIST_KIND@ cell netlists.
* An ideal ramp on the pad input (input transition @SLEW@ s, full ramp
* @TRAMP@ s, 0 to @VPAD@ V) drives: the input pad -> a core cell -> the
* tri-state pad, enabled -> @LOAD@ F off chip.  The pad output's crossings
* are measured for the rising (edge 1) and the falling (edge 2) input.
* To rerun it: ngspice -b @DECK@ (with .spiceinit here).

@MODELS@
* the cells
@INCLUDES@
.temp @TEMP@
Vvdd vdd 0 @VDD@
Vin in 0 PWL(0 0 @T1@ 0 @T2@ @VPAD@ @T3@ @VPAD@ @T4@ 0)
Xrx @RX_CONNECT@ @RX@
Xcore @CORE_CONNECT@ @CORE@
Xtx @TX_CONNECT@ @TX@
Cload out 0 @LOAD@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
.end
