* A linear two-port with known values, written for tests/ac.test:
* pin A sees R = 1 kohm in series with C = 2 fF to ground, so
* Cgg = 2 fF and Rin = 1 kohm at every frequency; the output Y is a
* 1 Mohm resistor to ground (port 2), coupled to A by nothing.
.subckt ircap_test__lin_rc A VGND Y
R1 A n1 1k
C1 n1 VGND 2f
R2 Y VGND 1meg
.ends
