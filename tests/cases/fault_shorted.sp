* fault_shorted.sp -- DELIBERATE TEST FAULT: a voltage source with both ends on A: ngspice refuses a shorted VSRC
* (tests/faults.test; ideal elements, with models_ideal.lib)
.subckt fault_shorted A Y VPWR VGND
C1 A VGND 2f
V1 A A 0
Gout VGND Y A VGND 1m
Rout Y VGND 1k
.ends
