* ircap_io__rxhys_1 (Schmitt-trigger receiver, Y = A), kit sky130A, corner tt
* (1.8 V, 25 C), the cell's own netlist (cells/).
* An independent check of ircap's receiver model of pin A (tests/indep_io.test):
* no line of this deck comes from ircap's templates or code.
* It measures Liberty's receiver capacitances of A at one input transition
* (@SLEW@ s) and two loads on Y (@LOAD1@ F, @LOAD2@ F): the charge that flows
* into A while A moves between two thresholds, divided by that voltage step:
*   receiver_capacitance1_rise  A rising from 20 % to 50 % of the supply
*   receiver_capacitance2_rise  A rising from 50 % to 80 %
*   receiver_capacitance1_fall  A falling from 80 % to 50 %
*   receiver_capacitance2_fall  A falling from 50 % to 20 %
* Thresholds from the header of the cells' Liberty (ircap_io__tt_025C_1v80.lib):
* input_threshold_pct 50, slew thresholds 20 and 80 %, slew_derate_from_library
* 1, so A is a linear ramp whose 20-80 % time is the input transition: it lasts
* transition / 0.6.  Each ramp starts at 1 ns from the operating point.  The
* charge is the integral of the current through a 0 V source in series with A.
* Placeholders filled before the run: @PDK_ROOT@, @CELLS@ (the cells/ folder),
* @SLEW@ (s), @LOAD1@, @LOAD2@ (F).  Run with the kit's spinit copied beside it
* as .spiceinit.  Each value is printed as "<name> = <value>", and the run
* ends by printing "indep_io deck finished".

* models and the cell's netlist
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@CELLS@/ircap_io__rxhys_1/ircap_io__rxhys_1.spice"
.temp 25

.param slew=@SLEW@ ramp={slew/0.6}
Vpwr vpwr 0 1.8

* the ramps: rising (r) and falling (f), one cell for each load (1, 2)
Vr r 0 PWL(0 0 1n 0 {1n+ramp} 1.8)
Vf f 0 PWL(0 1.8 1n 1.8 {1n+ramp} 0)
* ammeters: the current into each cell's A
Vir1 r a_r1 0
Vir2 r a_r2 0
Vif1 f a_f1 0
Vif2 f a_f2 0
Xr1 a_r1 0 0 vpwr vpwr y_r1 ircap_io__rxhys_1
Cr1 y_r1 0 @LOAD1@
Xr2 a_r2 0 0 vpwr vpwr y_r2 ircap_io__rxhys_1
Cr2 y_r2 0 @LOAD2@
Xf1 a_f1 0 0 vpwr vpwr y_f1 ircap_io__rxhys_1
Cf1 y_f1 0 @LOAD1@
Xf2 a_f2 0 0 vpwr vpwr y_f2 ircap_io__rxhys_1
Cf2 y_f2 0 @LOAD2@

.control
* one thread (ngspice's default is two)
set num_threads=1
* the threshold times of the ramps
let ramp = @SLEW@ / 0.6
let t20 = 1n + 0.2 * ramp
let t50 = 1n + 0.5 * ramp
let t80 = 1n + 0.8 * ramp
* steps of at most a two-hundredth of the ramp: against a four-hundredth no
* value moved by more than 0.02 % at 122 ps (tests/indep_io2.test; a copy of
* this deck, not reproduced by a committed command)
let t_max = ramp / 200
tran $&t_max $&t80 0 $&t_max
* the charges: rising, A passes 20 % at t20, 50 % at t50, 80 % at t80;
* falling, 80 % at t20, 50 % at t50, 20 % at t80
meas tran q1r1 INTEG i(Vir1) FROM=$&t20 TO=$&t50
meas tran q2r1 INTEG i(Vir1) FROM=$&t50 TO=$&t80
meas tran q1r2 INTEG i(Vir2) FROM=$&t20 TO=$&t50
meas tran q2r2 INTEG i(Vir2) FROM=$&t50 TO=$&t80
meas tran q1f1 INTEG i(Vif1) FROM=$&t20 TO=$&t50
meas tran q2f1 INTEG i(Vif1) FROM=$&t50 TO=$&t80
meas tran q1f2 INTEG i(Vif2) FROM=$&t20 TO=$&t50
meas tran q2f2 INTEG i(Vif2) FROM=$&t50 TO=$&t80
* each segment's voltage step: +0.54 V rising, -0.54 V falling
let rcv1_rise_l1 = q1r1 / 0.54
let rcv2_rise_l1 = q2r1 / 0.54
let rcv1_rise_l2 = q1r2 / 0.54
let rcv2_rise_l2 = q2r2 / 0.54
let rcv1_fall_l1 = q1f1 / -0.54
let rcv2_fall_l1 = q2f1 / -0.54
let rcv1_fall_l2 = q1f2 / -0.54
let rcv2_fall_l2 = q2f2 / -0.54
* one a line: a value that could not be measured leaves the others printed
print rcv1_rise_l1
print rcv2_rise_l1
print rcv1_rise_l2
print rcv2_rise_l2
print rcv1_fall_l1
print rcv2_fall_l1
print rcv1_fall_l2
print rcv2_fall_l2
* the end of the run, which the test looks for
echo indep_io deck finished
.endc
.end
