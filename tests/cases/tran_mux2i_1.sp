* ircap pin capacitance, transient method
* cell sky130_fd_sc_hd__mux2i_1 (extracted netlist), kit sky130A, corner tt: 1.8 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  Rerun by hand: ngspice -b sky130_fd_sc_hd__mux2i_1.sp (with .spiceinit here).

* models: the kit's library file and corner section
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" tt
* the cell under test
.include "sky130_fd_sc_hd__mux2i_1.spice"
.temp 25.0
* supply
Vvdd vdd 0 1.8

* fixtures: one per pin, state, slew and load
* fixture f1: pin A0, state A1=0 S=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf1 f1_A0 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf1 f1_A0 0 0 0 0 vdd vdd f1_Y sky130_fd_sc_hd__mux2i_1
Cf1_Y f1_Y 0 5.8598e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f1_rr integ i(Vf1) from=2e-09 to=2.20412e-09
.meas tran f1_fr integ i(Vf1) from=7.20412e-09 to=7.40825e-09
.meas tran f1_rs integ i(Vf1) from=2e-09 to=7.20412e-09
.meas tran f1_fs integ i(Vf1) from=7.20412e-09 to=1.24082e-08

* fixture f2: pin A0, state A1=1 S=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf2 f2_A0 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf2 f2_A0 vdd 0 0 0 vdd vdd f2_Y sky130_fd_sc_hd__mux2i_1
Cf2_Y f2_Y 0 5.8598e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f2_rr integ i(Vf2) from=2e-09 to=2.20412e-09
.meas tran f2_fr integ i(Vf2) from=7.20412e-09 to=7.40825e-09
.meas tran f2_rs integ i(Vf2) from=2e-09 to=7.20412e-09
.meas tran f2_fs integ i(Vf2) from=7.20412e-09 to=1.24082e-08

* fixture f3: pin A1, state A0=0 S=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf3 f3_A1 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf3 0 f3_A1 vdd 0 0 vdd vdd f3_Y sky130_fd_sc_hd__mux2i_1
Cf3_Y f3_Y 0 5.8598e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f3_rr integ i(Vf3) from=2e-09 to=2.20412e-09
.meas tran f3_fr integ i(Vf3) from=7.20412e-09 to=7.40825e-09
.meas tran f3_rs integ i(Vf3) from=2e-09 to=7.20412e-09
.meas tran f3_fs integ i(Vf3) from=7.20412e-09 to=1.24082e-08

* fixture f4: pin A1, state A0=1 S=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf4 f4_A1 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf4 vdd f4_A1 vdd 0 0 vdd vdd f4_Y sky130_fd_sc_hd__mux2i_1
Cf4_Y f4_Y 0 5.8598e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f4_rr integ i(Vf4) from=2e-09 to=2.20412e-09
.meas tran f4_fr integ i(Vf4) from=7.20412e-09 to=7.40825e-09
.meas tran f4_rs integ i(Vf4) from=2e-09 to=7.20412e-09
.meas tran f4_fs integ i(Vf4) from=7.20412e-09 to=1.24082e-08

* fixture f5: pin S, state A0=0 A1=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf5 f5_S 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf5 0 vdd f5_S 0 0 vdd vdd f5_Y sky130_fd_sc_hd__mux2i_1
Cf5_Y f5_Y 0 5.8598e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f5_rr integ i(Vf5) from=2e-09 to=2.20412e-09
.meas tran f5_fr integ i(Vf5) from=7.20412e-09 to=7.40825e-09
.meas tran f5_rs integ i(Vf5) from=2e-09 to=7.20412e-09
.meas tran f5_fs integ i(Vf5) from=7.20412e-09 to=1.24082e-08

* fixture f6: pin S, state A0=1 A1=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf6 f6_S 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf6 vdd 0 f6_S 0 0 vdd vdd f6_Y sky130_fd_sc_hd__mux2i_1
Cf6_Y f6_Y 0 5.8598e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f6_rr integ i(Vf6) from=2e-09 to=2.20412e-09
.meas tran f6_fr integ i(Vf6) from=7.20412e-09 to=7.40825e-09
.meas tran f6_rs integ i(Vf6) from=2e-09 to=7.20412e-09
.meas tran f6_fs integ i(Vf6) from=7.20412e-09 to=1.24082e-08


* analysis: every fixture in one transient
.tran 1e-11 1.24082e-08 0 1.02062e-11
.end
