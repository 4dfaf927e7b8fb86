* ircap pin capacitance, transient method
* cell sky130_fd_sc_hd__clkbuf_8 (extracted netlist), kit sky130A, corner tt: 1.8 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  Rerun by hand: ngspice -b sky130_fd_sc_hd__clkbuf_8.sp (with .spiceinit here).

* models: the kit's library file and corner section
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" tt
* the cell under test
.include "sky130_fd_sc_hd__clkbuf_8.spice"
.temp 25.0
* supply
Vvdd vdd 0 1.8

* fixtures: one per pin, state, slew and load
* fixture f1: pin A, state -, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf1 f1_A 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf1 f1_A 0 0 vdd vdd f1_X sky130_fd_sc_hd__clkbuf_8
Cf1_X f1_X 0 2.13205e-14

* charge over the input ramp alone, and until the cell settles
.meas tran f1_rr integ i(Vf1) from=2e-09 to=2.20412e-09
.meas tran f1_fr integ i(Vf1) from=7.20412e-09 to=7.40825e-09
.meas tran f1_rs integ i(Vf1) from=2e-09 to=7.20412e-09
.meas tran f1_fs integ i(Vf1) from=7.20412e-09 to=1.24082e-08


* analysis: every fixture in one transient
.tran 1e-11 1.24082e-08 0 1.02062e-11
.end
