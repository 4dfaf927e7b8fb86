# Running fast: workers, GNU parallel, Slurm

ircap runs one ngspice process per cell, corner and netlist (or per part
of a cell, below): every pin/state fixture of the job sits in one deck and
one transient (`templates/pincap_tran.sp`).

## Model subset

A deck as filled names the kit's whole corner section (`.lib "..." tt`),
every device family of the kit, of which a cell uses two or three.  Parsing
it was about 95 % of a standard cell's run (3 s of 3.2 s for clkbuf_8).  So
the runner (`ngspice::prepare`) rewrites that line into an `.include` of a
subset written from the kit's own files (`lib/ircap/models.tcl`): only the
`.subckt`/`.model` blocks of the devices the deck instantiates, with what
they instantiate in turn; of the binned cards in them, those an instance
size selects (sizes pass through wrapper subckts such as sky130's
special_nfet_01v8; a size no card covers is an error naming the device, W
and L: `lib/ircap/models_bins.tcl`); the `.param` statements that the kept
text or the deck names, closed under their own mentions; and every other
non-device statement (options) in order.  The index of which block defines which
device is built once per section and cached under `build/models/`, keyed by
every visited file's size and mtime.  A device the index cannot place is an
error for that job naming the device; `set_kit ... -models full` (or
`IRCAP_MODELS=full` for a whole run) keeps the whole section.
tests/models.test runs the same decks both ways, per kit and per method
(tran, AC, timing), and asserts every measured value equal within 1e-6
relative (they are identical: `.meas` values are printed to 10 digits,
`NGSPICE_MEAS_PRECISION=9`).  On ihp-sg13g2 the corner file
(cornerMOSlv.lib) is small already; the subset keeps its parameters and the
two PSP models, and the OSDI libraries of the kit's .spiceinit are loaded
as before.

## Model sets

sky130A ships two model sets (`set_kit sky130A -model_set combined|binned`,
`lib/ircap/kit.tcl`): combined, the continuous models (the default), and
binned, the original s8 models (`libs.tech/ngspice/sky130.lib.spice`: one
card per W/L bin).  The binned section holds 377 `.param` statements, one
of them a 3,019-line block of metal-capacitance values that no transistor
card names; kept whole, as the subset kept every parameter before, they
cost an ngspice process 1.65 s (min of 5) to read, against 0.013 s with the
22 `.param` statements inv_1's cards name.  bench/speed.tcl section 8
(`bin/ircap run bench/speed.tcl -model_sets_only -reps 5`, on 6 cores,
load average 3.2 at start), inv_1, tt, plain, one thread, launch to exit
of a process that reads the models and solves one operating point, min /
median of 5:

| set, models | min | median |
|---|---|---|
| combined, subset | 0.014 s | 0.014 s |
| combined, whole section | 4.052 s | 4.077 s |
| binned, subset | 0.013 s | 0.014 s |
| binned, subset with every .param statement of the section | 1.649 s | 1.660 s |
| binned, whole section | 13.595 s | 14.149 s |

Two sets never share a model index or a subset file (their names start
with the set's); their decks differ (the model lines name the set and its
library).  The run folders do not yet name the set (ircap::build_dir runs
KIT CORNER ...): runs of two sets in one build folder take turns in the
same folders.

## The step, and the charge meter

With the models gone, a tran deck's time is its time points.  A step of
ramp / 20 everywhere (TMAX) put about 97 % of them on the flat settle
windows, where nothing moves.  So the step is held fine only where the
charge flows: a step-control source (`Vsteps` in `templates/pincap_tran.sp`)
puts a breakpoint every ramp / 20 over each ramp and for `step_window`
(0.2 ns) after it, and elsewhere ngspice's truncation-error control grows
the step up to `step_max` (1 ns) (`lib/ircap/tran.tcl`, `step_control`).

