* ircap: the minimal case of OpenSTA's ccs_ceff far-end model, in ngspice.
* Each block: the near end is an exact ramp 0 -> @VDD@ V in @T@ s (what the CCS
* vectors of templates/ccs_ramp.lib give at any load), behind R into the far
* end's C (the SPEF's net).  Ideal elements only.
* To rerun it: ngspice -b @DECK@

@BLOCKS@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
.end
