# ngspice.tcl -- run decks in ngspice batch mode and parse what comes back;
# thin job control for running several decks at once.
#
# A job is a dict: id name dir text info (kit corner info, for .spiceinit
# and env) expect (the .meas names the deck must produce).  A finished job adds
#   status ok|error  values {name value}  errors {name message}
#   message (why the whole run failed)  log (file)  seconds (launch to exit)
#   start (epoch s)  ngspice_seconds (ngspice's own "Total elapsed time")
#   analysis_seconds (ngspice's "Total analysis time")
#   rc (ngspice's exit status)
# A run that fails, does not converge or measures nothing is an error for
# every measurement it owed, with ngspice's own words; never a default.
# A sick run (a singular matrix, failed gmin or source stepping, a timestep
# too small, a shorted source or zero-ohm resistor) gives no value at all,
# even where ngspice still printed .meas results; so does a killed ngspice,
# one that exited with a non-zero status (its first error line quoted: a
# deck it could not read), and one that left no log or an empty one.
#
# The built-in workers start each job through templates/run_guard.sh, which
# ends the job when ircap ends, however it ends (see there).
#
# Every job runs the same shell line (job_line): cd to its folder, ngspice
# -b on its deck into ngspice.log, exit status into ngspice.rc.  The
# built-in workers run that line; an engine (GNU parallel, Slurm; see
# launch.tcl) runs the same lines from a job list.  Either way the job is
# finished by `finish` from its folder, so results are identical.
#
# One thread a run: ngspice's BSIM4 is OpenMP-parallel, and ngspice sets
# its thread count itself at every circuit setup from its num_threads
# variable, 2 when unset, which overrides OMP_NUM_THREADS.  OpenMP threads
# spin while they wait, so runs of two threads each, as many runs as cores,
# slow one another down.  Every run gets `set num_threads=1` in its
# folder's .spiceinit and OMP_NUM_THREADS=1; parallelism is across runs
# only (-jobs, IRCAP_JOBS).
#
# One worker a run folder: the runner takes a lock in a job's folder
# (ircap.lock, made with O_EXCL) before it writes anything there, and
# releases it when the job is finished (lock.tcl says how).
#
# Limits by count, never by seconds: IRCAP_RUN_POINTS=N puts ngspice's
# own breakpoint `stop after N` into every deck started while it is set,
# so that an analysis stops after N accepted points; such a run is an
# error naming the limit, never a value (limit_points, run_fault).

namespace eval ircap::ngspice {
    variable running   ;# pipe channel -> job
    array set running {}
    variable done
    variable pending
    variable finished
    variable t0
    # runs started and runs read back (IRCAP_REUSE_RUNS) in this process,
    # so that a report can say how much of it was simulated afresh
    variable counts {ran 0 read_back 0}
}

# The default worker count: IRCAP_JOBS, else the machine's cores.  A set
# IRCAP_JOBS that is not a positive integer is an error naming it (never
# ignored, and never left for run_all to blame on a -jobs nobody typed).
proc ircap::ngspice::cores {} {
    if {[info exists ::env(IRCAP_JOBS)]} {return [env_count IRCAP_JOBS "the default worker count"]}
    return [hw_cores]
}

# A positive integer from an environment variable, or an error naming it.
proc ircap::ngspice::env_count {name what} {
    set v $::env($name)
    if {![string is integer -strict $v] || $v < 1} {
        ircap::fail $name "$name '$v' is not a positive integer (it sets $what)"
    }
    return $v
}

# The machine's cores (the default worker count).
proc ircap::ngspice::hw_cores {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} {return $n}
    return 1
}

# Variables this runner no longer reads are refused, never ignored: a set
# IRCAP_THREADS or IRCAP_RUN_LIMIT would otherwise seem to take effect.
proc ircap::ngspice::check_env {} {
    if {[info exists ::env(IRCAP_THREADS)]} {
        ircap::fail IRCAP_THREADS "IRCAP_THREADS '$::env(IRCAP_THREADS)' is not read: every ngspice run has one thread; runs go in parallel (-jobs, IRCAP_JOBS)"
    }
    if {[info exists ::env(IRCAP_RUN_LIMIT)]} {
        ircap::fail IRCAP_RUN_LIMIT "IRCAP_RUN_LIMIT '$::env(IRCAP_RUN_LIMIT)' is not read: a run's limit is a count of points, IRCAP_RUN_POINTS=N, never seconds"
    }
}

