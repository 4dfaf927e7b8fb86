* fixture @ID@: pin @PIN@ (port 1), output @OUT@ (port 2), state @STATE@
* a: port 1 excited, port 2 held
V@ID@a_p @ID@a_@PIN@ 0 DC {vbias} AC 1
V@ID@a_o @ID@a_@OUT@ 0 DC @VOUT@ AC 0
X@ID@a @CONNECT_A@ @SUBCKT@
@HOLD_A@
* b: port 2 excited, port 1 held
V@ID@b_p @ID@b_@PIN@ 0 DC {vbias} AC 0
V@ID@b_o @ID@b_@OUT@ 0 DC @VOUT@ AC 1
X@ID@b @CONNECT_B@ @SUBCKT@
@HOLD_B@
