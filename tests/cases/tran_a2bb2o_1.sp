* ircap pin capacitance, transient method
* cell sky130_fd_sc_hd__a2bb2o_1 (extracted netlist), kit sky130A, corner tt: 1.8 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  To rerun it: ngspice -b sky130_fd_sc_hd__a2bb2o_1.sp (with .spiceinit here).

* models: the kit's library file and corner section
* model set combined of kit sky130A (set_kit -model_set)
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" tt
* the cell under test
.include "sky130_fd_sc_hd__a2bb2o_1.spice"
.temp 25.0
* supply
Vvdd vdd 0 1.8

* fixtures: one per pin, state, slew and load
* fixture f1: pin A1_N, state A2_N=0 B1=0 B2=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf1 f1_A1_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf1 f1_A1_N 0 0 0 0 0 vdd vdd f1_X sky130_fd_sc_hd__a2bb2o_1
Cf1_X f1_X 0 8.89933e-15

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

* fixture f2: pin A1_N, state A2_N=0 B1=0 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf2 f2_A1_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf2 f2_A1_N 0 0 vdd 0 0 vdd vdd f2_X sky130_fd_sc_hd__a2bb2o_1
Cf2_X f2_X 0 8.89933e-15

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

* fixture f3: pin A1_N, state A2_N=0 B1=1 B2=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf3 f3_A1_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf3 f3_A1_N 0 vdd 0 0 0 vdd vdd f3_X sky130_fd_sc_hd__a2bb2o_1
Cf3_X f3_X 0 8.89933e-15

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

* fixture f4: pin A2_N, state A1_N=0 B1=0 B2=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf4 f4_A2_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf4 0 f4_A2_N 0 0 0 0 vdd vdd f4_X sky130_fd_sc_hd__a2bb2o_1
Cf4_X f4_X 0 8.89933e-15

* the charge meter: the source's current into 1 fF, so v(qf4) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf4 0 qf4 Vf4 1
Cqf4 qf4 0 1e-15
Rqf4 qf4 0 1e18
.ic v(qf4)=0
.meas tran f4_q1 find v(qf4) at=2e-09
.meas tran f4_q2 find v(qf4) at=2.20412e-09
.meas tran f4_q3 find v(qf4) at=7.20412e-09
.meas tran f4_q4 find v(qf4) at=7.40825e-09
.meas tran f4_q5 find v(qf4) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f4_rr param='(f4_q2-f4_q1)*1e-15'
.meas tran f4_fr param='(f4_q4-f4_q3)*1e-15'
.meas tran f4_rs param='(f4_q3-f4_q1)*1e-15'
.meas tran f4_fs param='(f4_q5-f4_q3)*1e-15'

* fixture f5: pin A2_N, state A1_N=0 B1=0 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf5 f5_A2_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf5 0 f5_A2_N 0 vdd 0 0 vdd vdd f5_X sky130_fd_sc_hd__a2bb2o_1
Cf5_X f5_X 0 8.89933e-15

* the charge meter: the source's current into 1 fF, so v(qf5) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf5 0 qf5 Vf5 1
Cqf5 qf5 0 1e-15
Rqf5 qf5 0 1e18
.ic v(qf5)=0
.meas tran f5_q1 find v(qf5) at=2e-09
.meas tran f5_q2 find v(qf5) at=2.20412e-09
.meas tran f5_q3 find v(qf5) at=7.20412e-09
.meas tran f5_q4 find v(qf5) at=7.40825e-09
.meas tran f5_q5 find v(qf5) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f5_rr param='(f5_q2-f5_q1)*1e-15'
.meas tran f5_fr param='(f5_q4-f5_q3)*1e-15'
.meas tran f5_rs param='(f5_q3-f5_q1)*1e-15'
.meas tran f5_fs param='(f5_q5-f5_q3)*1e-15'

