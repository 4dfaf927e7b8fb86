# Timing arcs and the timed path (issue 8)

`char_timing` measures NLDM tables of a cell's timing arcs in ngspice and
writes them as Liberty; `scripts/report_timing.tcl` puts that Liberty
through OpenSTA and Yosys and compares a timed path with one
transistor-level transient. Code: `lib/ircap/timing.tcl` (arcs, decks,
side rules), `probe.tcl`, `chartiming.tcl` (`char_timing`), `nldm.tcl` (indices, tables, Liberty, sense
check), `offgrid.tcl` (off-grid check, refinement), `wire.tcl`, `path.tcl`, `playback.tcl`, `tools.tcl`
(OpenSTA and Yosys runs). The project's path cells and bus design cells
are named in `iocells.tcl` (`ircap::iocells::path`, `bus_cells`). Decks:
`templates/timing_*.sp`, `templates/path_*`. Tests: `tests/timing.test`, and the gates on numbers
`tests/gates_timing.test`.
Figures: `reports/timing_tt.txt`. The report script prints every figure
in that file.

    char_timing -cells {ircap_io__rxhys_1 ircap_io__tbuf_4} -corners {tt ss ff} \
        [-netlist extracted|plain] [-slew_points 7] [-load_points 7] [-jobs n] \
        [-liberty_dir build/timing] [-pincap auto|rows] [-ccs] [-pad_cmax C] [-refine n] \
        [-side_inputs first|mean|worst]

