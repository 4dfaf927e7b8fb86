* path @ID@: @RX@ -> wire -> @TB@ (@TB_STATE@) -> @LOAD@ F
X@ID@r @RX_CONNECT@ @RX@
X@ID@w @ID@_y @ID@_a @WIRE@
X@ID@t @TB_CONNECT@ @TB@
C@ID@ @ID@_z 0 @LOAD@