ngspice takes a backward-Euler step after every breakpoint, and `.meas
integ` sums the source current by trapezoids: the two disagree on every
such step, by up to 8 % of a settle window's charge when the step then
grows.  So the charge is not integrated by `.meas`: a charge meter per
fixture (`templates/pincap_tran_fixture.sp`: an F source copying the pin
source's current into 1 fF) lets ngspice integrate it with its own rule
at its own steps, and the windows' charges are differences of the meter's
voltage at the window ends, which are breakpoints.  The meter's charge is
the same whatever the step.  bench/tran_step.tcl runs every pin and
state of the shipped and the user's cells, three corners, with the step
fine over the ramps only (the default), ramp / 20 throughout, and ramp /
80 throughout as the yardstick, and writes reports/tran_step.txt.

## Job granularity

With loading gone, a process costs about 0.1 s to start, so a cell's job
is split (`pincap::rebalance`) while it is heavier than the total over
`split_factor` (2) times the workers, its weight being its fixtures times
its netlist's transistors; parts follow pin and state order.  The runner
starts the heaviest job first.  One worker: nothing is split.  Those processes are the jobs of
the runner (`lib/ircap/ngspice.tcl`), which either runs them itself or
hands them to an existing engine (`lib/ircap/launch.tcl`).

Every job is the same shell line, wherever it runs:

    cd '<job folder>' && { OMP_NUM_THREADS='1' NGSPICE_MEAS_PRECISION='9' ngspice -b '<cell>.sp' > ngspice.log 2>&1; echo $? > ngspice.rc; }

and every job is finished the same way (`ircap::ngspice::finish` reads
`ngspice.log` and `ngspice.rc` in the job's folder), so the built-in
workers, GNU parallel and Slurm give identical numbers
(tests/launch.test checks this for the first two).

## One thread a run, one worker a folder

ngspice's BSIM4 code is OpenMP-parallel, and ngspice sets its own thread
count at every circuit setup from its `num_threads` variable (2 when
unset); that call overrides `OMP_NUM_THREADS`.  OpenMP threads spin while
they wait, so runs of two threads each, as many runs as cores, slow one
another down.  So every run has one thread: the runner writes
`set num_threads=1` into each job folder's `.spiceinit` (after the kit's
own lines, so it is the last word) and sets `OMP_NUM_THREADS=1` in the job
line, and parallelism is across runs only: `-jobs N` (default
`IRCAP_JOBS`, else the cores).  `IRCAP_THREADS`, which set a thread count
before, is refused when set, never ignored.  tests/launch.test checks that
no deck, `.spiceinit` or job line ircap plans asks for more than one
thread.

One worker a run folder: the runner takes the folder's lock
(`ircap.lock`, lib/ircap/runlock.tcl) before it writes anything there and
releases it when the job is finished.  A folder held by another live run
of ircap, or by a job list written for GNU parallel or Slurm that has not
been collected yet, is an error for the job that wanted it, naming the
holder; so is a second job of the same run planned into the folder of a
first.  A lock whose process is gone is taken over.

## On a laptop (built-in workers)

    bin/ircap run my_script.tcl         ;# char_pincap ... -jobs N (default: all cores)

One progress line per finished cell on stderr: done/total, the cell,
elapsed time, an estimate of the rest (`IRCAP_QUIET=1` silences it).

## With GNU parallel

    char_pincap -cells {...} -launcher parallel -jobs 8

The runner writes a batch folder `build/launch/<label>-<time>-<pid>-<n>/`:

| file | what |
|---|---|
| `jobs.txt` | the job list, one line a job (above) |
| `launch_parallel.sh` | from `templates/launch_parallel.sh`: `parallel --will-cite --jobs N --joblog joblog.txt < jobs.txt` |
| `slurm_array.sbatch` | from `templates/slurm_array.sbatch` (below); written, never run by ircap |
| `jobs.tcl` | the planned jobs, so the results can be read back later |
| `joblog.txt` | GNU parallel's job log: start time and run time of each job |

and runs `launch_parallel.sh`; a progress line is printed as each job's
joblog line appears.  Then each job is finished from its folder.  A job
whose ngspice failed (models that do not load, no convergence) is an error
for each of its measurements with ngspice's own message, as with the
built-in workers.  GNU parallel is a Debian package (`parallel`);
scripts/setup installs it.

## On Slurm

Write the batch without running it, submit it, then read it back:

    # in ircap (char_pincap prints the folder and returns no rows:
    # nothing was measured yet, so no CSV is written)
    char_pincap -cells {...} -launcher write -jobs 64
    # or from the runner: ircap::ngspice::run_all $jobs -launcher write
    #   (jobs come back with status "written" and key batch = the folder)

    sbatch build/launch/<batch>/slurm_array.sbatch

    # when the array is done, in ircap:
    ircap::launch::collect build/launch/<batch>      ;# the finished jobs; releases their folders
    ircap::launch::rows build/launch/<batch> build/results/pincap.csv   ;# rows + CSV

`templates/slurm_array.sbatch` is an array job: task i runs line i of
`jobs.txt`; `--array=1-<jobs>%<-jobs N>` caps how many run at once,
`--cpus-per-task` is 1 (one thread a run),
`--chdir` is the batch folder, and each task's output goes to
`slurm-<array>_<task>.out` there.  The job folders (under build/) must be on
a file system the compute nodes share, and ngspice and `$PDK_ROOT` must be
the same on them.  The same folder also runs anywhere with
`sh launch_parallel.sh`.

## What was measured

`bin/ircap run bench/speed.tcl -out reports/speed.txt` measures, in one run
(its header comment lists the sections): overhead at -jobs 1; batched decks
against one process a measurement; the whole shipped set with the subset
against the whole section; the analysis share per method (tran, AC,
timing); scaling over 1, 2, 4 and 8 workers; job granularity; the
wall time of `ircap demo` both ways (`-suite` adds the test suite); and
the model sets' cost a process (section 8; `-model_sets_only` runs it
alone).  The analysis share is measured the same way for every
method: 1 - (time of a load-only twin of each deck) / (time of the deck),
since decks that run their analyses from `.control` print no totals.

The figures, the machine's core count and its load average are in
[reports/speed.txt](../reports/speed.txt).  The times are wall times, so
other work on the machine shows in them (the report prints the load
average at start and end).
