* fixture @ID@: @PIN@ -> @OUT@ of @CELL@, state @STATE@ (each point alters the source)
V@ID@ @ID@_@PIN@ 0 PWL(0 @V1@ 1n @V1@)
X@ID@ @CONNECT@ @SUBCKT@
C@ID@ @ID@_@OUT@ 0 1f
