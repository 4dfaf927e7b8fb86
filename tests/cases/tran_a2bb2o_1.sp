* ircap pin capacitance, transient method
* cell sky130_fd_sc_hd__a2bb2o_1 (extracted netlist), kit sky130A, corner tt: 1.8 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  Rerun by hand: ngspice -b sky130_fd_sc_hd__a2bb2o_1.sp (with .spiceinit here).

* models: the kit's library file and corner section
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

* charge over the input ramp alone, and until the cell settles
.meas tran f1_rr integ i(Vf1) from=2e-09 to=2.20412e-09
.meas tran f1_fr integ i(Vf1) from=7.20412e-09 to=7.40825e-09
.meas tran f1_rs integ i(Vf1) from=2e-09 to=7.20412e-09
.meas tran f1_fs integ i(Vf1) from=7.20412e-09 to=1.24082e-08

* fixture f2: pin A1_N, state A2_N=0 B1=0 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf2 f2_A1_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf2 f2_A1_N 0 0 vdd 0 0 vdd vdd f2_X sky130_fd_sc_hd__a2bb2o_1
Cf2_X f2_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f2_rr integ i(Vf2) from=2e-09 to=2.20412e-09
.meas tran f2_fr integ i(Vf2) from=7.20412e-09 to=7.40825e-09
.meas tran f2_rs integ i(Vf2) from=2e-09 to=7.20412e-09
.meas tran f2_fs integ i(Vf2) from=7.20412e-09 to=1.24082e-08

* fixture f3: pin A1_N, state A2_N=0 B1=1 B2=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf3 f3_A1_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf3 f3_A1_N 0 vdd 0 0 0 vdd vdd f3_X sky130_fd_sc_hd__a2bb2o_1
Cf3_X f3_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f3_rr integ i(Vf3) from=2e-09 to=2.20412e-09
.meas tran f3_fr integ i(Vf3) from=7.20412e-09 to=7.40825e-09
.meas tran f3_rs integ i(Vf3) from=2e-09 to=7.20412e-09
.meas tran f3_fs integ i(Vf3) from=7.20412e-09 to=1.24082e-08

* fixture f4: pin A2_N, state A1_N=0 B1=0 B2=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf4 f4_A2_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf4 0 f4_A2_N 0 0 0 0 vdd vdd f4_X sky130_fd_sc_hd__a2bb2o_1
Cf4_X f4_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f4_rr integ i(Vf4) from=2e-09 to=2.20412e-09
.meas tran f4_fr integ i(Vf4) from=7.20412e-09 to=7.40825e-09
.meas tran f4_rs integ i(Vf4) from=2e-09 to=7.20412e-09
.meas tran f4_fs integ i(Vf4) from=7.20412e-09 to=1.24082e-08

* fixture f5: pin A2_N, state A1_N=0 B1=0 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf5 f5_A2_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf5 0 f5_A2_N 0 vdd 0 0 vdd vdd f5_X sky130_fd_sc_hd__a2bb2o_1
Cf5_X f5_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f5_rr integ i(Vf5) from=2e-09 to=2.20412e-09
.meas tran f5_fr integ i(Vf5) from=7.20412e-09 to=7.40825e-09
.meas tran f5_rs integ i(Vf5) from=2e-09 to=7.20412e-09
.meas tran f5_fs integ i(Vf5) from=7.20412e-09 to=1.24082e-08

* fixture f6: pin A2_N, state A1_N=0 B1=1 B2=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf6 f6_A2_N 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf6 0 f6_A2_N vdd 0 0 0 vdd vdd f6_X sky130_fd_sc_hd__a2bb2o_1
Cf6_X f6_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f6_rr integ i(Vf6) from=2e-09 to=2.20412e-09
.meas tran f6_fr integ i(Vf6) from=7.20412e-09 to=7.40825e-09
.meas tran f6_rs integ i(Vf6) from=2e-09 to=7.20412e-09
.meas tran f6_fs integ i(Vf6) from=7.20412e-09 to=1.24082e-08