`-refine n` runs the off-grid check at every interval middle and refines
the index where it misses (below, "Off-grid check"); the dict then also
holds `offgrid` {rows failed rounds history seconds}, and `left_out` the
tables the check keeps out of the Liberty (`-refine 0`: the check without
refinement; without `-refine` no check runs and every table is written).
`-ccs` also computes CCS driver models (`output_current_rise/fall`) from the
same runs, which the Liberty leaves out while lib/ircap/claims.tcl lists them
(OpenSTA's ccs_ceff path misses its bound: docs/NOT_MET.md), and `-pad_cmax`
sets a pad driver's last load: docs/CCS.md.

It returns a dict. `arcs` holds one dict per arc: cell, corner, out, pin,
type, measured sense, index_1, index_2 and tables. `libraries` holds, per
corner, the handle and the file `build/timing/ircap_io_timing__<oc>.lib`.
The dict also has `drive`, `indices`, `pincap` and `seconds`. A point that
fails (the run fails, a measurement fails, or the output does not switch)
is an error for that point. The arc's table keeps a hole there, and
`char_timing` stops with the list of failed points. No library is written
in that case.

## Measurement

* **Arcs** come from the Liberty functions of the cell. Each input of
  `function` gives a combinational arc, with every state of the other
  inputs that sensitises it (`cell::sensitise`) and the sense the function
  gives there. Each input of `three_state` gives a `three_state_enable`
  arc and a `three_state_disable` arc, measured in every state of the data
  inputs (for tbuf, A = 0 and A = 1).
* **Side inputs** of an arc with no `when` (`char_timing -side_inputs
  first|mean|worst`, `timing::side_reduce`): the table is the first
  sensitising state's of each sense (`first`), the mean over the states
  (`mean`), or the largest value of each point (`worst`); `mean` and
  `worst` measure every state, `first` one a sense. An input the function
  makes positive in one state and negative in another (a mux's select, a
  full adder's sum) is two arcs, one timing group a sense, as Liberty
  writes it; `check_sense` and the audit take a library's two groups or
  one `non_unate` group for it. The rule the kit's sky130 tables were made
  with was measured: reports/timing_kit_sky130.txt section 2a, and the
  default of `-side_inputs` is the rule chosen there.
* **Fixtures**: one cell instance per arc (and per data state for the
  tri-state arcs). One ngspice runs them all, once per cell and corner.
  A `.control` loop does one transient per (input transition, load)
  point. At each point it `alter`s the ramps, the load capacitors and the
  resistors, runs, measures (`meas ... when`, `find`), and frees the
  plot.
  * Combinational: the input rises, then falls.
  * Enable: the input goes from its disabling level to its enabling level.
    Before the edge, a bleeder of 100 × R_drive to the opposite rail holds
    the output.
  * Disable: the input goes enabling → disabling → enabling. A resistor of
    10 × R_drive pulls the output to the rail opposite the level it was
    driven to.
* **Thresholds** come from the Liberty header of the cells (their own
  library, an input of estimates: ircap_io__tt_025C_1v80.lib):
  * delay: from `input_threshold_pct_*` on the ideal ramp (the ramp's
    crossing time is exact) to `output_threshold_pct_*` on the output;
  * every output level is timed by its last crossing before the next
    input edge (`cross=last`, from the edge's start to the next one's:
    templates/timing_meas_edge.sp). A fast input's coupling can kick the
    output through a level and back before the edge itself: SG13G2's
    tbuf_2 enable at 10 ps and 0.5 fF (ss) dipped to 79.9 % of the swing,
    and the first crossing of 80 % made its fall_transition 143 ps for
    the edge's 61 ps (tests/cases/timing_kick.sp, timing-1.8). A
    monotonic edge has one crossing: its values did not change;
  * transition: the time between `slew_lower/upper_threshold_pct_*`,
    divided by `slew_derate_from_library`;
  * the input ramp is `tran::full_ramp` (0 to 100 %, table value × derate
    between the slew thresholds).
* **Disable convention**. The output is pulled by 10 × R_drive to the
  rail opposite its driven level, so it sits at or beyond 91 % of the
  swing while enabled. The delay runs from the input threshold to the
  output crossing the output threshold (50 %).
  * `cell_fall` = 1→Z and `cell_rise` = 0→Z, as OpenSTA reads them
    (tr1Z, tr0Z).
  * The transition is the 20–80 % time of the released output. It mostly
    measures the resistor and is written because OpenSTA wants transition
    tables on the arc.
  * Why not a 10 %-of-swing criterion: in a run not reproduced by a
    committed command it put the 1→Z delay through zero at slow TE_B
    edges (the pull-up weakens before TE_B reaches 50 %), where a relative
    interpolation error means nothing.
* **The kit's disable convention** (lib/ircap/disable.tcl). A kit's
  Liberty times the disable as its driver turning off, not as a released
  output, and two kits do it two ways. Each library says which in its
  `disable_gates` (kit.tcl); the arc audit stores these values under
  `gate:head` beside ircap's and judges a kit under both
  (`kitio::arc_compare`). A convention other than named gates applies to
  the kit's own cells only (defined from a Liberty under `$PDK_ROOT`).
  * sky130 hd, `{convention current}`: a second run per point and disable
    fixture, up to the next input edge, with the output held at its pull
    rail (the pull resistor made R_drive / 100, the load removed:
    templates/disable_held.sp); the delay runs from the input threshold
    to the current through that short falling to 10 % of its value at the
    edge's start. The kit's ebufn_2 TE_B→Z tables are flat along the load
    and the 1→Z delay goes negative at slow inputs (−61 ps at 1.5 ns, tt).
    Why this one, from a run on ebufn_2 at the kit's 49 points (tt, plain
    netlist; not reproduced by a committed command, its figures not
    kept): a gate convention cannot make the 1→Z delay, ebufn's pull-up is switched by TE_B itself
    (the gate is the input, its half swing the input threshold); the gate
    at the device's threshold, at 0.4 V from its rail or at 10 % of its
    swing, the released output's current, and the output moved 10 % of its
    swing were each further from the kit on one edge or both. The held
    output's current is flat along the load as the kit's tables are, and
    its 1→Z goes negative at slow inputs as the kit's does; of its
    fractions, 10 % is a characteriser's stated setting ("output short
    circuit current < 10 %", a disable method beside a disable transition
    of 0). The measured comparison with ircap's released output, both
    netlists and every corner, is section 2d and 3 of
    reports/timing_kit_sky130.txt (`bin/ircap run scripts/report_timing_kit.tcl`).
  * SG13G2's sg13g2_io, `{0 ngate 1 pgate}`: the driving gate's half
    swing, the nets named, on the plain netlist only (its pads are
    hierarchical: the drivers sit in sg13g2_Clamp_N2N2D/P2N2D, where the
    topology below, which reads the top .subckt, does not look).
  * `{convention gate}`: the half swing of the gate the netlist shows.
  * The driver is found in the netlist, so that both views work
    (`timing::driver_gates`): the series stack of nmos (pmos) from the
    output to a supply, and of its gates the first the input switches
    (the pin itself, or a net a device gated by it drives). On the nine
    tri-state cells of sky130 hd tried (ebufn_1/2/4/8, einvn_0/1/8,
    einvp_1/8) the plain netlist and Magic's extraction give the same
    nets; a netlist with no transistor on the output is refused, saying
    so.
  * Transitions: sky130 writes them as a scalar 0 (no edge of its own),
    sg13g2_io equal to its delays; ircap writes them each library's way
    (`gate_samples`), and the audit takes a 0 against a 0 as agreement
    (`arcjudge::rel`).
