* fault_no_output.sp -- DELIBERATE TEST FAULT: the cell's output Y is not a port: its load cannot be connected
* (tests/faults.test; ideal elements, with models_ideal.lib)
.subckt fault_no_output A VPWR VGND
C1 A VGND 2f
.ends
