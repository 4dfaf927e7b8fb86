* ircap pin capacitance, transient method
* cell sg13g2_IOPadInOut16mA (plain netlist), kit ihp-sg13g2, corner tt: 1.2 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  To rerun it: ngspice -b sg13g2_IOPadInOut16mA.sp (with .spiceinit here).

* models: the kit's library file and corner section
* model set default of kit ihp-sg13g2 (set_kit -model_set)
.lib "${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.lib "${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib" mos_tt
.lib "${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib" dio_tt
.lib "${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_typ
* kit repair global_sub (lib/ircap/kitfix.tcl): the netlist's resistor body sub!
* is a CDL global, the substrate; ngspice would leave it floating
.global sub!
Vsub_ircap sub! 0 0
* kit repair floating_nodes (lib/ircap/kitfix.tcl): nets that only capacitors
* join (extracted layouts) get 1e12 ohm to ground
.option rshunt=1e12
* supply domain iovdd (the library's voltage_map)
Viovdd iovdd 0 3.3
* the cell under test
.include "sg13g2_IOPadInOut16mA.spice"
.temp 25.0
* supply
Vvdd vdd 0 1.2

* fixtures: one per pin, state, slew and load
* fixture f1: pin c2p, state c2p_en=1, slew 1e-10 (ramp 1.25e-10), outputs switching
Vf1 f1_c2p 0 PWL(0 0 2e-09 0 2.125e-09 1.2 7.125e-09 1.2 7.25e-09 0)
Xf1 0 vdd 0 iovdd f1_p2c f1_c2p vdd f1_pad sg13g2_IOPadInOut16mA
Cf1_p2c f1_p2c 0 4e-12

Cf1_pad f1_pad 0 4e-12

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
.meas tran f1_q2 find v(qf1) at=2.125e-09
.meas tran f1_q3 find v(qf1) at=7.125e-09
.meas tran f1_q4 find v(qf1) at=7.25e-09
.meas tran f1_q5 find v(qf1) at=1.225e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f1_rr param='(f1_q2-f1_q1)*1e-15'
.meas tran f1_fr param='(f1_q4-f1_q3)*1e-15'
.meas tran f1_rs param='(f1_q3-f1_q1)*1e-15'
.meas tran f1_fs param='(f1_q5-f1_q3)*1e-15'

* fixture f2: pin c2p, state c2p_en=0, slew 1e-10 (ramp 1.25e-10), outputs switching
Vf2 f2_c2p 0 PWL(0 0 2e-09 0 2.125e-09 1.2 7.125e-09 1.2 7.25e-09 0)
Xf2 0 vdd 0 iovdd f2_p2c f2_c2p 0 f2_pad sg13g2_IOPadInOut16mA
Cf2_p2c f2_p2c 0 4e-12

Cf2_pad f2_pad 0 4e-12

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
.meas tran f2_q2 find v(qf2) at=2.125e-09
.meas tran f2_q3 find v(qf2) at=7.125e-09
.meas tran f2_q4 find v(qf2) at=7.25e-09
.meas tran f2_q5 find v(qf2) at=1.225e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f2_rr param='(f2_q2-f2_q1)*1e-15'
.meas tran f2_fr param='(f2_q4-f2_q3)*1e-15'
.meas tran f2_rs param='(f2_q3-f2_q1)*1e-15'
.meas tran f2_fs param='(f2_q5-f2_q3)*1e-15'

* fixture f3: pin c2p_en, state c2p=0, slew 1e-10 (ramp 1.25e-10), outputs switching
Vf3 f3_c2p_en 0 PWL(0 0 2e-09 0 2.125e-09 1.2 7.125e-09 1.2 7.25e-09 0)
Xf3 0 vdd 0 iovdd f3_p2c 0 f3_c2p_en f3_pad sg13g2_IOPadInOut16mA
Cf3_p2c f3_p2c 0 4e-12

Cf3_pad f3_pad 0 4e-12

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
.meas tran f3_q2 find v(qf3) at=2.125e-09
.meas tran f3_q3 find v(qf3) at=7.125e-09
.meas tran f3_q4 find v(qf3) at=7.25e-09
.meas tran f3_q5 find v(qf3) at=1.225e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f3_rr param='(f3_q2-f3_q1)*1e-15'
.meas tran f3_fr param='(f3_q4-f3_q3)*1e-15'
.meas tran f3_rs param='(f3_q3-f3_q1)*1e-15'
.meas tran f3_fs param='(f3_q5-f3_q3)*1e-15'

* fixture f4: pin c2p_en, state c2p=1, slew 1e-10 (ramp 1.25e-10), outputs switching
Vf4 f4_c2p_en 0 PWL(0 0 2e-09 0 2.125e-09 1.2 7.125e-09 1.2 7.25e-09 0)
Xf4 0 vdd 0 iovdd f4_p2c vdd f4_c2p_en f4_pad sg13g2_IOPadInOut16mA
Cf4_p2c f4_p2c 0 4e-12

Cf4_pad f4_pad 0 4e-12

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
.meas tran f4_q2 find v(qf4) at=2.125e-09
.meas tran f4_q3 find v(qf4) at=7.125e-09
.meas tran f4_q4 find v(qf4) at=7.25e-09
.meas tran f4_q5 find v(qf4) at=1.225e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f4_rr param='(f4_q2-f4_q1)*1e-15'
.meas tran f4_fr param='(f4_q4-f4_q3)*1e-15'
.meas tran f4_rs param='(f4_q3-f4_q1)*1e-15'
.meas tran f4_fs param='(f4_q5-f4_q3)*1e-15'

* fixture f5: pin pad, state c2p=0 c2p_en=0, slew 1.2e-10 (ramp 1.5e-10), outputs switching
Vf5 f5_pad 0 PWL(0 0 2e-09 0 2.15e-09 3.3 7.15e-09 3.3 7.3e-09 0)
Xf5 0 vdd 0 iovdd f5_p2c 0 0 f5_pad sg13g2_IOPadInOut16mA
Cf5_p2c f5_p2c 0 1.44e-13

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
.meas tran f5_q2 find v(qf5) at=2.15e-09
.meas tran f5_q3 find v(qf5) at=7.15e-09
.meas tran f5_q4 find v(qf5) at=7.3e-09
.meas tran f5_q5 find v(qf5) at=1.23e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f5_rr param='(f5_q2-f5_q1)*1e-15'
.meas tran f5_fr param='(f5_q4-f5_q3)*1e-15'
.meas tran f5_rs param='(f5_q3-f5_q1)*1e-15'
.meas tran f5_fs param='(f5_q5-f5_q3)*1e-15'

* fixture f6: pin pad, state c2p=1 c2p_en=0, slew 1.2e-10 (ramp 1.5e-10), outputs switching
Vf6 f6_pad 0 PWL(0 0 2e-09 0 2.15e-09 3.3 7.15e-09 3.3 7.3e-09 0)
Xf6 0 vdd 0 iovdd f6_p2c vdd 0 f6_pad sg13g2_IOPadInOut16mA
Cf6_p2c f6_p2c 0 1.44e-13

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
.meas tran f6_q2 find v(qf6) at=2.15e-09
.meas tran f6_q3 find v(qf6) at=7.15e-09
.meas tran f6_q4 find v(qf6) at=7.3e-09
.meas tran f6_q5 find v(qf6) at=1.23e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f6_rr param='(f6_q2-f6_q1)*1e-15'
.meas tran f6_fr param='(f6_q4-f6_q3)*1e-15'
.meas tran f6_rs param='(f6_q3-f6_q1)*1e-15'
.meas tran f6_fs param='(f6_q5-f6_q3)*1e-15'


* step control: a breakpoint every ramp / 20 over each ramp and a little
* after it, so the step is fine where the charge flows and grows on the
* flat settle windows (lib/ircap/tran.tcl step_lines)
Vsteps steps 0 PWL(0 0 2e-09 0.001 2.00625e-09 0 2.0075e-09 0.001 2.0125e-09 0 2.015e-09 0.001 2.01875e-09 0 2.0225e-09 0.001 2.025e-09 0 2.03e-09 0.001 2.03125e-09 0 2.0375e-09 0.001 2.04375e-09 0 2.045e-09 0.001
+ 2.05e-09 0 2.0525e-09 0.001 2.05625e-09 0 2.06e-09 0.001 2.0625e-09 0 2.0675e-09 0.001 2.06875e-09 0 2.075e-09 0.001 2.08125e-09 0 2.0825e-09 0.001 2.0875e-09 0 2.09e-09 0.001 2.09375e-09 0 2.0975e-09 0.001
+ 2.1e-09 0 2.105e-09 0.001 2.10625e-09 0 2.1125e-09 0.001 2.11875e-09 0 2.12e-09 0.001 2.125e-09 0 2.1275e-09 0.001 2.13125e-09 0 2.135e-09 0.001 2.1375e-09 0 2.1425e-09 0.001 2.14375e-09 0 2.15e-09 0.001
+ 2.15625e-09 0 2.1575e-09 0.001 2.1625e-09 0 2.165e-09 0.001 2.16875e-09 0 2.1725e-09 0.001 2.175e-09 0 2.18e-09 0.001 2.18125e-09 0 2.1875e-09 0.001 2.19375e-09 0 2.195e-09 0.001 2.2e-09 0 2.2025e-09 0.001
+ 2.20625e-09 0 2.21e-09 0.001 2.2125e-09 0 2.2175e-09 0.001 2.21875e-09 0 2.225e-09 0.001 2.23125e-09 0 2.2325e-09 0.001 2.2375e-09 0 2.24e-09 0.001 2.24375e-09 0 2.2475e-09 0.001 2.25e-09 0 2.255e-09 0.001
+ 2.25625e-09 0 2.2625e-09 0.001 2.26875e-09 0 2.27e-09 0.001 2.275e-09 0 2.2775e-09 0.001 2.28125e-09 0 2.285e-09 0.001 2.2875e-09 0 2.2925e-09 0.001 2.29375e-09 0 2.3e-09 0.001 2.30625e-09 0 2.3075e-09 0.001
+ 2.3125e-09 0 2.315e-09 0.001 2.31875e-09 0 2.3225e-09 0.001 2.325e-09 0 2.33e-09 0.001 2.3375e-09 0 2.345e-09 0.001 2.3525e-09 0 7.125e-09 0.001 7.13125e-09 0 7.1375e-09 0.001 7.14375e-09 0 7.15e-09 0.001
+ 7.15625e-09 0 7.1575e-09 0.001 7.1625e-09 0 7.165e-09 0.001 7.16875e-09 0 7.1725e-09 0.001 7.175e-09 0 7.18e-09 0.001 7.18125e-09 0 7.1875e-09 0.001 7.19375e-09 0 7.195e-09 0.001 7.2e-09 0 7.2025e-09 0.001
+ 7.20625e-09 0 7.21e-09 0.001 7.2125e-09 0 7.2175e-09 0.001 7.21875e-09 0 7.225e-09 0.001 7.23125e-09 0 7.2325e-09 0.001 7.2375e-09 0 7.24e-09 0.001 7.24375e-09 0 7.2475e-09 0.001 7.25e-09 0 7.255e-09 0.001
+ 7.25625e-09 0 7.2625e-09 0.001 7.26875e-09 0 7.27e-09 0.001 7.275e-09 0 7.2775e-09 0.001 7.28125e-09 0 7.285e-09 0.001 7.2875e-09 0 7.2925e-09 0.001 7.29375e-09 0 7.3e-09 0.001 7.30625e-09 0 7.3075e-09 0.001
+ 7.3125e-09 0 7.315e-09 0.001 7.31875e-09 0 7.3225e-09 0.001 7.325e-09 0 7.33e-09 0.001 7.33125e-09 0 7.3375e-09 0.001 7.34375e-09 0 7.345e-09 0.001 7.35e-09 0 7.3525e-09 0.001 7.35625e-09 0 7.36e-09 0.001
+ 7.3625e-09 0 7.3675e-09 0.001 7.36875e-09 0 7.375e-09 0.001 7.38125e-09 0 7.3825e-09 0.001 7.3875e-09 0 7.39e-09 0.001 7.39375e-09 0 7.3975e-09 0.001 7.4e-09 0 7.405e-09 0.001 7.40625e-09 0 7.4125e-09 0.001
+ 7.41875e-09 0 7.42e-09 0.001 7.425e-09 0 7.4275e-09 0.001 7.43125e-09 0 7.435e-09 0.001 7.4375e-09 0 7.4425e-09 0.001 7.44375e-09 0 7.45e-09 0.001 7.45625e-09 0 7.4575e-09 0.001 7.465e-09 0 7.4725e-09 0.001
+ 7.48e-09 0 7.4875e-09 0.001 7.495e-09 0 7.5025e-09 0.001)
Rsteps steps 0 1k

* analysis: every fixture in one transient
.tran 6.25e-12 1.235e-08 0 1e-09
.end