* **timing_sense** is measured, not read from the library:
  * combinational: the output's direction after each input edge (same
    direction: positive_unate, opposite: negative_unate, both: non_unate);
  * enable (disable): the input edge after which the output is driven
    (released). A falling edge gives negative_unate, a rising one
    positive_unate.
  * A driven level is one more than half the swing away from the pull
    rail. Every fixture checks the level before and after each edge.
* **Time step**: at most the fastest expected output edge / 25. Halving
  the step moves no value of rxhys_1's and tbuf_4's arcs at 3 × 3 points
  (extracted, tt) by more than 0.24 % (reports/arc_tolerance.txt, "half the
  time step": `bin/ircap run scripts/report_arc_tolerance.tcl`); on
  tbuf_4's 7 × 7 tables it moved none by more than 0.4 % in a run
  not reproduced by a committed command.
* **Gaps** between edges come from the probe. The slowest output edge
  settles (4 edges of 20–80 %). For the disable, the released output
  passes the far slew threshold (2.2 time constants of the pull
  resistor).

## Index values (5 to 7 points, per cell from its drive)

* **The probe** is one ngspice per corner for all cells: the first arc of
  every output, at 20 ps input transition and at 5 fF and 50 fF loads. It
  gives, per output edge, 20–80 % transition = t0 + k·C. The drive
  resistance is R = k / ln 4. The probe sizes the index, the gaps, the
  time step and the resistors.
* **index_2 (load)**: geometric from 0.5 fF to C_max. C_max is the load at
  which the slower output edge reaches the transition limit:
  * 20 ns for a cell with a `three_state` output (a pad driver; edges of
    at most 20 ns off chip);
  * the library's `default_max_transition` otherwise (1.5 ns in the
    sky130 I/O cells' Liberty, 2.5074 ns in the SG13G2 ones').

  C_max is written as the output's `max_capacitance`, and the transition
  limit it is set at (20 ns for a pad driver, `default_max_transition`
  otherwise) as the output's `max_transition`: the output is specified
  up to the edge its load limit allows. With `-pad_cmax C` a pad
  driver's C_max is C, and its `max_transition` the transition the probe
  gives the slower edge at C (t0 + k·C).
* **index_1 (input transition)**: s_i = 10 ps + (`default_max_transition` − 10 ps) ·
  (i/(n−1))², so 10 ps to `default_max_transition`. The delay bends most
  with the input transition when the output switches while the input is
  still moving (slow inputs). The square law keeps the last intervals
  narrower than a geometric series would, and the last intervals held the
  worst off-grid errors in runs with a geometric series (not reproduced
  by a committed command).
* **Refined**: with `char_timing -refine n` a cell's index gains the
  middles where the off-grid check missed (below); the input capacitance
  keeps the first index's middle.
* **Input capacitance** comes from `char_pincap -method tran` on the same
  netlists, one run per corner. The input transition is at the middle of
  index_1. The load is at the middle of index_2 of the cell with the
  smallest range. The rise and fall values are the mean over the
  sensitising states, and `capacitance` is their mean.
* **The Liberty** is built with `liberty::create` from the header of the
  cells' own library. Its operating conditions, nom_* and voltage_map are
  retargeted to the corner from the kit's Liberty of that corner and of
  the cells' library (the kit library whose folder holds the cells'
  Liberty: SG13G2's I/O pads take sg13g2_io's; the project's own I/O
  cells, whose Liberty is theirs, the kit's standard cells'). The
  voltage_map is that Liberty's, each rail at its own voltage (iovdd
  3.3 V where vdd is 1.2 V), and a rail that Liberty does not declare at
  the corner is not written; a cell's pg_pin on such a rail is an error. Each
  cell's pins and functions come from that library. The
  output pin's own `capacitance` guess is dropped, because the output's
  capacitance is in its tables. Templates `ircap_del_NxM` are added.

## Off-grid check

