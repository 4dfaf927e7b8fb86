# launch.tcl -- hand the runner's jobs to an existing engine (GNU parallel
# here, Slurm on a cluster) instead of the built-in workers.
#
# A batch folder (build/launch/<label>-<time>-<pid>-<n>/) holds
#   jobs.txt            the job list: one line a job, the same shell line the
#                       built-in workers run (ngspice::job_line)
#   launch_parallel.sh  templates/launch_parallel.sh filled in
#   slurm_array.sbatch  templates/slurm_array.sbatch filled in (never run here)
#   jobs.tcl            the job dicts, so `collect` can finish them later
#   joblog.txt          GNU parallel's job log (start time, run time)
# Each job's results stay in its own folder (ngspice.log, ngspice.rc), and
# ircap::ngspice::finish reads them exactly as it does for its own workers.
# A written batch holds its jobs' folders (runlock.tcl) until `collect`
# reads it back: no other run of ircap works in them meanwhile.

namespace eval ircap::launch {
    variable serial 0
}

# The -launcher values run_all accepts.
proc ircap::launch::engines {} {return {"" builtin parallel write}}

# Write the batch folder for prepared jobs; returns its path.
proc ircap::launch::write {jobs workers label} {
    variable serial
    set tag [string map {" " _ / _} $label]
    set dir [ircap::build_dir launch [format "%s-%s-%d-%d" $tag \
        [clock format [clock seconds] -format %Y%m%d-%H%M%S] [pid] [incr serial]]]
    file mkdir $dir
    set lines {}
    set saved {}
    foreach j $jobs {
        lappend lines [ircap::ngspice::job_line $j]
        dict unset j text
        lappend saved $j
    }
    ircap::write_atomic [file join $dir jobs.txt] [join $lines \n]\n
    ircap::write_atomic [file join $dir jobs.tcl] $saved
    set values [dict create JOBS $workers JOBLOG joblog.txt JOBLIST jobs.txt \
        NJOBS [llength $jobs] NAME ircap-$tag DIR $dir]
    foreach {t out} {launch_parallel.sh launch_parallel.sh slurm_array.sbatch slurm_array.sbatch} {
        ircap::write_atomic [file join $dir $out] \
            [ircap::deck::fill [ircap::deck::template $t] $values]
    }
    return $dir
}

# Run prepared jobs by an engine; returns the finished jobs in order.
proc ircap::launch::run {jobs engine workers label} {
    set dir [write $jobs $workers $label]
    switch -- $engine {
        write {
            foreach j $jobs {ircap::runlock::hand_over [dict get $j dir] $dir}
            ircap::progress "$label: [llength $jobs] jobs written to $dir: run 'sh $dir/launch_parallel.sh' or 'sbatch $dir/slurm_array.sbatch', then ircap::launch::collect $dir"
            return [lmap j $jobs {not_run $j $dir}]
        }
        parallel {return [run_parallel $jobs $dir $label]}
    }
    ircap::fail run_all "-launcher '$engine' is not one of: [join [lrange [engines] 1 end] {, }]"
}

# A job that was written and not run: an error for every measurement it owes,
# status "written", with where the job list is.
proc ircap::launch::not_run {job dir} {
    set msg "not run: job list written to $dir (sh launch_parallel.sh or sbatch slurm_array.sbatch there, then ircap::launch::collect $dir)"
    set errors {}
    foreach n [dict get $job expect] {dict set errors [string tolower $n] $msg}
    return [dict merge $job [dict create status written values {} errors $errors \
        message $msg log [file join [dict get $job dir] ngspice.log] seconds "" \
        ngspice_seconds "" analysis_seconds "" start "" rc "" fatal {} batch $dir]]
}

# GNU parallel's job log: seq -> {start runtime}, complete lines only.
proc ircap::launch::read_joblog {file} {
    set out {}
    if {![file exists $file]} {return $out}
    set text [ircap::read_file $file]
    set lines [split $text \n]
    # the last piece is incomplete (or empty) while parallel is writing
    foreach l [lrange $lines 1 end-1] {
        set f [split $l \t]
        if {[llength $f] < 9 || ![string is integer -strict [lindex $f 0]]} continue
        dict set out [lindex $f 0] [list [string trim [lindex $f 2]] [string trim [lindex $f 3]]]
    }
    return $out
}