# Write a job's deck and .spiceinit (the kit's, plus one thread) into its
# folder, which the caller holds (lock.tcl); remove what an earlier run left.
proc ircap::ngspice::prepare {job} {
    set dir [dict get $job dir]
    ircap::kit::prepare_rundir [dict get $job info] $dir
    set si [file join $dir .spiceinit]
    set text [expr {[file exists $si] ? [ircap::read_file $si] : ""}]
    if {$text ne "" && ![string match *\n $text]} {append text \n}
    append text "* ircap: one thread a run (ngspice's default when unset is 2)\nset num_threads=1\n"
    ircap::write_atomic $si $text
    set deck [file join $dir [dict get $job name]]
    set text [dict get $job text]
    # every method's deck loads only the devices it uses, unless the kit
    # is set to -models full (models.tcl)
    if {[dict exists $job info model_mode] && [dict get $job info model_mode] eq "subset"} {
        set text [ircap::models::subset_deck $text $dir [dict get $job info]]
    } elseif {[dict exists $job info model_mode] && [ircap::kitfix::patches_models [dict get $job info]]} {
        # the whole section, written out with the kit's repairs (kitfix.tcl)
        set text [ircap::models::subset_deck $text $dir [dict get $job info] 1]
    } elseif {[dict exists $job info model_mode]} {
        ircap::models::check_sections $text [dict get $job info]
    }
    set text [limit_points $text [run_points]]
    set outs [expr {[dict exists $job outputs] ? [dict get $job outputs] : {}}]
    if {[reusable $dir $deck $text $outs]} {return [list $deck 1]}
    # a file an earlier run wrote is never read as this run's
    file delete -force [file join $dir ngspice.log] [file join $dir ngspice.rc] {*}[lmap f $outs {file join $dir $f}]
    ircap::write_atomic $deck $text
    return [list $deck 0]
}

# IRCAP_REUSE_RUNS=1: a job whose folder holds the very deck it would
# write, from a run that ended with status 0 and left its log, is read
# back instead of run again -- so that a long report stopped part way
# (a killed session, a node lost) goes on from where it stopped.  The
# deck names every input by path (netlist copy, model subset, fixtures),
# so equal text is the same run; a run ircap did not finish (no
# ngspice.rc, or not 0), or whose data files (a job's outputs: an AC
# sweep's ac_<bias>.txt) are not all there, is run again.  Off by
# default: a rerun is then always a fresh run.
proc ircap::ngspice::reusing {} {
    expr {[info exists ::env(IRCAP_REUSE_RUNS)] && $::env(IRCAP_REUSE_RUNS) eq "1"}
}
proc ircap::ngspice::reusable {dir deck text {outputs {}}} {
    if {![reusing]} {return 0}
    if {![file exists $deck] || ![file exists [file join $dir ngspice.log]]} {return 0}
    if {[read_rc $dir] ne "0"} {return 0}
    foreach f $outputs {if {![file exists [file join $dir $f]]} {return 0}}
    return [expr {[ircap::read_file $deck] eq $text}]
}

# Quote a word for sh.
proc ircap::ngspice::shq {s} {
    return "'[string map {' '\\''} $s]'"
}

# Environment for a child: the kit's variables, and one thread.
proc ircap::ngspice::child_env {job} {
    set env {}
    if {[dict exists $job info env]} {
        dict for {k v} [dict get $job info env] {lappend env $k $v}
    }
    lappend env OMP_NUM_THREADS 1
    # .meas values to 10 significant digits (ngspice prints 6 by default),
    # so that runs can be compared far below the tolerances
    lappend env NGSPICE_MEAS_PRECISION 9
    return $env
}

