* fault_singular.sp -- DELIBERATE TEST FAULT: A drives a floating node pair fed by a current source: singular matrix, gmin and source stepping fail, yet ngspice still prints .meas values
* (tests/faults.test; ideal elements, with models_ideal.lib)
.subckt fault_singular A Y VPWR VGND
C1 A VGND 2f
C2 A n1 1f
I1 n1 n2 1u
C3 n2 VGND 1f
Gout VGND Y A VGND 1m
Rout Y VGND 1k
.ends
