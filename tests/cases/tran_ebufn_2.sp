* ircap pin capacitance, transient method
* cell sky130_fd_sc_hd__ebufn_2 (extracted netlist), kit sky130A, corner tt: 1.8 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  To rerun it: ngspice -b sky130_fd_sc_hd__ebufn_2.sp (with .spiceinit here).

* models: the kit's library file and corner section
* model set combined of kit sky130A (set_kit -model_set)
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" tt
* the cell under test
.include "sky130_fd_sc_hd__ebufn_2.spice"
.temp 25.0
* supply
Vvdd vdd 0 1.8

* fixtures: one per pin, state, slew and load
* fixture f1: pin A, state TE_B=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf1 f1_A 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf1 f1_A 0 0 0 vdd vdd f1_Z sky130_fd_sc_hd__ebufn_2
Cf1_Z f1_Z 0 1.06732e-14

* the charge meter: the source's current into 1 fF, so v(qf1) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf1 0 qf1 Vf1 1
Cqf1 qf1 0 1e-15
Rqf1 qf1 0 1e18
.ic v(qf1)=0
.meas tran f1_q1 find v(qf1) at=2e-09
.meas tran f1_q2 find v(qf1) at=2.20412e-09
.meas tran f1_q3 find v(qf1) at=7.20412e-09
.meas tran f1_q4 find v(qf1) at=7.40825e-09
.meas tran f1_q5 find v(qf1) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f1_rr param='(f1_q2-f1_q1)*1e-15'
.meas tran f1_fr param='(f1_q4-f1_q3)*1e-15'
.meas tran f1_rs param='(f1_q3-f1_q1)*1e-15'
.meas tran f1_fs param='(f1_q5-f1_q3)*1e-15'

* fixture f2: pin TE_B, state A=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf2 f2_TE_B 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf2 0 f2_TE_B 0 0 vdd vdd f2_Z sky130_fd_sc_hd__ebufn_2
Cf2_Z f2_Z 0 1.06732e-14

* the charge meter: the source's current into 1 fF, so v(qf2) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf2 0 qf2 Vf2 1
Cqf2 qf2 0 1e-15
Rqf2 qf2 0 1e18
.ic v(qf2)=0
.meas tran f2_q1 find v(qf2) at=2e-09
.meas tran f2_q2 find v(qf2) at=2.20412e-09
.meas tran f2_q3 find v(qf2) at=7.20412e-09
.meas tran f2_q4 find v(qf2) at=7.40825e-09
.meas tran f2_q5 find v(qf2) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f2_rr param='(f2_q2-f2_q1)*1e-15'
.meas tran f2_fr param='(f2_q4-f2_q3)*1e-15'
.meas tran f2_rs param='(f2_q3-f2_q1)*1e-15'
.meas tran f2_fs param='(f2_q5-f2_q3)*1e-15'

* fixture f3: pin TE_B, state A=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf3 f3_TE_B 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf3 vdd f3_TE_B 0 0 vdd vdd f3_Z sky130_fd_sc_hd__ebufn_2
Cf3_Z f3_Z 0 1.06732e-14

* the charge meter: the source's current into 1 fF, so v(qf3) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf3 0 qf3 Vf3 1
Cqf3 qf3 0 1e-15
Rqf3 qf3 0 1e18
.ic v(qf3)=0
.meas tran f3_q1 find v(qf3) at=2e-09
.meas tran f3_q2 find v(qf3) at=2.20412e-09
.meas tran f3_q3 find v(qf3) at=7.20412e-09
.meas tran f3_q4 find v(qf3) at=7.40825e-09
.meas tran f3_q5 find v(qf3) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f3_rr param='(f3_q2-f3_q1)*1e-15'
.meas tran f3_fr param='(f3_q4-f3_q3)*1e-15'
.meas tran f3_rs param='(f3_q3-f3_q1)*1e-15'
.meas tran f3_fs param='(f3_q5-f3_q3)*1e-15'


* step control: a breakpoint every ramp / 20 over each ramp and a little
* after it, so the step is fine where the charge flows and grows on the
* flat settle windows (lib/ircap/tran.tcl step_lines)
Vsteps steps 0 PWL(0 0 2e-09 0.001 2.01021e-09 0 2.02041e-09 0.001 2.03062e-09 0 2.04082e-09 0.001 2.05103e-09 0 2.06124e-09 0.001 2.07144e-09 0 2.08165e-09 0.001 2.09186e-09 0 2.10206e-09 0.001 2.11227e-09 0
+ 2.12247e-09 0.001 2.13268e-09 0 2.14289e-09 0.001 2.15309e-09 0 2.1633e-09 0.001 2.1735e-09 0 2.18371e-09 0.001 2.19392e-09 0 2.20412e-09 0.001 2.21433e-09 0 2.22454e-09 0.001 2.23474e-09 0 2.24495e-09 0.001
+ 2.25515e-09 0 2.26536e-09 0.001 2.27557e-09 0 2.28577e-09 0.001 2.29598e-09 0 2.30619e-09 0.001 2.31639e-09 0 2.3266e-09 0.001 2.3368e-09 0 2.34701e-09 0.001 2.35722e-09 0 2.36742e-09 0.001 2.37763e-09 0
+ 2.38783e-09 0.001 2.39804e-09 0 2.40825e-09 0.001 7.20412e-09 0 7.21433e-09 0.001 7.22454e-09 0 7.23474e-09 0.001 7.24495e-09 0 7.25515e-09 0.001 7.26536e-09 0 7.27557e-09 0.001 7.28577e-09 0 7.29598e-09 0.001
+ 7.30618e-09 0 7.31639e-09 0.001 7.3266e-09 0 7.3368e-09 0.001 7.34701e-09 0 7.35722e-09 0.001 7.36742e-09 0 7.37763e-09 0.001 7.38783e-09 0 7.39804e-09 0.001 7.40825e-09 0 7.41845e-09 0.001 7.42866e-09 0
+ 7.43887e-09 0.001 7.44907e-09 0 7.45928e-09 0.001 7.46948e-09 0 7.47969e-09 0.001 7.4899e-09 0 7.5001e-09 0.001 7.51031e-09 0 7.52051e-09 0.001 7.53072e-09 0 7.54093e-09 0.001 7.55113e-09 0 7.56134e-09 0.001
+ 7.57155e-09 0 7.58175e-09 0.001 7.59196e-09 0 7.60216e-09 0.001 7.61237e-09 0)
Rsteps steps 0 1k

* analysis: every fixture in one transient
.tran 1e-11 1.24582e-08 0 1e-09
.end
