* ircap pin capacitance, transient method
* cell sky130_fd_sc_hd__fa_1 (extracted netlist), kit sky130A, corner tt: 1.8 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  Rerun by hand: ngspice -b sky130_fd_sc_hd__fa_1.sp (with .spiceinit here).

* models: the kit's library file and corner section
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" tt
* the cell under test
.include "sky130_fd_sc_hd__fa_1.spice"
.temp 25.0
* supply
Vvdd vdd 0 1.8

* fixtures: one per pin, state, slew and load
* fixture f1: pin A, state B=0 CIN=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf1 f1_A 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf1 f1_A 0 vdd 0 0 vdd vdd f1_COUT f1_SUM sky130_fd_sc_hd__fa_1
Cf1_COUT f1_COUT 0 8.84774e-15

Cf1_SUM f1_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f1_rr integ i(Vf1) from=2e-09 to=2.20412e-09
.meas tran f1_fr integ i(Vf1) from=7.20412e-09 to=7.40825e-09
.meas tran f1_rs integ i(Vf1) from=2e-09 to=7.20412e-09
.meas tran f1_fs integ i(Vf1) from=7.20412e-09 to=1.24082e-08

* fixture f2: pin A, state B=1 CIN=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf2 f2_A 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf2 f2_A vdd 0 0 0 vdd vdd f2_COUT f2_SUM sky130_fd_sc_hd__fa_1
Cf2_COUT f2_COUT 0 8.84774e-15

Cf2_SUM f2_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f2_rr integ i(Vf2) from=2e-09 to=2.20412e-09
.meas tran f2_fr integ i(Vf2) from=7.20412e-09 to=7.40825e-09
.meas tran f2_rs integ i(Vf2) from=2e-09 to=7.20412e-09
.meas tran f2_fs integ i(Vf2) from=7.20412e-09 to=1.24082e-08

* fixture f3: pin A, state B=0 CIN=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf3 f3_A 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf3 f3_A 0 0 0 0 vdd vdd f3_COUT f3_SUM sky130_fd_sc_hd__fa_1
Cf3_COUT f3_COUT 0 8.84774e-15

Cf3_SUM f3_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f3_rr integ i(Vf3) from=2e-09 to=2.20412e-09
.meas tran f3_fr integ i(Vf3) from=7.20412e-09 to=7.40825e-09
.meas tran f3_rs integ i(Vf3) from=2e-09 to=7.20412e-09
.meas tran f3_fs integ i(Vf3) from=7.20412e-09 to=1.24082e-08

* fixture f4: pin A, state B=1 CIN=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf4 f4_A 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf4 f4_A vdd vdd 0 0 vdd vdd f4_COUT f4_SUM sky130_fd_sc_hd__fa_1
Cf4_COUT f4_COUT 0 8.84774e-15

Cf4_SUM f4_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f4_rr integ i(Vf4) from=2e-09 to=2.20412e-09
.meas tran f4_fr integ i(Vf4) from=7.20412e-09 to=7.40825e-09
.meas tran f4_rs integ i(Vf4) from=2e-09 to=7.20412e-09
.meas tran f4_fs integ i(Vf4) from=7.20412e-09 to=1.24082e-08

* fixture f5: pin B, state A=0 CIN=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf5 f5_B 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf5 0 f5_B vdd 0 0 vdd vdd f5_COUT f5_SUM sky130_fd_sc_hd__fa_1
Cf5_COUT f5_COUT 0 8.84774e-15

Cf5_SUM f5_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f5_rr integ i(Vf5) from=2e-09 to=2.20412e-09
.meas tran f5_fr integ i(Vf5) from=7.20412e-09 to=7.40825e-09
.meas tran f5_rs integ i(Vf5) from=2e-09 to=7.20412e-09
.meas tran f5_fs integ i(Vf5) from=7.20412e-09 to=1.24082e-08

* fixture f6: pin B, state A=1 CIN=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf6 f6_B 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf6 vdd f6_B 0 0 0 vdd vdd f6_COUT f6_SUM sky130_fd_sc_hd__fa_1
Cf6_COUT f6_COUT 0 8.84774e-15

Cf6_SUM f6_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f6_rr integ i(Vf6) from=2e-09 to=2.20412e-09
.meas tran f6_fr integ i(Vf6) from=7.20412e-09 to=7.40825e-09
.meas tran f6_rs integ i(Vf6) from=2e-09 to=7.20412e-09
.meas tran f6_fs integ i(Vf6) from=7.20412e-09 to=1.24082e-08

