* fault_extra_port.sp -- DELIBERATE TEST FAULT: port C is neither a pin nor a power pin of the cell
* (tests/faults.test; ideal elements, with models_ideal.lib)
.subckt fault_extra_port A Y C VPWR VGND
C1 A VGND 2f
Gout VGND Y A VGND 1m
Rout Y VGND 1k
R1 C VGND 1k
.ends
