* point @PT@: input transition @SLEW@ s (ramps: rising @TRISE@ s, falling @TFALL@ s), load @LOAD@ F
@ALTERS@
tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
destroy all
