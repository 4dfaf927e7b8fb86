* fixture @ID@: pin @PIN@, state @STATE@, slew @SLEW@ (ramp @TRAMP@), outputs @OUTMODE@
V@ID@ @ID@_@PIN@ 0 PWL(0 0 @T1@ 0 @T2@ @VDD@ @T3@ @VDD@ @T4@ 0)
X@ID@ @CONNECT@ @SUBCKT@
@OUTPUTS@
* the charge meter: the source's current into 1 fF, so v(q@ID@) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fq@ID@ 0 q@ID@ V@ID@ 1
Cq@ID@ q@ID@ 0 1e-15
Rq@ID@ q@ID@ 0 1e18
.ic v(q@ID@)=0
.meas tran @ID@_q1 find v(q@ID@) at=@T1@
.meas tran @ID@_q2 find v(q@ID@) at=@T2@
.meas tran @ID@_q3 find v(q@ID@) at=@T3@
.meas tran @ID@_q4 find v(q@ID@) at=@T4@
.meas tran @ID@_q5 find v(q@ID@) at=@TEND@
* charge over the input ramp alone, and until the cell settles
.meas tran @ID@_rr param='(@ID@_q2-@ID@_q1)*1e-15'
.meas tran @ID@_fr param='(@ID@_q4-@ID@_q3)*1e-15'
.meas tran @ID@_rs param='(@ID@_q3-@ID@_q1)*1e-15'
.meas tran @ID@_fs param='(@ID@_q5-@ID@_q3)*1e-15'
