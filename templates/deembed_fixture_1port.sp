* fixture @ID@: @WHAT@ dummy, one port at the route's far end @PORT@
V@ID@a_p @ID@a_@PORT@ 0 DC {vbias} AC 1
X@ID@a @CONNECT@ @SUBCKT@
