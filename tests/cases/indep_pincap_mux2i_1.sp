* sky130_fd_sc_hd__mux2i_1, input pin A0: input capacitance, kit sky130A,
* corner tt (1.8 V, 25 C)
* An independent check of the pin-capacitance entries ircap writes to Liberty
* for this pin (tests/indep_pincap.test): no line of this deck comes from
* ircap's templates or code.
* Measured: the charge the source driving A0 delivers over each of its linear
* ramps, divided by the 1.8 V swing (C = Q / V), in both states of the other
* inputs in which A0 steers Y (S = 0; A1 = 0 or 1), at two input transitions
* and two loads on Y.
* Each edge is measured from the settled state before it: the "u" copies
* start with A0 low (DC) and rise at 1 ns, then fall 10 ns after the rise
* ends; the "d" copies start high and fall at 1 ns, then rise.  Sixteen copies
* of the cell (u/d x two states x two transitions x two loads), each with its
* own source.  The input transition is the 20-80 % time (the kit Liberty's slew
* thresholds, derate 1), so each ramp lasts transition / 0.6.
* Placeholders filled before the run: @PDK_ROOT@, @SLEW1@ @SLEW2@ (s), @LOAD1@
* @LOAD2@ (F).
* Run with the kit's spinit copied beside it as .spiceinit.

* models and the kit's cell netlists, as the kit ships them
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

* the points: input transitions, loads, and the ramps they make
.param s1=@SLEW1@ s2=@SLEW2@ c1=@LOAD1@ c2=@LOAD2@
.param tr1={s1/0.6} tr2={s2/0.6}

* supply; S = 0 and, for the hi copies, A1 = 1
Vpwr vpwr 0 1.8
Vs s 0 0
Va1 a1hi 0 1.8

