* fixture @ID@: @KIND@, @PIN@ -> @OUT@ of @CELL@, state @STATE@
V@ID@ @ID@_@PIN@ 0 PULSE(@V1@ @V2@ 1n 10p 10p 1n 10n)
X@ID@ @CONNECT@ @SUBCKT@
C@ID@ @ID@_@OUT@ 0 1f