* fixture f6: pin A2_N, state A1_N=0 B1=1 B2=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf6 f6_A2_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf6 0 f6_A2_N vdd 0 0 0 vdd vdd f6_X sky130_fd_sc_hd__a2bb2o_1
Cf6_X f6_X 0 8.89933e-15

* the charge meter: the source's current into 1 fF, so v(qf6) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf6 0 qf6 Vf6 1
Cqf6 qf6 0 1e-15
Rqf6 qf6 0 1e18
.ic v(qf6)=0
.meas tran f6_q1 find v(qf6) at=2e-09
.meas tran f6_q2 find v(qf6) at=2.20412e-09
.meas tran f6_q3 find v(qf6) at=7.20412e-09
.meas tran f6_q4 find v(qf6) at=7.40825e-09
.meas tran f6_q5 find v(qf6) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f6_rr param='(f6_q2-f6_q1)*1e-15'
.meas tran f6_fr param='(f6_q4-f6_q3)*1e-15'
.meas tran f6_rs param='(f6_q3-f6_q1)*1e-15'
.meas tran f6_fs param='(f6_q5-f6_q3)*1e-15'

* fixture f7: pin B1, state A1_N=0 A2_N=1 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf7 f7_B1 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf7 0 vdd f7_B1 vdd 0 0 vdd vdd f7_X sky130_fd_sc_hd__a2bb2o_1
Cf7_X f7_X 0 8.89933e-15

* the charge meter: the source's current into 1 fF, so v(qf7) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf7 0 qf7 Vf7 1
Cqf7 qf7 0 1e-15
Rqf7 qf7 0 1e18
.ic v(qf7)=0
.meas tran f7_q1 find v(qf7) at=2e-09
.meas tran f7_q2 find v(qf7) at=2.20412e-09
.meas tran f7_q3 find v(qf7) at=7.20412e-09
.meas tran f7_q4 find v(qf7) at=7.40825e-09
.meas tran f7_q5 find v(qf7) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f7_rr param='(f7_q2-f7_q1)*1e-15'
.meas tran f7_fr param='(f7_q4-f7_q3)*1e-15'
.meas tran f7_rs param='(f7_q3-f7_q1)*1e-15'
.meas tran f7_fs param='(f7_q5-f7_q3)*1e-15'

* fixture f8: pin B1, state A1_N=1 A2_N=0 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf8 f8_B1 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf8 vdd 0 f8_B1 vdd 0 0 vdd vdd f8_X sky130_fd_sc_hd__a2bb2o_1
Cf8_X f8_X 0 8.89933e-15

* the charge meter: the source's current into 1 fF, so v(qf8) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf8 0 qf8 Vf8 1
Cqf8 qf8 0 1e-15
Rqf8 qf8 0 1e18
.ic v(qf8)=0
.meas tran f8_q1 find v(qf8) at=2e-09
.meas tran f8_q2 find v(qf8) at=2.20412e-09
.meas tran f8_q3 find v(qf8) at=7.20412e-09
.meas tran f8_q4 find v(qf8) at=7.40825e-09
.meas tran f8_q5 find v(qf8) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f8_rr param='(f8_q2-f8_q1)*1e-15'
.meas tran f8_fr param='(f8_q4-f8_q3)*1e-15'
.meas tran f8_rs param='(f8_q3-f8_q1)*1e-15'
.meas tran f8_fs param='(f8_q5-f8_q3)*1e-15'

* fixture f9: pin B1, state A1_N=1 A2_N=1 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf9 f9_B1 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf9 vdd vdd f9_B1 vdd 0 0 vdd vdd f9_X sky130_fd_sc_hd__a2bb2o_1
Cf9_X f9_X 0 8.89933e-15

