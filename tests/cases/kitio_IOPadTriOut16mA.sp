* ircap pin capacitance, transient method
* cell sg13g2_IOPadTriOut16mA (plain netlist), kit ihp-sg13g2, corner tt: 1.2 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  To rerun it: ngspice -b sg13g2_IOPadTriOut16mA.sp (with .spiceinit here).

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
.include "sg13g2_IOPadTriOut16mA.spice"
.temp 25.0
* supply
Vvdd vdd 0 1.2

* fixtures: one per pin, state, slew and load
* fixture f1: pin c2p, state c2p_en=1, slew 1e-10 (ramp 1.25e-10), outputs switching
Vf1 f1_c2p 0 PWL(0 0 2e-09 0 2.125e-09 1.2 7.125e-09 1.2 7.25e-09 0)
Xf1 0 vdd 0 iovdd f1_c2p vdd f1_pad sg13g2_IOPadTriOut16mA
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
Xf2 0 vdd 0 iovdd f2_c2p 0 f2_pad sg13g2_IOPadTriOut16mA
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
Xf3 0 vdd 0 iovdd 0 f3_c2p_en f3_pad sg13g2_IOPadTriOut16mA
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
Xf4 0 vdd 0 iovdd vdd f4_c2p_en f4_pad sg13g2_IOPadTriOut16mA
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


* step control: a breakpoint every ramp / 20 over each ramp and a little
* after it, so the step is fine where the charge flows and grows on the
* flat settle windows (lib/ircap/tran.tcl step_lines)
Vsteps steps 0 PWL(0 0 2e-09 0.001 2.00625e-09 0 2.0125e-09 0.001 2.01875e-09 0 2.025e-09 0.001 2.03125e-09 0 2.0375e-09 0.001 2.04375e-09 0 2.05e-09 0.001 2.05625e-09 0 2.0625e-09 0.001 2.06875e-09 0 2.075e-09 0.001
+ 2.08125e-09 0 2.0875e-09 0.001 2.09375e-09 0 2.1e-09 0.001 2.10625e-09 0 2.1125e-09 0.001 2.11875e-09 0 2.125e-09 0.001 2.13125e-09 0 2.1375e-09 0.001 2.14375e-09 0 2.15e-09 0.001 2.15625e-09 0 2.1625e-09 0.001
+ 2.16875e-09 0 2.175e-09 0.001 2.18125e-09 0 2.1875e-09 0.001 2.19375e-09 0 2.2e-09 0.001 2.20625e-09 0 2.2125e-09 0.001 2.21875e-09 0 2.225e-09 0.001 2.23125e-09 0 2.2375e-09 0.001 2.24375e-09 0 2.25e-09 0.001
+ 2.25625e-09 0 2.2625e-09 0.001 2.26875e-09 0 2.275e-09 0.001 2.28125e-09 0 2.2875e-09 0.001 2.29375e-09 0 2.3e-09 0.001 2.30625e-09 0 2.3125e-09 0.001 2.31875e-09 0 2.325e-09 0.001 7.125e-09 0 7.13125e-09 0.001
+ 7.1375e-09 0 7.14375e-09 0.001 7.15e-09 0 7.15625e-09 0.001 7.1625e-09 0 7.16875e-09 0.001 7.175e-09 0 7.18125e-09 0.001 7.1875e-09 0 7.19375e-09 0.001 7.2e-09 0 7.20625e-09 0.001 7.2125e-09 0 7.21875e-09 0.001
+ 7.225e-09 0 7.23125e-09 0.001 7.2375e-09 0 7.24375e-09 0.001 7.25e-09 0 7.25625e-09 0.001 7.2625e-09 0 7.26875e-09 0.001 7.275e-09 0 7.28125e-09 0.001 7.2875e-09 0 7.29375e-09 0.001 7.3e-09 0 7.30625e-09 0.001
+ 7.3125e-09 0 7.31875e-09 0.001 7.325e-09 0 7.33125e-09 0.001 7.3375e-09 0 7.34375e-09 0.001 7.35e-09 0 7.35625e-09 0.001 7.3625e-09 0 7.36875e-09 0.001 7.375e-09 0 7.38125e-09 0.001 7.3875e-09 0 7.39375e-09 0.001
+ 7.4e-09 0 7.40625e-09 0.001 7.4125e-09 0 7.41875e-09 0.001 7.425e-09 0 7.43125e-09 0.001 7.4375e-09 0 7.44375e-09 0.001 7.45e-09 0 7.45625e-09 0.001)
Rsteps steps 0 1k

* analysis: every fixture in one transient
.tran 6.25e-12 1.23e-08 0 1e-09
.end
