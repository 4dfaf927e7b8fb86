* ircap pin capacitance, transient method
* cell sg13g2_IOPadIn (plain netlist), kit ihp-sg13g2, corner tt: 1.2 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  To rerun it: ngspice -b sg13g2_IOPadIn.sp (with .spiceinit here).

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
.include "sg13g2_IOPadIn.spice"
.temp 25.0
* supply
Vvdd vdd 0 1.2

* fixtures: one per pin, state, slew and load
* fixture f1: pin pad, state -, slew 1.2e-10 (ramp 1.5e-10), outputs switching
Vf1 f1_pad 0 PWL(0 0 2e-09 0 2.15e-09 3.3 7.15e-09 3.3 7.3e-09 0)
Xf1 0 vdd 0 iovdd f1_p2c f1_pad sg13g2_IOPadIn
Cf1_p2c f1_p2c 0 1.44e-13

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
.meas tran f1_q2 find v(qf1) at=2.15e-09
.meas tran f1_q3 find v(qf1) at=7.15e-09
.meas tran f1_q4 find v(qf1) at=7.3e-09
.meas tran f1_q5 find v(qf1) at=1.23e-08
* charge over the input ramp alone, and until the cell settles
.meas tran f1_rr param='(f1_q2-f1_q1)*1e-15'
.meas tran f1_fr param='(f1_q4-f1_q3)*1e-15'
.meas tran f1_rs param='(f1_q3-f1_q1)*1e-15'
.meas tran f1_fs param='(f1_q5-f1_q3)*1e-15'


* step control: a breakpoint every ramp / 20 over each ramp and a little
* after it, so the step is fine where the charge flows and grows on the
* flat settle windows (lib/ircap/tran.tcl step_lines)
Vsteps steps 0 PWL(0 0 2e-09 0.001 2.0075e-09 0 2.015e-09 0.001 2.0225e-09 0 2.03e-09 0.001 2.0375e-09 0 2.045e-09 0.001 2.0525e-09 0 2.06e-09 0.001 2.0675e-09 0 2.075e-09 0.001 2.0825e-09 0 2.09e-09 0.001
+ 2.0975e-09 0 2.105e-09 0.001 2.1125e-09 0 2.12e-09 0.001 2.1275e-09 0 2.135e-09 0.001 2.1425e-09 0 2.15e-09 0.001 2.1575e-09 0 2.165e-09 0.001 2.1725e-09 0 2.18e-09 0.001 2.1875e-09 0 2.195e-09 0.001
+ 2.2025e-09 0 2.21e-09 0.001 2.2175e-09 0 2.225e-09 0.001 2.2325e-09 0 2.24e-09 0.001 2.2475e-09 0 2.255e-09 0.001 2.2625e-09 0 2.27e-09 0.001 2.2775e-09 0 2.285e-09 0.001 2.2925e-09 0 2.3e-09 0.001 2.3075e-09 0
+ 2.315e-09 0.001 2.3225e-09 0 2.33e-09 0.001 2.3375e-09 0 2.345e-09 0.001 2.3525e-09 0 7.15e-09 0.001 7.1575e-09 0 7.165e-09 0.001 7.1725e-09 0 7.18e-09 0.001 7.1875e-09 0 7.195e-09 0.001 7.2025e-09 0
+ 7.21e-09 0.001 7.2175e-09 0 7.225e-09 0.001 7.2325e-09 0 7.24e-09 0.001 7.2475e-09 0 7.255e-09 0.001 7.2625e-09 0 7.27e-09 0.001 7.2775e-09 0 7.285e-09 0.001 7.2925e-09 0 7.3e-09 0.001 7.3075e-09 0 7.315e-09 0.001
+ 7.3225e-09 0 7.33e-09 0.001 7.3375e-09 0 7.345e-09 0.001 7.3525e-09 0 7.36e-09 0.001 7.3675e-09 0 7.375e-09 0.001 7.3825e-09 0 7.39e-09 0.001 7.3975e-09 0 7.405e-09 0.001 7.4125e-09 0 7.42e-09 0.001 7.4275e-09 0
+ 7.435e-09 0.001 7.4425e-09 0 7.45e-09 0.001 7.4575e-09 0 7.465e-09 0.001 7.4725e-09 0 7.48e-09 0.001 7.4875e-09 0 7.495e-09 0.001 7.5025e-09 0)
Rsteps steps 0 1k

* analysis: every fixture in one transient
.tran 7.5e-12 1.235e-08 0 1e-09
.end
