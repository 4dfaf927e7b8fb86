* fault_vloop.sp -- DELIBERATE TEST FAULT: A tied to ground through a 0.5 V source: a loop with the fixture's source, a singular matrix at a source branch, no operating point
* (tests/faults.test; ideal elements, with models_ideal.lib)
.subckt fault_vloop A Y VPWR VGND
C1 A VGND 2f
V1 A VGND 0.5
Gout VGND Y A VGND 1m
Rout Y VGND 1k
.ends
