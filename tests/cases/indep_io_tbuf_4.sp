* ircap_io__tbuf_4 (tri-state driver: Z = A, Z high-impedance when TE_B = 1),
* kit sky130A, corner tt (1.8 V, 25 C), the cell's own netlist (cells/).
* An independent check of ircap's NLDM tables of this cell (tests/indep_io.test):
* no line of this deck comes from ircap's templates or code.
* It measures, at one point (input transition @SLEW@ s, load @LOAD@ F):
*   A -> Z (TE_B = 0)       cell_rise, cell_fall, rise_transition, fall_transition
*   TE_B -> Z enable        TE_B falls; Z leaves the rail its bleeder holds:
*                           A = 1 gives cell_rise/rise_transition, A = 0 the fall ones
*   TE_B -> Z disable       TE_B rises; Z, released, follows its pull resistor:
*                           A = 1 is 1 -> Z (cell_fall, fall_transition),
*                           A = 0 is 0 -> Z (cell_rise, rise_transition)
* Thresholds from the header of the cells' Liberty (ircap_io__tt_025C_1v80.lib):
* delays 50 % of the input to 50 % of Z, transitions 20 % and 80 % of Z,
* slew_derate_from_library 1, so each input ramp is linear and its 20-80 %
* time is the point's input transition: it lasts transition / 0.6.
* The tri-state convention the project states for its disable and enable
* (its timing document, "Measurement"): the released output pulled by a
* resistor of 10 x R_drive to the rail opposite its driven level, timed 50 %
* to 50 %; the enabled output starting from a bleeder of 100 x R_drive to
* that rail; R_drive = k / ln 4, k the growth of Z's 20-80 % time with the
* load between 5 fF and 50 fF at a 20 ps input, the edge that fights the
* resistor (rising for A = 1, falling for A = 0).  This deck measures k itself
* (the first transient below) and sets its resistors from it.
* Placeholders filled before the run: @PDK_ROOT@, @CELLS@ (the cells/ folder),
* @SLEW@ (s), @LOAD@ (F).  Run with the kit's spinit copied beside it as
* .spiceinit.  Each value is printed as "<name> = <value>", and the run ends
* by printing "indep_io deck finished".

* models and the cell's netlist
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@CELLS@/ircap_io__tbuf_4/ircap_io__tbuf_4.spice"
.temp 25

* the point; every edge starts at 1 ns from the operating point
.param slew=@SLEW@ load=@LOAD@ ramp={slew/0.6}
* the drive measurement: 20 ps input transition, 5 fF and 50 fF
.param pramp={20p/0.6}

Vpwr vpwr 0 1.8

* drive measurement: A rises (z_pr*) and falls (z_pf*) with TE_B = 0
Vpr apr 0 PULSE(0 1.8 1n {pramp} {pramp} 1 10)
Vpf apf 0 PULSE(1.8 0 1n {pramp} {pramp} 1 10)
Xpr5 apr 0 0 0 vpwr vpwr z_pr5 ircap_io__tbuf_4
Cpr5 z_pr5 0 5f
Xpr50 apr 0 0 0 vpwr vpwr z_pr50 ircap_io__tbuf_4
Cpr50 z_pr50 0 50f
Xpf5 apf 0 0 0 vpwr vpwr z_pf5 ircap_io__tbuf_4
Cpf5 z_pf5 0 5f
Xpf50 apf 0 0 0 vpwr vpwr z_pf50 ircap_io__tbuf_4
Cpf50 z_pf50 0 50f

* A -> Z, TE_B = 0: A rises (za_r), A falls (za_f)
Var ar 0 PULSE(0 1.8 1n {ramp} {ramp} 1 10)
Vaf af 0 PULSE(1.8 0 1n {ramp} {ramp} 1 10)
Xar ar 0 0 0 vpwr vpwr za_r ircap_io__tbuf_4
Car za_r 0 {load}
Xaf af 0 0 0 vpwr vpwr za_f ircap_io__tbuf_4
Caf za_f 0 {load}

* enable: TE_B falls; A = 1 (ze_1, bleeder to ground), A = 0 (ze_0, bleeder to VPWR)
Vten ten 0 PULSE(1.8 0 1n {ramp} {ramp} 1 10)
Xe1 vpwr ten 0 0 vpwr vpwr ze_1 ircap_io__tbuf_4
Ce1 ze_1 0 {load}
Rb1 ze_1 0 1meg
Xe0 0 ten 0 0 vpwr vpwr ze_0 ircap_io__tbuf_4
Ce0 ze_0 0 {load}
Rb0 ze_0 vpwr 1meg

* disable: TE_B rises; A = 1 (zd_1, pulled to ground), A = 0 (zd_0, pulled to VPWR)
Vtdis tdis 0 PULSE(0 1.8 1n {ramp} {ramp} 1 10)
Xd1 vpwr tdis 0 0 vpwr vpwr zd_1 ircap_io__tbuf_4
Cd1 zd_1 0 {load}
Rp1 zd_1 0 1meg
Xd0 0 tdis 0 0 vpwr vpwr zd_0 ircap_io__tbuf_4
Cd0 zd_0 0 {load}
Rp0 zd_0 vpwr 1meg