# Finish one job of a batch: the runner's own finish, with the engine's
# start and run time where it kept them, else ngspice's own time.
proc ircap::launch::finish_one {job entry} {
    set dir [dict get $job dir]
    set rc [ircap::ngspice::read_rc $dir]
    set secs ""
    set start ""
    if {[llength $entry]} {lassign $entry start secs}
    set job [ircap::ngspice::finish $job [file join $dir ngspice.log] $rc $secs]
    if {$secs eq ""} {dict set job seconds [dict get $job ngspice_seconds]}
    dict set job start $start
    return $job
}

proc ircap::launch::run_parallel {jobs dir label} {
    if {[auto_execok parallel] eq ""} {
        ircap::fail run_all "-launcher parallel: GNU parallel is not on PATH (scripts/setup installs it)"
    }
    variable state
    array unset state
    set state(done) 0
    set state(output) ""
    set state(finished) {}
    set t0 [clock milliseconds]
    # under the runner's guard: GNU parallel and its jobs end with ircap
    set line "sh [ircap::ngspice::shq [file join $dir launch_parallel.sh]]"
    set ch [open |[list sh [ircap::ngspice::guard] $line 2>@1] r+]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list ircap::launch::engine_output $ch]
    set n [llength $jobs]
    set joblog [file join $dir joblog.txt]
    set seen {}
    while 1 {
        set stop $state(done)
        # finish each job as soon as its joblog line appears: a progress line a cell
        dict for {seq entry} [read_joblog $joblog] {
            if {[dict exists $seen $seq]} continue
            dict set seen $seq 1
            set j [finish_one [lindex $jobs [expr {$seq - 1}]] $entry]
            lappend state(finished) $j
            ircap::ngspice::progress_line $label [llength $state(finished)] $n $j $t0
        }
        if {$stop} break
        after 200 [list set ircap::launch::state(tick) 1]
        vwait ircap::launch::state(tick)
    }
    # a job the engine never logged is finished from its folder as it
    # stands: no ngspice.log, an error for every measurement it owed
    set byseq {}
    foreach j $state(finished) {dict set byseq [dict get $j seq] $j}
    set out {}
    foreach j $jobs {
        if {[dict exists $byseq [dict get $j seq]]} {
            lappend out [dict get $byseq [dict get $j seq]]
            continue
        }
        set j [finish_one $j {}]
        set m [string trim $state(output)]
        if {[dict get $j status] ne "ok" && $m ne ""} {
            dict set j message "[dict get $j message] (GNU parallel: [string range $m 0 300])"
        }
        lappend out $j
    }
    return $out
}

proc ircap::launch::engine_output {ch} {
    variable state
    append state(output) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    set state(done) 1
    set state(tick) 1
}

# Read a written (and since run) batch folder back: the finished jobs, in
# the order they were planned.  Jobs that did not run are errors.
proc ircap::launch::collect {dir} {
    set f [file join $dir jobs.tcl]
    if {![file exists $f]} {ircap::fail collect "'$dir' is not an ircap batch folder (no jobs.tcl)"}
    set jobs [ircap::read_file $f]
    set log [read_joblog [file join $dir joblog.txt]]
    set out {}
    set i 0
    foreach j $jobs {
        incr i
        set e [expr {[dict exists $log $i] ? [dict get $log $i] : {}}]
        lappend out [finish_one $j $e]
        ircap::runlock::release_batch [dict get $j dir] $dir
    }
    return $out
}

# The result rows of a collected batch (each job's method makes them);
# with a file, written to that CSV as char_pincap would.
proc ircap::launch::rows {dir {csv ""}} {
    set rows {}
    foreach j [collect $dir] {
        set m [expr {[dict exists $j opts -method] ? [dict get $j opts -method] : "tran"}]
        lappend rows {*}[ircap::${m}::collect $j]
    }
    if {$csv ne ""} {ircap::results::write $rows $csv}
    return $rows
}
