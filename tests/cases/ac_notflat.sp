* A pin behind a large series resistor, written for tests/ac.test: the
* resistor is distributed (a poly line: 30 sections of 333 kohm and
* 0.333 fF, 10 Mohm and 10 fF in all), so above its corner of about
* 1.6 MHz the capacitance seen at A keeps falling, about as 1/sqrt(f),
* up to about 1.4 GHz: no decade reaching 10 MHz is flat within 1 %.
.subckt ircap_test__notflat A VGND Y
R1 A n1 333.3k
C1 n1 VGND 0.3333f
R2 n1 n2 333.3k
C2 n2 VGND 0.3333f
R3 n2 n3 333.3k
C3 n3 VGND 0.3333f
R4 n3 n4 333.3k
C4 n4 VGND 0.3333f
R5 n4 n5 333.3k
C5 n5 VGND 0.3333f
R6 n5 n6 333.3k
C6 n6 VGND 0.3333f
R7 n6 n7 333.3k
C7 n7 VGND 0.3333f
R8 n7 n8 333.3k
C8 n8 VGND 0.3333f
R9 n8 n9 333.3k
C9 n9 VGND 0.3333f
R10 n9 n10 333.3k
C10 n10 VGND 0.3333f
R11 n10 n11 333.3k
C11 n11 VGND 0.3333f
R12 n11 n12 333.3k
C12 n12 VGND 0.3333f
R13 n12 n13 333.3k
C13 n13 VGND 0.3333f
R14 n13 n14 333.3k
C14 n14 VGND 0.3333f
R15 n14 n15 333.3k
C15 n15 VGND 0.3333f
R16 n15 n16 333.3k
C16 n16 VGND 0.3333f
R17 n16 n17 333.3k
C17 n17 VGND 0.3333f
R18 n17 n18 333.3k
C18 n18 VGND 0.3333f
R19 n18 n19 333.3k
C19 n19 VGND 0.3333f
R20 n19 n20 333.3k
C20 n20 VGND 0.3333f
R21 n20 n21 333.3k
C21 n21 VGND 0.3333f
R22 n21 n22 333.3k
C22 n22 VGND 0.3333f
R23 n22 n23 333.3k
C23 n23 VGND 0.3333f
R24 n23 n24 333.3k
C24 n24 VGND 0.3333f
R25 n24 n25 333.3k
C25 n25 VGND 0.3333f
R26 n25 n26 333.3k
C26 n26 VGND 0.3333f
R27 n26 n27 333.3k
C27 n27 VGND 0.3333f
R28 n27 n28 333.3k
C28 n28 VGND 0.3333f
R29 n28 n29 333.3k
C29 n29 VGND 0.3333f
R30 n29 n30 333.3k
C30 n30 VGND 0.3333f
RY Y VGND 1meg
.ends