* the charge meter: the source's current into 1 fF, so v(qf9) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf9 0 qf9 Vf9 1
Cqf9 qf9 0 1e-15
Rqf9 qf9 0 1e18
.ic v(qf9)=0
.meas tran f9_q1 find v(qf9) at=2e-09
.meas tran f9_q2 find v(qf9) at=2.20412e-09
.meas tran f9_q3 find v(qf9) at=7.20412e-09
.meas tran f9_q4 find v(qf9) at=7.40825e-09
.meas tran f9_q5 find v(qf9) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f9_rr param='(f9_q2-f9_q1)*1e-15'
.meas tran f9_fr param='(f9_q4-f9_q3)*1e-15'
.meas tran f9_rs param='(f9_q3-f9_q1)*1e-15'
.meas tran f9_fs param='(f9_q5-f9_q3)*1e-15'

* fixture f10: pin B2, state A1_N=0 A2_N=1 B1=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf10 f10_B2 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf10 0 vdd vdd f10_B2 0 0 vdd vdd f10_X sky130_fd_sc_hd__a2bb2o_1
Cf10_X f10_X 0 8.89933e-15

* the charge meter: the source's current into 1 fF, so v(qf10) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf10 0 qf10 Vf10 1
Cqf10 qf10 0 1e-15
Rqf10 qf10 0 1e18
.ic v(qf10)=0
.meas tran f10_q1 find v(qf10) at=2e-09
.meas tran f10_q2 find v(qf10) at=2.20412e-09
.meas tran f10_q3 find v(qf10) at=7.20412e-09
.meas tran f10_q4 find v(qf10) at=7.40825e-09
.meas tran f10_q5 find v(qf10) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f10_rr param='(f10_q2-f10_q1)*1e-15'
.meas tran f10_fr param='(f10_q4-f10_q3)*1e-15'
.meas tran f10_rs param='(f10_q3-f10_q1)*1e-15'
.meas tran f10_fs param='(f10_q5-f10_q3)*1e-15'

* fixture f11: pin B2, state A1_N=1 A2_N=0 B1=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf11 f11_B2 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf11 vdd 0 vdd f11_B2 0 0 vdd vdd f11_X sky130_fd_sc_hd__a2bb2o_1
Cf11_X f11_X 0 8.89933e-15

* the charge meter: the source's current into 1 fF, so v(qf11) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf11 0 qf11 Vf11 1
Cqf11 qf11 0 1e-15
Rqf11 qf11 0 1e18
.ic v(qf11)=0
.meas tran f11_q1 find v(qf11) at=2e-09
.meas tran f11_q2 find v(qf11) at=2.20412e-09
.meas tran f11_q3 find v(qf11) at=7.20412e-09
.meas tran f11_q4 find v(qf11) at=7.40825e-09
.meas tran f11_q5 find v(qf11) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f11_rr param='(f11_q2-f11_q1)*1e-15'
.meas tran f11_fr param='(f11_q4-f11_q3)*1e-15'
.meas tran f11_rs param='(f11_q3-f11_q1)*1e-15'
.meas tran f11_fs param='(f11_q5-f11_q3)*1e-15'

* fixture f12: pin B2, state A1_N=1 A2_N=1 B1=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf12 f12_B2 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf12 vdd vdd vdd f12_B2 0 0 vdd vdd f12_X sky130_fd_sc_hd__a2bb2o_1
Cf12_X f12_X 0 8.89933e-15

* the charge meter: the source's current into 1 fF, so v(qf12) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf12 0 qf12 Vf12 1
Cqf12 qf12 0 1e-15
Rqf12 qf12 0 1e18
.ic v(qf12)=0
.meas tran f12_q1 find v(qf12) at=2e-09
.meas tran f12_q2 find v(qf12) at=2.20412e-09
.meas tran f12_q3 find v(qf12) at=7.20412e-09
.meas tran f12_q4 find v(qf12) at=7.40825e-09
.meas tran f12_q5 find v(qf12) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f12_rr param='(f12_q2-f12_q1)*1e-15'
.meas tran f12_fr param='(f12_q4-f12_q3)*1e-15'
.meas tran f12_rs param='(f12_q3-f12_q1)*1e-15'
.meas tran f12_fs param='(f12_q5-f12_q3)*1e-15'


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
