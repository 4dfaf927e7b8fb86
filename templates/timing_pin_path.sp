* @ID@: receiver -> wire -> the input model @MODEL@ (in place of @CELL@)
X@ID@r @RX_CONNECT@ @RX@
X@ID@w @ID@_y @ID@_a @WIRE@
X@ID@m @ID@_a @MODEL@
