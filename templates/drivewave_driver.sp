* ircap drive waveform: the output edges of a kit cell driving a load
* kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C, @NETLIST_KIND@ netlist of @CELL@.
* An ideal ramp on the driver's input @PIN@ rises at @T1@ s and falls at
* @T3@ s; the driver's output @OUT@ drives a load capacitor; wrdata writes
* the output voltage at every time point, from which ircap takes the shape
* of each edge (lib/ircap/drivewave.tcl).  To rerun it: ngspice -b @DECK@
* (with .spiceinit here).

* models: the kit's library file and corner section
@MODELS@
* the driving cell
.include "@FILE@"
.temp @TEMP@
Vvdd vdd 0 @VDD@

* the ideal ramp on the driver's input
Vdrv drv_@PIN@ 0 PULSE(0 @VDD@ @T1@ @TR@ @TR@ @PW@ @PER@)
* the driver and its load
Xdrv @CONNECT@ @SUBCKT@
Cdrv drv_@OUT@ 0 @LOAD@

.control
set wr_singlescale
set wr_vecnames
tran @TMAX@ @TSTOP@ 0 @TMAX@
* the output's first and second half-swing crossings: the run reached both edges
meas tran drv_1 when v(drv_@OUT@)=@HALF@ cross=1
meas tran drv_2 when v(drv_@OUT@)=@HALF@ cross=2
wrdata @WAVE@ v(drv_@OUT@)
.endc
.end
