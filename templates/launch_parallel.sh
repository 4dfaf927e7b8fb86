#!/bin/sh
# launch_parallel.sh -- run an ircap job list with GNU parallel, @JOBS@ at once.
# ircap writes this beside the job list; each line of @JOBLIST@ is one
# ngspice run: cd to the job's folder, ngspice -b on its deck into
# ngspice.log, the exit status into ngspice.rc.  Run by hand with
#   sh launch_parallel.sh
# (or let ircap run it: -launcher parallel), then read the results back with
#   ircap::launch::collect <this folder>
cd "$(dirname "$0")" || exit 1
exec parallel --will-cite --jobs @JOBS@ --joblog @JOBLOG@ < @JOBLIST@