.control
* one thread (ngspice's default is two)
set num_threads=1

* 1. the drive: 20-80 % times at 5 fF and 50 fF (steps of at most 0.25 ps)
tran 0.25p 2n 0 0.25p
meas tran tr5 TRIG v(z_pr5) VAL=0.36 RISE=1 TARG v(z_pr5) VAL=1.44 RISE=1
meas tran tr50 TRIG v(z_pr50) VAL=0.36 RISE=1 TARG v(z_pr50) VAL=1.44 RISE=1
meas tran tf5 TRIG v(z_pf5) VAL=1.44 FALL=1 TARG v(z_pf5) VAL=0.36 FALL=1
meas tran tf50 TRIG v(z_pf50) VAL=1.44 FALL=1 TARG v(z_pf50) VAL=0.36 FALL=1
let r_rise = (tr50 - tr5) / 45e-15 / ln(4)
let r_fall = (tf50 - tf5) / 45e-15 / ln(4)
let rb_1 = 100 * r_rise
let rb_0 = 100 * r_fall
let rp_1 = 10 * r_rise
let rp_0 = 10 * r_fall
print r_rise r_fall
alter rb1 = $&rb_1
alter rb0 = $&rb_0
alter rp1 = $&rp_1
alter rp0 = $&rp_0

* 2. the point.  Long enough for the slowest event, the released output
* (from 91 % of the swing through 20 % takes 1.5 time constants of its pull
* resistor and load; 3 are run, 20 fF added for the cell's own output).
* Steps of at most a fortieth of the input ramp or of 2.5 ps per fF of load,
* whichever is shorter (an output edge's 20-80 % time grows by about
* 1.5 ps/fF falling, 5 ps/fF rising), and at least 0.5 ps.  Halving every
* step of both transients moved no value by more than 0.04 % at the three
* points of tests/indep_io.test (copies of this deck; not reproduced by a
* committed command).
let t_stop = 2n + @SLEW@ / 0.6 + 3 * max(rp_1, rp_0) * (@LOAD@ + 20e-15)
let t_max = max(0.5e-12, min(@SLEW@ / 0.6, 2.5e3 * @LOAD@) / 40)
tran $&t_max $&t_stop 0 $&t_max

* A -> Z: positive unate
meas tran ar_cell_rise TRIG v(ar) VAL=0.9 RISE=1 TARG v(za_r) VAL=0.9 RISE=1
meas tran ar_rise_transition TRIG v(za_r) VAL=0.36 RISE=1 TARG v(za_r) VAL=1.44 RISE=1
meas tran ar_cell_fall TRIG v(af) VAL=0.9 FALL=1 TARG v(za_f) VAL=0.9 FALL=1
meas tran ar_fall_transition TRIG v(za_f) VAL=1.44 FALL=1 TARG v(za_f) VAL=0.36 FALL=1
* enable: TE_B falling drives Z
meas tran en_cell_rise TRIG v(ten) VAL=0.9 FALL=1 TARG v(ze_1) VAL=0.9 RISE=1
meas tran en_rise_transition TRIG v(ze_1) VAL=0.36 RISE=1 TARG v(ze_1) VAL=1.44 RISE=1
meas tran en_cell_fall TRIG v(ten) VAL=0.9 FALL=1 TARG v(ze_0) VAL=0.9 FALL=1
meas tran en_fall_transition TRIG v(ze_0) VAL=1.44 FALL=1 TARG v(ze_0) VAL=0.36 FALL=1
* disable: TE_B rising releases Z
meas tran dis_cell_fall TRIG v(tdis) VAL=0.9 RISE=1 TARG v(zd_1) VAL=0.9 FALL=1
meas tran dis_fall_transition TRIG v(zd_1) VAL=1.44 FALL=1 TARG v(zd_1) VAL=0.36 FALL=1
meas tran dis_cell_rise TRIG v(tdis) VAL=0.9 RISE=1 TARG v(zd_0) VAL=0.9 RISE=1
meas tran dis_rise_transition TRIG v(zd_0) VAL=0.36 RISE=1 TARG v(zd_0) VAL=1.44 RISE=1
* the levels before the edges: each output where its state puts it
meas tran ar_v0 FIND v(za_r) AT=0.9n
meas tran af_v0 FIND v(za_f) AT=0.9n
meas tran en1_v0 FIND v(ze_1) AT=0.9n
meas tran en0_v0 FIND v(ze_0) AT=0.9n
meas tran dis1_v0 FIND v(zd_1) AT=0.9n
meas tran dis0_v0 FIND v(zd_0) AT=0.9n
* the end of the run, which the test looks for
echo indep_io deck finished
.endc
.end
