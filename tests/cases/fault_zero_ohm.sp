* fault_zero_ohm.sp -- DELIBERATE TEST FAULT: A shorted to ground by a zero-ohm resistor: ngspice makes it 1e-12 ohm and prints a charge of hundreds of farads
* (tests/faults.test; ideal elements, with models_ideal.lib)
.subckt fault_zero_ohm A Y VPWR VGND
C1 A VGND 2f
R1 A VGND 0
Gout VGND Y A VGND 1m
Rout Y VGND 1k
.ends
