# ircap

ircap tells an I/O designer which pin capacitances in a Liberty file of
estimates are wrong, by how much and why (Miller effect, residual fixture, unit
error, rise/fall mismatch), from its own ngspice runs, and writes a corrected
Liberty file and the timing models OpenSTA and Yosys read.  It is a Tcl 8.6
command set in the style of production characterisers (`define_cell`,
`char_pincap`, `qa_compare`, `write_findings`) that drives ngspice in batch.

## Two commands

On a fresh machine with the process kits in `$PDK_ROOT` (sky130A, ihp-sg13g2):

    bash scripts/demo     # set up, then run the default job on the shipped sample cells
    bash scripts/test     # set up, then run every test; ends with "N passed, N failed"

Both call `scripts/setup`, which installs what is missing from Debian's
packages by name: `tcl8.6 tcllib gnuplot-nox parallel`, and `ngspice`,
`netgen-lvs`, `yosys`, `klayout`, `patch` (and `procps`, `util-linux` for
`pkill` and `setsid`) when the machine has none on PATH.
Two tools are not served by Debian 13 in a usable version and must come with
the machine's EDA image: Magic (no Debian package) and OpenSTA (Debian's
`opensta` is a 2019 snapshot; OpenROAD's `sta` 3.x replaces it).
Needs: ngspice 45, Magic 8.3, OpenSTA 3.x (`sta`), Yosys, Netgen, tclsh 8.6.
Setup then checks those four versions (`ngspice -v`, `magic --version`,
`sta -version`, tclsh's own) and, under `$PDK_ROOT`, every file ircap reads
from both kits before a run (each library's model files, ngspice init file,
cell netlist and Liberty at every corner, as lib/ircap/kit.tcl names them).
A failed `apt-get update` or install, a missing tool, another version or a
missing kit file stops it with a message naming what failed, and the demo
and the tests with it.

## Use

    bin/ircap run SCRIPT.tcl     # evaluate a script with the ircap commands
    bin/ircap demo               # the default job
    bin/ircap version

A characterisation that ends with failed rows prints one line on stderr
(N ok, M failed, the first cause, and any earlier ok rows of the CSV that
error rows replaced), and so does an audit with pins it could not measure;
`bin/ircap run` then exits with status 3, whichever command of the script
failed, even when a later one succeeded; `bin/ircap run -allow_failures
SCRIPT.tcl` accepts them.  No value comes
from a sick ngspice run (singular matrix, failed gmin or source stepping,
timestep too small, a shorted source or zero-ohm resistor, a killed
process) or is physically impossible (negative, not finite, outside the
sane range that lib/ircap/findings.tcl states with the other tolerances):
such a pin is an error row with ngspice's cause, never a number.  Every
ngspice run ends with ircap, however ircap ends (Ctrl-C, `kill`, `timeout`,
SIGKILL): templates/run_guard.sh says how.

or from tclsh: `lappend auto_path lib; package require ircap; namespace import ircap::*`.

Commands:

| command | what it does |
|---|---|
| `help ?pattern?` | lists the user commands with their synopses |
| `read_liberty FILE` | reads a Liberty file, returns a handle; cells are indexed at once and parsed when first asked for |
| `write_liberty FILE -from LIB ?-cells LIST? ?-capacitive_load_unit ff\|pf? ?-name N?` | writes header, templates, cells, pins, timing in the chosen unit, atomically |
| `write_liberty -corrected FILE` | the audited user library with each wrong value replaced, every change marked |
| `report_liberty LIB ?-cells LIST?` | header units, thresholds, pins with their capacitances in the library's unit |
| `set_kit sky130A\|ihp-sg13g2 ?-model_set NAME? ?-models subset\|full\|FILES? ?-fixes on\|off\|LIST?`, `set_corner tt\|ss\|ff` | process kit and corner (supply and temperature from the kit Liberty's operating_conditions); `-model_set`: the kit's model library (sky130A: `combined`, the continuous models of libs.tech/combined, the default, or `binned`, the original binned models of libs.tech/ngspice; ihp-sg13g2: `default`), named in every Liberty ircap writes; each deck loads only the devices it uses (`subset`, the default) or the whole corner section (`full`); `-fixes`: the repairs of the kit's files a library needs (SG13G2's I/O pads, docs/KIT_IO.md), `off` runs the kit as shipped |
| `define_cell -name N ?-liberty FILE\|kit? ?-netlist F? ?-layout F.mag? ?-extracted F? ?-pins ...?`, `define_pin` | a cell: pins, functions, pg_pins (and their supply domains), netlists; `-liberty kit` finds the kit library that holds the cell (SG13G2's standard cells or its sg13g2_io pads) |
| `char_pincap -cells L ?-method tran\|ac\|qs? ?-slew S? ?-load C? ?-netlists {plain extracted}? ?-corners ...? ?-output switching\|held? ?-bias low\|high\|mid\|sweep? ?-branch none\|up\|down? ?-states all\|chosen\|every? ?-when EXPR? ?-jobs N?` | pin capacitance (qs: quasi-static ramps; `-branch`: an AC sweep along the branch the rising or falling ramp follows, with the jump of a hysteresis); results to build/results/pincap.csv |
| `char_pincap -cells L -grid index\|{slews loads} ...` | the same over input transition x output load (each cell's own delay-table index, or given): C, and the receiver segments C1/C2, per pin, state, edge and point (rgrid.tcl) |
| `char_receiver -cells L -liberty FILE ?-corner c? ?-netlist v? ?-grid timing\|index\|{slews loads}? ?-points n? ?-refine n? ?-ccs?` | a library with rise/fall_capacitance_range and Liberty's CCS receiver models (each form, pin-based or arc-based, only where its off-grid check meets 5 %; the arc-based also where the load matters), on char_timing's NLDM arcs (`-ccs`: the CCS driver vectors are computed, and left out of the library while docs/NOT_MET.md lists them) (docs/RECEIVER.md) |
| `char_deembed -cells L ?-pins? ?-dut F ?-open F? ?-short F? ?-cell_rc F??` | a pin through its access routing, open-short de-embedded (the short carries the route's resistance); the I/O cells' own decks unless `-dut` is given (one pin's fixture: one cell, one pin).  Without an open dummy give none (`-dut` with `-short`): the pad's and route's shunt capacitance stays in the value, a finding above 5 % of the pin; without a short give none (`-dut` with `-open`): the route's series resistance and inductance stay in Rin, a finding above 10 % of the cell's; one progress line says which |
| `char_timing -cells L ... ?-ccs? ?-pad_cmax C? ?-refine n?` | NLDM timing arcs of the I/O cells (docs/TIMING.md); `-ccs` computes CCS driver models, `output_current_rise/fall`, which no library ircap writes holds while OpenSTA's ccs_ceff path misses its bound (docs/NOT_MET.md, docs/CCS.md); `-refine n`: the off-grid check at every interval middle, and up to n rounds that make a missed middle an index point of its cell |
| `qa_compare -reference kit\|LIB -rows ROWS\|-csv FILE` | ircap's rows against a reference library: error per pin, median and worst (only the rows named; no results file is read unless given) |
| `qa_compare -liberty USER.lib ?-rows ROWS\|-csv FILE? ?-cells L? ?-corner c? ?-netlist v? ?-timing?`, `write_findings FILE` | audit a user's library: wrong pins, by how much, probable causes; with `-timing` also every table of its timing arcs, simulated at the library's own index points (docs/TIMING.md). Where its measurements come from: the next section |

### Where the audit's measurements come from

`qa_compare -liberty USER.lib` judges a pin only on a measurement made for it:

- with neither `-rows` nor `-csv`, it measures the library's cells itself (every cell of
  USER.lib, or `-cells`, that is defined with `define_cell`): the transient method at the
  corner, output switching and output held on the `-netlist` view (extracted by default),
  and output switching on the plain netlist where the cell has one (the wiring cause);
  the rows go to `build/results/audit_<library>.csv`, emptied first.  The causes that
  need other methods (the AC and quasi-static agreement, a residual fixture) need their
  rows handed in, as `scripts/report_findings.tcl` does;
- `-rows ROWS`: the rows handed to it (what `char_pincap` returned);
- `-csv FILE`: the rows of FILE for the audited cells at the corner, each of which must
  name USER.lib as the library its cell was defined from (the CSV's `liberty` column);
  a row measured for another library is an error with its line.  No results file is
  ever read because it happens to be in build/results.

A pin with no ok measurement (a cell not defined, a run that failed, no row) is a
finding of its own, `not measured: <cause>`, and a pin whose direction is missing or
unknown is `not audited`; both count as failed in the summary, in `write_findings`,
and in `bin/ircap run`'s exit status (3), as do timing tables whose runs failed and
arcs of a kind ircap does not time.  The corrected Liberty leaves each of them as
written, marked `ircap: not checked`, under a first line that counts what was measured.

Reports (each written by one command, figures printed by the script):

| report | command |
|---|---|
| reports/tran_kit_agreement.txt | `bin/ircap run scripts/report_tran.tcl -out reports/tran_kit_agreement.txt` |
| reports/tran_window.txt | `bin/ircap run bench/tran_window.tcl -out reports/tran_window.txt` |
| reports/ac_miller.txt | `bin/ircap run scripts/report_ac.tcl -out reports/ac_miller.txt` (with scripts/report_ac_io.tcl) |
| reports/deembed.txt | `bin/ircap run scripts/report_deembed.tcl -out reports/deembed.txt` |
| reports/receiver_models.txt | `bin/ircap run scripts/report_receiver.tcl -out reports/receiver_models.txt` |
| reports/cref_study.txt | `bin/ircap run scripts/cref_study.tcl -out reports/cref_study.txt` |
| reports/findings_iocells_tt.txt, reports/ircap_io__tt_025C_1v80.corrected.lib | `bin/ircap run scripts/report_findings.tcl` |
| reports/timing_tt.txt, timing_ss.txt, timing_ff.txt | `bin/ircap run scripts/report_timing.tcl -corner tt -out reports/timing_tt.txt` (and ss, ff) |
| reports/speed.txt | `bin/ircap run bench/speed.tcl -out reports/speed.txt` (docs/SPEED.md) |
| reports/suite_time.txt | `bin/ircap run bench/speed.tcl -suite_only -out reports/suite_time.txt` (the test suite on two cores, whole model section against the subset) |
| reports/ccs.txt | `bin/ircap run scripts/report_ccs.tcl -out reports/ccs.txt` |
| reports/arc_tolerance.txt | `bin/ircap run scripts/report_arc_tolerance.tcl -out reports/arc_tolerance.txt` |
| reports/ihp_sg13g2.txt (SG13G2 shipped cells, plain and extracted, typ/slow/fast) | `bin/ircap run scripts/report_ihp.tcl -out reports/ihp_sg13g2.txt` |
| reports/iocells_sg13.txt, reports/findings_sg13_typ.txt, reports/ircap_sg13__typ_1p20V_25C.corrected.lib | `bin/ircap run scripts/report_iocells_sg13.tcl` (the findings on a copy of the clean library with the deliberate test faults of tests/cases/ircap_sg13_slips.patch applied) |
| reports/timing_sg13_tt.txt (_ss, _ff) | `bin/ircap run scripts/report_timing.tcl -set sg13 -corner tt -out reports/timing_sg13_tt.txt` |
| reports/cref_study_sg13.txt | `bin/ircap run scripts/cref_study.tcl -kit ihp-sg13g2 -out reports/cref_study_sg13.txt` |
| reports/kit_io_sg13g2.txt, reports/findings_kit_io_typ.txt (the kit's own I/O pads against its I/O Liberty: pins, arcs, the audit, OpenSTA and a path; docs/KIT_IO.md) | `bin/ircap run scripts/report_kit_io.tcl` |
| reports/audit_planted.txt (the audit as this README gives it, on copies of the I/O Liberty with a pin's rise_capacitance x3 and an arc's cell_rise/cell_fall exchanged, a stale CSV in build/results) | `bin/ircap run scripts/audit_planted.tcl` |

See docs/DEVELOPING.md for how the layers fit.

Inside ircap every value is SI (F, s, V, A); the library's units apply only
when reading and writing Liberty.  Options that take a quantity accept it as
SPICE and OpenSTA users type it: `-slew 20p`, `-slew 20ps`, `-load 1pF` or
`-load 1e-12`.  A bare number is SI, and a value outside the sane range of
its kind is refused with that range (lib/ircap/units.tcl `ranges`: an input
transition 0.1 ps to 10 us, a capacitance 1 aF to 100 nF), so `-slew 20`
(20 s) is an error that suggests `20p`.

## Layout

    bin/ircap        entry point
    lib/ircap/       package ircap, one file a concern (util, liberty, commands, ...)
    templates/       templates of the SPICE decks and of the OpenSTA, Magic and Yosys scripts and inputs
    cells/           the I/O cells: netlists and Magic layouts (cells/gen writes them), Liberty of estimates
    tests/           tcltest files (all.tcl runs them)
    tests/cases/     what they read: decks, Liberty files and tool stand-ins written for a test,
                     and the decks and faulted Liberty ircap's scripts write (scripts/write_cases.tcl,
                     scripts/write_arc_faults.tcl)
    tests/fixtures/  the Liberty written for tests/audit.test (audit_ideal.lib)
    bench/           benchmarks: `tclsh bench/liberty_read.tcl`
    reports/         short committed reports, each written by one command
    build/           generated output (git-ignored, as are *.raw, *.ext, *.log, *.spef and *.def
                     anywhere but the two SPEF inputs in templates/)

## Run folders

Every ngspice run has its own folder under `build/runs/<kit>/<corner>/<netlist>/<method and
conditions>/<cell>/` (`build/launch/` for job lists handed to GNU parallel or Slurm): the deck
as ircap wrote it, its `.spiceinit`, the netlist it includes, `ngspice.log` and `ngspice.rc`
(the exit status); an AC run adds its data files.  They are kept on purpose, for debugging:
an error row names its log, and `ngspice -b DECK.sp` in the folder reruns the deck by hand.
A later run with the same conditions reuses the folder.  They can be removed at any time:

    rm -rf build/runs build/launch      # or the same under $IRCAP_BUILD when it is set

A long report stopped part way (a killed session, a lost node) can go on where it stopped:
with `IRCAP_REUSE_RUNS=1`, a run whose folder holds the very deck ircap would write, from a
run that ended with status 0, with every data file it writes (an AC sweep's `ac_<bias>.txt`),
is read back instead of run again (`ngspice::reusable`); any other run runs again.  It is off by default, so that a rerun is a fresh run.
`IRCAP_RUN_POINTS=N` limits every run started while it is set to N accepted points of an
analysis: ngspice's own breakpoint (`stop after N`) goes into the deck, and a run it stops
is an error naming the limit, never a value (for a run known to creep, such as a kit as
shipped).  Limits are counts, never seconds; `IRCAP_RUN_LIMIT` (seconds) is refused.

One worker a run folder, one thread a run: the runner locks a job's folder (`ircap.lock`)
before it writes there and releases it when the job is finished, so a second run wanting a
folder another live run holds is an error naming the holder; every run has one ngspice
thread, and runs go in parallel instead (docs/SPEED.md).

## What is not met

docs/NOT_MET.md is the one list of what is not met: every model that misses its bound and
is therefore left out of every Liberty ircap writes (lib/ircap/claims.tcl, or named by the
report of the run that left it out), every figure not met, and every part of the
specification not built, each with what is measured today and the command that measures
it.  The accuracy gates are not on it: a claimed item that misses fails `bash scripts/test`.
`tclsh scripts/not_met.tcl -write` rewrites the list after a full test run, from the
committed reports and the tests of that run; `bash scripts/test` prints it with its row count
just before its last line, `N passed, N failed` (a skipped test counts as failed, and so does
a list that is out of date).