# The one shell line that runs a job: one line of a job list.
proc ircap::ngspice::job_line {job} {
    set assign [join [lmap {k v} [child_env $job] {string cat $k= [shq $v]}]]
    return "cd [shq [dict get $job dir]] && { $assign ngspice -b [shq [dict get $job name]] > ngspice.log 2>&1; echo \$? > ngspice.rc; }"
}

# IRCAP_RUN_POINTS=N: the run limit, a count of accepted points of one
# analysis ("" when unset).  For a run known to creep, such as a kit as
# shipped: ngspice itself stops the analysis there (limit_points), and the
# run is an error, never a value.
proc ircap::ngspice::run_points {} {
    check_env
    if {![info exists ::env(IRCAP_RUN_POINTS)] || $::env(IRCAP_RUN_POINTS) eq ""} {return ""}
    return [env_count IRCAP_RUN_POINTS "the run limit, points of one analysis"]
}

# A deck with ngspice's breakpoint `stop after N`: first thing in the
# deck's first .control block, or in a block of its own before .end for a
# deck whose analyses are dot lines (ngspice -b runs the control block once
# the circuit is read, then the dot analyses, with the breakpoint set).  A
# new analysis counts its points afresh, so N holds for each analysis.
# N "" leaves the deck as it is.
proc ircap::ngspice::limit_points {text n} {
    if {$n eq ""} {return $text}
    set stop "* run limit (IRCAP_RUN_POINTS): ngspice stops an analysis after $n points\nstop after $n"
    if {[regexp -indices -line -nocase {^\.control\s*$} $text m]} {
        set at [expr {[lindex $m 1] + 1}]
        return "[string range $text 0 [expr {$at - 1}]]\n$stop[string range $text $at end]"
    }
    set block ".control\n$stop\n.endc\n"
    if {[regexp -indices -line -nocase {^\.end\s*$} $text m]} {
        set at [lindex [lindex [regexp -all -indices -line -nocase -inline {^\.end\s*$} $text] end] 0]
        return "[string range $text 0 [expr {$at - 1}]]$block[string range $text $at end]"
    }
    return "[string trimright $text \n]\n$block"
}

# Parse an ngspice batch log: measurement values and the error lines.
proc ircap::ngspice::parse_log {text expect} {
    set values {}
    set failed {}
    set fatal {}
    foreach line [split $text \n] {
        # a value, or NaN/Inf as ngspice prints them (refused in finish)
        if {[regexp {^([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|[nN][aA][nN]|[iI][nN][fF]))(\s|$)} $line -> n v]} {
            dict set values $n $v
        } elseif {[regexp -nocase {meas\S*\s+\S+\s+(\S+).*failed} $line -> n]} {
            dict set failed [string tolower $n] [string trim $line]
        } elseif {[regexp -nocase {^\s*Error:\s*measure\s+(\S+)\s.*out of interval} $line -> n]} {
            # a .control block's meas that found no crossing: that
            # measurement's failure, as a .meas line's "failed!" is
            dict set failed [string tolower $n] [string trim $line]
        } elseif {[regexp -nocase {^\s*Error[:, ]|Timestep too small|simulation\(s\) aborted|singular matrix|could not find|unable to find|unknown subckt|no such file|iteration limit reached|gmin stepping failed|source stepping failed} $line]} {
            lappend fatal [string trim $line]
        }
    }
    set errors {}
    foreach n $expect {
        set n [string tolower $n]
        if {[dict exists $values $n]} continue
        if {[dict exists $failed $n]} {
            dict set errors $n [dict get $failed $n]
        } elseif {[llength $fatal]} {
            dict set errors $n [join [lrange $fatal 0 2] "; "]
        } else {
            dict set errors $n "ngspice printed no value for $n"
        }
    }
    return [list $values $errors $fatal]
}

