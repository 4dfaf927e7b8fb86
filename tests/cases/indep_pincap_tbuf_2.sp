* ircap_io__tbuf_2 (the project's tri-state driver, cells/), input pin TE_B:
* input capacitance, kit sky130A, corner tt (1.8 V, 25 C)
* An independent check of the pin-capacitance entries ircap writes to Liberty
* for this pin (tests/indep_pincap.test): no line of this deck comes from
* ircap's templates or code.
* Measured: the charge the source driving TE_B delivers over each of its
* linear ramps, divided by the 1.8 V swing (C = Q / V), rising (the driver
* turned off, Z left floating) and falling (turned on, Z driven to A), with
* A = 0 or 1, at two input transitions and two loads on Z.
* Each edge is measured from the settled state before it: the "u" copies
* start with TE_B low (DC) and rise at 1 ns, then fall 10 ns after the rise
* ends; the "d" copies start high and fall at 1 ns, then rise.  Sixteen copies
* of the cell (u/d x two states x two transitions x two loads), each with its
* own source.  The input transition is the 20-80 % time (the cell Liberty's slew
* thresholds, derate 1), so each ramp lasts transition / 0.6.
* Placeholders filled before the run: @PDK_ROOT@, @CELLS@ (the repository's
* cells/ folder), @SLEW1@ @SLEW2@ (s), @LOAD1@ @LOAD2@ (F).
* Run with the kit's spinit copied beside it as .spiceinit.

* models, as the kit ships them, and the cell's own netlist (its sizes in the
* kit's convention: the model library sets scale 1e-6)
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@CELLS@/ircap_io__tbuf_2/ircap_io__tbuf_2.spice"
.temp 25

* the points: input transitions, loads, and the ramps they make
.param s1=@SLEW1@ s2=@SLEW2@ c1=@LOAD1@ c2=@LOAD2@
.param tr1={s1/0.6} tr2={s2/0.6}

* supply; A = 1 for the hi copies
Vpwr vpwr 0 1.8
Va ahi 0 1.8

* copies: u (starts low) or d (starts high), state lo or hi, transition 1 or
* 2, load 1 or 2
* (tbuf_2's pins: A TE_B VGND VNB VPB VPWR Z)
Vulo11 pulo11 0 PULSE(0 1.8 1n {tr1} {tr1} 10n 40n)
Xulo11 0 pulo11 0 0 vpwr vpwr zulo11 ircap_io__tbuf_2
Culo11 zulo11 0 {c1}
Vulo12 pulo12 0 PULSE(0 1.8 1n {tr1} {tr1} 10n 40n)
Xulo12 0 pulo12 0 0 vpwr vpwr zulo12 ircap_io__tbuf_2
Culo12 zulo12 0 {c2}
Vulo21 pulo21 0 PULSE(0 1.8 1n {tr2} {tr2} 10n 40n)
Xulo21 0 pulo21 0 0 vpwr vpwr zulo21 ircap_io__tbuf_2
Culo21 zulo21 0 {c1}
Vulo22 pulo22 0 PULSE(0 1.8 1n {tr2} {tr2} 10n 40n)
Xulo22 0 pulo22 0 0 vpwr vpwr zulo22 ircap_io__tbuf_2
Culo22 zulo22 0 {c2}
Vuhi11 puhi11 0 PULSE(0 1.8 1n {tr1} {tr1} 10n 40n)
Xuhi11 ahi puhi11 0 0 vpwr vpwr zuhi11 ircap_io__tbuf_2
Cuhi11 zuhi11 0 {c1}
Vuhi12 puhi12 0 PULSE(0 1.8 1n {tr1} {tr1} 10n 40n)
Xuhi12 ahi puhi12 0 0 vpwr vpwr zuhi12 ircap_io__tbuf_2
Cuhi12 zuhi12 0 {c2}
Vuhi21 puhi21 0 PULSE(0 1.8 1n {tr2} {tr2} 10n 40n)
Xuhi21 ahi puhi21 0 0 vpwr vpwr zuhi21 ircap_io__tbuf_2
Cuhi21 zuhi21 0 {c1}
Vuhi22 puhi22 0 PULSE(0 1.8 1n {tr2} {tr2} 10n 40n)
Xuhi22 ahi puhi22 0 0 vpwr vpwr zuhi22 ircap_io__tbuf_2
Cuhi22 zuhi22 0 {c2}
Vdlo11 pdlo11 0 PULSE(1.8 0 1n {tr1} {tr1} 10n 40n)
Xdlo11 0 pdlo11 0 0 vpwr vpwr zdlo11 ircap_io__tbuf_2
Cdlo11 zdlo11 0 {c1}
Vdlo12 pdlo12 0 PULSE(1.8 0 1n {tr1} {tr1} 10n 40n)
Xdlo12 0 pdlo12 0 0 vpwr vpwr zdlo12 ircap_io__tbuf_2
Cdlo12 zdlo12 0 {c2}
Vdlo21 pdlo21 0 PULSE(1.8 0 1n {tr2} {tr2} 10n 40n)
Xdlo21 0 pdlo21 0 0 vpwr vpwr zdlo21 ircap_io__tbuf_2
Cdlo21 zdlo21 0 {c1}
Vdlo22 pdlo22 0 PULSE(1.8 0 1n {tr2} {tr2} 10n 40n)
Xdlo22 0 pdlo22 0 0 vpwr vpwr zdlo22 ircap_io__tbuf_2
Cdlo22 zdlo22 0 {c2}
Vdhi11 pdhi11 0 PULSE(1.8 0 1n {tr1} {tr1} 10n 40n)
Xdhi11 ahi pdhi11 0 0 vpwr vpwr zdhi11 ircap_io__tbuf_2
Cdhi11 zdhi11 0 {c1}
Vdhi12 pdhi12 0 PULSE(1.8 0 1n {tr1} {tr1} 10n 40n)
Xdhi12 ahi pdhi12 0 0 vpwr vpwr zdhi12 ircap_io__tbuf_2
Cdhi12 zdhi12 0 {c2}
Vdhi21 pdhi21 0 PULSE(1.8 0 1n {tr2} {tr2} 10n 40n)
Xdhi21 ahi pdhi21 0 0 vpwr vpwr zdhi21 ircap_io__tbuf_2
Cdhi21 zdhi21 0 {c1}
Vdhi22 pdhi22 0 PULSE(1.8 0 1n {tr2} {tr2} 10n 40n)
Xdhi22 ahi pdhi22 0 0 vpwr vpwr zdhi22 ircap_io__tbuf_2
Cdhi22 zdhi22 0 {c2}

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
