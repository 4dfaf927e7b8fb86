#!/bin/bash
# slurm_array.sbatch -- the same ircap job list as a Slurm job array: array
# task i runs line i of @JOBLIST@ (cd to the job's folder, ngspice -b on its
# deck into ngspice.log, the exit status into ngspice.rc), at most @JOBS@ at
# once, one thread each (each folder's .spiceinit sets num_threads=1, and the
# line sets OMP_NUM_THREADS=1: runs go in parallel, never threads in a run).
# The job folders must be on a file system the compute nodes share.
# Submit from any folder:   sbatch @DIR@/slurm_array.sbatch
# When the array is done:   ircap::launch::collect @DIR@
#SBATCH --job-name=@NAME@
#SBATCH --array=1-@NJOBS@%@JOBS@
#SBATCH --ntasks=1
#SBATCH --cpus-per-task=1
#SBATCH --chdir=@DIR@
#SBATCH --output=slurm-%A_%a.out
line=$(sed -n "${SLURM_ARRAY_TASK_ID}p" @JOBLIST@)
if [ -z "$line" ]; then
    echo "no line ${SLURM_ARRAY_TASK_ID} in @JOBLIST@" >&2
    exit 1
fi
exec sh -c "$line"