# Why a run is sick, in ngspice's words, from its log: a list of causes
# (empty for a clean run).  Measured: of the logs of the test suite's runs
# and of the findings, timing and SG13G2 reports, only the planted faults
# (tests/cases/fault_*.sp) give a cause.
proc ircap::ngspice::sick_causes {text} {
    set out {}
    foreach {re what} {
        {instance (\S+) is a shorted VSRC}                 {shorted voltage source %s}
        {Value of resistor (\S+) is too small}             {zero-ohm resistor %s (ngspice set it to 1e-12 ohm: a short)}
        {singular matrix:\s+check node (\S+)}              {singular matrix at node %s}
        {(?i)singular matrix()}                            {singular matrix}
        {(?i)timestep too small;?\s*(.*)$}                 {timestep too small (%s)}
        {(?i)(iteration limit) reached}                    {iteration limit reached}
    } {
        foreach line [split $text \n] {
            if {![regexp -- $re $line -> arg]} continue
            set c [format $what [string trim $arg]]
            regsub { \(\)$} $c "" c
            # a branch current is singular when voltage sources form a loop
            regsub {at node (\S+)#branch$} $c {at node \1#branch (voltage sources in a loop: a shorted voltage source)} c
            if {[string match "singular matrix" $c] && [llength [lsearch -all -glob $out "singular matrix*"]]} continue
            if {$c ni $out} {lappend out $c}
        }
    }
    # The search for an operating point tries dynamic gmin stepping, then
    # true gmin stepping, then source stepping, then a transient op.  A
    # failed step that a later step of the same search completes is a
    # converged operating point, not a sick run (measured: the hysteresis
    # receiver of cells/, AC sweep, tt, bias 0.5625 V: dynamic gmin failed,
    # true gmin completed;
    # Cgg 9.0257 fF against 9.0262 fF, the mean of its neighbours at
    # 0.525 V and 0.6 V).  Failures that no step completes are the cause,
    # even when the transient op then finishes and values are printed.
    set pending {}
    foreach line [split $text \n] {
        if {[regexp -nocase {(gmin|source) stepping failed} $line -> what]} {
            set c "[string tolower $what] stepping failed"
            if {$c ni $pending} {lappend pending $c}
        } elseif {[regexp -nocase {stepping completed} $line]} {
            set pending {}
        } elseif {[llength $pending] && [regexp {^(No\. of Data Rows|Doing analysis|\s*Reference value)} $line]} {
            foreach c $pending {if {$c ni $out} {lappend out $c}}
            set pending {}
        }
    }
    foreach c $pending {if {$c ni $out} {lappend out $c}}
    # a bare cause where the same cause with its detail is there too
    return [lmap c $out {expr {[llength [lsearch -all -glob $out "$c (*"]] ? [continue] : $c}}]
}

# A signal's name from an exit status above 128 (the shell's way of saying
# the process was killed), or "" for an ordinary exit.
proc ircap::ngspice::killed_by {rc} {
    if {![string is integer -strict $rc] || $rc <= 128 || $rc > 128 + 64} {return ""}
    set n [expr {$rc - 128}]
    set names {1 SIGHUP 2 SIGINT 3 SIGQUIT 4 SIGILL 6 SIGABRT 8 SIGFPE 9 SIGKILL 11 SIGSEGV 13 SIGPIPE 14 SIGALRM 15 SIGTERM}
    return [expr {[dict exists $names $n] ? [dict get $names $n] : "signal $n"}]
}

# ngspice's own time for the whole run ("Total elapsed time"), or "".
proc ircap::ngspice::own_seconds {text} {
    if {[regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> s]} {return $s}
    return ""
}

# ngspice's time in its analyses ("Total analysis time"), or "": with the
# elapsed time, the share of a run spent simulating rather than loading.
proc ircap::ngspice::analysis_seconds {text} {
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> s]} {return $s}
    return ""
}

# A job's exit status from its folder (ngspice.rc), or "" if it never ran.
proc ircap::ngspice::read_rc {dir} {
    set f [file join $dir ngspice.rc]
    if {![file exists $f]} {return ""}
    set rc [string trim [ircap::read_file $f]]
    return [expr {[string is integer -strict $rc] ? $rc : ""}]
}

