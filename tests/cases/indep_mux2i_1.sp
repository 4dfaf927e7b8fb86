* sky130_fd_sc_hd__mux2i_1, arc A0 -> Y, kit sky130A, corner tt (1.8 V, 25 C)
* An independent check of ircap's timing of this arc (tests/indep_timing.test):
* no line of this deck comes from ircap's templates or code.
* Y = !((A0 & !S) | (A1 & S)); with S = 0 and A1 = 0, Y = !A0 (negative unate).
* Three copies of the cell, one per point (input transition, load).  Each A0
* rises at 1 ns and falls 15 ns later: linear ramps whose 20-80 % time is the
* point's input transition, so each ramp lasts transition / 0.6.
* Delays: 50 % of A0 to 50 % of Y.  Transitions: 20 % and 80 % of Y.
* Placeholders filled before the run: @PDK_ROOT@, @SLEWn@ (s), @LOADn@ (F).
* Run with the kit's spinit copied beside it as .spiceinit.

* models and the kit's cell netlists, as the kit ships them
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

* the three points
.param slew1=@SLEW1@ load1=@LOAD1@
.param slew2=@SLEW2@ load2=@LOAD2@
.param slew3=@SLEW3@ load3=@LOAD3@

* supply and the side inputs: S = 0, A1 = 0
Vpwr vpwr 0 1.8
Vs s 0 0
Va1 a1 0 0

* point 1
Va01 a0_1 0 PULSE(0 1.8 1n {slew1/0.6} {slew1/0.6} 15n 40n)
X1 a0_1 a1 s 0 0 vpwr vpwr y1 sky130_fd_sc_hd__mux2i_1
Cl1 y1 0 {load1}
* point 2
Va02 a0_2 0 PULSE(0 1.8 1n {slew2/0.6} {slew2/0.6} 15n 40n)
X2 a0_2 a1 s 0 0 vpwr vpwr y2 sky130_fd_sc_hd__mux2i_1
Cl2 y2 0 {load2}
* point 3
Va03 a0_3 0 PULSE(0 1.8 1n {slew3/0.6} {slew3/0.6} 15n 40n)
X3 a0_3 a1 s 0 0 vpwr vpwr y3 sky130_fd_sc_hd__mux2i_1
Cl3 y3 0 {load3}

* 30 ns: both edges of the slowest point settled.  Steps of at most 0.5 ps:
* against 0.25 ps no value moves by more than 0.03 %, against 2 ps by 0.2 %.
* The 15 ns between the edges matter to Y's rising edge: with A1 = 0 the
* node between the pfets of A1 and of S's inverse follows Y down to a
* pfet threshold (0.84 V at 1.5 ns), then floats and leaks (0.66 V at
* 15.9 ns); the longer A0 stays high, the more charge Y's rise puts back
* (point 1's rise_transition in copies of this deck: 71.8 ps when A0 starts
* falling 0.54 ns after its rise ends, 74.2 ps at 15 ns, 76.3 ps from the
* operating point with A0 high).
.tran 0.5p 30n 0 0.5p

* A0 rising makes Y fall, A0 falling makes Y rise
.meas tran p1_cell_fall TRIG v(a0_1) VAL=0.9 RISE=1 TARG v(y1) VAL=0.9 FALL=1
.meas tran p1_fall_transition TRIG v(y1) VAL=1.44 FALL=1 TARG v(y1) VAL=0.36 FALL=1
.meas tran p1_cell_rise TRIG v(a0_1) VAL=0.9 FALL=1 TARG v(y1) VAL=0.9 RISE=1
.meas tran p1_rise_transition TRIG v(y1) VAL=0.36 RISE=1 TARG v(y1) VAL=1.44 RISE=1

.meas tran p2_cell_fall TRIG v(a0_2) VAL=0.9 RISE=1 TARG v(y2) VAL=0.9 FALL=1
.meas tran p2_fall_transition TRIG v(y2) VAL=1.44 FALL=1 TARG v(y2) VAL=0.36 FALL=1
.meas tran p2_cell_rise TRIG v(a0_2) VAL=0.9 FALL=1 TARG v(y2) VAL=0.9 RISE=1
.meas tran p2_rise_transition TRIG v(y2) VAL=0.36 RISE=1 TARG v(y2) VAL=1.44 RISE=1

.meas tran p3_cell_fall TRIG v(a0_3) VAL=0.9 RISE=1 TARG v(y3) VAL=0.9 FALL=1
.meas tran p3_fall_transition TRIG v(y3) VAL=1.44 FALL=1 TARG v(y3) VAL=0.36 FALL=1
.meas tran p3_cell_rise TRIG v(a0_3) VAL=0.9 FALL=1 TARG v(y3) VAL=0.9 RISE=1
.meas tran p3_rise_transition TRIG v(y3) VAL=0.36 RISE=1 TARG v(y3) VAL=1.44 RISE=1

.end
