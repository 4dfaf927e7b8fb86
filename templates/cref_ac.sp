* cref @ID@: 1.5 fF reference capacitor in a two-port fixture, open and
* short dummies; two excitations per structure (port 1 driven, port 2 at
* AC ground, and vice versa): Y_ij = I_i / V_j with V_j = 1.
@PORT@
* dutser: C_Ref between the two DUT-plane nodes (two-port reading)
Vser11 ser1p1 0 dc 0 ac 1
Vser12 ser1p2 0 dc 0 ac 0
Xser1a ser1p1 ser1d1 @PORTNAME@
Xser1b ser1p2 ser1d2 @PORTNAME@
Cser1 ser1d1 ser1d2 @CREF@
Vser21 ser2p1 0 dc 0 ac 0
Vser22 ser2p2 0 dc 0 ac 1
Xser2a ser2p1 ser2d1 @PORTNAME@
Xser2b ser2p2 ser2d2 @PORTNAME@
Cser2 ser2d1 ser2d2 @CREF@
* dutsh: C_Ref from the port-1 DUT plane to ground (Fig. 2 of the paper
* 'Extending the Open-Short de-embedding frequency via metal-I on-wafer calibration approaches',
* section II. LUMPED FIXTURE MODELLING: one port; port 2 is the empty fixture)
Vsh11 sh1p1 0 dc 0 ac 1
Vsh12 sh1p2 0 dc 0 ac 0
Xsh1a sh1p1 sh1d1 @PORTNAME@
Xsh1b sh1p2 sh1d2 @PORTNAME@
Csh1 sh1d1 0 @CREF@
Vsh21 sh2p1 0 dc 0 ac 0
Vsh22 sh2p2 0 dc 0 ac 1
Xsh2a sh2p1 sh2d1 @PORTNAME@
Xsh2b sh2p2 sh2d2 @PORTNAME@
Csh2 sh2d1 0 @CREF@
* open dummy: the same fixture, C_Ref removed (DUT plane left open)
Vop11 op1p1 0 dc 0 ac 1
Vop12 op1p2 0 dc 0 ac 0
Xop1a op1p1 op1d1 @PORTNAME@
Xop1b op1p2 op1d2 @PORTNAME@
Vop21 op2p1 0 dc 0 ac 0
Vop22 op2p2 0 dc 0 ac 1
Xop2a op2p1 op2d1 @PORTNAME@
Xop2b op2p2 op2d2 @PORTNAME@
* short dummy: the same fixture, DUT plane shorted to ground
Vsc11 sc1p1 0 dc 0 ac 1
Vsc12 sc1p2 0 dc 0 ac 0
Xsc1a sc1p1 0 @PORTNAME@
Xsc1b sc1p2 0 @PORTNAME@
Vsc21 sc2p1 0 dc 0 ac 0
Vsc22 sc2p2 0 dc 0 ac 1
Xsc2a sc2p1 0 @PORTNAME@
Xsc2b sc2p2 0 @PORTNAME@
.control
ac dec @PPD@ @FSTART@ @FSTOP@
* I_i into port i = -(current through the source, + to -)
let ser_11 = -i(vser11)
let ser_21 = -i(vser12)
let ser_12 = -i(vser21)
let ser_22 = -i(vser22)
let sh_11 = -i(vsh11)
let sh_21 = -i(vsh12)
let sh_12 = -i(vsh21)
let sh_22 = -i(vsh22)
let op_11 = -i(vop11)
let op_21 = -i(vop12)
let op_12 = -i(vop21)
let op_22 = -i(vop22)
let sc_11 = -i(vsc11)
let sc_21 = -i(vsc12)
let sc_12 = -i(vsc21)
let sc_22 = -i(vsc22)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @DATA@ ser_11 ser_12 ser_21 ser_22 sh_11 sh_12 sh_21 sh_22 op_11 op_12 op_21 op_22 sc_11 sc_12 sc_21 sc_22
let cref_points = length(frequency)
print cref_points
.endc
.end