# Finish a job from its folder: the one path for the built-in workers and
# for every launcher.  rc "" means the job never ran (or died before it
# could write ngspice.rc).
proc ircap::ngspice::finish {job log rc seconds} {
    set text [expr {[file exists $log] ? [ircap::read_file $log] : ""}]
    lassign [parse_log $text [dict get $job expect]] values errors fatal
    dict set job log $log
    dict set job seconds $seconds
    dict set job ngspice_seconds [own_seconds $text]
    dict set job analysis_seconds [analysis_seconds $text]
    dict set job rc $rc
    # no number from a run that did not complete cleanly; a non-finite
    # value is no value
    set why [run_fault $job $log $text $rc]
    if {$why ne ""} {
        set values {}
        foreach n [dict get $job expect] {dict set errors [string tolower $n] $why}
        if {![llength [dict get $job expect]]} {dict set errors run $why}
        set fatal [linsert $fatal 0 $why]
    }
    dict set job fatal $fatal
    dict for {n v} $values {
        if {![ircap::is_finite $v]} {
            dict unset values $n
            dict set errors $n "ngspice printed a non-finite value '$v' for $n"
        }
    }
    dict set job values $values
    dict set job errors $errors
    if {[dict size $errors]} {
        dict set job status error
        set msg [expr {[llength $fatal] ? [join [lrange $fatal 0 2] "; "] : [lindex $errors 1]}]
        if {[string is integer -strict $rc] && $rc != 0 && [killed_by $rc] eq "" && ![string match "ngspice exit *" $msg]} {
            set msg "ngspice exit $rc: $msg"
        }
        dict set job message $msg
    } else {
        dict set job status ok
        dict set job message ""
    }
    return $job
}

# Why a finished job gave no numbers at all, in ngspice's words where it
# has some ("" for a run that completed cleanly): killed, stopped at the run
# limit (IRCAP_RUN_POINTS), never run, no log or an empty one (ngspice always prints its
# circuit title: an empty log is a run that did not happen), sick, or a
# non-zero exit status (a deck ngspice could not read: its first error
# line is quoted; every value it printed before is dropped).
proc ircap::ngspice::run_fault {job log text rc} {
    set sig [killed_by $rc]
    if {$sig ne ""} {return "ngspice killed by $sig"}
    # ngspice's own words when its breakpoint stopped an analysis; the
    # values it printed after it are of a partial run
    if {[regexp {condition met: stop\s+after\s+(\d+)} $text -> n]} {
        return "ngspice stopped at the run limit of $n points of an analysis (IRCAP_RUN_POINTS)[reached $text]"
    }
    if {![file exists $log]} {
        if {$rc eq ""} {return "job did not run: no ngspice.log in [dict get $job dir]"}
        return "ngspice wrote no log: $log is missing"
    }
    if {[string trim $text] eq ""} {return "ngspice wrote nothing: empty log $log"}
    set sick [sick_causes $text]
    if {[llength $sick]} {
        set why "ngspice: [join $sick {; }]"
        if {[dict exists $job info]} {append why [ircap::kitfix::hint $why [dict get $job info]]}
        return $why
    }
    if {$rc eq ""} {return "ngspice did not end: no exit status (ngspice.rc) in [dict get $job dir]"}
    if {$rc != 0} {return "ngspice exit $rc: [first_error $text $log]"}
    return ""
}

# The first line of an ngspice log that says what went wrong, with the
# lines ngspice prints around it (the netlist line it names before, the
# offending line and reason indented after): "Error on line 5 or its
# substitute: c1 b 0 1p 2p 3p 4p unknown parameter (3p)".  Not its closing
# "fatal error in ngspice" (that says only that something failed) unless
# nothing else is there, nor a .meas that found no crossing (a value's
# failure, which ngspice exits 0 on).
proc ircap::ngspice::first_error {text log} {
    set lines [split $text \n]
    set generic {(?i)fatal error in ngspice|out of interval|^\s*simulation interrupted}
    set re {(?i)^\s*(error\M|syntax error|expression err)|unknown subckt|could not find|unable to find|no such file}
    set where {^\s*Netlist line no\.}
    set i -1
    set k 0
    foreach line $lines {
        if {([regexp $re $line] || [regexp $where $line]) && ![regexp $generic $line]} {set i $k; break}
        incr k
    }
    if {$i < 0} {
        set i [lsearch -regexp $lines {(?i)fatal error in ngspice}]
        if {$i < 0} {return "no error line in its log $log (last line: [string trim [lindex [lsearch -all -inline -not -regexp $lines {^\s*$}] end]])"}
    }
    set out [string trim [lindex $lines $i]]
    # "Netlist line no. N:" comes first, the reason on the next line
    if {[regexp $where $out]} {append out " [string trim [lindex $lines [incr i]]]"}
    foreach line [lrange $lines $i+1 $i+3] {
        if {![regexp {^\s+\S} $line] || [regexp $generic $line]} break
        append out " [string trim $line]"
    }
    return [string range $out 0 400]
}

