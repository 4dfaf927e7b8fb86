* fault_nopin.sp -- DELIBERATE TEST FAULT: the cell's Liberty has pins A and B; B is not a port of this netlist (it would measure 0 F)
* (tests/faults.test; ideal elements, with models_ideal.lib)
.subckt fault_nopin A Y VPWR VGND
C1 A VGND 2f
Gout VGND Y A VGND 1m
Rout Y VGND 1k
.ends
