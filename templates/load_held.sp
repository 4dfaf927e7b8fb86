V@ID@_@OUT@ @ID@_@OUT@ 0 @VHOLD@