* copies: u (starts low) or d (starts high), state lo or hi, transition 1 or
* 2, load 1 or 2
* (mux2i_1's pins: A0 A1 S VGND VNB VPB VPWR Y)
Vulo11 pulo11 0 PULSE(0 1.8 1n {tr1} {tr1} 10n 40n)
Xulo11 pulo11 0 s 0 0 vpwr vpwr yulo11 sky130_fd_sc_hd__mux2i_1
Culo11 yulo11 0 {c1}
Vulo12 pulo12 0 PULSE(0 1.8 1n {tr1} {tr1} 10n 40n)
Xulo12 pulo12 0 s 0 0 vpwr vpwr yulo12 sky130_fd_sc_hd__mux2i_1
Culo12 yulo12 0 {c2}
Vulo21 pulo21 0 PULSE(0 1.8 1n {tr2} {tr2} 10n 40n)
Xulo21 pulo21 0 s 0 0 vpwr vpwr yulo21 sky130_fd_sc_hd__mux2i_1
Culo21 yulo21 0 {c1}
Vulo22 pulo22 0 PULSE(0 1.8 1n {tr2} {tr2} 10n 40n)
Xulo22 pulo22 0 s 0 0 vpwr vpwr yulo22 sky130_fd_sc_hd__mux2i_1
Culo22 yulo22 0 {c2}
Vuhi11 puhi11 0 PULSE(0 1.8 1n {tr1} {tr1} 10n 40n)
Xuhi11 puhi11 a1hi s 0 0 vpwr vpwr yuhi11 sky130_fd_sc_hd__mux2i_1
Cuhi11 yuhi11 0 {c1}
Vuhi12 puhi12 0 PULSE(0 1.8 1n {tr1} {tr1} 10n 40n)
Xuhi12 puhi12 a1hi s 0 0 vpwr vpwr yuhi12 sky130_fd_sc_hd__mux2i_1
Cuhi12 yuhi12 0 {c2}
Vuhi21 puhi21 0 PULSE(0 1.8 1n {tr2} {tr2} 10n 40n)
Xuhi21 puhi21 a1hi s 0 0 vpwr vpwr yuhi21 sky130_fd_sc_hd__mux2i_1
Cuhi21 yuhi21 0 {c1}
Vuhi22 puhi22 0 PULSE(0 1.8 1n {tr2} {tr2} 10n 40n)
Xuhi22 puhi22 a1hi s 0 0 vpwr vpwr yuhi22 sky130_fd_sc_hd__mux2i_1
Cuhi22 yuhi22 0 {c2}
Vdlo11 pdlo11 0 PULSE(1.8 0 1n {tr1} {tr1} 10n 40n)
Xdlo11 pdlo11 0 s 0 0 vpwr vpwr ydlo11 sky130_fd_sc_hd__mux2i_1
Cdlo11 ydlo11 0 {c1}
Vdlo12 pdlo12 0 PULSE(1.8 0 1n {tr1} {tr1} 10n 40n)
Xdlo12 pdlo12 0 s 0 0 vpwr vpwr ydlo12 sky130_fd_sc_hd__mux2i_1
Cdlo12 ydlo12 0 {c2}
Vdlo21 pdlo21 0 PULSE(1.8 0 1n {tr2} {tr2} 10n 40n)
Xdlo21 pdlo21 0 s 0 0 vpwr vpwr ydlo21 sky130_fd_sc_hd__mux2i_1
Cdlo21 ydlo21 0 {c1}
Vdlo22 pdlo22 0 PULSE(1.8 0 1n {tr2} {tr2} 10n 40n)
Xdlo22 pdlo22 0 s 0 0 vpwr vpwr ydlo22 sky130_fd_sc_hd__mux2i_1
Cdlo22 ydlo22 0 {c2}
Vdhi11 pdhi11 0 PULSE(1.8 0 1n {tr1} {tr1} 10n 40n)
Xdhi11 pdhi11 a1hi s 0 0 vpwr vpwr ydhi11 sky130_fd_sc_hd__mux2i_1
Cdhi11 ydhi11 0 {c1}
Vdhi12 pdhi12 0 PULSE(1.8 0 1n {tr1} {tr1} 10n 40n)
Xdhi12 pdhi12 a1hi s 0 0 vpwr vpwr ydhi12 sky130_fd_sc_hd__mux2i_1
Cdhi12 ydhi12 0 {c2}
Vdhi21 pdhi21 0 PULSE(1.8 0 1n {tr2} {tr2} 10n 40n)
Xdhi21 pdhi21 a1hi s 0 0 vpwr vpwr ydhi21 sky130_fd_sc_hd__mux2i_1
Cdhi21 ydhi21 0 {c1}
Vdhi22 pdhi22 0 PULSE(1.8 0 1n {tr2} {tr2} 10n 40n)
Xdhi22 pdhi22 a1hi s 0 0 vpwr vpwr ydhi22 sky130_fd_sc_hd__mux2i_1
Cdhi22 ydhi22 0 {c2}

* 20 ns: the slower copies' second edge ends at 16 ns.  Steps of at most
* 0.5 ps (30 a ramp of the faster transition).
.tran 0.1p 20n 0 0.5p

* charge over each ramp (first edge from 1 ns, second from 11 ns + ramp);
* the source's current is negative while it drives charge into the pin
.meas tran q_r_ulo11 integ i(Vulo11) from=1n to={1n+tr1}
.meas tran q_f_ulo11 integ i(Vulo11) from={11n+tr1} to={11n+2*tr1}
.meas tran q_r_ulo12 integ i(Vulo12) from=1n to={1n+tr1}
.meas tran q_f_ulo12 integ i(Vulo12) from={11n+tr1} to={11n+2*tr1}
.meas tran q_r_ulo21 integ i(Vulo21) from=1n to={1n+tr2}
.meas tran q_f_ulo21 integ i(Vulo21) from={11n+tr2} to={11n+2*tr2}
.meas tran q_r_ulo22 integ i(Vulo22) from=1n to={1n+tr2}
.meas tran q_f_ulo22 integ i(Vulo22) from={11n+tr2} to={11n+2*tr2}
.meas tran q_r_uhi11 integ i(Vuhi11) from=1n to={1n+tr1}
.meas tran q_f_uhi11 integ i(Vuhi11) from={11n+tr1} to={11n+2*tr1}
.meas tran q_r_uhi12 integ i(Vuhi12) from=1n to={1n+tr1}
.meas tran q_f_uhi12 integ i(Vuhi12) from={11n+tr1} to={11n+2*tr1}
.meas tran q_r_uhi21 integ i(Vuhi21) from=1n to={1n+tr2}
.meas tran q_f_uhi21 integ i(Vuhi21) from={11n+tr2} to={11n+2*tr2}
.meas tran q_r_uhi22 integ i(Vuhi22) from=1n to={1n+tr2}
.meas tran q_f_uhi22 integ i(Vuhi22) from={11n+tr2} to={11n+2*tr2}
.meas tran q_f_dlo11 integ i(Vdlo11) from=1n to={1n+tr1}
.meas tran q_r_dlo11 integ i(Vdlo11) from={11n+tr1} to={11n+2*tr1}
.meas tran q_f_dlo12 integ i(Vdlo12) from=1n to={1n+tr1}
.meas tran q_r_dlo12 integ i(Vdlo12) from={11n+tr1} to={11n+2*tr1}
.meas tran q_f_dlo21 integ i(Vdlo21) from=1n to={1n+tr2}
.meas tran q_r_dlo21 integ i(Vdlo21) from={11n+tr2} to={11n+2*tr2}
.meas tran q_f_dlo22 integ i(Vdlo22) from=1n to={1n+tr2}
.meas tran q_r_dlo22 integ i(Vdlo22) from={11n+tr2} to={11n+2*tr2}
.meas tran q_f_dhi11 integ i(Vdhi11) from=1n to={1n+tr1}
.meas tran q_r_dhi11 integ i(Vdhi11) from={11n+tr1} to={11n+2*tr1}
.meas tran q_f_dhi12 integ i(Vdhi12) from=1n to={1n+tr1}
.meas tran q_r_dhi12 integ i(Vdhi12) from={11n+tr1} to={11n+2*tr1}
.meas tran q_f_dhi21 integ i(Vdhi21) from=1n to={1n+tr2}
.meas tran q_r_dhi21 integ i(Vdhi21) from={11n+tr2} to={11n+2*tr2}
.meas tran q_f_dhi22 integ i(Vdhi22) from=1n to={1n+tr2}
.meas tran q_r_dhi22 integ i(Vdhi22) from={11n+tr2} to={11n+2*tr2}

* one thread (ngspice's default is two)
.control
set num_threads=1
.endc
.end
