* point @PT@: input transition @SLEW@ s, load @LOAD@ F
@ALTERS@
tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
destroy all
