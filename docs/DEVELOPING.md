# Developing ircap

How the layers fit, so that every method reuses them instead of writing its own.

## Load
`bin/ircap run SCRIPT.tcl` (user commands imported), or from tclsh:
`lappend auto_path lib; package require ircap; namespace import ircap::*`.
lib/ircap/ircap.tcl sources one file a concern, in a fixed order.

## Conventions
- Values are SI inside ircap (F, s, V, A, ohm, Hz); units.tcl converts at the
  edges only (Liberty unit strings and capacitive_load_unit, SPICE numbers,
  engineering format in reports, the ff/pf scale).
- User commands: `ircap::define_cmd_args cmd {synopsis}` declares, exports
  and documents the command (`help ?pattern?` prints every synopsis); no
  export list is kept by hand.  Arguments are parsed by
  `ircap::parse_key_args cmd args arr {-key ...} ?flagsArr {-flag ...}?
  ?-defaults {-key value ...}? ?-required {-key ...}?`; checks
  `ircap::check_argc/check_oneof/check_positive/check_integer`.
  `check_positive` takes what a SPICE or OpenSTA user types (`1p`, `20ps`,
  `1pF`, `1e-12`) and returns SI; a quantity option goes through
  `check_quantity cmd key value kind`, which also refuses a value outside the
  sane range of its kind (units.tcl `ranges`: a bare `-slew 20` is 20 s).
- Errors: `ircap::fail who "message"`, who being the user command or the
  layer (deck, netlist, cell, timing, ...); the message starts with who
  and the errorcode is `{IRCAP who message}`.  Each declared command runs
  behind a boundary (`ircap::guard_cmds`, util.tcl) that re-tags an error
  from any layer below so that its message starts with the command the
  user typed (`char_pincap: unknown corner 'tf' ...`); no bare `error`.
- Files are written with `ircap::write_atomic path text` (temp file, then rename).
- Generated output goes under `ircap::build_dir ...` (build/, git-ignored; IRCAP_BUILD overrides).
- Long runs print progress with `ircap::progress msg` (stderr; IRCAP_QUIET=1 silences).
- The library names no project cell: the project's I/O cells, the timed
  path and the Yosys bus design's cells are in iocells.tcl (sky130) and
  iocells_sg13.tcl (SG13G2), the shipped
  sample cells in shipped.tcl.
- One concern a file, no file over 700 lines, no proc over 80 lines (or a
  one-line reason beside it); tests/style.test holds these.
