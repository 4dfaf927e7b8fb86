# Figures not yet met

Written by `tclsh scripts/not_met.tcl -write` from the rows it declares and the committed
reports (the measured column is read, never typed); CI prints this file at its end.  A row
leaves only when its figure is met by a test or a report that CI or a committed report shows.
No release is tagged while this list holds a row.

| # | what | bound | measured | measured by | issue |
|---|---|---|---|---|---|
| 1 | sky130 shipped cells, plain netlist, median \|error\| against the kit, every corner | 25 % | 30.3 % tt, 35.0 % ss, 31.4 % ff | `bin/ircap run scripts/report_tran.tcl` | 3 |
| 2 | routed path with receiver models against ngspice at the driver input | within 3 %, not worse than NLDM | OpenSTA ccs_ceff with rxhys_1's CCS vectors, receiver library (max paths) 0.87 % against NLDM-only 0.45 % (dmp_ceff_elmore: 0.60 %; min paths 0.65 %, ngspice inside min..max 6/6), ngspice playback receiver model 0.09 % (NLDM C 0.86 %) (bound 3 %, not worse than NLDM: MISSED: OpenSTA 3.1.0 uses no receiver table, x10 moves 0 ps) | `bin/ircap run scripts/report_receiver.tcl` | 16 |
| 3 | CCS: path delay and pad transition from OpenSTA ccs_ceff against ngspice, every route and load | delay 5 %, transition 10 % (goal 2 %/5 %), not worse than NLDM | worst delay 10.59 %, transition 41.06 % over 36 rows, worse than NLDM in 35 of 72 figures; OpenSTA 3.1's ccs_ceff far end is 2^(-t/tau), not one pole's e^(-t/tau) (minimal case: slew +27.12% at tau = T); the same calculation with e^(-t/tau): delay 3.74 %, transition 13.64 % (reports/ccs.txt) | `bin/ircap run scripts/report_ccs.tcl -out reports/ccs.txt` | 18 |

Met, and so off the list (the test or report that shows each):
- whole shipped set, tran, tt+ss+ff, plain+extracted, -jobs 8: wall with the model subset against the full section (12): 7.1x: 29.81 s with the whole section, 4.20 s with the subset (reports/speed.txt section 3)
- analysis share: sum of ngspice analysis time / sum of elapsed time, tran (stated for AC and timing) (12): tran 0.79 (reports/speed.txt section 4, with AC and timing stated)
- batched sessions against one ngspice process a measurement, 8 workers (12): stated: -jobs 1 batched 3.53 s, per-measurement 5.81 s; -jobs 8 batched 0.88 s, per-measurement 1.04 s
- scaling of the whole set from 1 to 8 workers (12): 6.14x at 8 workers (reports/speed.txt section 5)
- identity of the subset and the full section, one cell per kit and method (tran, AC, timing) (12): tests/models.test: 6 identity tests (tran, AC, timing on sky130A and ihp-sg13g2)
- test suite wall time on 2 cores, before and after the subset (12): stated: 731.0 s whole section, 226.1 s subset, 2 cores (reports/suite_time.txt)
- SG13G2 shipped cells, extracted netlists, median |error| against the kit at typ/slow/fast (17): 9.9 % tt, 8.8 % ss, 9.6 % ff (reports/ihp_sg13g2.txt, devices with pre_layout=0; 23.6 % at tt with the models' default pre_layout=1)
- SG13G2 I/O cells: transient (held) against AC, worst per pin, three corners (17): worst 0.80 % tt, 1.16 % ss, 0.62 % ff (both second methods, reports/iocells_sg13.txt); exceptions with a measured reason: lrbuf_1/A (the pin conducts: its charge against the edge rate) tt/ss/ff
- SG13G2 I/O cells: NLDM arcs off-grid (17): tt delay 4.93 % (direct 695 ps, off by -34.3 ps), transition 3.77 %; ss delay 4.60 % (direct 1243 ps, off by -57.2 ps), transition 4.41 %; ff delay 4.76 % (direct 365 ps, off by -17.4 ps), transition 4.05 % (reports/timing_sg13_*.txt); a delay near zero judged against its floor (findings.tcl tol delay_floor)
- files in lib/ircap (19): none over 700 lines (tests/style.test)
- procs in lib/ircap (19): none over 80 lines (tests/style.test)
- duplicates inside lib/ (19): no pairs of 6 or more lines in lib/
- `help` in bin/ircap run lists every user command with its synopsis (19): help lists every command (tests/style.test runs it through bin/ircap run)
- the reports regenerated after the split (19): regenerated with the split; no figure changed by it (the closing note of issue 19)
- sg13g2_io cells: pin capacitance against the kit, typ/slow/fast (20): plain 6.7 % tt, 5.0 % ss, 8.1 % ff; extracted 19.1 % tt, 15.7 % ss, 21.7 % ff (reports/kit_io_sg13g2.txt; the pads' layout share in its section 4)
- sg13g2_io cells: arc tables against the kit's (20): tt median 8.0 %, worst 3984.4 %; ss median 8.1 %, worst 229.5 %; ff median 8.5 %, worst 1301.9 % (reports/kit_io_sg13g2.txt section 5)
- two supply domains visible in decks in tests/cases (one deck per cell kind) (20): tests/cases/kitio_*.sp: 4 decks (input, output, tri-state, bidirectional pad), vdd and iovdd sources; tests/kitio.test compares them
- Liberty of the ten sg13g2_io cells read by OpenSTA; pad to 10 pF path against ngspice (20): OpenSTA warnings 0; path worst 1.7 % (reports/kit_io_sg13g2.txt section 7)
- the landing check covers one sg13g2_io cell (20): tests/landing.test landing-4.1 (sg13g2_IOPadTriOut16mA, typ, against the kit's I/O Liberty)