`ircap::timing::offgrid RESULT CELLS full|sample` runs the fixtures
directly at the linear middle of every index interval on both axes (mode
`sample` keeps the two diagonals). It compares each measured delay and
transition with a bilinear lookup of the tables (`ircap::timing::lookup`,
as OpenSTA's Table2: interval found on each axis, linear in each). The
bound is 5 % on every value of every table (`offgrid_bound`).

* **The error** is (table − direct) / |direct| (`judge`), and the bound
  holds on every off-grid value.
* **A delay through zero**: SG13G2's tri-state drivers switch the
  pull-up's footer from TE_B directly, so at slow TE_B edges the
  enable's 50 %–50 % cell_rise runs from about −100 ps
  at tiny loads to positive values: the output leaves while the input
  edge is still above 50 %. Near zero no relative error is bounded, and
  those values miss. The report prints beside such a delay its *floor*,
  s·|dd/ds|·`delay_floor`/5 % (s the input transition, dd/ds the
  table's slope along it: what an input transition 5 % off moves the
  delay; findings.tcl, tol `delay_floor`), and the error against
  max(|direct|, floor). The floor explains a miss; it makes no value
  pass.
* **Left out**: a table whose worst off-grid value misses the bound is
  left out of the Liberty of that corner (`leave_out`), with the other
  table of its edge (cell_rise with rise_transition, cell_fall with
  fall_transition); a timing group with no table left goes whole. The
  cell gets a comment naming each table and its measured worst error
  (`/* ircap: left out CELL PIN->OUT TYPE TABLE: off-grid worst X % (bound 5 %) */`),
  and char_timing prints a progress line each. Why the edge's pair:
  OpenSTA 3.1 reads a three_state_enable group with cell_fall but no
  cell_rise and keeps rise_transition with "Warning: missing cell_rise"
  and times the Z1 edge at 0 ps; with neither rise table it reads the
  group without a word, times the Z0 edge and leaves Z1 untimed
  (tests/timing.test timing-2.11). The decision is the run's own check,
  per corner.
* **The report** prints the worst row of every table, then
  `worst |error| over all arcs: delay X %, transition Y % (bound 5 %: met|missed)`
  over the tables written, `worst |error| over every table measured: ...`,
  and one line a table left out:
  `left out: CELL PIN->OUT TYPE TABLE: off-grid worst X % (bound 5 %)`
  (`, with cell_rise (its edge's other table)` for the pair's other table).
* **Refinement** (`char_timing -refine n`, `refine`): every middle of
  every cell's index is checked; a middle where a table misses the bound
  becomes an index point of its cell, on the axis along which a parabola
  through the interval and a neighbour predicts the larger interpolation
  error there (both axes when the other predicts at least half as much,
  or when neither predicts any: `split_axes`). The new row or column is
  run (all arcs of a cell share its index: one ngspice runs every fixture
  at each point), the tables are assembled again on the new index, the
  rows of the split intervals leave the check and the new intervals'
  middles are checked; at most n rounds. The check's rows at the end are
  those of every middle of the final index; `history` holds every
  table's worst error on each round's index, and the report prints it for
  each table that missed on some round (whether refinement brought it
  within the bound). Where the SG13G2 drivers
  needed it, it was mostly the load axis at slow inputs: the enable's
  delay bends between the loads where the output leaves during the input
  edge and those where it leaves after it.
* **Measured** (`-refine 3`, reports/timing_sg13_tt.txt and _ff.txt):
  refinement brings every table within 5 % but the drivers' enable
  cell_rise where it passes through zero. Each round shrinks the
  absolute error there, and its new middles land nearer zero: tt tbuf_4
  27.7 %, 7.9 %, 2629.5 %, 16.8 % over rounds 0–3 (last: 0.1 ps off a
  0.6 ps delay), tbuf_8 42.0 % to 8.6 % (0.2 ps off 2.0 ps); ff tbuf_2
  21.4 % to 59.0 % (2.0 ps off 3.3 ps), tbuf_4 660 % to 30.6 %, tbuf_8
  655 % to 38.5 %. Those tables, with their edge's rise_transition, are
  left out of the Liberty of the corner (tt: tbuf_4, tbuf_8; ff: all
  three; ss: none).

## Sense check

`ircap::timing::check_sense LIB CELL ARCS` compares every timing group of
CELL in library LIB with the measured arcs. It returns one finding
`{cell pin related_pin timing_type library_sense measured_sense}` per
disagreement, and one per arc present on one side only.
`plant_sense` (tests/faults.tcl, a test fixture that the report script
also sources) writes a copy of a library with one arc's sense replaced. The test plants the enable's sense inverted: OpenSTA
reads the copy without a word, and the check reports it.

## Auditing a user's timing tables (issue 15)

    qa_compare -liberty USER.lib -cells {...} -corner tt -netlist extracted -timing [-jobs n]
    write_findings FILE ;# pins and arcs in one report
    write_liberty -corrected FILE

Every table (cell_rise, cell_fall, rise_transition, fall_transition) of
every timing group of the cells is compared with ircap at the table's own
index points: those points are simulated with the fixtures above
(`timing::cell_job`, one ngspice per cell and condition), never looked up
in ircap's own grid. A scalar table is compared at every point of its
arc's first two-dimensional table (it stands for it there); a 1-D table's
missing axis is the middle of that table's. Code: `arcfind.tcl`
(reading, measuring), `arcjudge.tcl` (judging, causes), `arcreport.tcl`
(report, corrected text).

* **Thresholds and corner of the headline run** are the user's library's
  (its header's delay and slew thresholds set the ramps and the levels; the
  `-corner` is the library's operating conditions).
* **A table is wrong** when its worst point lies beyond the tolerance of
  its kind (findings.tcl: delay 3.5 %, transition 3.0 %; each is the worst
  off-grid interpolation error of ircap's 7x7 tables plus the run-to-run
  spread, `reports/arc_tolerance.txt`). The report gives worst and median
  per table and a histogram per table kind.
* **Causes**, each by its own signature (a table may carry several, the
  best-fitting first):
  * a measured condition that fits the table within tolerance as written
    (these are named alone): *delay/transition swap* (ircap's other kind
    of table of the same edge), *index transposed* (the transpose of a
    square table), *thresholds* (delay: input = output threshold at 30,
    40, 50, 60 or 70 %, measured as extra levels of the headline run;
    slew: 10-90, 20-80 or 30-70 %, each a run of its own since the slew
    thresholds also set the input ramp), *corner* (ss or ff), *load unit*
    (the loads of index_2 1000x off);
  * *time unit*: library/ircap nearer a power of 1000 than 1 in log terms,
    even when the values are also off (then judged again rescaled);
  * *rise/fall swap*: ircap's two edges differ by more than 5 % and the
    table lies nearer the other edge's (sum of |log ratio|) than its own;
  * *value (no cause found)*: nothing fits.
* **Stages**, so that a clean table costs one run: stage 1 is the headline
  run (with the delay-threshold levels); tables no cause explains get
  stage 2, the load axis scaled the way library/ircap trends along it,
  then stage 3, the other slew thresholds (for a transition table only
  those that move it the library's way) and the slow (fast) corner for a
  table slower (faster) than ircap, at their own points only.
* **Corrected Liberty**: each wrong table is replaced by ircap's values
  at the library's own index (a scalar becomes the table of its arc it
  stands for), each wrong timing_sense by the measured one, every change
  marked with a comment. OpenSTA reads it with no warning
  (tests/arcfind.test).
* **Test library**: `bin/ircap run scripts/write_arc_faults.tcl` writes
  tests/cases/arc_clean.lib (ircap's own 2x2 tables of the drivers) and
  arc_faults.lib (one fault of every kind on each driver,
  tests/cases/arc_faults.txt).

## The shipped cells against the kit's tables (issue 27)

    bin/ircap run scripts/report_timing_kit.tcl [-out reports/timing_kit_sky130.txt] [-jobs n] \
        [-corners {tt ss ff}] [-views {extracted plain}]

Every combinational and three-state arc of sky130_fd_sc_hd ebufn_2,
mux2i_1, a2bb2o_1, fa_1 and clkbuf_8 (`ircap::shipped::timing_cells`),
at every point of the kit's own tables (7 × 7), tt/ss/ff, the kit's
plain netlists and Magic's extraction: the audit's runs
(`arcfind::measure`, one ngspice a cell, corner, netlist and output, the
tables' points in parts), every sensitising state of the side inputs
kept (`kitarcs::measure`), judged by `kitarcs::judge`: arcjudge's tables
and its error, (kit − ircap) / ircap. Code: `lib/ircap/kitarcs.tcl`; the
report's sections are scripts/report_timing_kit_conv.tcl, _figs.tcl and
_lib.tcl.

The error relative to the kit, (ircap − kit) / max(|kit|, 3.5 ps)
(`kitarcs::err`, `kitarcs::judge_kit`, below), is what
scripts/report_model_sets.tcl judges by. This report, claims.tcl and the
landing gate still rest on arcjudge's error: moving them is left for
their regeneration with the model set the measurement chooses
(docs/NOT_MET.md, issue 38). Section 7 of reports/model_sets_sky130.txt
judges claims.tcl's claims under the kit-relative error, with combined's
figures:

* tt extracted: fa_1 B→COUT rise goes from 9.2 % (that report) to
  10.07 %. It is a claimed edge: under that error landing-5.1 would
  fail on it.
* tt plain: 13 left-out edges now meet 25 %.
* ss plain: 7 left-out edges now meet 25 %.
* ss extracted: 1 left-out edge now meets 10 %.
* ff plain: 3 claimed edges now miss 25 % and 1 left-out edge now
  meets.
* In general the error shrinks where ircap is faster than the kit (the
  plain netlists) and grows where it is slower.

The report, section by section:

* **Conventions by measurement** (section 2), each chosen on ebufn_2 and
  mux2i_1 (`shipped::timing_choice`) at tt on the extracted netlists and
  reported on a2bb2o_1, fa_1 and clkbuf_8 as well: the side rule (each
  arc against each of its sensitising states, and first/mean/worst); the
  input waveform (ircap's ramp against buf_2's edge, `drivewave.tcl`);
  the three-state disable (ircap's released output against the held
  current, above; ebufn_2 is the only disable arc, so no held-out cell);
  extraction with resistance (the rc view: Magic's extresist, netlist.tcl)
  against capacitance only, at the two largest loads of each table.
* **Claims** (section 3): an arc's edge (its delay table with its
  transition table, as `leave_out` pairs them) is claimed when the larger
  of the two medians is within 10 % (extracted) or 25 % (plain); the
  edges that miss are entries of `lib/ircap/claims.tcl` (kind `arc`),
  rows of docs/NOT_MET.md with their figures, and in no Liberty ircap
  writes. The gate lines judge every edge: a claimed edge that misses or
  was not measured fails, a listed edge that meets makes the list stale.
  CI runs the tt extracted set (tests/landing.test landing-5.x).
* **The audit of the kit's own library** (section 4): `qa_compare
  -liberty` on the kit's tt Liberty with `-timing`: every table it calls
  wrong is a false alarm (the kit is the reference); each is named with
  ircap's own median and worst error against it, beside arcjudge's
  tolerance, which stays as it is.
* **The Liberty of the claimed edges** (section 5): at the kit's index
  points, input capacitances from `char_pincap -method tran`, read by
  OpenSTA and mapped by Yosys (the kit's Liberty beside it for the cells
  abc needs, `-ignore_redef` so that it replaces none of the five).

## sky130's model set, by measurement (issue 38)

    bin/ircap run scripts/report_model_sets.tcl [-out reports/model_sets_sky130.txt] [-jobs n] \
        [-corners {tt ss ff}] [-views {extracted plain}] [-cells LIST]

sky130A ships two model sets (`set_kit sky130A -model_set combined|binned`,
kit.tcl): combined (`sky130A/libs.tech/combined/sky130.lib.spice`, ircap's
default) and binned (`sky130A/libs.tech/ngspice/sky130.lib.spice`). The
report measures both on the same work and judges each against the kit's
own tables:

* **Pins**: every pin of 18 cells, char_pincap's transient method against
  the kit (`qa_compare -reference kit`, as scripts/report_tran.tcl).
* **Arcs**: every combinational and three-state arc of 17 of them (all
  but sdfxtp_1, whose arcs are sequential) at every point of the kit's
  tables, under the kit's conventions (`kitarcs::conventional`), as
  scripts/report_timing_kit.tcl.
* tt/ss/ff, the kit's plain netlists and Magic's extraction.
* **Cells**: the six shipped ones and twelve more combinational cells of
  sky130_fd_sc_hd: inv_1, inv_4, nand2_1, nand3_1, nor2_1, nor3_1,
  a21oi_1, o21ai_2, and2_2, buf_8, xor2_1, nor2_4. They cover single and
  multi-stage cells, stacks of two and three, and drives 1 to 8.
* **Halves**: fixed before any run, alternate cells of that list
  (`msets::cells`).
  * Choice half: ebufn_2, a2bb2o_1, sdfxtp_1, inv_1, nand2_1, nor2_1,
    a21oi_1, and2_2, xor2_1.
  * Held-out half: mux2i_1, fa_1, clkbuf_8, inv_4, nand3_1, nor3_1,
    o21ai_2, buf_8, nor2_4.
* **Rule**, also fixed before the runs (`msets::choose`):
  * on the choice half, pooled over every corner and netlist, the set
    with more edges within 10 % wins;
  * an edge is an arc's delay table with its transition table, valued by
    the larger of their two medians (`kitarcs::items`);
  * equal counts: the lower median |error| over every point of every
    table;
  * equal medians too: the kit's default.
  * The held-out half only reports.
* **Error**: (ircap − kit) / max(|kit|, floor), `kitarcs::err`.
  * The floor is 3.5 ps.
  * It comes from the worst run-to-run scatter measured in the report's
    section 1: 3.05 ps, a point run again with half the time step. The
    point is inv_4 A→Y cell_rise at ss, 224 ps and 1.22 pF, a delay of
    3230 ps: the scatter is largest on the largest delays, and a
    difference of that size can come from the run itself. The scatter
    runs on o21ai_2 and inv_4, which hold the kit's smallest delay and
    transition, at the sub-grid of their tables.
  * The floor is needed because the kit writes delays of 0.08 ps, and
    below zero, at its slowest input transitions; a relative error says
    nothing there. Of the 9408 points of the extracted run, 106 lie
    within the floor at tt, 98 at ss and 129 at ff. 98 of them are each
    corner's disable transitions, which the kit writes as 0. 21 points at
    tt, 14 at ss and 178 at ff are below zero (the report's section 1).
  * The pin capacitances keep qa_compare's (ircap − kit) / kit: none is
    near zero.

**What the evidence favours: binned, by its ss and ff figures.** The
figures are from reports/model_sets_sky130.txt: the whole run, every
corner, both netlists, every listed cell at every kit point (`bin/ircap
run scripts/report_model_sets.tcl -jobs 5`, 2648 s on 5 workers).

* **Choice half**, every corner and netlist pooled: binned 93 of 252
  edges within 10 % (36.9 %, median |error| 10.2 %), combined 59 of 252
  (23.4 %, 12.6 %). The rule picks binned.
* **Held-out half**, the same pooling: binned 107 of 324 (33.0 %,
  11.8 %), combined 76 of 324 (23.5 %, 13.2 %). The rule would pick
  binned there too.
* **Edges within 10 % per corner and netlist**, binned against combined
  (choice half; held-out half), and the median over every table of all
  cells:

  | corner | netlist | choice half | held-out half | median, all cells |
  |---|---|---|---|---|
  | tt | extracted | 23 vs 18 of 42 | 30 vs 35 of 54 | 6.7 % vs 6.7 % |
  | tt | plain | 5 vs 13 of 42 | 2 vs 11 of 54 | 19.0 % vs 12.5 % |
  | ss | extracted | 25 vs 14 of 42 | 36 vs 15 of 54 | 6.4 % vs 12.4 % |
  | ss | plain | 9 vs 5 of 42 | 9 vs 1 of 54 | 16.3 % vs 23.5 % |
  | ff | extracted | 27 vs 3 of 42 | 26 vs 8 of 54 | 7.0 % vs 18.0 % |
  | ff | plain | 4 vs 6 of 42 | 4 vs 6 of 54 | 17.2 % vs 11.8 % |

  The 10 % count is taken on both netlists: the plain netlists' own bound
  elsewhere is 25 %.
* **Where the margin comes from**:
  * At tt extracted the two sets tie on all cells: 53 of 96 edges each,
    median 6.7 % each. The halves split.
    * combined is better on the fall tables: cell_fall 4.9 % against
      8.6 %, fall_transition 4.6 % against 9.7 %.
    * binned is better on the rise tables: cell_rise 5.2 % against 8.4 %,
      rise_transition 4.1 % against 10.3 %.
  * The margin comes from ss and ff extracted.
    * combined's fall tables are off at ss: cell_fall 18.7 %,
      fall_transition 16.5 %.
    * combined's rise tables are off at ff: cell_rise 20.2 %,
      rise_transition 25.1 %.
    * binned holds every table kind within 10.3 % at those two corners.
  * On the plain netlists combined keeps more edges at tt and ff. binned
    keeps more at ss.
* **Pin capacitances**, median |error| over pins × edges of every corner,
  binned against combined:
  * extracted: 2.4 % vs 4.3 % on the choice half, 3.4 % vs 4.0 %
    held-out. Per corner on all cells: tt 3.2 % vs 3.7 %, ss 2.2 % vs
    8.6 %, ff 3.6 % vs 2.8 %.
  * plain: 22.4 % vs 28.5 % choice, 16.8 % vs 22.4 % held-out.
* **Neither set reproduces**, medians above the netlist's bound under
  both sets:
  * the three_state_enable tables on the extracted netlists at every
    corner (ebufn_2 TE_B→Z): tt 11.3 % binned and 13.0 % combined, ss
    10.7 % and 12.4 %, ff 12.6 % and 19.4 %;
  * ff extracted cell_fall: 10.3 % binned, 18.2 % combined.
* **Not covered**:
  * sdfxtp_1's sequential arcs;
  * the rc view;
  * the corners beyond tt/ss/ff;
  * any other sky130 library;
  * the input waveform and side-rule studies of reports/timing_kit_sky130.txt,
    which were not run again under binned (the kit's conventions are
    taken as chosen there).

The default stays combined until that is decided; the report changes no
default.

## The path

The path runs pad input (ideal ramp, 0.5 ns input transition) →
`ircap_io__rxhys_1` → routed wire → `ircap_io__tbuf_N` (TE_B tied low) →
1 pF pad load. The 1 pF is a stated value: another chip's pin and a short
trace. It lies inside the load index of all three drivers (C_max of
tbuf_2 is about 2 pF); 5 pF would need edges near 50 ns on tbuf_2.

* **Wire**: `cells/gen/path_wire.tcl` (Magic) draws the receiver and
  tbuf_4, then routes Y to A. The route is met1 out of the receiver,
  then 428 µm of met2 (0.14 µm), down, along and up, then met1 into the
  driver. DRC is checked.
  * It extracts a C-only deck (`ext2spice cthresh 0`) and an RC deck.
    For the RC deck the layout is flattened, label W sits at the
    receiver's pad, then `ext2sim` and `extresist` run on W. The results
    go to `cells/path/`.
  * `ircap::timing::wire` takes R as the series resistance of W's network
    from the pad to the farthest node before the driver's gate branches.
    The branches to device terminals (gate poly, drain contacts) belong
    to the cells and are left out.
  * It takes C as the sum of all capacitors on the net in the C-only
    deck, coupling counted to ground. From this it subtracts the
    capacitance of the two pin nets (rxhys/Y, tbuf_4/A) that the cells'
    extracted netlists already hold.
  * extresist lumps most of the net's capacitance at the driver end. The
    route is one width of met2, so the wire is modelled as equal π
    sections (10). ngspice and the SPEF use the same sections.
* **SPEF**: `ircap::timing::write_spef` writes one net
  (`*DESIGN_FLOW "PIN_CAP NONE"`: OpenSTA adds the Liberty pin
  capacitance).
* **OpenSTA** reads the Liberty, the Verilog (`templates/path_netlist.v`) and the
  SPEF, sets `set_input_transition` and `set_load` to the values of the
  SPICE run, and runs `report_checks -unconstrained` for the rising and
  the falling input. `write_sdf` writes the SDF. A second OpenSTA run
  reads the SDF in place of the SPEF and must give the same arrival. Every
  log must hold no warning and no error.
* **ngspice**: one transient holds the three paths (x2, x4, x8) on the
  same input, with the same wire sections and load and the same extracted
  cell netlists as the tables.
* The error is (OpenSTA − ngspice) / ngspice at the pad output. The goal
  is 3 % and the bound 10 %.

## Playback (models neither tool reads)

* **Input model of tbuf_4/A**: a subcircuit of Rin in series with Cgg to
  ground.
  * Cgg is char_pincap's transient value (rise and fall, one model per
    edge). The AC method has not landed, so this is the value used.
  * Rin is the gate poly branches of the pin in the Magic RC access deck
    (`cells/<cell>/access/*_dut.rc.spice`), in parallel. The extracted
    cell netlist has no resistance, so the reference path has none
    either, and Rin's effect (Rin·Cgg under 1 ps) is part of the
    difference.
  * The receiver and the wire drive the model, and the wire-end waveform
    is compared with the transistor path.
* **Output of tbuf_N**: a Thevenin source, a linear ramp behind R, fitted
  from the A→Z tables at the input transition the reference run shows at
  A.
  * R comes from the growth of the delay over the load interval that
    holds the pad load.
  * The ramp length comes from the transition at the smallest load.
  * The ramp's middle is where the delay line of that interval meets zero
    load, placed after the reference's own crossing at A.
  * It drives the pad load. Delay and transition are compared with the
    transistor path.
  * A linear R fitted to the delay cannot also give the transition: the
    transistor's edge is not exponential. The report prints both.

## Run and regenerate

    tclsh tests/all.tcl -file timing.test
    bin/ircap run scripts/report_timing.tcl -out reports/timing_tt.txt
    bin/ircap run scripts/report_timing.tcl -corner ss -out reports/timing_ss.txt
    bin/ircap run scripts/report_timing.tcl -corner ff -out reports/timing_ff.txt
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/gen/path_wire.tcl

The same on the SG13G2 cells (lib/ircap/iocells_sg13.tcl; the path's wire
from cells/gen/sg13/path_wire.tcl in cells/path_sg13/, 0.20 um metal2;
Yosys maps the bus design beside the kit's sg13g2_stdcell Liberty):

    bin/ircap run scripts/report_timing.tcl -set sg13 -corner tt -out reports/timing_sg13_tt.txt
    bin/ircap run scripts/report_timing.tcl -set sg13 -corner ss -out reports/timing_sg13_ss.txt
    bin/ircap run scripts/report_timing.tcl -set sg13 -corner ff -out reports/timing_sg13_ff.txt

Generated decks go to `build/runs/sky130A/<corner>/<netlist>/timing/`.
Libraries, SPEF, SDF and the tool logs go to `build/timing/`.
