# Running fast: workers, GNU parallel, Slurm

ircap runs one ngspice process per cell, corner and netlist: every
pin/state fixture of a cell sits in one deck and one transient
(`templates/pincap_tran.sp`), so the kit's model library is loaded once per
cell rather than once per measurement.  Those processes are the jobs of
the runner (`lib/ircap/ngspice.tcl`), which either runs them itself or
hands them to an existing engine (`lib/ircap/launch.tcl`).

Every job is the same shell line, wherever it runs:

    cd '<job folder>' && { OMP_NUM_THREADS='<t>' ngspice -b '<cell>.sp' > ngspice.log 2>&1; echo $? > ngspice.rc; }

and every job is finished the same way (`ircap::ngspice::finish` reads
`ngspice.log` and `ngspice.rc` in the job's folder), so the built-in
workers, GNU parallel and Slurm give identical numbers
(tests/launch.test checks this for the first two).

## Threads

ngspice's BSIM4 code is OpenMP-parallel, and ngspice sets its own thread
count at every circuit setup from its `num_threads` variable (2 when unset);
that call overrides `OMP_NUM_THREADS`.  So the runner writes
`set num_threads=<t>` into each job folder's `.spiceinit` (after the kit's
own lines), and sets `OMP_NUM_THREADS` too.  With N workers,
t = cores / N, at least 1 and at most `ircap::ngspice::max_threads` (2:
more threads gain little on a standard cell when the machine is idle and
cost dearly when it is busy, since OpenMP threads spin while they wait;
bench/speed.tcl measures one deck at 1, 2, 4 and all cores' threads).
`IRCAP_THREADS=t` sets the count by hand, `IRCAP_JOBS=n` the default worker
count.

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
    ircap::launch::collect build/launch/<batch>      ;# the finished jobs
    ircap::launch::rows build/launch/<batch> build/results/pincap.csv   ;# rows + CSV

`templates/slurm_array.sbatch` is an array job: task i runs line i of
`jobs.txt`; `--array=1-<jobs>%<-jobs N>` caps how many run at once,
`--cpus-per-task` is the thread count written into the `.spiceinit` files,
`--chdir` is the batch folder, and each task's output goes to
`slurm-<array>_<task>.out` there.  The job folders (under build/) must be on
a file system the compute nodes share, and ngspice and `$PDK_ROOT` must be
the same on them.  The same folder also runs anywhere with
`sh launch_parallel.sh`.

## What was measured

`bin/ircap run bench/speed.tcl -out reports/speed.txt` measures, in one run,
on the six shipped cells (transient method, tt, extracted netlists, every
sensitising state):

1. overhead: ircap's wall time with `-jobs 1` against the sum of the ngspice
   processes' own time (the runner's launch-to-exit time, and ngspice's
   "Total elapsed time" from each log);
2. ircap's batched decks against one ngspice process a pin/state fixture
   (the decks split out of the same filled templates, run by the same
   runner with the same worker count), and how far the two disagree;
3. wall time for 1, 2, 4 and all cores;
4. the thread count of one ngspice process on the largest deck;
5. the whole shipped set (tt/ss/ff, plain and extracted) end to end, for
   the transient method and, when it runs, the AC method.

The figures, the machine's core count and its load average are in
[reports/speed.txt](../reports/speed.txt).  Read them with two things in
mind: with six cells there are six jobs, so above six workers the longest
cell bounds the wall time; and the times are wall times, so other work on
the machine shows in them (the report prints the load average at start and
end).
