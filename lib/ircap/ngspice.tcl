# ngspice.tcl -- run decks in ngspice batch mode and parse what comes back;
# thin job control for running several decks at once.
#
# A job is a dict: id dir deck info (kit corner info, for .spiceinit and env)
# expect (the .meas names the deck must produce).  A finished job adds
#   status ok|error  values {name value}  errors {name message}
#   message (why the whole run failed)  log (file)  seconds (wall time)
# A run that fails, does not converge or measures nothing is an error for
# every measurement it owed, with ngspice's own words; never a default.

namespace eval ircap::ngspice {
    variable running   ;# pipe channel -> job
    array set running {}
    variable done
    variable pending
    variable finished
    variable t0
}

proc ircap::ngspice::cores {} {
    if {[info exists ::env(IRCAP_JOBS)] && [string is integer -strict $::env(IRCAP_JOBS)]} {
        return $::env(IRCAP_JOBS)
    }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} {return $n}
    return 1
}

# Write a job's deck and .spiceinit into its folder.
proc ircap::ngspice::prepare {job} {
    set dir [dict get $job dir]
    ircap::kit::prepare_rundir [dict get $job info] $dir
    set deck [file join $dir [dict get $job name]]
    ircap::write_atomic $deck [dict get $job text]
    return $deck
}

# Parse an ngspice batch log: measurement values and the error lines.
proc ircap::ngspice::parse_log {text expect} {
    set values {}
    set failed {}
    set fatal {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> n v]} {
            dict set values $n $v
        } elseif {[regexp -nocase {meas\S*\s+\S+\s+(\S+).*failed} $line -> n]} {
            dict set failed [string tolower $n] [string trim $line]
        } elseif {[regexp -nocase {^\s*Error[: ]|Timestep too small|simulation\(s\) aborted|singular matrix|could not find|unable to find|unknown subckt|no such file|iteration limit reached|gmin stepping failed|source stepping failed} $line]} {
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

proc ircap::ngspice::finish {job log rc seconds} {
    set text [expr {[file exists $log] ? [ircap::read_file $log] : ""}]
    lassign [parse_log $text [dict get $job expect]] values errors fatal
    dict set job values $values
    dict set job errors $errors
    dict set job log $log
    dict set job seconds $seconds
    dict set job fatal $fatal
    if {$rc != 0 && [dict size $errors] == 0 && [llength [dict get $job expect]] == 0} {
        dict set errors run "ngspice exited with status $rc"
    }
    if {[dict size $errors]} {
        dict set job status error
        set msg [expr {[llength $fatal] ? [join [lrange $fatal 0 2] "; "] : [lindex $errors 1]}]
        if {$rc != 0} {set msg "ngspice exit $rc: $msg"}
        dict set job message $msg
    } else {
        dict set job status ok
        dict set job message ""
    }
    return $job
}

# Environment for a child: the kit's variables, and one thread per process
# when several run at once, so the machine is not oversubscribed.
proc ircap::ngspice::child_env {job threads} {
    set env {}
    dict for {k v} [dict get $job info env] {lappend env $k $v}
    lappend env OMP_NUM_THREADS $threads
    return $env
}

proc ircap::ngspice::command {job deck} {
    set dir [dict get $job dir]
    return [list sh -c {cd "$1" && exec ngspice -b "$2" > ngspice.log 2>&1} sh $dir [file tail $deck]]
}

# Run one job now (blocking).
proc ircap::ngspice::run {job} {
    return [lindex [run_all [list $job] -jobs 1] 0]
}

# Run jobs with at most -jobs N at once; a progress line per finished job.
# Returns the finished jobs in the order given.
proc ircap::ngspice::run_all {jobs args} {
    variable running
    variable pending
    variable finished
    variable t0
    variable done
    array set o [list -jobs [cores] -label ngspice -launcher ""]
    ircap::parse_key_args run_all args o {-jobs -label -launcher}
    set n [llength $jobs]
    if {$n == 0} {return {}}
    set workers [expr {max(1, min($o(-jobs), $n))}]
    set threads [expr {max(1, [cores] / $workers)}]
    set pending {}
    set i 0
    foreach j $jobs {
        dict set j seq $i
        dict set j deckfile [prepare $j]
        lappend pending $j
        incr i
    }
    set finished {}
    set t0 [clock milliseconds]
    array unset running
    set done 0
    while {[llength $finished] < $n} {
        while {[array size running] < $workers && [llength $pending]} {
            set j [lindex $pending 0]
            set pending [lrange $pending 1 end]
            launch $j $threads
        }
        vwait ircap::ngspice::done
        progress_line $o(-label) [llength $finished] $n
    }
    set out {}
    foreach j [lsort -integer -index 1 [lmap j $finished {list $j [dict get $j seq]}]] {
        lappend out [lindex $j 0]
    }
    return $out
}

proc ircap::ngspice::launch {job threads} {
    variable running
    set log [file join [dict get $job dir] ngspice.log]
    # the child inherits ::env: set the job's variables, then put back
    set saved {}
    foreach {k v} [child_env $job $threads] {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
        set ::env($k) $v
    }
    set cmd [command $job [dict get $job deckfile]]
    set ch [open |$cmd r]
    foreach {k old} $saved {
        if {[lindex $old 0]} {set ::env($k) [lindex $old 1]} else {unset ::env($k)}
    }
    fconfigure $ch -blocking 0
    dict set job started [clock milliseconds]
    set running($ch) $job
    fileevent $ch readable [list ircap::ngspice::reap $ch $log]
}

proc ircap::ngspice::reap {ch log} {
    variable running
    variable finished
    variable done
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set job $running($ch)
    unset running($ch)
    set secs [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    lappend finished [finish $job $log $rc $secs]
    incr done
}

proc ircap::ngspice::progress_line {label k n} {
    variable t0
    variable finished
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    set eta [expr {$k ? $el / $k * ($n - $k) : 0}]
    set j [lindex $finished end]
    set st [dict get $j status]
    ircap::progress [format "%s %d/%d done (%s, %s) elapsed %.1f s, about %.0f s to go" \
        $label $k $n [dict get $j id] $st $el $eta]
}
