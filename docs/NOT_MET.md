# What is not met

Written by `tclsh scripts/not_met.tcl -write` after a full test run; CI prints it with its row
count and fails when it is stale.  Every row: a model that misses its bound and is left out of
what ircap writes (lib/ircap/claims.tcl, or named by the report of the run that left it out), a
figure not met, or a part of the specification not built.  The measured column is read from a
committed report or from the tests of this CI run, never typed; a missing report or line reads
"not measured" and the row stays.  No release is tagged while this list holds a row.

| # | kind | what | bound | measured | measured by | issue |
|---|---|---|---|---|---|---|
| 1 | left out | sky130 shipped cells, plain netlists (no wiring): pin capacitance median against the kit | median 25 % | plain 30.3 % tt, 35.0 % ss, 31.4 % ff (reports/tran_kit_agreement.txt); the audit gives no verdict on a plain view (findings-3.3: the Miller cause shows in the evidence only) | `bin/ircap run scripts/report_tran.tcl` | 26 |
| 2 | left out | sg13g2_io cells, extracted netlists: pin capacitance median against the kit's I/O Liberty | median 10 % | extracted all pins 19.0 % tt, 15.7 % ss, 21.7 % ff; core pins 18.7 % tt, 15.3 % ss, 17.7 % ff (reports/kit_io_sg13g2.txt) | `bin/ircap run scripts/report_kit_io.tcl` | 26 |
| 3 | left out | sg13g2_io pad pins (the pin pad, on the iovdd supply), plain and extracted: capacitance against the kit's I/O Liberty | median 10 % | plain 32.9 % tt, 31.6 % ss, 34.5 % ff; extracted 34.5 % tt, 36.2 % ss, 34.0 % ff (reports/kit_io_sg13g2.txt) | `bin/ircap run scripts/report_kit_io.tcl` | 26 |
| 4 | left out | the level-restoring buffer's input lrbuf_1/A (sky130 and SG13G2): held capacitance, the transient against AC and the quasi-static ramps | 5 % | sky130 tt 79.2 %, SG13G2 tt 79.2 %, SG13G2 ss 87.9 %, SG13G2 ff 65.1 %: AC and the quasi-static ramps agree, the transient differs (the pin conducts: a keeper whose charge depends on the edge rate) (reports/ac_miller.txt, reports/iocells_sg13.txt); the audit gives it no verdict (faults planted on it are not found: findings_sg13-0.1, 1.1, 1.2) | `bin/ircap run scripts/report_ac.tcl -out reports/ac_miller.txt; bin/ircap run scripts/report_iocells_sg13.tcl` | 26 |
| 5 | left out | CCS driver vectors (output_current_rise/fall): OpenSTA ccs_ceff on the routed path against ngspice | delay 5 %, transition 10 %, not worse than NLDM | worst delay 10.59 %, transition 41.06 % over 36 rows, worse than NLDM in 34 of 72 figures; OpenSTA 3.1's ccs_ceff far end is 2^(-t/tau), not one pole's e^(-t/tau) (minimal case: slew +27.12% at tau = T); the same calculation with e^(-t/tau): delay 3.74 %, transition 13.64 % (reports/ccs.txt) | `bin/ircap run scripts/report_ccs.tcl -out reports/ccs.txt` | 18 |
| 6 | left out | sky130 hd every cell, every arc, ss, extracted netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 10 % | ebufn_2 A->Z combinational positive_unate ss extracted fall 18.6 %, ebufn_2 TE_B->Z three_state_enable negative_unate ss extracted fall 21.5 %, ebufn_2 TE_B->Z three_state_disable positive_unate ss extracted fall 39.8 %, mux2i_1 A0->Y combinational negative_unate ss extracted fall 37.9 %, mux2i_1 A1->Y combinational negative_unate ss extracted fall 37.7 %, mux2i_1 S->Y combinational negative_unate ss extracted fall 39.7 %, mux2i_1 S->Y combinational positive_unate ss extracted fall 36.2 %, a2bb2o_1 A1_N->X combinational negative_unate ss extracted fall 41.5 %, a2bb2o_1 A2_N->X combinational negative_unate ss extracted fall 41.4 %, a2bb2o_1 B1->X combinational positive_unate ss extracted fall 20.1 %, a2bb2o_1 B2->X combinational positive_unate ss extracted fall 20.1 %, fa_1 A->COUT combinational positive_unate ss extracted fall 19.4 %, fa_1 B->COUT combinational positive_unate ss extracted fall 19.5 %, fa_1 CIN->COUT combinational positive_unate ss extracted fall 19.6 %, fa_1 A->SUM combinational positive_unate ss extracted fall 22.6 %, fa_1 A->SUM combinational negative_unate ss extracted fall 22.7 %, fa_1 B->SUM combinational positive_unate ss extracted fall 21.5 %, fa_1 B->SUM combinational negative_unate ss extracted fall 22.9 %, fa_1 CIN->SUM combinational positive_unate ss extracted fall 21.1 %, fa_1 CIN->SUM combinational negative_unate ss extracted fall 23.3 %, clkbuf_8 A->X combinational positive_unate ss extracted fall 13.0 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 7 | left out | sky130 hd a2bb2o_1, every arc, ff, extracted netlist, both edges: timing tables against the kit's | median 10 % | a2bb2o_1 A1_N->X combinational negative_unate ff extracted rise 23.0 %, a2bb2o_1 A1_N->X combinational negative_unate ff extracted fall 17.0 %, a2bb2o_1 A2_N->X combinational negative_unate ff extracted rise 23.0 %, a2bb2o_1 A2_N->X combinational negative_unate ff extracted fall 19.2 %, a2bb2o_1 B1->X combinational positive_unate ff extracted rise 23.5 %, a2bb2o_1 B1->X combinational positive_unate ff extracted fall 14.0 %, a2bb2o_1 B2->X combinational positive_unate ff extracted rise 23.5 %, a2bb2o_1 B2->X combinational positive_unate ff extracted fall 12.4 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 8 | left out | sky130 hd a2bb2o_1, every arc, tt, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | a2bb2o_1 A1_N->X combinational negative_unate tt extracted rise 10.2 %, a2bb2o_1 A2_N->X combinational negative_unate tt extracted rise 10.5 %, a2bb2o_1 B1->X combinational positive_unate tt extracted rise 10.7 %, a2bb2o_1 B2->X combinational positive_unate tt extracted rise 10.7 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 9 | left out | sky130 hd a2bb2o_1, A1_N->X combinational negative_unate, tt, extracted netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 10 % | a2bb2o_1 A1_N->X combinational negative_unate tt extracted fall 17.3 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 10 | left out | sky130 hd a2bb2o_1, A2_N->X combinational negative_unate, tt, extracted netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 10 % | a2bb2o_1 A2_N->X combinational negative_unate tt extracted fall 16.4 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 11 | left out | sky130 hd clkbuf_8, A->X combinational positive_unate, ff, extracted netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 10 % | clkbuf_8 A->X combinational positive_unate ff extracted fall 11.0 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 12 | left out | sky130 hd clkbuf_8, A->X combinational positive_unate, ss, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | clkbuf_8 A->X combinational positive_unate ss extracted rise 26.9 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 13 | left out | sky130 hd clkbuf_8, A->X combinational positive_unate, tt, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | clkbuf_8 A->X combinational positive_unate tt extracted rise 16.5 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 14 | left out | sky130 hd ebufn_2, every arc, tt, ss and ff, extracted netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 10 % | ebufn_2 A->Z combinational positive_unate tt extracted fall 14.2 %, ebufn_2 TE_B->Z three_state_enable negative_unate tt extracted fall 15.5 %, ebufn_2 TE_B->Z three_state_disable positive_unate tt extracted fall 49.3 %, ebufn_2 A->Z combinational positive_unate ss extracted fall 18.6 %, ebufn_2 TE_B->Z three_state_enable negative_unate ss extracted fall 21.5 %, ebufn_2 TE_B->Z three_state_disable positive_unate ss extracted fall 39.8 %, ebufn_2 A->Z combinational positive_unate ff extracted fall 19.1 %, ebufn_2 TE_B->Z three_state_enable negative_unate ff extracted fall 18.5 %, ebufn_2 TE_B->Z three_state_disable positive_unate ff extracted fall 52.1 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 15 | left out | sky130 hd ebufn_2, A->Z combinational positive_unate, tt, ss and ff, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | ebufn_2 A->Z combinational positive_unate tt extracted rise 13.4 %, ebufn_2 A->Z combinational positive_unate ss extracted rise 18.8 %, ebufn_2 A->Z combinational positive_unate ff extracted rise 21.7 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 16 | left out | sky130 hd ebufn_2, TE_B->Z three_state_disable positive_unate, ss, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | ebufn_2 TE_B->Z three_state_disable positive_unate ss extracted rise 17.3 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 17 | left out | sky130 hd ebufn_2, TE_B->Z three_state_enable negative_unate, tt, ss and ff, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | ebufn_2 TE_B->Z three_state_enable negative_unate tt extracted rise 11.8 %, ebufn_2 TE_B->Z three_state_enable negative_unate ss extracted rise 15.6 %, ebufn_2 TE_B->Z three_state_enable negative_unate ff extracted rise 16.8 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 18 | left out | sky130 hd fa_1, every arc, ff, extracted netlist, both edges: timing tables against the kit's | median 10 % | fa_1 A->COUT combinational positive_unate ff extracted rise 22.6 %, fa_1 A->COUT combinational positive_unate ff extracted fall 12.9 %, fa_1 B->COUT combinational positive_unate ff extracted rise 23.4 %, fa_1 B->COUT combinational positive_unate ff extracted fall 23.4 %, fa_1 CIN->COUT combinational positive_unate ff extracted rise 23.3 %, fa_1 CIN->COUT combinational positive_unate ff extracted fall 15.3 %, fa_1 A->SUM combinational positive_unate ff extracted rise 22.7 %, fa_1 A->SUM combinational positive_unate ff extracted fall 24.9 %, fa_1 A->SUM combinational negative_unate ff extracted rise 23.0 %, fa_1 A->SUM combinational negative_unate ff extracted fall 19.2 %, fa_1 B->SUM combinational positive_unate ff extracted rise 22.0 %, fa_1 B->SUM combinational positive_unate ff extracted fall 31.9 %, fa_1 B->SUM combinational negative_unate ff extracted rise 24.5 %, fa_1 B->SUM combinational negative_unate ff extracted fall 22.4 %, fa_1 CIN->SUM combinational positive_unate ff extracted rise 21.7 %, fa_1 CIN->SUM combinational positive_unate ff extracted fall 36.7 %, fa_1 CIN->SUM combinational negative_unate ff extracted rise 22.5 %, fa_1 CIN->SUM combinational negative_unate ff extracted fall 21.7 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 19 | left out | sky130 hd fa_1, A->COUT combinational positive_unate, tt, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | fa_1 A->COUT combinational positive_unate tt extracted rise 10.5 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 20 | left out | sky130 hd fa_1, A->SUM combinational negative_unate, tt, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | fa_1 A->SUM combinational negative_unate tt extracted rise 10.2 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 21 | left out | sky130 hd fa_1, A->SUM combinational positive_unate, ss, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | fa_1 A->SUM combinational positive_unate ss extracted rise 13.9 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 22 | left out | sky130 hd fa_1, B->SUM combinational negative_unate, tt, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | fa_1 B->SUM combinational negative_unate tt extracted rise 10.6 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 23 | left out | sky130 hd fa_1, B->SUM combinational positive_unate, ss, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | fa_1 B->SUM combinational positive_unate ss extracted rise 18.8 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 24 | left out | sky130 hd fa_1, CIN->SUM combinational negative_unate, tt, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | fa_1 CIN->SUM combinational negative_unate tt extracted rise 10.2 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 25 | left out | sky130 hd fa_1, CIN->SUM combinational positive_unate, ss, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | fa_1 CIN->SUM combinational positive_unate ss extracted rise 20.3 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 26 | left out | sky130 hd mux2i_1, every arc, ff, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | mux2i_1 A0->Y combinational negative_unate ff extracted rise 16.2 %, mux2i_1 A1->Y combinational negative_unate ff extracted rise 13.5 %, mux2i_1 S->Y combinational negative_unate ff extracted rise 19.0 %, mux2i_1 S->Y combinational positive_unate ff extracted rise 17.6 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 27 | left out | sky130 hd mux2i_1, A0->Y combinational negative_unate, tt, ss and ff, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | mux2i_1 A0->Y combinational negative_unate tt extracted rise 10.4 %, mux2i_1 A0->Y combinational negative_unate ss extracted rise 11.0 %, mux2i_1 A0->Y combinational negative_unate ff extracted rise 16.2 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 28 | left out | sky130 hd mux2i_1, A0->Y combinational negative_unate, ff, extracted netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 10 % | mux2i_1 A0->Y combinational negative_unate ff extracted fall 19.2 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 29 | left out | sky130 hd mux2i_1, A1->Y combinational negative_unate, tt, ss and ff, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | mux2i_1 A1->Y combinational negative_unate tt extracted rise 12.4 %, mux2i_1 A1->Y combinational negative_unate ss extracted rise 18.2 %, mux2i_1 A1->Y combinational negative_unate ff extracted rise 13.5 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 30 | left out | sky130 hd mux2i_1, A1->Y combinational negative_unate, ff, extracted netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 10 % | mux2i_1 A1->Y combinational negative_unate ff extracted fall 20.7 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 31 | left out | sky130 hd mux2i_1, S->Y combinational positive_unate, ff, extracted netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 10 % | mux2i_1 S->Y combinational positive_unate ff extracted fall 13.8 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 32 | left out | sky130 hd mux2i_1, S->Y combinational positive_unate, ss, extracted netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 10 % | mux2i_1 S->Y combinational positive_unate ss extracted rise 18.8 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 33 | left out | sky130 hd a2bb2o_1, every arc, ss, plain netlist, both edges: timing tables against the kit's | median 25 % | a2bb2o_1 A1_N->X combinational negative_unate ss plain rise 31.6 %, a2bb2o_1 A1_N->X combinational negative_unate ss plain fall 99.9 %, a2bb2o_1 A2_N->X combinational negative_unate ss plain rise 30.7 %, a2bb2o_1 A2_N->X combinational negative_unate ss plain fall 106.2 %, a2bb2o_1 B1->X combinational positive_unate ss plain rise 30.5 %, a2bb2o_1 B1->X combinational positive_unate ss plain fall 39.2 %, a2bb2o_1 B2->X combinational positive_unate ss plain rise 30.7 %, a2bb2o_1 B2->X combinational positive_unate ss plain fall 43.8 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 34 | left out | sky130 hd a2bb2o_1, A1_N->X combinational negative_unate, tt, plain netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 25 % | a2bb2o_1 A1_N->X combinational negative_unate tt plain fall 69.4 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 35 | left out | sky130 hd a2bb2o_1, A2_N->X combinational negative_unate, tt, plain netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 25 % | a2bb2o_1 A2_N->X combinational negative_unate tt plain fall 74.1 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 36 | left out | sky130 hd clkbuf_8, A->X combinational positive_unate, ss, plain netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 25 % | clkbuf_8 A->X combinational positive_unate ss plain rise 40.8 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 37 | left out | sky130 hd clkbuf_8, A->X combinational positive_unate, tt, plain netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 25 % | clkbuf_8 A->X combinational positive_unate tt plain rise 29.3 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 38 | left out | sky130 hd ebufn_2, every arc, ss, plain netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 25 % | ebufn_2 A->Z combinational positive_unate ss plain fall 30.5 %, ebufn_2 TE_B->Z three_state_enable negative_unate ss plain fall 33.2 %, ebufn_2 TE_B->Z three_state_disable positive_unate ss plain fall 50.4 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 39 | left out | sky130 hd ebufn_2, TE_B->Z three_state_disable positive_unate, tt, ss and ff, plain netlist, both edges: timing tables against the kit's | median 25 % | ebufn_2 TE_B->Z three_state_disable positive_unate tt plain rise 55.6 %, ebufn_2 TE_B->Z three_state_disable positive_unate tt plain fall 64.5 %, ebufn_2 TE_B->Z three_state_disable positive_unate ss plain rise 71.7 %, ebufn_2 TE_B->Z three_state_disable positive_unate ss plain fall 50.4 %, ebufn_2 TE_B->Z three_state_disable positive_unate ff plain rise 50.7 %, ebufn_2 TE_B->Z three_state_disable positive_unate ff plain fall 50.1 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 40 | left out | sky130 hd fa_1, every arc, ss, plain netlist, both edges: timing tables against the kit's | median 25 % | fa_1 A->COUT combinational positive_unate ss plain rise 42.3 %, fa_1 A->COUT combinational positive_unate ss plain fall 67.0 %, fa_1 B->COUT combinational positive_unate ss plain rise 41.9 %, fa_1 B->COUT combinational positive_unate ss plain fall 55.9 %, fa_1 CIN->COUT combinational positive_unate ss plain rise 40.8 %, fa_1 CIN->COUT combinational positive_unate ss plain fall 55.2 %, fa_1 A->SUM combinational positive_unate ss plain rise 41.5 %, fa_1 A->SUM combinational positive_unate ss plain fall 60.6 %, fa_1 A->SUM combinational negative_unate ss plain rise 43.0 %, fa_1 A->SUM combinational negative_unate ss plain fall 62.1 %, fa_1 B->SUM combinational positive_unate ss plain rise 48.7 %, fa_1 B->SUM combinational positive_unate ss plain fall 57.5 %, fa_1 B->SUM combinational negative_unate ss plain rise 35.8 %, fa_1 B->SUM combinational negative_unate ss plain fall 66.6 %, fa_1 CIN->SUM combinational positive_unate ss plain rise 50.5 %, fa_1 CIN->SUM combinational positive_unate ss plain fall 54.0 %, fa_1 CIN->SUM combinational negative_unate ss plain rise 35.3 %, fa_1 CIN->SUM combinational negative_unate ss plain fall 65.7 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 41 | left out | sky130 hd fa_1, A->COUT combinational positive_unate, tt, plain netlist, both edges: timing tables against the kit's | median 25 % | fa_1 A->COUT combinational positive_unate tt plain rise 27.2 %, fa_1 A->COUT combinational positive_unate tt plain fall 37.2 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 42 | left out | sky130 hd fa_1, A->SUM combinational negative_unate, tt, ss and ff, plain netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 25 % | fa_1 A->SUM combinational negative_unate tt plain fall 35.2 %, fa_1 A->SUM combinational negative_unate ss plain fall 62.1 %, fa_1 A->SUM combinational negative_unate ff plain fall 28.9 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 43 | left out | sky130 hd fa_1, A->SUM combinational negative_unate, tt, plain netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 25 % | fa_1 A->SUM combinational negative_unate tt plain rise 29.5 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 44 | left out | sky130 hd fa_1, A->SUM combinational positive_unate, tt, plain netlist, both edges: timing tables against the kit's | median 25 % | fa_1 A->SUM combinational positive_unate tt plain rise 26.2 %, fa_1 A->SUM combinational positive_unate tt plain fall 30.3 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 45 | left out | sky130 hd fa_1, B->COUT combinational positive_unate, tt, plain netlist, both edges: timing tables against the kit's | median 25 % | fa_1 B->COUT combinational positive_unate tt plain rise 27.5 %, fa_1 B->COUT combinational positive_unate tt plain fall 28.7 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 46 | left out | sky130 hd fa_1, B->SUM combinational negative_unate, tt, plain netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 25 % | fa_1 B->SUM combinational negative_unate tt plain fall 36.8 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 47 | left out | sky130 hd fa_1, B->SUM combinational positive_unate, tt, plain netlist, both edges: timing tables against the kit's | median 25 % | fa_1 B->SUM combinational positive_unate tt plain rise 32.3 %, fa_1 B->SUM combinational positive_unate tt plain fall 27.4 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 48 | left out | sky130 hd fa_1, CIN->COUT combinational positive_unate, tt, plain netlist, both edges: timing tables against the kit's | median 25 % | fa_1 CIN->COUT combinational positive_unate tt plain rise 26.3 %, fa_1 CIN->COUT combinational positive_unate tt plain fall 29.5 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 49 | left out | sky130 hd fa_1, CIN->SUM combinational negative_unate, tt, plain netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 25 % | fa_1 CIN->SUM combinational negative_unate tt plain fall 36.4 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 50 | left out | sky130 hd fa_1, CIN->SUM combinational positive_unate, tt, plain netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 25 % | fa_1 CIN->SUM combinational positive_unate tt plain rise 32.3 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 51 | left out | sky130 hd mux2i_1, every arc, ss, plain netlist, fall edge (cell_fall, fall_transition): timing tables against the kit's | median 25 % | mux2i_1 A0->Y combinational negative_unate ss plain fall 44.7 %, mux2i_1 A1->Y combinational negative_unate ss plain fall 49.9 %, mux2i_1 S->Y combinational negative_unate ss plain fall 52.9 %, mux2i_1 S->Y combinational positive_unate ss plain fall 44.3 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 52 | left out | sky130 hd mux2i_1, A1->Y combinational negative_unate, ss, plain netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 25 % | mux2i_1 A1->Y combinational negative_unate ss plain rise 26.0 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 53 | left out | sky130 hd mux2i_1, S->Y combinational positive_unate, ss, plain netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 25 % | mux2i_1 S->Y combinational positive_unate ss plain rise 52.6 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 54 | left out | sky130 hd mux2i_1, S->Y combinational positive_unate, tt, plain netlist, rise edge (cell_rise, rise_transition): timing tables against the kit's | median 25 % | mux2i_1 S->Y combinational positive_unate tt plain rise 26.6 % (reports/timing_kit_sky130.txt) | `bin/ircap run scripts/report_timing_kit.tcl` | 27 |
| 55 | left out | receiver models: a pin's pin-based receiver_capacitance form, or every form, that misses the off-grid bound (char_receiver leaves it out) | 5 % | pin-based receiver_capacitance (misses 5 %): a2bb2o_1/A1_N 5.11 %, mux2i_1/A0 22.79 %, mux2i_1/A1 25.88 %, lrbuf_1/A 32.29 %, tbuf_8/A 5.36 % (receiver_models); every receiver form (both miss 5 %): none (receiver_models) | `bin/ircap run scripts/report_receiver.tcl -out reports/receiver_models.txt` | 16 |
| 56 | left out | SG13G2 I/O cells' NLDM tables whose off-grid check misses (char_timing leaves them out) | worst 5 % | ircap_sg13__tbuf_4 TE_B->Z three_state_enable cell_rise: off-grid worst 16.81 % (bound 5 %) (timing_sg13_tt); ircap_sg13__tbuf_4 TE_B->Z three_state_enable rise_transition: off-grid worst 3.29 % (bound 5 %), with cell_rise (its edge's other table) (timing_sg13_tt); ircap_sg13__tbuf_8 TE_B->Z three_state_enable cell_rise: off-grid worst 8.57 % (bound 5 %) (timing_sg13_tt); ircap_sg13__tbuf_8 TE_B->Z three_state_enable rise_transition: off-grid worst 3.67 % (bound 5 %), with cell_rise (its edge's other table) (timing_sg13_tt); ircap_sg13__tbuf_2 TE_B->Z three_state_enable cell_rise: off-grid worst 59.05 % (bound 5 %) (timing_sg13_ff); ircap_sg13__tbuf_2 TE_B->Z three_state_enable rise_transition: off-grid worst 3.10 % (bound 5 %), with cell_rise (its edge's other table) (timing_sg13_ff); ircap_sg13__tbuf_4 TE_B->Z three_state_enable cell_rise: off-grid worst 30.57 % (bound 5 %) (timing_sg13_ff); ircap_sg13__tbuf_4 TE_B->Z three_state_enable rise_transition: off-grid worst 3.44 % (bound 5 %), with cell_rise (its edge's other table) (timing_sg13_ff); ircap_sg13__tbuf_8 TE_B->Z three_state_enable cell_rise: off-grid worst 38.52 % (bound 5 %) (timing_sg13_ff); ircap_sg13__tbuf_8 TE_B->Z three_state_enable rise_transition: off-grid worst 3.62 % (bound 5 %), with cell_rise (its edge's other table) (timing_sg13_ff) | `bin/ircap run scripts/report_timing.tcl -set sg13 -corner C` | 17 |
| 57 | not met | the audit's value tolerance holds ircap's spread on each kit's own library at tt (so that no kit pin is called wrong) | spread within the tolerance | tolerance 11 %; worst at tt: sky130_fd_sc_hd 11.1 % (sdfxtp_1/SCE), sg13g2_stdcell 22.0 % (sg13g2_sdfrbpq_1/SCD) (reports/tran_kit_agreement.txt, reports/ihp_sg13g2.txt) | `bin/ircap run scripts/measure_tol.tcl` | 26 |
| 58 | not met | routed path with receiver models against ngspice at the driver input | within 3 %, not worse than NLDM | OpenSTA ccs_ceff with rxhys_1's CCS vectors, receiver library (max paths) 0.87 % against NLDM-only 0.45 % (dmp_ceff_elmore: 0.60 %; min paths 0.65 %, ngspice inside min..max 6/6), ngspice playback receiver model 0.09 % (NLDM C 0.86 %) (bound 3 %, not worse than NLDM: MISSED: OpenSTA 3.1.0 uses no receiver table, x10 moves 0 ps) | `bin/ircap run scripts/report_receiver.tcl -out reports/receiver_models.txt` | 16 |
| 59 | not met | NLDM (dmp_ceff_elmore) path to the pad on the 1x and 5x pad routes against ngspice | timed paths 10 % | delay 27.35 %, transition 10.74 % over the 1x and 5x pad routes (reports/ccs.txt) | `bin/ircap run scripts/report_ccs.tcl -out reports/ccs.txt` | 18 |
| 60 | not met | Thevenin playback of the drivers: pad transition against ngspice | 10 % | Thevenin 59.92 % (CCS playback 1.50 %) (reports/ccs.txt) | `bin/ircap run scripts/report_ccs.tcl -out reports/ccs.txt` | 18 |
| 61 | not met | Thevenin playback of the drivers on the timed path with no pad route (1 pF load, tt): pad transition against ngspice | 10 % | worst 48.93 % over 6 driver edges (reports/timing_tt.txt, playback (b)) | `bin/ircap run scripts/report_timing.tcl -corner tt -out reports/timing_tt.txt` | 18 |
| 62 | not met | sg13g2_io cells: AC against the transient (method agreement), every pin and corner | 5 %, every pin with a value | tt 15.67 % over 19 pins, 0 without a value; ss 16.80 % over 19 pins, 0 without a value; ff 1.60 % over 8 pins, 11 without a value (reports/kit_io_sg13g2.txt) | `bin/ircap run scripts/report_kit_io.tcl` | 20 |
| 63 | not met | sg13g2_io arcs at slow and fast on the kit's full index | every index point | ss, ff measured on the 3x3 sub-grid only, not the kit's full index (reports/kit_io_sg13g2.txt) | `bin/ircap run scripts/report_kit_io.tcl` | 20 |
| 64 | not built | the flip-flop's sequential arcs: rising_edge, setup_rising, hold_rising, min_pulse_width, and recovery/removal where a cell has them | against the kit's tables | not built: char_timing times combinational and tri-state arcs only | `issue 31` | 31 |
| 65 | not built | internal_power and leakage_power against the kit's tables | against the kit's tables | not built: no power group is measured or written | `issue 32` | 32 |
| 66 | not built | sky130's default model set chosen by measurement: every sky130 report, claims.tcl and the CI gates run with it, the kit arcs judged relative to the kit | the chosen set is the default | chosen on the choice half: binned; ircap's default: combined (reports/model_sets_sky130.txt); the sky130 reports, claims.tcl and the CI gates not yet run with binned, nor judged relative to the kit (kitarcs::judge_kit) | `bin/ircap run scripts/report_model_sets.tcl` | 38 |
| 67 | not built | every corner the kits ship | every corner with a model section | 3 corners built (tt, ss, ff) of the kits' Liberty corners: sky130_fd_sc_hd 16, sg13g2_stdcell 6, sg13g2_io 6 | `issue 33` | 33 |
| 68 | not built | the sky130 GPIO pad (sky130_fd_io gpiov2) against its Liberty | median 10 % | not built: sky130_fd_io is not a library ircap defines cells from | `bin/ircap run scripts/report_kit_io.tcl` | 20 |
| 69 | not built | findings, de-embedding and receiver models at ss and ff | as at tt | not built: scripts/report_findings.tcl, report_deembed.tcl and report_receiver.tcl run at tt only | `bin/ircap run scripts/report_findings.tcl` | 26 |
| 70 | not built | one worker a run folder at planning: the planners write a job's inputs (the netlist copy, wire and route decks; an AC sweep clears its earlier passes' folders) into its run folder before the runner takes the folder's lock, so a second process planning a folder a live run holds rewrites that run's inputs | no write into a held folder | not built: the runner's lock (runlock.tcl) covers the deck, .spiceinit, log and exit status from prepare to finish; the planners' writes come before it | `issue 28` | 28 |
| 71 | not built | CI reads the SG13G2 timing libraries (char_timing -set sg13) in OpenSTA and maps a design with them in Yosys | no error or warning | not built: read in reports/timing_sg13_*.txt only | `bash scripts/test` | 26 |
| 72 | not built | CI reads the ss and ff timing libraries in OpenSTA and maps a design with them in Yosys | no error or warning | not built: read in reports/timing_ss.txt and timing_ff.txt only | `bash scripts/test` | 26 |
| 73 | not built | CI reads the sg13g2_io pads' Liberty (report_kit_io section 7) and the kit I/O corrected library in OpenSTA and maps with them in Yosys | no error or warning | not built: read in reports/kit_io_sg13g2.txt only | `bash scripts/test` | 26 |

