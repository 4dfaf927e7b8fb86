* ircap: what a kit repair changes on one junction's charge (lib/ircap/kitfix.tcl)
* device @DEVICE@ (@SIZE@), kit @KIT@ library @LIBRARY@, corner @CORNER@, @TEMP@ C,
* repairs: @FIXES@.  The junction is reverse-biased by a ramp from 0 to
* @SWING@ V and back, the swing of a pad; C = charge / swing.
* To rerun it: ngspice -b @DECK@ (with .spiceinit here).

@MODELS@
.temp @TEMP@
Vk k 0 PWL(0 0 @T1@ 0 @T2@ @SWING@ @T3@ @SWING@ @T4@ 0)
Xd 0 k @DEVICE@ @SIZE@
.meas tran qr integ i(Vk) from=@T1@ to=@T2@
.meas tran qf integ i(Vk) from=@T3@ to=@T4@
.tran @TSTEP@ @TSTOP@
.end