- Text: a reference document is cited by its title and section, never by a
  number or its file name (tests/style.test reads the names from the
  documents' INDEX.md, and fails without it), and a short form of its name
  comes after its full title; no file says a person did what the code or
  its runs did (the phrases are style.test's `person_res`), and a reason
  from a run names the command that reproduces it or says that none does
  (style-3.x, style-4.x).
- Output targets are checked before anything runs: `ircap::check_output cmd key path`,
  `check_output_dir` (a real probe file: permission bits say nothing to root); counts by
  `check_integer`, list options by `check_nonempty`.  `write_atomic path text cmd` names the
  file and the command when it fails.
- Warnings on input (a duplicated cell or pin, an unknown direction) go through
  `ircap::warn` (OpenSTA style "Warning: FILE line N, ...", kept in `ircap::warnings`).
- A run is `ok` only if ngspice finished it cleanly: `ngspice::finish` drops every value of
  a sick run (`ngspice::sick_causes`), a killed one, one that exited non-zero or left no or an
  empty log, and non-finite values (a deck's error is quoted: `first_error`); methods refuse
  impossible capacitances with `pincap::insane` (range in findings.tcl's `tol`).
- Characterisation commands end with `results::summarize cmd rows csv` (one stderr line when
  rows failed); every command's failures (`results::note`, also an audit's pins it could not
  measure) add to `results::tally`, which sets `bin/ircap run`'s exit status: 3 when any
  command of the script failed, not only the last.

## Layers
| file | what |
|---|---|
| util.tcl | `define_cmd_args`, `help`, the command boundary, argument parser and checks, errors, atomic write, median |
| claims.tcl | what ircap claims: the models that miss their bound and are left out of every Liberty ircap writes (`left_out`: kit netlist views, a library's pad pins, one cell's pin, a Liberty format such as the CCS vectors; `why` gives the line a writer leaves in their place), each a row of docs/NOT_MET.md; `gate`, the accuracy gate that judges each item against its bound (a claimed item that misses or was not measured fails CI, a left-out one is reported), and `view_items`, the kit-median items from qa_compare's rows; `pin_items` and `pin_gate`, the second term of each kit gate: every claimed pin's worst edge against `pin_worst` (35 %, set between the claimed views' measured worst pin, 26.7 %, and what a pin at x2 or x0.5 reaches), so that one pin far off fails where the median holds |
| units.tcl | SI prefixes, Liberty unit strings, capacitive_load_unit scale, `ircap::spice_number`, `units::user_value`, `ircap::eng` |
| liberty.tcl | the reader: `ircap::liberty::read/cell/pin/header/units/operating_point` (lazy: header parsed, cells indexed, each cell parsed when first asked for) |
| libparse.tcl | Liberty syntax: tokens, the parser (parse tree, file:line errors), comments blanked for the quick cell index |
| liberty_write.tcl | `ircap::liberty::write`, and building: `create name fromHandle` (`origin`: the file a built header came from), `set_cell`, `set_template`, `set_operating_conditions h name op vmap` |
| commands.tcl | the Liberty user commands: `read_liberty`, `write_liberty`, `report_liberty` |
| cmath.tcl | complex numbers (tcllib math::complexnumbers) and 2x2 matrices |
| kit.tcl | kits and corners: `ircap::kit::corner_info kit corner ?library?` -> {models sections model_mode model_set vdd temp section liberty env spiceinit power ground domains fixes}; a kit's model sets (`model_sets`: sky130A's `combined` and `binned`, SG13G2's `default`; `set_kit -model_set NAME`, kept until set again; `model_set ?kit?`, `model_set_file kit` relative to $PDK_ROOT, `model_set_text` for the header of a written file; the set in force is in the corner info, the deck's model lines and the model cache file names); a kit's second cell library (`libraries`: SG13G2's sg13g2_io pads, four model files with a section each, found by cell name: `library_of`, by a Liberty's folder: `library_of_file`); supply domains from the library's voltage_map (`domain_node`, `node_volts`); `model_lines info` (models, the repairs, a source for every domain beyond vdd); `no_kit` for ideal-element decks (kit `nokit`, the one made-up kit name, which every kit command refuses); a kit's layouts (Magic views, or its GDS), Magic rc, Netgen setup and post-layout device parameters (`postlayout`) |
| kitfix.tcl | a kit's repairs that ngspice needs, made in the open (`global_sub`, `diode_breakdown`, `floating_nodes`: SG13G2's I/O pads), as deck lines or applied to model cards as the subset copies them; `set_kit -fixes on\|off\|list`; `measure_diode` (what the diode repair changes); the hint a sick run gets when a repair is off |
| models.tcl | the model subset: an index of a kit's corner section (which statement defines which device, which .param statement defines which parameter; cached under build/models, named by the model set), and `subset_deck` that ngspice::prepare applies to every deck, so a deck loads only the devices it instantiates and the .param statements they (or the deck) name, closed under mentions (`param_closure`: sky130A's binned set holds a 3,019-line block no transistor names, 1.65 s a process); `set_kit -models full` keeps the whole section |
| models_bins.tcl | the binned cards of the subset: instance sizes passed through wrapper subckts (`sizes_through`: special_nfet_01v8 -> nfet_01v8), the cards no size selects dropped (`prune_bins`) and a size no card covers an error naming the device, W and L |
| netlist.tcl | kit plain netlist (with the subcircuits a hierarchical cell uses: `closure`), Magic extraction (hierarchical; a library's `extract_opts`, `extract_fix`, `tie`; a GDS read once for a whole library with its netlist's port order: `gds_batch`) (`magic_extract kit cell ?mag?`; a kit with GDS only: `gds_layout` reads the cell with the kit's tech first; the kit's `postlayout` parameters on every device), `ports file subckt`, `net_cap`; the rc view (`magic_extract_rc kit cell ?mag? ?library?`, a kit's Magic views only): Magic's extresist networks (templates/magic_extract_rc.tcl; wells single nodes: `rc_body_nets`) with the extracted view's ports, devices and capacitors, each spread on the nodes of the nets extresist split (`rc_caps`: Magic 8.3.629 writes a net's couplings twice), judged by `rc_check` (the same devices; a resistor on every net above `rc_wire_ohms`), `rc_net_cap` |
| deck.tcl | templates/*.sp with `@NAME@` placeholders: `template name`, `fill text dict`, `fill_each name rows`; a missing value is an error |
| cell.tcl | `define_cell` (`-liberty kit` finds the kit library that holds the cell), `define_pin`, Liberty functions (`compile`, `eval_fn`, `support`), `sensitise cell pin ?every?`, `measured_pins` (inputs and a bidirectional pad's pin), `rail_of` and `pin_node` (each pin's supply domain in a cell with several), `pin_volts` and `held_volts` (a pin's swing, a held output's level, each in its own domain), `corner_info`, `cell::netlist name plain|extracted|rc` |
| ngspice.tcl | the runner (each job under templates/run_guard.sh, so no ngspice outlives ircap): a job is {id name dir text info expect ...}; `run_all jobs -jobs N -label L ?-launcher builtin|parallel|write?` runs one ngspice per job, at most N at once (or hands the job list to GNU parallel / writes it for Slurm, launch.tcl), and returns the jobs with status ok/error, values (.meas name -> value), errors, message, log, seconds; one thread a run (`set num_threads=1`, OMP_NUM_THREADS=1), parallelism across runs only; `IRCAP_RUN_POINTS=N` puts ngspice's `stop after N` into every deck (`limit_points`), a run it stops an error naming the limit |
| runlock.tcl | one worker a run folder: the lock (`ircap.lock`, made with O_EXCL) that `run_all` takes in a job's folder before writing there and releases when the job is finished (`take`, `release`); a written job list holds its folders until `launch::collect` (`hand_over`, `release_batch`); a lock whose process or batch is gone is stale and taken over |
| results.tcl | the one CSV (build/results/pincap.csv) every method writes (header checked before merging; each row names the Liberty its cell was defined from, `liberty`), read strictly (a row that does not parse is an error with file and line), the failure summary, `results::last` and the tally over a script (`results::tally`, `bin/ircap run`'s exit status) |
| pincap.tcl | `char_pincap`: plan one job per cell/corner/netlist via `ircap::<method>::plan` (each starts from `pincap::setup`; pins that are not netlist ports become error rows: `port_check`; jobs split by `rebalance`), run, `collect` rows (`pincap::measure`, which an audit calls too); `insane` (impossible capacitances) |
| tran.tcl | the transient method |
| rgrid.tcl | the grid method of `char_pincap -grid`: input transition x output load, each edge from the .op state, C over the ramp and the receiver segments C1/C2 (templates/pincap_grid*.sp) |
| ac.tcl | the small-signal method: two-port Y over frequency, Cgg with its flatness check (the parallel form where the pin conducts), Rin, coupling, bias sweep, along a branch (`-branch up|down`: templates/pincap_ac_branch.sp) |
| qs.tcl | the quasi-static method (`-method qs`): slow ramps up and down, the charge between end states, the hysteresis window and its jumps, a keeper's conduction; the branches an AC sweep follows |
| access.tcl | the short dummy of a pin-access structure: the route's resistance from the dut's and the cell's RC extractions |
| deembed.tcl | open-short de-embedding equations; `char_deembed` (a pin through its access routing: open first, then the short; a dummy the user does not give is not used, and `missing_note` says in one progress line what that de-embedding leaves in the value) |
| cref.tcl | the 1.5 fF reference-capacitance study (transmission-line fixtures; `use_itf` puts the fixture on a kit's metals from its ITF) |
| timing.tcl | the arcs and fixtures from the functions (a pad's pin as an input too; a combinational arc in every state of the side inputs that sensitises it, with the sense the function gives there), decks (each fixture's input and output swing in its own supply domain), the measured delays, transitions and timing_sense, and the states' values made one by the side rule (`side_reduce`: first of each sense, mean, worst; a non-unate input is one arc a sense) |
| chartiming.tcl | the `char_timing` command (`-side_inputs` sets the side rule of every job it runs): the drive probe, the grid jobs on the probe-sized indices, their samples into arcs with full tables, the input capacitances, the libraries written |
| probe.tcl | the drive probe (one run per corner: every cell's transition slope, delay, resistance, and each output's own under `outs`; a kit library's own probe points) and the timing of each point from it (gaps, steps, the tri-state fixtures' resistors: `pull_factors`) |
| drivewave.tcl | which input waveform a kit's tables were made with: a cell's combinational tables at given points (`measure cell corner view {{slew load} ...} ramp\|cell ?jobs?`, `run` also returns the failed points) under a linear ramp (a PWL source, the control against char_timing's pulse) or under the kit driving cell's edge (`shape corner ?view? ?edge?`: buf_2 into 10 fF, normalised, resampled) scaled to each slew; the input's crossings measured in the deck (templates/drivewave_*.sp), a point whose input transition is 1 % off its slew fails |
| disable.tcl | a second convention for three_state_disable, the driver turning off as a kit's library times it, beside ircap's released output: the driving gate at half swing (sg13g2_io names its gate nets: `disable_gates`, plain netlist) or the driver's current into an output held at the opposite rail down to 10 % (sky130 hd, templates/disable_held.sp, transitions 0), the driver's gates found by topology on either view (`driver_gates`) |
| nldm.tcl | table indices, assembly (samples placed on a possibly refined index: `retag`), bilinear lookup (as OpenSTA), the Liberty library of the tables, the timing-sense check |
| offgrid.tcl | the off-grid check (direct runs at interval middles against the bilinear lookup), its bound on every value (`judge`; a delay's floor printed beside a miss, never a pass; `offgrid_verdict` over every row), the tables left out of the Liberty with their edge's other table (`leave_out`, `left_text`), and `char_timing -refine n`: missed middles made index points of their cell, on the axis the table bends along (`refine`, `split_axes`) |
| ccs.tcl | `char_timing -ccs`: the output current of every driven edge from the grid runs, the sampling rule, the `output_current_rise/fall` vectors and their Liberty groups, written only while claims.tcl does not leave them out (today they are: a comment and one progress line take their place); `write_study`, the study library the CCS and receiver reports hand to OpenSTA's ccs_ceff, its first line saying it is no model ircap claims (docs/CCS.md) |
| receiver.tcl | Liberty's CCS receiver model from the grid rows: tables (state mean), pin-based form, ranges, Miller spread, the off-grid check, the grid refined where it misses the bound (`refine`), the groups added to a library (`add_models`: each form, pin-based or arc-based, only where its own off-grid check meets the bound, `form_checks`; neither where both miss; the reader and writer know receiver tables by name: `liberty::table_kind`) |
| receiver_cmd.tcl | `char_receiver`: char_timing's NLDM library + the grid + the receiver groups, written (docs/RECEIVER.md); `-ccs` computes the CCS driver vectors, left out of the library while claims.tcl lists them |
| receiver_path.tcl | the drivers' input pin played back in ngspice as the NLDM capacitance and as the receiver model, on the timed path; OpenSTA on the path with a library and a delay calculator (`sta_paths`: arrivals, the transition at the driver's A, the cells ccs_ceff timed from their vectors), variants of a library written beside it (`write_variant`, `c1_cells`, `no_range_cells`), report_dcalc in processes of its own (`dcalc_runs`), the path check with the receiver models (`path_check`: 3 %, not worse than NLDM) |
| wire.tcl | the routed wire of a path from its Magic extraction, as RC ladder (SPICE) and SPEF |
| path.tcl | the timed path: one transistor-level transient, and OpenSTA with Liberty + Verilog + SPEF, then SDF; figures judged against a bound (`bound_check`), the path check (`path_check`, 10 %) and the playback check (`playback_check`) |
| playback.tcl | the pin's input model and the drivers' Thevenin models played back against the path |
| ccs_path.tcl | the routed path with a pad route (1x/5x) and pad loads in OpenSTA (default, `ccs_ceff`, `prima`, `arnoldi`) against ngspice at the pad and the driver pin, and the CCS playback in ngspice beside the Thevenin one; the path check (`path_check`: delay 5 %, transition 10 %, playback 10 %) |
| ccs_ceff.tcl | what limits OpenSTA's `ccs_ceff` on a resistive route: the minimal case (a ramp driver behind R into C, templates/ccs_ramp*), the pad route's pi model and Elmore delay (`pi_elmore`), and ccs_ceff's calculation redone (`model`, its ramp response with 2^(-t/tau) as OpenSTA or e^(-t/tau)) |
| tools.tcl | `ircap::tools::run` (the one runner of every external tool, sta, yosys, magic, netgen, klayout, and ngspice on a test's own deck: exit status, signal, log there and not empty and not an earlier run's, the tool's end-of-run line, the files it must write), `run_sta` (its script ends with a line the log must hold; `-crash record` for a caller that measures the crash), `sta_read`, `yosys_map` (a design and script from templates) and `yosys_check` (the I/O cells' bus design) |
| launch.tcl | job lists for GNU parallel and Slurm (docs/SPEED.md) |
| qa.tcl | `qa_compare` against a reference Liberty (the kit's library that holds the cell), on the rows named only; the audit's sources of rows (`qa::audit`: measured in the call by `qa::measure`, `-rows`, or a `-csv` whose rows name the audited library: `csv_rows`) and what it could not judge (`qa::failures`) |
| kitio.tcl | a kit's I/O pads against the kit's I/O Liberty: the ways of reading a pin (state set, aggregate, window, input transition), the kit's values and ranges, per-pin results and their median/worst; the arcs at the kit's points judged under both disable conventions (`arc_compare`, `judge_both`), the kit's synthetic tables (`synthetic`); the run of a kit as shipped that must fail (`shipped_verdict`); a pin's class (`pin_class`: pad or core by its supply), what claims.tcl leaves out of the pads (`unclaimed`, the audit's corrected Liberty `corrected_text`, the report's `claim_lines` and `miss_lines`) (scripts/report_kit_io.tcl, docs/KIT_IO.md) |
| kitio_path.tcl | a timed path through a kit's own I/O pads (pad input -> input pad -> core cell -> tri-state pad -> load): one ngspice transient on the kit's netlists (`path_run`) and OpenSTA with the pads' Liberty and the kit's core Liberty (`path_sta`) |
| findings.tcl | `qa_compare -liberty`: per-pin findings and causes (a pin with no ok measurement: "not measured: why", a pin of unknown direction: "not audited"; never ok) (a unit error and a swap named by their rules even when the values are also off; several causes a pin, most likely first), tolerances in one place (pins and timing tables), `write_findings`, the corrected Liberty |
| arcfind.tcl | `qa_compare -liberty ... -timing`: the user's timing groups read as tables of points, measured at exactly those points through `timing::cell_job` (options `header`, `extra_levels`, `outs`: a cell's outputs each in jobs of their own at their own tables' points, `arcs`: a later stage runs only the fixtures of the tables it explains) under the conditions the causes need (stage 1: the library's thresholds and corner, delay-threshold candidates as extra levels; stage 2: load axis x1000 or /1000; stage 3: other slew thresholds, other corners), `arcfind::measure` and its store |
| arcjudge.tcl | each table against ircap: worst and median error, the named causes each by its signature (timing_sense, time unit, rise/fall swap, delay/transition swap, index transposed, thresholds, corner, load unit, disable convention, value), and the library's own signatures of a table no measurement made (`made`: transition copied from delay, flat along an axis) |
| kitarcs.tcl | a kit's shipped cells' arcs against the kit's own tables at every point of them (`measure`: every sensitising state kept; `with_rule` makes them one by a side rule or a state's place), judged (`judge`: arcjudge's tables and error, on which claims.tcl, reports/timing_kit_sky130.txt and the landing gate rest; `judge_kit`: the same with the kit as the reference, errors made `err` = (ircap − kit) / max(\|kit\|, `floor`), `kit_relative`, as scripts/report_model_sets.tcl judges; the floor, 3.5 ps, above the worst run-to-run scatter measured, scripts/report_model_sets.tcl section 1), the figures per arc and table (`rows`, `kind_medians`, `histogram`), the gate items per arc edge (`items`, claims.tcl kind `arc`), the Liberty of the claimed edges at the kit's indices (`claimed_arcs`, `write_library`) and the Yosys design that maps it (`yosys_map`) (scripts/report_timing_kit.tcl) |
| arcreport.tcl | the arc section of the findings report (a histogram per table kind) and the corrected timing groups (wrong tables replaced by ircap's values at the library's index, marked) |
| agree.tcl | which methods agree on a pin's output-held capacitance (transient settle, AC along the branches + jump, quasi-static), the line the findings and reports/iocells_sg13.txt print (citing the report each kit's I/O cells register in `rate_report` for a keeper's edge-rate dependence) |
| shipped.tcl, iocells.tcl, iocells_sg13.tcl | the shipped kit cells and the project's own I/O cells (cells/) on sky130 and on SG13G2 (same interface: `define`, `liberty`, `path`, `path_drivers`, `bus_cells`), with the timed path and the bus design's cells |
| demo.tcl | the default job of `bin/ircap demo` |

## Tests
tests/NAME.test sources tests/common.tcl (`scratch name`, `run_sta text dir`
through `ircap::tools::run_sta`, `kitlib corner`, constraints `sta ngspice
yosys`); tests/faults.tcl plants known faults in copies, each copy's first line saying
that it is a deliberate test fault and what it plants (`write_fault`, `mark_fault`;
`plant_sense`, `plant_receiver_axis`, `plant_resistive_route`; `apply_patch` applies a
patch of tests/cases/*.patch with GNU patch, such as the two slips of the SG13G2 cells'
Liberty, which is kept clean); the product has no switch that plants a fault; `tclsh tests/all.tcl` runs
them all, writes each test's outcome to build/ci/tests.txt, prints docs/NOT_MET.md with its
row count (`scripts/not_met.tcl -check`: a stale list is a failure) and ends with
`N passed, N failed`; a skipped test counts as failed.

The list of what is not met, docs/NOT_MET.md, is written by `tclsh scripts/not_met.tcl -write`
after a full test run: its rows are claims.tcl's entries and the rows declared in
scripts/not_met_rows.tcl, each measured from a committed report or from the tests of the run
(never from source text); tests/notmet.test runs it on crafted reports.  The accuracy gates
(kit medians per kit, corner and netlist in tests/landing.test; off-grid, timed paths and
method agreement in timing, receiver and agree tests) fail CI when a claimed item misses;
tests/gates.test holds the gate itself, tests/gates_timing.test the timing gates on numbers.  Bad input and faults:
tests/inputs.test (Liberty, options and their sane ranges, outputs, the made-up kit `nokit` refused), tests/faults.test (faults planted
in ideal-element netlists tests/cases/fault_*.sp with tests/cases/models_ideal.lib,
and tests/cases/fake_ngspice: the run limit by count faults-2.5 to 2.7), tests/signals.test (no ngspice left after a signal; the
stand-in ngspice hangs until killed, and every wait is a count of polls), tests/launch.test (launchers, one thread a run, one
worker a folder: launch-1.2, 1.3, 7.x; two runs at once shown by a rendezvous of stand-ins, not by clocks),
tests/tools.test (every external tool's run judged: stand-ins in tests/cases/fake_tools
that crash, exit 1, write nothing, or hang, stopped by the tests' safety net in common.tcl as a failure), tests/cannotrun.test (a check whose input is removed
or garbled fails), tests/audit.test (no verdict without a measurement: the audit's sources
of rows, pins not measured, the exit status; the Liberty written for it, tests/fixtures/audit_ideal.lib).
Method agreement on the I/O cells: tests/agree.test (sky130, and the SG13G2 receiver and buffer); the de-embedding's series step: tests/deembed.test. 
The shipped cells' arcs against the kit's tables: tests/landing.test landing-5.x (tt, extracted, every
kit point; the gate per arc edge), tests/indep_timing.test (mux2i_1 A0->Y against a deck in
tests/cases/indep_mux2i_1.sp that ircap's code did not write), tests/disable.test (the kits'
disable conventions, the driver by topology), tests/drivewave.test (the input waveform study),
tests/netlist_rc.test (the rc view).
Independent decks (tests/cases, not written by ircap's code; common.tcl's `one_thread_init` gives
each one thread): tests/indep_pincap.test (capacitance, rise/fall_capacitance and their ranges on
mux2i_1/A0 and tbuf_2/TE_B), tests/indep_io.test and indep_io2.test (tests/indep_io.tcl: the x4
driver's A->Z, three_state_enable and three_state_disable tables at three points, its
max_capacitance, and rxhys_1's receiver C1/C2).
Every gate at its limit, on numbers: tests/findings2.test (the audit's value, asymmetry, swap, unit
and fixture bounds, each cause with a case just outside, qa_compare -combine, the reports' worst,
median and histogram), pincap.test and pincap2.test (`insane` from every caller, `rgrid::sane`),
deembed.test 6-8, ac.test 3-5, agree.test 0.x, cref.test d.x, receiver.test 5-6, ccs.test 3.x,
tests/arcjudge.test (the arc audit's tolerances, swap split, flat, trend, time added, sense and
disable convention), tests/gates_timing.test (off-grid with and without the floor, the path, CCS
and receiver path bounds), tests/interp.test (every table lookup off the grid, in the last interval
and beyond each end, on a table that is not a plane; the timing side's worst and min/max in both
orders), units.test 6.x (median, maxabs).
Model sets and the binned subset: tests/models2.test (a made-up set name refused, the binned section removed in a copy, sizes through wrappers, each bin bound 5 % either side, the .param closure, sdfxtp_1 under the binned set against the whole section, the Liberty header per set).
The measurement that chooses sky130A's model set (scripts/report_model_sets.tcl, reports/model_sets_sky130.txt, docs/TIMING.md): tests/model_sets.test (kitarcs' error against the kit and its floor 5 % either side, the halves of the listed cells fixed and disjoint, the choice rule on made-up figures in both orders of the sets, the edge count at 10 % either side, the medians per class; no ngspice run).
The arc audit: tests/arcfind.test on tests/cases/arc_clean.lib and arc_faults.lib
(one fault of every kind on the drivers x2, x4, x8, listed in arc_faults.txt), both
written by `bin/ircap run scripts/write_arc_faults.tcl`.  The whole suite must end well
inside 60 minutes on 2 cores.