# How far a stopped transient got, from ngspice's progress lines.
proc ircap::ngspice::reached {text} {
    set m [regexp -all -inline {Reference value\s*:\s*([-+0-9.eE]+)} $text]
    if {![llength $m]} {return ""}
    return ", at t = [lindex $m end] s of the transient"
}

# Run one job now (blocking).
proc ircap::ngspice::run {job} {
    return [lindex [run_all [list $job] -jobs 1] 0]
}

# Run jobs with at most -jobs N at once; a progress line per finished job.
# -launcher: "" or builtin (these workers), parallel (GNU parallel runs the
# job list), write (write the job list and the engine scripts, run nothing;
# ircap::launch::collect reads the results back).
# Returns the finished jobs in the order given.
proc ircap::ngspice::run_all {jobs args} {
    variable running
    variable pending
    variable finished
    variable t0
    variable done
    ircap::parse_key_args run_all args o {-jobs -label -launcher} \
        -defaults [list -jobs [cores] -label ngspice -launcher ""]
    ircap::check_argc run_all $args 0
    ircap::check_oneof run_all -launcher $o(-launcher) [ircap::launch::engines]
    ircap::check_integer run_all -jobs $o(-jobs) 1
    # a garbled or retired variable fails the whole call, before any run
    run_points
    set n [llength $jobs]
    if {$n == 0} {return {}}
    set workers [expr {min($o(-jobs), $n)}]
    # every folder this call locks is released however it ends (a job
    # handed to a written job list is held by that list instead)
    set locked {}
    try {
        lassign [ready $jobs $o(-label) locked] prepared settled
        set bysq {apply {{a b} {expr {[dict get $a seq] - [dict get $b seq]}}}}
        if {$o(-launcher) ni {"" builtin}} {
            set ran [expr {[llength $prepared] ? [ircap::launch::run $prepared $o(-launcher) $workers $o(-label)] : {}}]
            return [lsort -integer -command $bysq [concat $ran $settled]]
        }
        # the heaviest first (a job's `weight`, where its planner gave one), so
        # that no long job starts last
        # (lsort is a merge sort: jobs of equal weight keep their order)
        set pending [lsort -decreasing -command {apply {{a b} {
            set wa [expr {[dict exists $a weight] ? [dict get $a weight] : 0}]
            set wb [expr {[dict exists $b weight] ? [dict get $b weight] : 0}]
            expr {$wa < $wb ? -1 : $wa > $wb}}}} $prepared]
        set finished $settled
        set t0 [clock milliseconds]
        array unset running
        set done 0
        while {[llength $finished] < $n} {
            while {[array size running] < $workers && [llength $pending]} {
                set j [lindex $pending 0]
                set pending [lrange $pending 1 end]
                launch $j
            }
            vwait ircap::ngspice::done
            progress_line $o(-label) [llength $finished] $n [lindex $finished end] $t0
        }
        return [lsort -integer -command $bysq $finished]
    } finally {
        foreach d $locked {ircap::runlock::release $d}
    }
}