* fixture f7: pin B1, state A1_N=0 A2_N=1 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf7 f7_B1 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf7 0 vdd f7_B1 vdd 0 0 vdd vdd f7_X sky130_fd_sc_hd__a2bb2o_1
Cf7_X f7_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f7_rr integ i(Vf7) from=2e-09 to=2.20412e-09
.meas tran f7_fr integ i(Vf7) from=7.20412e-09 to=7.40825e-09
.meas tran f7_rs integ i(Vf7) from=2e-09 to=7.20412e-09
.meas tran f7_fs integ i(Vf7) from=7.20412e-09 to=1.24082e-08

* fixture f8: pin B1, state A1_N=1 A2_N=0 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf8 f8_B1 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf8 vdd 0 f8_B1 vdd 0 0 vdd vdd f8_X sky130_fd_sc_hd__a2bb2o_1
Cf8_X f8_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f8_rr integ i(Vf8) from=2e-09 to=2.20412e-09
.meas tran f8_fr integ i(Vf8) from=7.20412e-09 to=7.40825e-09
.meas tran f8_rs integ i(Vf8) from=2e-09 to=7.20412e-09
.meas tran f8_fs integ i(Vf8) from=7.20412e-09 to=1.24082e-08

* fixture f9: pin B1, state A1_N=1 A2_N=1 B2=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf9 f9_B1 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf9 vdd vdd f9_B1 vdd 0 0 vdd vdd f9_X sky130_fd_sc_hd__a2bb2o_1
Cf9_X f9_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f9_rr integ i(Vf9) from=2e-09 to=2.20412e-09
.meas tran f9_fr integ i(Vf9) from=7.20412e-09 to=7.40825e-09
.meas tran f9_rs integ i(Vf9) from=2e-09 to=7.20412e-09
.meas tran f9_fs integ i(Vf9) from=7.20412e-09 to=1.24082e-08

* fixture f10: pin B2, state A1_N=0 A2_N=1 B1=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf10 f10_B2 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf10 0 vdd vdd f10_B2 0 0 vdd vdd f10_X sky130_fd_sc_hd__a2bb2o_1
Cf10_X f10_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f10_rr integ i(Vf10) from=2e-09 to=2.20412e-09
.meas tran f10_fr integ i(Vf10) from=7.20412e-09 to=7.40825e-09
.meas tran f10_rs integ i(Vf10) from=2e-09 to=7.20412e-09
.meas tran f10_fs integ i(Vf10) from=7.20412e-09 to=1.24082e-08

* fixture f11: pin B2, state A1_N=1 A2_N=0 B1=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf11 f11_B2 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf11 vdd 0 vdd f11_B2 0 0 vdd vdd f11_X sky130_fd_sc_hd__a2bb2o_1
Cf11_X f11_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f11_rr integ i(Vf11) from=2e-09 to=2.20412e-09
.meas tran f11_fr integ i(Vf11) from=7.20412e-09 to=7.40825e-09
.meas tran f11_rs integ i(Vf11) from=2e-09 to=7.20412e-09
.meas tran f11_fs integ i(Vf11) from=7.20412e-09 to=1.24082e-08

* fixture f12: pin B2, state A1_N=1 A2_N=1 B1=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf12 f12_B2 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf12 vdd vdd vdd f12_B2 0 0 vdd vdd f12_X sky130_fd_sc_hd__a2bb2o_1
Cf12_X f12_X 0 8.89933e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f12_rr integ i(Vf12) from=2e-09 to=2.20412e-09
.meas tran f12_fr integ i(Vf12) from=7.20412e-09 to=7.40825e-09
.meas tran f12_rs integ i(Vf12) from=2e-09 to=7.20412e-09
.meas tran f12_fs integ i(Vf12) from=7.20412e-09 to=1.24082e-08


* analysis: every fixture in one transient
.tran 1e-11 1.24082e-08 0 1.02062e-11
.end