73 rows.

Met, and so off the list (the report or the tests of this CI run that show each):
- sky130 I/O cells: the second methods against the transient held, every pin claimed (15): worst 0.68 % (rxhys_1/A) over the pins claimed; exceptions lrbuf_1/A 79.2 % (reports/ac_miller.txt)
- SG13G2 I/O cells: the second methods against the transient held, every pin claimed and corner (17): worst 0.80 % tt, 1.16 % ss, 0.62 % ff over the pins claimed; exceptions lrbuf_1/A tt 79.2 %, lrbuf_1/A ss 87.9 %, lrbuf_1/A ff 65.1 %; 0 AC sweeps refused (reports/iocells_sg13.txt)
- the shipped cells' timing arcs against the kit's tables (ebufn_2, mux2i_1, a2bb2o_1, fa_1, clkbuf_8), tt, extracted: every claimed edge in CI, the claimed arcs' Liberty read by OpenSTA and mapped by Yosys (27): every claimed edge within 10 %; the gate fails a copy past it; OpenSTA 0 warnings, Yosys maps the five cells (landing-5.1, landing-5.2, landing-5.3, landing-5.4 passed in this CI run)
- the shipped cells' timing arcs against the kit's tables, tt/ss/ff, extracted and plain: the median per table kind over the claimed tables (27): tt extracted  48 claimed tables: cell_rise 5.6% cell_fall 4.5% rise_transition 7.3% fall_transition 5.0%  (bound 10 %: met); tt plain      42 claimed tables: cell_rise 13.9% cell_fall 14.8% rise_transition 8.4% fall_transition 14.0%  (bound 25 %: met); ss extracted  22 claimed tables: cell_rise 5.0% rise_transition 2.0%  (bound 10 %: met); ss plain      10 claimed tables: cell_rise 19.3% cell_fall 18.3% rise_transition 11.5% fall_transition 22.5%  (bound 25 %: met); ff extracted   6 claimed tables: cell_rise 2.5% cell_fall 4.9% rise_transition 0.4% fall_transition 2.8%  (bound 10 %: met); ff plain      78 claimed tables: cell_rise 12.7% cell_fall 9.5% rise_transition 16.7% fall_transition 10.9%  (bound 25 %: met) (reports/timing_kit_sky130.txt)
- the runner's rules in CI: a run stopped at its limit by count (IRCAP_RUN_POINTS) is an error naming it, never a value; one thread a run; one worker a run folder; no test decided by a clock (28): the run limit by count, one thread, the folder lock, signals and reuse decided by counts (faults-2.5, faults-2.6, faults-2.7, launch-1.2, launch-1.3, launch-4.1, launch-6.1, launch-7.1, launch-7.2, launch-7.3, launch-7.4, signals-1.1, signals-1.2, signals-1.3, signals-1.4, signals-2.1, signals-2.2, tools-5.4, tools-6.1 passed in this CI run)
- CI reads the receiver libraries in OpenSTA and maps a design with each in Yosys (26): OpenSTA 0 warnings, Yosys maps (receiver-2.3, receiver-2.3b passed in this CI run)
- CI reads the timing library (sky130 I/O cells, tt), its SPEF and SDF, and the corrected Liberty of the I/O cells (sky130 and SG13G2) in OpenSTA, and maps a design with each in Yosys (26): OpenSTA 0 warnings, Yosys maps (timing-2.2, timing-2.3, timing-2.7, landing-2.1, landing-2.2, landing-3.2 passed in this CI run)
- kit medians per kit, corner and netlist on the CI sample (sky130 and SG13G2 shipped cells, extracted and plain; one sg13g2_io pad, plain; tt/ss/ff) (26): every claimed item meets, median and worst pin; the gate fails on a copy of the rows one item past its bound or without it, and on one pin at x2 or x0.5 where the median holds (landing-1.1, landing-1.3, landing-1.4, landing-1.5, landing-3.1, landing-4.1, kitio-7.7, kitio-7.8, kitio-7.9 passed in this CI run)
- SG13G2 shipped cells, extracted netlists, median |error| against the kit at typ/slow/fast, whole set (17): extracted 9.9 % tt, 8.8 % ss, 9.6 % ff (reports/ihp_sg13g2.txt, devices with pre_layout=0)
- sg13g2_io cells, plain netlists, core pins: median |error| against the kit, typ/slow/fast (20): plain core pins 6.3 % tt, 4.4 % ss, 7.4 % ff (reports/kit_io_sg13g2.txt)
- sg13g2_io cells: arc tables against the kit's, typ/slow/fast (20): tt median 8.0 %, worst 3984.4 %; ss median 8.1 %, worst 229.5 %; ff median 8.5 %, worst 1301.9 % (reports/kit_io_sg13g2.txt section 5)
- Liberty of the ten sg13g2_io cells read by OpenSTA; pad to 10 pF path against ngspice (20): OpenSTA warnings 0; path worst 1.7 % (reports/kit_io_sg13g2.txt section 7)
- SG13G2 I/O cells: NLDM arcs off the grid, over the tables written (17): tt delay 4.50 %, transition 3.77 % (met); ss delay 4.60 %, transition 4.41 % (met); ff delay 3.40 %, transition 4.05 % (met) over the tables written (reports/timing_sg13_*.txt)
- off-grid NLDM tables, timed paths and method agreement on the CI sample (9): every item within its bound (timing-2.4, timing-2.6, agree-1.1, agree-1.2, agree-2.1, agree-5.1, receiver-2.5 passed in this CI run)
- identity of the model subset and the full section, one cell per kit and method (tran, AC, timing) (12): 6 identity tests (models-2.1, models-2.2, models-2.3, models-3.1, models-3.2, models-3.3 passed in this CI run)
- two supply domains visible in decks in tests/cases (one deck per pad kind) (20): the decks compared (kitio-2.domains passed in this CI run)
- whole shipped set, tran, tt+ss+ff, plain+extracted, -jobs 8: wall with the model subset against the full section (12): 8.0x: 39.94 s with the whole section, 5.00 s with the subset (reports/speed.txt section 3)
- analysis share: sum of ngspice analysis time / sum of elapsed time, tran (12): tran 0.66 (reports/speed.txt section 4, with AC and timing stated)
- batched sessions against one ngspice process a measurement, 8 workers (12): stated: -jobs 1 batched 5.92 s, per-measurement 11.09 s; -jobs 8 batched 1.52 s, per-measurement 1.81 s (reports/speed.txt)
- scaling of the whole set from 1 to 8 workers (12): 7.48x at 8 workers (reports/speed.txt section 5)
- test suite wall time on 2 cores, before and after the subset (12): stated: 731.0 s whole section, 226.1 s subset, 2 cores (reports/suite_time.txt)
- files and procs in lib/ircap; `help` lists every user command (19): none over, every command listed (style-1.1, style-1.2, style-2.2 passed in this CI run)
- duplicates inside lib/ (19): no pairs of 6 or more lines in lib/ (duplicates, run now)
