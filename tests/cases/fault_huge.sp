* fault_huge.sp -- DELIBERATE TEST FAULT: 5 nF on A: a clean run, a value no pin has (above the 1 nF bound)
* (tests/faults.test; ideal elements, with models_ideal.lib)
.subckt fault_huge A Y VPWR VGND
C1 A VGND 5n
Gout VGND Y A VGND 1m
Rout Y VGND 1k
.ends
