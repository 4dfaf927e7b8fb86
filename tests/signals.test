# signals.test -- no orphan ngspice (issue 13): a tclsh running
# `char_pincap -jobs 2` is sent SIGTERM, SIGINT, SIGKILL, or SIGINT to its
# whole process group (Ctrl-C) while two ngspice runs are live; then none
# of its processes may remain.  Other developers run ngspice on this
# machine too, so the processes are found by a marker in their environment
# (IRCAP_SIGNAL_MARK, inherited by every child), never by name alone.
# Nothing here is decided by a clock: the runs are the stand-in ngspice of
# tests/cases/fake_ngspice in its `hang` mode, which never ends until
# killed, so the signal always lands while both are live (a real run could
# end first and leave nothing to find); the waits are counts of polls,
# each long enough for any machine, and a wait that runs out is a failure.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch signals]

# The child: the kit's plain ebufn_2 (two input pins, so -jobs 2 splits it
# in two ngspice runs).
set script [file join $tmp run.tcl]
set f [open $script w]
puts $f [list lappend auto_path [file join $::repo lib]]
puts $f {package require ircap; namespace import ircap::*
ircap::shipped::define
char_pincap -cells sky130_fd_sc_hd__ebufn_2 -netlists plain -jobs 2 -csv [file join $env(IRCAP_BUILD) out.csv]}
close $f

# Poll `cond` (a script) up to n times, 0.1 s apart; 1 once it holds.
proc poll {n cond} {
    for {set i 0} {$i < $n} {incr i} {
        if {[uplevel 1 $cond]} {return 1}
        after 100
    }
    return 0
}

# pid -> command name of every process whose environment holds the marker
proc marked {mark} {
    set out {}
    foreach d [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {open [file join $d environ] r} ch]} continue
        fconfigure $ch -translation binary
        set env [read $ch]
        close $ch
        if {[string first "IRCAP_SIGNAL_MARK=$mark\0" $env] < 0} continue
        if {[catch {string trim [ircap::read_file [file join $d comm]]} comm]} continue
        # a zombie has exited: only its parent has not read its status
        if {![catch {ircap::read_file [file join $d stat]} st] && [regexp {^\d+ \(.*\) Z} $st]} continue
        dict set out [file tail $d] $comm
    }
    return $out
}

# Start the child; wait until two marked ngspice run; send the signal;
# return {ngspice_before remaining}, remaining what is left once none is
# (or once 600 polls ran out).  SIGINT's disposition is reset (perl)
# because a shell that starts CI in the background leaves SIGINT ignored in
# its children, and an ignored SIGINT would test nothing.
proc signal_run {sig {group 0}} {
    set mark "[pid]-$sig-$group-[clock microseconds]"
    set build [file join $::tmp build-$sig-$group]
    file delete -force $build
    set launcher [list perl -e {$SIG{INT}="DEFAULT"; exec @ARGV}]
    if {$group} {set launcher [linsert $launcher 0 setsid]}
    set pid [exec env IRCAP_SIGNAL_MARK=$mark IRCAP_BUILD=$build IRCAP_QUIET=1 IRCAP_FAKE=hang \
        PATH=[file join $::repo tests cases fake_ngspice]:$::env(PATH) \
        {*}$launcher [info nameofexecutable] $::script >& [file join $::tmp child-$sig-$group.log] &]
    set n 0
    poll 3000 {expr {[set n [llength [lsearch -all -exact [dict values [marked $mark]] ngspice]]] >= 2}}
    if {$group} {
        # Ctrl-C: the signal to every process of the terminal's group
        exec kill -$sig -- -$pid
    } else {
        exec kill -$sig $pid
    }
    poll 600 {expr {![dict size [marked $mark]]}}
    set left [marked $mark]
    # leave nothing behind even when the test fails
    foreach p [dict keys $left] {catch {exec kill -KILL $p}}
    return [list $n [dict values $left]]
}

