* fault_negative.sp -- DELIBERATE TEST FAULT: a negative capacitor on A: ngspice runs cleanly and prints a negative charge
* (tests/faults.test; ideal elements, with models_ideal.lib)
.subckt fault_negative A Y VPWR VGND
C1 A VGND -2f
Gout VGND Y A VGND 1m
Rout Y VGND 1k
.ends
