# launch.test -- the runner's launchers: GNU parallel gives the same
# numbers as the built-in workers, the job list is well-formed, a failing
# job is an error with ngspice's words, -jobs 2 runs two at once, and the
# thread count reaches ngspice.  Two small cells, tt, plain netlists.
source [file join [file dirname [info script]] common.tcl]
testConstraint parallel [expr {[auto_execok parallel] ne ""}]

set tmp [scratch launch]
# runs of this file stay in its own build folder
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
set ::env(IRCAP_QUIET) 1
set cells {sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__mux2i_1}
ircap::shipped::define $cells

proc opts {} {
    dict create -method tran -slew_index [ircap::tran::default_slew_index] \
        -load_index [ircap::tran::default_load_index] -states chosen -when "" \
        -output switching -bias low -pins ""
}
proc plan {cells} {
    lmap c $cells {ircap::tran::plan $c tt plain [opts]}
}
proc values {jobs} {lmap j $jobs {dict get $j values}}
proc overlap {jobs} {
    lassign [lmap j $jobs {list [dict get $j start] [expr {[dict get $j start] + [dict get $j seconds]}]}] a b
    expr {[lindex $a 0] < [lindex $b 1] && [lindex $b 0] < [lindex $a 1]}
}

test launch-1.1 {an unknown launcher is an error} -body {
    ircap::ngspice::run_all [plan [lrange $cells 0 0]] -launcher pbs
} -returnCodes error -result {run_all: -launcher 'pbs' is not one of: , builtin, parallel, write}

test launch-1.2 {threads: cores / workers, at least 1, at most max_threads} {
    set c [ircap::ngspice::hw_cores]
    list [expr {[ircap::ngspice::threads_for $c] == 1}] [expr {[ircap::ngspice::threads_for 1] <= $ircap::ngspice::max_threads}] \
        [expr {[ircap::ngspice::threads_for [expr {4 * $c}]] == 1}]
} {1 1 1}

test launch-2.1 {-launcher write: a well-formed job list, engine scripts beside it, nothing run} -body {
    set w [ircap::ngspice::run_all [plan $cells] -jobs 2 -launcher write]
    set dir [dict get [lindex $w 0] batch]
    set lines [split [string trimright [ircap::read_file [file join $dir jobs.txt]] \n] \n]
    set ok {}
    foreach l $lines j $w {
        set re "^cd '([string map {. \\.} [dict get $j dir]])' && \\{ OMP_NUM_THREADS='(\\d+)' NGSPICE_MEAS_PRECISION='\\d+' ngspice -b '([dict get $j name])' > ngspice\\.log 2>&1; echo \\\$\\? > ngspice\\.rc; \\}\$"
        lappend ok [expr {[regexp $re $l -> d t deck] && [file exists [file join $d $deck]]
            && [string match "*set num_threads=$t\n" [ircap::read_file [file join $d .spiceinit]]]
            && ![file exists [file join $d ngspice.log]]}]
    }
    set par [ircap::read_file [file join $dir launch_parallel.sh]]
    set sb [ircap::read_file [file join $dir slurm_array.sbatch]]
    list [llength $lines] $ok [lsort -unique [lmap j $w {dict get $j status}]] \
        [string match *@* $par$sb] [string match {*parallel --will-cite --jobs 2 --joblog joblog.txt < jobs.txt*} $par] \
        [string match {*#SBATCH --array=1-2%2*} $sb] [regexp {\nexec sh -c "\$line"} $sb]
} -result {2 {1 1} written 0 1 1 1}

test launch-2.2 {a written batch run by hand is read back by collect} -constraints {ngspice parallel} -body {
    set w [ircap::ngspice::run_all [plan $cells] -jobs 2 -launcher write]
    set dir [dict get [lindex $w 0] batch]
    exec sh [file join $dir launch_parallel.sh]
    set got [ircap::launch::collect $dir]
    set rows [ircap::launch::rows $dir [file join $tmp collect.csv]]
    list [lmap j $got {dict get $j status}] [llength [values $got]] \
        [lsort -unique [lmap r $rows {dict get $r status}]] [file exists [file join $tmp collect.csv]]
} -result {{ok ok} 2 ok 1}

test launch-3.1 {GNU parallel and the built-in workers give identical numbers} -constraints {ngspice parallel} -body {
    set own [ircap::ngspice::run_all [plan $cells] -jobs 2]
    set par [ircap::ngspice::run_all [plan $cells] -jobs 2 -launcher parallel]
    set ::own $own
    set ::par $par
    list [lmap j $own {dict get $j status}] [lmap j $par {dict get $j status}] \
        [expr {[values $own] eq [values $par]}] [expr {0 ni [lmap n [dict get [lindex $par 0] expect] {dict exists [dict get [lindex $par 0] values] [string tolower $n]}]}]
} -result {{ok ok} {ok ok} 1 1}

test launch-3.2 {char_pincap -launcher parallel: the same rows as its own workers} -constraints {ngspice parallel} -body {
    set a [char_pincap -cells $cells -corners tt -netlists plain -states chosen -jobs 2 -csv [file join $tmp a.csv]]
    set b [char_pincap -cells $cells -corners tt -netlists plain -states chosen -jobs 2 -launcher parallel -csv [file join $tmp b.csv]]
    expr {[lmap r $a {list [dict get $r rise_capacitance] [dict get $r fall_capacitance]}]
        eq [lmap r $b {list [dict get $r rise_capacitance] [dict get $r fall_capacitance]}]}
} -result 1

test launch-4.1 {-jobs 2 runs two ngspice processes at once (built-in and parallel)} -constraints {ngspice parallel} -body {
    list [overlap $::own] [overlap $::par]
} -result {1 1}

test launch-5.1 {a job whose models do not load: an error for its measurements, with ngspice's message} -constraints {ngspice parallel} -body {
    set_kit sky130A -models [file join $::repo tests cases models_broken.lib]
    set bad [ircap::tran::plan [lindex $cells 1] tt plain [opts]]
    set_kit sky130A
    set good [ircap::tran::plan [lindex $cells 0] tt plain [opts]]
    set out {}
    foreach l {builtin parallel} {
        lassign [ircap::ngspice::run_all [list $good $bad] -jobs 2 -launcher $l] g b
        set msg [dict get $b message]
        lappend out [dict get $g status] [dict get $b status] \
            [expr {[lsort [dict keys [dict get $b errors]]] eq [lsort [dict get $b expect]]}] \
            [expr {[string length $msg] > 0 && [string first [lindex [dict get $b fatal] 0] $msg] >= 0}] \
            [regexp -nocase {error|could not|unable|no such} $msg]
    }
    set out
} -result {ok error 1 1 1 ok error 1 1 1}

test launch-6.1 {the thread count reaches ngspice (num_threads, not only OMP_NUM_THREADS)} -constraints ngspice -body {
    set j [lindex [ircap::ngspice::run_all [plan [lrange $cells 0 0]] -jobs 1] 0]
    set si [ircap::read_file [file join [dict get $j dir] .spiceinit]]
    list [dict get $j status] [regexp "set num_threads=[dict get $j threads]\n" $si] \
        [expr {[dict get $j threads] == [ircap::ngspice::threads_for 1]}]
} -result {ok 1 1}

if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
unset ::env(IRCAP_QUIET)
cleanupTests
