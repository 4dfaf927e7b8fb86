* ircap pin capacitance, transient method
* cell sky130_fd_sc_hd__sdfxtp_1 (extracted netlist), kit sky130A, corner tt: 1.8 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  To rerun it: ngspice -b sky130_fd_sc_hd__sdfxtp_1.sp (with .spiceinit here).

* models: the kit's library file and corner section
* model set combined of kit sky130A (set_kit -model_set)
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" tt
* the cell under test
.include "sky130_fd_sc_hd__sdfxtp_1.spice"
.temp 25.0
* supply
Vvdd vdd 0 1.8

* fixtures: one per pin, state, slew and load
* fixture f1: pin CLK, state D=0 SCD=0 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf1 f1_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf1 f1_CLK 0 0 0 0 0 vdd vdd f1_Q sky130_fd_sc_hd__sdfxtp_1
Cf1_Q f1_Q 0 9.02701e-15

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

* fixture f2: pin CLK, state D=0 SCD=0 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf2 f2_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf2 f2_CLK 0 0 vdd 0 0 vdd vdd f2_Q sky130_fd_sc_hd__sdfxtp_1
Cf2_Q f2_Q 0 9.02701e-15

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

* fixture f3: pin CLK, state D=0 SCD=1 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf3 f3_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf3 f3_CLK 0 vdd 0 0 0 vdd vdd f3_Q sky130_fd_sc_hd__sdfxtp_1
Cf3_Q f3_Q 0 9.02701e-15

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

* fixture f4: pin CLK, state D=0 SCD=1 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf4 f4_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf4 f4_CLK 0 vdd vdd 0 0 vdd vdd f4_Q sky130_fd_sc_hd__sdfxtp_1
Cf4_Q f4_Q 0 9.02701e-15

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

* fixture f5: pin CLK, state D=1 SCD=0 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf5 f5_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf5 f5_CLK vdd 0 0 0 0 vdd vdd f5_Q sky130_fd_sc_hd__sdfxtp_1
Cf5_Q f5_Q 0 9.02701e-15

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

* fixture f6: pin CLK, state D=1 SCD=0 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf6 f6_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf6 f6_CLK vdd 0 vdd 0 0 vdd vdd f6_Q sky130_fd_sc_hd__sdfxtp_1
Cf6_Q f6_Q 0 9.02701e-15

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

* fixture f7: pin CLK, state D=1 SCD=1 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf7 f7_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf7 f7_CLK vdd vdd 0 0 0 vdd vdd f7_Q sky130_fd_sc_hd__sdfxtp_1
Cf7_Q f7_Q 0 9.02701e-15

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

* fixture f8: pin CLK, state D=1 SCD=1 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf8 f8_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf8 f8_CLK vdd vdd vdd 0 0 vdd vdd f8_Q sky130_fd_sc_hd__sdfxtp_1
Cf8_Q f8_Q 0 9.02701e-15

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

* fixture f9: pin D, state CLK=0 SCD=0 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf9 f9_D 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf9 0 f9_D 0 0 0 0 vdd vdd f9_Q sky130_fd_sc_hd__sdfxtp_1
Cf9_Q f9_Q 0 9.02701e-15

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

* fixture f10: pin D, state CLK=0 SCD=1 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf10 f10_D 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf10 0 f10_D vdd 0 0 0 vdd vdd f10_Q sky130_fd_sc_hd__sdfxtp_1
Cf10_Q f10_Q 0 9.02701e-15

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

* fixture f11: pin SCD, state CLK=0 D=0 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf11 f11_SCD 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf11 0 0 f11_SCD vdd 0 0 vdd vdd f11_Q sky130_fd_sc_hd__sdfxtp_1
Cf11_Q f11_Q 0 9.02701e-15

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

* fixture f12: pin SCD, state CLK=0 D=1 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf12 f12_SCD 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf12 0 vdd f12_SCD vdd 0 0 vdd vdd f12_Q sky130_fd_sc_hd__sdfxtp_1
Cf12_Q f12_Q 0 9.02701e-15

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

* fixture f13: pin SCE, state CLK=0 D=0 SCD=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf13 f13_SCE 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf13 0 0 vdd f13_SCE 0 0 vdd vdd f13_Q sky130_fd_sc_hd__sdfxtp_1
Cf13_Q f13_Q 0 9.02701e-15

* the charge meter: the source's current into 1 fF, so v(qf13) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf13 0 qf13 Vf13 1
Cqf13 qf13 0 1e-15
Rqf13 qf13 0 1e18
.ic v(qf13)=0
.meas tran f13_q1 find v(qf13) at=2e-09
.meas tran f13_q2 find v(qf13) at=2.20412e-09
.meas tran f13_q3 find v(qf13) at=7.20412e-09
.meas tran f13_q4 find v(qf13) at=7.40825e-09
.meas tran f13_q5 find v(qf13) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f13_rr param='(f13_q2-f13_q1)*1e-15'
.meas tran f13_fr param='(f13_q4-f13_q3)*1e-15'
.meas tran f13_rs param='(f13_q3-f13_q1)*1e-15'
.meas tran f13_fs param='(f13_q5-f13_q3)*1e-15'

* fixture f14: pin SCE, state CLK=0 D=1 SCD=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf14 f14_SCE 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf14 0 vdd 0 f14_SCE 0 0 vdd vdd f14_Q sky130_fd_sc_hd__sdfxtp_1
Cf14_Q f14_Q 0 9.02701e-15

* the charge meter: the source's current into 1 fF, so v(qf14) in volts
* is the charge in fC, integrated by ngspice's own rule at its own steps.
* Exact whatever the step: integ sums the current by trapezoids, which
* the backward-Euler step after every breakpoint breaks (measured: up to
* 8 % on a settle window, bench/tran_step.tcl).  .ic starts it at 0.
Fqf14 0 qf14 Vf14 1
Cqf14 qf14 0 1e-15
Rqf14 qf14 0 1e18
.ic v(qf14)=0
.meas tran f14_q1 find v(qf14) at=2e-09
.meas tran f14_q2 find v(qf14) at=2.20412e-09
.meas tran f14_q3 find v(qf14) at=7.20412e-09
.meas tran f14_q4 find v(qf14) at=7.40825e-09
.meas tran f14_q5 find v(qf14) at=1.24082e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f14_rr param='(f14_q2-f14_q1)*1e-15'
.meas tran f14_fr param='(f14_q4-f14_q3)*1e-15'
.meas tran f14_rs param='(f14_q3-f14_q1)*1e-15'
.meas tran f14_fs param='(f14_q5-f14_q3)*1e-15'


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
