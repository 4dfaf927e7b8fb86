* ircap pin capacitance, transient method
* cell sky130_fd_sc_hd__sdfxtp_1 (extracted netlist), kit sky130A, corner tt: 1.8 V, 25.0 C
* Each fixture below drives one input pin with a rising then a falling ramp
* from an ideal source, holds the other inputs in a sensitising state, loads
* (or holds) the outputs, and integrates the current its source delivers:
* C = charge / swing.  Rerun by hand: ngspice -b sky130_fd_sc_hd__sdfxtp_1.sp (with .spiceinit here).

* models: the kit's library file and corner section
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

* charge over the input ramp alone, and until the cell settles
.meas tran f1_rr integ i(Vf1) from=2e-09 to=2.20412e-09
.meas tran f1_fr integ i(Vf1) from=7.20412e-09 to=7.40825e-09
.meas tran f1_rs integ i(Vf1) from=2e-09 to=7.20412e-09
.meas tran f1_fs integ i(Vf1) from=7.20412e-09 to=1.24082e-08

* fixture f2: pin CLK, state D=0 SCD=0 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf2 f2_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf2 f2_CLK 0 0 vdd 0 0 vdd vdd f2_Q sky130_fd_sc_hd__sdfxtp_1
Cf2_Q f2_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f2_rr integ i(Vf2) from=2e-09 to=2.20412e-09
.meas tran f2_fr integ i(Vf2) from=7.20412e-09 to=7.40825e-09
.meas tran f2_rs integ i(Vf2) from=2e-09 to=7.20412e-09
.meas tran f2_fs integ i(Vf2) from=7.20412e-09 to=1.24082e-08

* fixture f3: pin CLK, state D=0 SCD=1 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf3 f3_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf3 f3_CLK 0 vdd 0 0 0 vdd vdd f3_Q sky130_fd_sc_hd__sdfxtp_1
Cf3_Q f3_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f3_rr integ i(Vf3) from=2e-09 to=2.20412e-09
.meas tran f3_fr integ i(Vf3) from=7.20412e-09 to=7.40825e-09
.meas tran f3_rs integ i(Vf3) from=2e-09 to=7.20412e-09
.meas tran f3_fs integ i(Vf3) from=7.20412e-09 to=1.24082e-08

* fixture f4: pin CLK, state D=0 SCD=1 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf4 f4_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf4 f4_CLK 0 vdd vdd 0 0 vdd vdd f4_Q sky130_fd_sc_hd__sdfxtp_1
Cf4_Q f4_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f4_rr integ i(Vf4) from=2e-09 to=2.20412e-09
.meas tran f4_fr integ i(Vf4) from=7.20412e-09 to=7.40825e-09
.meas tran f4_rs integ i(Vf4) from=2e-09 to=7.20412e-09
.meas tran f4_fs integ i(Vf4) from=7.20412e-09 to=1.24082e-08

* fixture f5: pin CLK, state D=1 SCD=0 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf5 f5_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf5 f5_CLK vdd 0 0 0 0 vdd vdd f5_Q sky130_fd_sc_hd__sdfxtp_1
Cf5_Q f5_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f5_rr integ i(Vf5) from=2e-09 to=2.20412e-09
.meas tran f5_fr integ i(Vf5) from=7.20412e-09 to=7.40825e-09
.meas tran f5_rs integ i(Vf5) from=2e-09 to=7.20412e-09
.meas tran f5_fs integ i(Vf5) from=7.20412e-09 to=1.24082e-08

* fixture f6: pin CLK, state D=1 SCD=0 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf6 f6_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf6 f6_CLK vdd 0 vdd 0 0 vdd vdd f6_Q sky130_fd_sc_hd__sdfxtp_1
Cf6_Q f6_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f6_rr integ i(Vf6) from=2e-09 to=2.20412e-09
.meas tran f6_fr integ i(Vf6) from=7.20412e-09 to=7.40825e-09
.meas tran f6_rs integ i(Vf6) from=2e-09 to=7.20412e-09
.meas tran f6_fs integ i(Vf6) from=7.20412e-09 to=1.24082e-08

* fixture f7: pin CLK, state D=1 SCD=1 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf7 f7_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf7 f7_CLK vdd vdd 0 0 0 vdd vdd f7_Q sky130_fd_sc_hd__sdfxtp_1
Cf7_Q f7_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f7_rr integ i(Vf7) from=2e-09 to=2.20412e-09
.meas tran f7_fr integ i(Vf7) from=7.20412e-09 to=7.40825e-09
.meas tran f7_rs integ i(Vf7) from=2e-09 to=7.20412e-09
.meas tran f7_fs integ i(Vf7) from=7.20412e-09 to=1.24082e-08

