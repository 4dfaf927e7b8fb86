* fixture @ID@: pin @PIN@, state @STATE@, slew @SLEW@ (ramp @TRAMP@), outputs @OUTMODE@
V@ID@ @ID@_@PIN@ 0 PWL(0 0 @T1@ 0 @T2@ @VDD@ @T3@ @VDD@ @T4@ 0)
X@ID@ @CONNECT@ @SUBCKT@
@OUTPUTS@
* charge over the input ramp alone, and until the cell settles
.meas tran @ID@_rr integ i(V@ID@) from=@T1@ to=@T2@
.meas tran @ID@_fr integ i(V@ID@) from=@T3@ to=@T4@
.meas tran @ID@_rs integ i(V@ID@) from=@T1@ to=@T3@
.meas tran @ID@_fs integ i(V@ID@) from=@T3@ to=@TEND@
