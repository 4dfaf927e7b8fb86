# signals.test -- no orphan ngspice (issue 13): a tclsh running
# `char_pincap -jobs 2` is sent SIGTERM, SIGINT, SIGKILL, or SIGINT to its
# whole process group (Ctrl-C) while two ngspice runs are loading the kit's
# models; 2 s later none of its processes may remain.  Other developers run
# ngspice on this machine too, so the processes are found by a marker in
# their environment (IRCAP_SIGNAL_MARK, inherited by every child), never by
# name alone.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch signals]

# The child: the kit's plain ebufn_2 (two input pins, so -jobs 2 splits it
# in two ngspice runs).  With the model subset a run takes well under a
# second, too short for the marker scan to see two at once on a loaded
# 2-core machine (signals-1.1 failed so in CI); the whole corner section
# (-models full) makes each run load models for several seconds, the
# window the signal must land in.
set script [file join $tmp run.tcl]
set f [open $script w]
puts $f [list lappend auto_path [file join $::repo lib]]
puts $f {package require ircap; namespace import ircap::*
set_kit sky130A -models full
ircap::shipped::define
char_pincap -cells sky130_fd_sc_hd__ebufn_2 -netlists plain -jobs 2 -csv [file join $env(IRCAP_BUILD) out.csv]}
close $f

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
# return {ngspice_before remaining_after_2s}.  SIGINT's disposition is reset
# (perl) because a shell that starts CI in the background leaves SIGINT
# ignored in its children, and an ignored SIGINT would test nothing.
proc signal_run {sig {group 0}} {
    set mark "[pid]-$sig-$group-[clock microseconds]"
    set build [file join $::tmp build-$sig-$group]
    file delete -force $build
    set launcher [list perl -e {$SIG{INT}="DEFAULT"; exec @ARGV}]
    if {$group} {set launcher [linsert $launcher 0 setsid]}
    set pid [exec env IRCAP_SIGNAL_MARK=$mark IRCAP_BUILD=$build IRCAP_QUIET=1 \
        {*}$launcher [info nameofexecutable] $::script >& [file join $::tmp child-$sig-$group.log] &]
    set n 0
    for {set i 0} {$i < 300} {incr i} {
        set n [llength [lsearch -all -exact [dict values [marked $mark]] ngspice]]
        if {$n >= 2} break
        after 100
    }
    if {$group} {
        # Ctrl-C: the signal to every process of the terminal's group
        exec kill -$sig -- -$pid
    } else {
        exec kill -$sig $pid
    }
    after 2000
    set left [marked $mark]
    # leave nothing behind even when the test fails
    foreach p [dict keys $left] {catch {exec kill -KILL $p}}
    return [list $n [dict values $left]]
}

test signals-1.1 {SIGTERM to tclsh during char_pincap -jobs 2: no ngspice 2 s later} -constraints ngspice -body {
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
proc reuse_run {args} {
    set ::env(IRCAP_BUILD) [file join $::tmp reuse]
    set ::env(IRCAP_REUSE_RUNS) 1
    try {
        set rows [char_pincap -cells sky130_fd_sc_hd__clkbuf_8 -corners tt -netlists plain -jobs 1 \
            -csv [file join $::tmp reuse.csv] {*}$args]
    } finally {
        unset ::env(IRCAP_BUILD) ::env(IRCAP_REUSE_RUNS)
    }
    set r [lindex $rows 0]
    set log [lindex [glob -directory [file join $::tmp reuse runs] -- */*/*/[expr {"ac" in $args ? "ac-*" : "*"}]/sky130_fd_sc_hd__clkbuf_8/ngspice.log] 0]
    list [dict get $r status] [dict get $r rise_capacitance] [file mtime $log] $log
}
test signals-2.1 {IRCAP_REUSE_RUNS: a finished run is read back, a changed or unfinished one runs again} -constraints ngspice -body {
    ircap::shipped::define sky130_fd_sc_hd__clkbuf_8
    file delete -force [file join $::tmp reuse]
    lassign [reuse_run] s1 c1 m1 log
    # a second's gap, so that a run again shows in the log's mtime
    after 1100
    lassign [reuse_run] s2 c2 m2
    file delete [file join [file dirname $log] ngspice.rc]
    after 1100
    lassign [reuse_run] s3 c3 m3
    after 1100
    lassign [reuse_run -slew 50p] s4 c4 m4 log4
    list $s1 $s2 $s3 $s4 [expr {$c1 == $c2}] [expr {$m2 == $m1}] [expr {$m3 > $m2}] [expr {$log4 ne $log || [file mtime $log4] > $m3}]
} -result {ok ok ok ok 1 1 1 1}

test signals-2.2 {IRCAP_REUSE_RUNS and an AC sweep: read back with its data files, run again when one is gone} -constraints ngspice -body {
    # the kit I/O report read back AC runs whose ac_<bias>.txt the planner
    # had deleted, and every AC row failed ("ngspice wrote no ac_0.txt")
    ircap::shipped::define sky130_fd_sc_hd__clkbuf_8
    foreach d [glob -nocomplain -directory [file join $::tmp reuse runs] */*/*/ac-*] {file delete -force $d}
    lassign [reuse_run -method ac] s1 c1 m1 log
    after 1100
    lassign [reuse_run -method ac] s2 c2 m2
    set data [glob -directory [file dirname $log] ac_*.txt]
    file delete [lindex $data 0]
    after 1100
    lassign [reuse_run -method ac] s3 c3 m3
    list $s1 $s2 $s3 [expr {$c1 == $c2 && $c2 == $c3}] [expr {$m2 == $m1}] [expr {$m3 > $m2}] [file exists [lindex $data 0]]
} -result {ok ok ok 1 1 1 1}

cleanupTests