* fixture f8: pin CLK, state D=1 SCD=1 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf8 f8_CLK 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf8 f8_CLK vdd vdd vdd 0 0 vdd vdd f8_Q sky130_fd_sc_hd__sdfxtp_1
Cf8_Q f8_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f8_rr integ i(Vf8) from=2e-09 to=2.20412e-09
.meas tran f8_fr integ i(Vf8) from=7.20412e-09 to=7.40825e-09
.meas tran f8_rs integ i(Vf8) from=2e-09 to=7.20412e-09
.meas tran f8_fs integ i(Vf8) from=7.20412e-09 to=1.24082e-08

* fixture f9: pin D, state CLK=0 SCD=0 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf9 f9_D 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf9 0 f9_D 0 0 0 0 vdd vdd f9_Q sky130_fd_sc_hd__sdfxtp_1
Cf9_Q f9_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f9_rr integ i(Vf9) from=2e-09 to=2.20412e-09
.meas tran f9_fr integ i(Vf9) from=7.20412e-09 to=7.40825e-09
.meas tran f9_rs integ i(Vf9) from=2e-09 to=7.20412e-09
.meas tran f9_fs integ i(Vf9) from=7.20412e-09 to=1.24082e-08

* fixture f10: pin D, state CLK=0 SCD=1 SCE=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf10 f10_D 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf10 0 f10_D vdd 0 0 0 vdd vdd f10_Q sky130_fd_sc_hd__sdfxtp_1
Cf10_Q f10_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f10_rr integ i(Vf10) from=2e-09 to=2.20412e-09
.meas tran f10_fr integ i(Vf10) from=7.20412e-09 to=7.40825e-09
.meas tran f10_rs integ i(Vf10) from=2e-09 to=7.20412e-09
.meas tran f10_fs integ i(Vf10) from=7.20412e-09 to=1.24082e-08

* fixture f11: pin SCD, state CLK=0 D=0 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf11 f11_SCD 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf11 0 0 f11_SCD vdd 0 0 vdd vdd f11_Q sky130_fd_sc_hd__sdfxtp_1
Cf11_Q f11_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f11_rr integ i(Vf11) from=2e-09 to=2.20412e-09
.meas tran f11_fr integ i(Vf11) from=7.20412e-09 to=7.40825e-09
.meas tran f11_rs integ i(Vf11) from=2e-09 to=7.20412e-09
.meas tran f11_fs integ i(Vf11) from=7.20412e-09 to=1.24082e-08

* fixture f12: pin SCD, state CLK=0 D=1 SCE=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf12 f12_SCD 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf12 0 vdd f12_SCD vdd 0 0 vdd vdd f12_Q sky130_fd_sc_hd__sdfxtp_1
Cf12_Q f12_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f12_rr integ i(Vf12) from=2e-09 to=2.20412e-09
.meas tran f12_fr integ i(Vf12) from=7.20412e-09 to=7.40825e-09
.meas tran f12_rs integ i(Vf12) from=2e-09 to=7.20412e-09
.meas tran f12_fs integ i(Vf12) from=7.20412e-09 to=1.24082e-08

* fixture f13: pin SCE, state CLK=0 D=0 SCD=1, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf13 f13_SCE 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf13 0 0 vdd f13_SCE 0 0 vdd vdd f13_Q sky130_fd_sc_hd__sdfxtp_1
Cf13_Q f13_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f13_rr integ i(Vf13) from=2e-09 to=2.20412e-09
.meas tran f13_fr integ i(Vf13) from=7.20412e-09 to=7.40825e-09
.meas tran f13_rs integ i(Vf13) from=2e-09 to=7.20412e-09
.meas tran f13_fs integ i(Vf13) from=7.20412e-09 to=1.24082e-08

* fixture f14: pin SCE, state CLK=0 D=1 SCD=0, slew 1.22474e-10 (ramp 2.04123e-10), outputs switching
Vf14 f14_SCE 0 PWL(0 0 2e-09 0 2.20412e-09 1.8 7.20412e-09 1.8 7.40825e-09 0)
Xf14 0 vdd 0 f14_SCE 0 0 vdd vdd f14_Q sky130_fd_sc_hd__sdfxtp_1
Cf14_Q f14_Q 0 9.02701e-15

* charge over the input ramp alone, and until the cell settles
.meas tran f14_rr integ i(Vf14) from=2e-09 to=2.20412e-09
.meas tran f14_fr integ i(Vf14) from=7.20412e-09 to=7.40825e-09
.meas tran f14_rs integ i(Vf14) from=2e-09 to=7.20412e-09
.meas tran f14_fs integ i(Vf14) from=7.20412e-09 to=1.24082e-08


* analysis: every fixture in one transient
.tran 1e-11 1.24082e-08 0 1.02062e-11
.end