* fixture f7: pin B, state A=0 CIN=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf7 f7_B 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf7 0 f7_B 0 0 0 vdd vdd f7_COUT f7_SUM sky130_fd_sc_hd__fa_1
Cf7_COUT f7_COUT 0 8.84774e-15

Cf7_SUM f7_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f7_rr integ i(Vf7) from=2e-09 to=2.20412e-09
.meas tran f7_fr integ i(Vf7) from=7.20412e-09 to=7.40825e-09
.meas tran f7_rs integ i(Vf7) from=2e-09 to=7.20412e-09
.meas tran f7_fs integ i(Vf7) from=7.20412e-09 to=1.24082e-08

* fixture f8: pin B, state A=1 CIN=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf8 f8_B 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf8 vdd f8_B vdd 0 0 vdd vdd f8_COUT f8_SUM sky130_fd_sc_hd__fa_1
Cf8_COUT f8_COUT 0 8.84774e-15

Cf8_SUM f8_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f8_rr integ i(Vf8) from=2e-09 to=2.20412e-09
.meas tran f8_fr integ i(Vf8) from=7.20412e-09 to=7.40825e-09
.meas tran f8_rs integ i(Vf8) from=2e-09 to=7.20412e-09
.meas tran f8_fs integ i(Vf8) from=7.20412e-09 to=1.24082e-08

* fixture f9: pin CIN, state A=0 B=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf9 f9_CIN 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf9 0 vdd f9_CIN 0 0 vdd vdd f9_COUT f9_SUM sky130_fd_sc_hd__fa_1
Cf9_COUT f9_COUT 0 8.84774e-15

Cf9_SUM f9_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f9_rr integ i(Vf9) from=2e-09 to=2.20412e-09
.meas tran f9_fr integ i(Vf9) from=7.20412e-09 to=7.40825e-09
.meas tran f9_rs integ i(Vf9) from=2e-09 to=7.20412e-09
.meas tran f9_fs integ i(Vf9) from=7.20412e-09 to=1.24082e-08

* fixture f10: pin CIN, state A=1 B=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf10 f10_CIN 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf10 vdd 0 f10_CIN 0 0 vdd vdd f10_COUT f10_SUM sky130_fd_sc_hd__fa_1
Cf10_COUT f10_COUT 0 8.84774e-15

Cf10_SUM f10_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f10_rr integ i(Vf10) from=2e-09 to=2.20412e-09
.meas tran f10_fr integ i(Vf10) from=7.20412e-09 to=7.40825e-09
.meas tran f10_rs integ i(Vf10) from=2e-09 to=7.20412e-09
.meas tran f10_fs integ i(Vf10) from=7.20412e-09 to=1.24082e-08

* fixture f11: pin CIN, state A=0 B=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf11 f11_CIN 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf11 0 0 f11_CIN 0 0 vdd vdd f11_COUT f11_SUM sky130_fd_sc_hd__fa_1
Cf11_COUT f11_COUT 0 8.84774e-15

Cf11_SUM f11_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f11_rr integ i(Vf11) from=2e-09 to=2.20412e-09
.meas tran f11_fr integ i(Vf11) from=7.20412e-09 to=7.40825e-09
.meas tran f11_rs integ i(Vf11) from=2e-09 to=7.20412e-09
.meas tran f11_fs integ i(Vf11) from=7.20412e-09 to=1.24082e-08

* fixture f12: pin CIN, state A=1 B=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf12 f12_CIN 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf12 vdd vdd f12_CIN 0 0 vdd vdd f12_COUT f12_SUM sky130_fd_sc_hd__fa_1
Cf12_COUT f12_COUT 0 8.84774e-15

Cf12_SUM f12_SUM 0 8.84774e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f12_rr integ i(Vf12) from=2e-09 to=2.20412e-09
.meas tran f12_fr integ i(Vf12) from=7.20412e-09 to=7.40825e-09
.meas tran f12_rs integ i(Vf12) from=2e-09 to=7.20412e-09
.meas tran f12_fs integ i(Vf12) from=7.20412e-09 to=1.24082e-08


* analysis: every fixture in one transient
.tran 1e-11 1.24082e-08 0 1.02062e-11
.end