test signals-1.1 {SIGTERM to tclsh during char_pincap -jobs 2: no ngspice left} -constraints ngspice -body {
    signal_run TERM
} -result {2 {}}

test signals-1.2 {SIGINT to tclsh alone} -constraints ngspice -body {
    signal_run INT
} -result {2 {}}

test signals-1.3 {SIGKILL to tclsh: no trap can catch it, the guard's pipe still ends the jobs} -constraints ngspice -body {
    signal_run KILL
} -result {2 {}}

test signals-1.4 {Ctrl-C (SIGINT to the process group) still ends everything} -constraints ngspice -body {
    signal_run INT 1
} -result {2 {}}

# IRCAP_REUSE_RUNS=1: a finished run is read back, not run again; a run
# whose deck differs, or that did not finish (no ngspice.rc), runs again.
# Which of the two happened is the runner's own count (ngspice::counts:
# runs started, runs read back), never a log's mtime.
proc reuse_run {args} {
    set ::env(IRCAP_BUILD) [file join $::tmp reuse]
    set ::env(IRCAP_REUSE_RUNS) 1
    set before $ircap::ngspice::counts
    try {
        set rows [char_pincap -cells sky130_fd_sc_hd__clkbuf_8 -corners tt -netlists plain -jobs 1 \
            -csv [file join $::tmp reuse.csv] {*}$args]
    } finally {
        unset ::env(IRCAP_BUILD) ::env(IRCAP_REUSE_RUNS)
    }
    set r [lindex $rows 0]
    set log [lindex [glob -directory [file join $::tmp reuse runs] -- */*/*/[expr {"ac" in $args ? "ac-*" : "*"}]/sky130_fd_sc_hd__clkbuf_8/ngspice.log] 0]
    set how [expr {[dict get $ircap::ngspice::counts ran] - [dict get $before ran]}]/[expr {[dict get $ircap::ngspice::counts read_back] - [dict get $before read_back]}]
    list [dict get $r status] [dict get $r rise_capacitance] $how $log
}
test signals-2.1 {IRCAP_REUSE_RUNS: a finished run is read back, a changed or unfinished one runs again (runs/read back)} -constraints ngspice -body {
    ircap::shipped::define sky130_fd_sc_hd__clkbuf_8
    file delete -force [file join $::tmp reuse]
    lassign [reuse_run] s1 c1 h1 log
    lassign [reuse_run] s2 c2 h2
    file delete [file join [file dirname $log] ngspice.rc]
    lassign [reuse_run] s3 c3 h3
    lassign [reuse_run -slew 50p] s4 c4 h4 log4
    list $s1 $s2 $s3 $s4 [expr {$c1 == $c2}] $h1 $h2 $h3 $h4 [expr {$log4 ne $log}]
} -result {ok ok ok ok 1 1/0 0/1 1/0 1/0 1}

test signals-2.2 {IRCAP_REUSE_RUNS and an AC sweep: read back with its data files, run again when one is gone (runs/read back)} -constraints ngspice -body {
    # the kit I/O report read back AC runs whose ac_<bias>.txt the planner
    # had deleted, and every AC row failed ("ngspice wrote no ac_0.txt")
    ircap::shipped::define sky130_fd_sc_hd__clkbuf_8
    foreach d [glob -nocomplain -directory [file join $::tmp reuse runs] */*/*/ac-*] {file delete -force $d}
    lassign [reuse_run -method ac] s1 c1 h1 log
    lassign [reuse_run -method ac] s2 c2 h2
    set data [glob -directory [file dirname $log] ac_*.txt]
    file delete [lindex $data 0]
    lassign [reuse_run -method ac] s3 c3 h3
    list $s1 $s2 $s3 [expr {$c1 == $c2 && $c2 == $c3}] $h1 $h2 $h3 [file exists [lindex $data 0]]
} -result {ok ok ok 1 1/0 0/1 1/0 1}

cleanupTests