# Each job's folder locked, then its deck written: {prepared settled}, the
# jobs to run and those already finished (refused: its folder held by
# another run or another job of this one, or a deck that cannot be written;
# read back: IRCAP_REUSE_RUNS).  The folders locked are added to the
# caller's list lockedVar.
proc ircap::ngspice::ready {jobs label lockedVar} {
    upvar 1 $lockedVar locked
    set prepared {}
    set settled {}
    set nback 0
    set i 0
    foreach j $jobs {
        dict set j seq $i
        incr i
        set why [ircap::runlock::take [dict get $j dir] [dict get $j id]]
        if {$why ne ""} {
            lappend settled [refuse $j $why]
            continue
        }
        lappend locked [dict get $j dir]
        # a deck that cannot be written (a device the kit's models do not
        # define, an unreadable model file) is an error for that job alone
        if {[catch {prepare $j} deck]} {
            lappend settled [refuse $j $deck]
            ircap::runlock::release [dict get $j dir]
        } elseif {[lindex $deck 1]} {
            # read back, not run again (IRCAP_REUSE_RUNS, reusable)
            dict set j deckfile [lindex $deck 0]
            lappend settled [finish $j [file join [dict get $j dir] ngspice.log] 0 0.0]
            ircap::runlock::release [dict get $j dir]
            incr nback
        } else {
            dict set j deckfile [lindex $deck 0]
            lappend prepared $j
        }
    }
    if {$nback} {ircap::progress "$label: $nback of [llength $jobs] runs read back from their folders (IRCAP_REUSE_RUNS)"}
    variable counts
    dict incr counts read_back $nback
    dict incr counts ran [llength $prepared]
    return [list $prepared $settled]
}

# A job refused before ngspice ran: an error for every measurement it owed.
proc ircap::ngspice::refuse {job msg} {
    set errors {}
    foreach n [dict get $job expect] {dict set errors [string tolower $n] $msg}
    if {![dict size $errors]} {dict set errors run $msg}
    return [dict merge $job [dict create status error values {} errors $errors message $msg \
        log "" seconds 0 ngspice_seconds "" analysis_seconds "" start "" rc "" fatal [list $msg]]]
}

# The guard every job runs under (templates/run_guard.sh).
proc ircap::ngspice::guard {} {
    return [file join [ircap::root] templates run_guard.sh]
}

proc ircap::ngspice::signal_number {name} {
    set n [dict create SIGHUP 1 SIGINT 2 SIGQUIT 3 SIGABRT 6 SIGKILL 9 SIGSEGV 11 SIGPIPE 13 SIGTERM 15]
    return [expr {[dict exists $n $name] ? [dict get $n $name] : 0}]
}

proc ircap::ngspice::launch {job} {
    variable running
    # r+: the guard's stdin is a pipe from here, closed when ircap ends
    set ch [open |[list sh [guard] [job_line $job] 2>@1] r+]
    fconfigure $ch -blocking 0
    dict set job started [clock milliseconds]
    set running($ch) $job
    fileevent $ch readable [list ircap::ngspice::reap $ch]
}

proc ircap::ngspice::reap {ch} {
    variable running
    variable finished
    variable done
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set shrc 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS {set shrc [lindex $ec 2]}
            CHILDKILLED {set shrc [expr {128 + [signal_number [lindex $ec 2]]}]}
            default {set shrc 1}
        }
    }
    set job $running($ch)
    unset running($ch)
    set started [dict get $job started]
    set secs [expr {([clock milliseconds] - $started) / 1000.0}]
    dict unset job started
    dict set job start [expr {$started / 1000.0}]
    set dir [dict get $job dir]
    set rc [read_rc $dir]
    if {$rc eq "" && $shrc != 0} {set rc $shrc}
    lappend finished [finish $job [file join $dir ngspice.log] $rc $secs]
    ircap::runlock::release $dir
    incr done
}

# done/total, the job just finished, elapsed time and an estimate of the rest.
proc ircap::ngspice::progress_line {label k n job t0} {
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    set eta [expr {$k ? $el / $k * ($n - $k) : 0}]
    ircap::progress [format "%s %d/%d done (%s, %s) elapsed %.1f s, about %.0f s to go" \
        $label $k $n [dict get $job id] [dict get $job status] $el $eta]
}
