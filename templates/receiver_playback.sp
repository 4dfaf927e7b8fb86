* ircap receiver-model playback: the driver's input pin as Liberty models it
* kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C, @NETLIST_KIND@ cell netlists.
* The receiver and the routed wire of the timed path drive, in place of each
* driver's transistors, the input model of its pin: one capacitance per edge
* (the NLDM pin capacitance), or Liberty's CCS receiver model (C1 from the
* near slew threshold to the delay threshold, C2 beyond it), taken from the
* arc-based tables at the transition the transistor-level path shows at the
* pin and at the pad load.  The same input ramp as the path deck (@SLEW@ s).
* To rerun it: ngspice -b @DECK@ (with .spiceinit here).

@MODELS@
@INCLUDES@
.temp @TEMP@
Vvdd vdd 0 @VDD@
Vin in 0 PWL(0 0 @T1@ 0 @T2@ @VDD@ @T3@ @VDD@ @T4@ 0)

@MODELS_SUBCKT@

@BLOCKS@

* a 1e15 ohm shunt on every node: without it this deck's transient stopped
* at its first steps (timestep too small at vin#branch) when one model's
* capacitance moved by 0.1 % (4.363 -> 4.368 fF), while each block alone
* ran; with it the crossings of a deck that ran without it move by under
* 1e-5 relative (measured on the tt deck of scripts/report_receiver.tcl)
.option rshunt=1e15
.tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
.end
