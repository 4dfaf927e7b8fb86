# launch.test -- the runner's launchers: GNU parallel gives the same
# numbers as the built-in workers, the job list is well-formed, a failing
# job is an error with ngspice's words, -jobs 2 runs two at once, every run
# has one thread, and one worker a run folder (runlock.tcl).  Two small
# cells, tt, plain netlists.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] faults.tcl]
testConstraint parallel [expr {[auto_execok parallel] ne ""}]

set tmp [scratch launch]
# runs of this file stay in its own build folder
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
# no lock or batch an earlier run of this file left
file delete -force [file join $tmp build]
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
# Every thread setting in the files of planned job folders and in their
# job lines, as {file setting}, where it asks for more than one thread:
# num_threads in a .spiceinit or deck, OMP_NUM_THREADS in a line.
proc threads_over_1 {dirs lines} {
    set out {}
    foreach d $dirs {
        foreach f [glob -nocomplain -types f -directory $d * .spiceinit] {
            foreach {- n} [regexp -all -inline -line {^\s*set\s+num_threads\s*=\s*(\d+)} [ircap::read_file $f]] {
                if {$n != 1} {lappend out [list [file tail $f] num_threads=$n]}
            }
        }
    }
    foreach l $lines {
        foreach {- n} [regexp -all -inline {OMP_NUM_THREADS='?(\d+)} $l] {
            if {$n != 1} {lappend out [list line OMP_NUM_THREADS=$n]}
        }
        if {![regexp {OMP_NUM_THREADS=} $l]} {lappend out [list line "no OMP_NUM_THREADS"]}
    }
    return $out
}
# Jobs run on the stand-in ngspice (tests/cases/fake_ngspice) in mode `mode`.
proc on_fake {mode pairs script} {
    set saved [ircap::tools::push_env [list PATH [file join $::repo tests cases fake_ngspice]:$::env(PATH) IRCAP_FAKE $mode {*}$pairs]]
    try {uplevel 1 $script} finally {ircap::tools::pop_env $saved}
}
proc log_of {job} {string trim [ircap::read_file [file join [dict get $job dir] ngspice.log]]}

test launch-1.1 {an unknown launcher is an error} -body {
    ircap::ngspice::run_all [plan [lrange $cells 0 0]] -launcher pbs
} -returnCodes error -result {run_all: -launcher 'pbs' is not one of: , builtin, parallel, write}

test launch-1.2 {no deck, .spiceinit or job line ircap plans asks for more than one thread (tran, AC, quasi-static; 1 and 8 workers)} -body {
    set jobs [concat [plan $cells] [lmap c $cells {ircap::ac::plan $c tt plain [dict merge [opts] {-method ac}]}] \
        [lmap c $cells {ircap::qs::plan $c tt plain [dict merge [opts] {-method qs}]}]]
    set out {}
    foreach w {1 8} {
        set b [ircap::ngspice::run_all $jobs -jobs $w -launcher write]
        set dir [dict get [lindex $b 0] batch]
        set lines [split [string trim [ircap::read_file [file join $dir jobs.txt]]] \n]
        lappend out [llength $lines] [threads_over_1 [lmap j $b {dict get $j dir}] $lines] \
            [regexp {#SBATCH --cpus-per-task=1\n} [ircap::read_file [file join $dir slurm_array.sbatch]]]
        ircap::launch::collect $dir
    }
    list [expr {[lindex $out 0] == [llength $jobs]}] {*}[lrange $out 1 2] [lrange $out 4 5]
} -result {1 {} 1 {{} 1}}

test launch-1.3 {the thread check catches a planted setting above one (deck, .spiceinit, job line)} -body {
    set d [file join $tmp threads]
    file delete -force $d
    file mkdir $d
    ircap::write_atomic [file join $d .spiceinit] "* deliberate test fault (launch.test): two threads\nset num_threads=2\n"
    ircap::write_atomic [file join $d x.sp] "* deliberate test fault (launch.test)\n.control\nset num_threads = 4\n.endc\n"
    lsort [threads_over_1 [list $d] [list "cd d && { OMP_NUM_THREADS='2' ngspice -b x.sp; }" "cd d && { ngspice -b x.sp; }"]]
} -result {{.spiceinit num_threads=2} {line OMP_NUM_THREADS=2} {line {no OMP_NUM_THREADS}} {x.sp num_threads=4}}

# The tests' own decks (independent of ircap's templates) run ngspice
# through tools::run: each such run passes OMP_NUM_THREADS=1 and its
# folder's .spiceinit comes from one_thread_init (common.tcl), never a
# kit's init file copied as it is (2 threads when num_threads is unset).
proc test_decks_threads {files} {
    set out {}
    foreach f $files {
        set t [ircap::read_file $f]
        foreach line [split $t \n] {
            if {[regexp {file copy[^\n]*(spinit|\.spiceinit)} $line]} {lappend out [list [file tail $f] "kit init copied as it is"]}
            if {[regexp {tools::run ngspice} $line] && ![regexp {one_thread_env} $line]} {lappend out [list [file tail $f] "ngspice run without OMP_NUM_THREADS=1"]}
        }
    }
    return $out
}
test launch-1.4 {every test's own ngspice deck (tests/*.test, *.tcl) runs one thread: its .spiceinit from one_thread_init, OMP_NUM_THREADS=1 on the run} -body {
    # launch.test itself holds the patterns, not a deck
    set files [lsearch -all -inline -not [glob -directory [file join $::repo tests] *.test *.tcl] */launch.test]
    # the files that run ngspice themselves: the shared runner of the
    # independent decks (common.tcl run_indep_deck) and two I/O tests
    set n [expr {[lsort [lmap f $files {expr {[regexp {tools::run ngspice} [ircap::read_file $f]] ? [file tail $f] : [continue]}}]] eq {common.tcl iocells.test iocells_sg13.test}}]
    # and a planted copy: a kit init copied as it is, a run without the env
    set bad [write_fault [file join [scratch launch14] bad.test] tests/launch.test "a test file whose deck runs on the kit's init as it is (two threads)" \
        "file copy -force \$kitinit \[file join \$d .spiceinit\]\nset log \[ircap::tools::run ngspice {-b x.sp} -dir \$d\]\n"]
    list $n [test_decks_threads $files] [test_decks_threads [list $bad]]
} -result {1 {} {{bad.test {kit init copied as it is}} {bad.test {ngspice run without OMP_NUM_THREADS=1}}}}

test launch-2.1 {-launcher write: a well-formed job list, engine scripts beside it, nothing run, folders held until collect} -body {
    set w [ircap::ngspice::run_all [plan $cells] -jobs 2 -launcher write]
    set dir [dict get [lindex $w 0] batch]
    set lines [split [string trimright [ircap::read_file [file join $dir jobs.txt]] \n] \n]
    set ok {}
    foreach l $lines j $w {
        set re "^cd '([string map {. \\.} [dict get $j dir]])' && \\{ OMP_NUM_THREADS='1' NGSPICE_MEAS_PRECISION='\\d+' ngspice -b '([dict get $j name])' > ngspice\\.log 2>&1; echo \\\$\\? > ngspice\\.rc; \\}\$"
        lappend ok [expr {[regexp $re $l -> d deck] && [file exists [file join $d $deck]]
            && [string match "*set num_threads=1\n" [ircap::read_file [file join $d .spiceinit]]]
            && ![file exists [file join $d ngspice.log]]
            && [ircap::read_file [file join $d ircap.lock]] eq "[list batch $dir]\n"}]
    }
    set par [ircap::read_file [file join $dir launch_parallel.sh]]
    set sb [ircap::read_file [file join $dir slurm_array.sbatch]]
    ircap::launch::collect $dir
    list [llength $lines] $ok [lsort -unique [lmap j $w {dict get $j status}]] \
        [string match *@* $par$sb] [string match {*parallel --will-cite --jobs 2 --joblog joblog.txt < jobs.txt*} $par] \
        [string match {*#SBATCH --array=1-2%2*} $sb] [regexp {\nexec sh -c "\$line"} $sb] \
        [lmap j $w {file exists [file join [dict get $j dir] ircap.lock]}]
} -result {2 {1 1} written 0 1 1 1 {0 0}}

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

# Two at once, decided by no clock: each stand-in run appends itself to a
# file and waits (a count of polls) until the file holds two; a run that
# waited its polls out alone ran without the other beside it.
test launch-4.1 {-jobs 2 runs two ngspice processes at once (built-in and parallel); -jobs 1 one at a time} -constraints {parallel} -body {
    set out {}
    foreach {l w polls} {builtin 2 6000 parallel 2 6000 builtin 1 20} {
        set meet [file join $tmp meet-$l-$w]
        file delete -force $meet
        ircap::write_atomic $meet ""
        on_fake meet [list IRCAP_FAKE_MEET $meet IRCAP_FAKE_POLLS $polls] {
            set got [ircap::ngspice::run_all [plan $cells] -jobs $w -launcher $l]
        }
        lappend out [lmap j $got {log_of $j}]
    }
    set out
} -result {{met met} {met met} {alone met}}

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

test launch-6.1 {one thread reaches ngspice: num_threads=1 is the last word of the run's .spiceinit, after the kit's own lines} -constraints ngspice -body {
    set j [lindex [ircap::ngspice::run_all [plan [lrange $cells 0 0]] -jobs 1] 0]
    set si [ircap::read_file [file join [dict get $j dir] .spiceinit]]
    set last [lindex [regexp -all -inline -line {^\s*set\s+num_threads\s*=\s*\d+} $si] end]
    list [dict get $j status] $last [string match "*OMP_NUM_THREADS='1'*" [ircap::ngspice::job_line $j]]
} -result {ok {set num_threads=1} 1}

# --- one worker a run folder (runlock.tcl)
test launch-7.1 {two jobs planned into one folder: the second is refused naming the first, never both run in it} -constraints ngspice -body {
    set a [lindex [plan [lrange $cells 0 0]] 0]
    set b [dict merge $a [dict create id twin text "[dict get $a text]\n* a second deck for the same folder\n"]]
    lassign [ircap::ngspice::run_all [list $a $b] -jobs 2] ra rb
    list [dict get $ra status] [dict get $rb status] [dict get $rb message] \
        [string match "*a second deck for the same folder*" [ircap::read_file [dict get $ra deckfile]]] \
        [file exists [file join [dict get $a dir] ircap.lock]]
} -match glob -result {ok error {run folder * is already the folder of job '*' of this run: one worker a run folder} 0 0}

# A second tclsh holds a folder while its stand-in run hangs; this process
# is refused there and leaves the folder's files alone; once the holder is
# gone (killed), its lock is stale and the run goes ahead.
test launch-7.2 {a folder held by another live process: refused, its files untouched; the holder gone, the stale lock is taken over} -constraints ngspice -body {
    set job [lindex [plan [lrange $cells 0 0]] 0]
    set dir [dict get $job dir]
    # the planner's files stay (the netlist copy); an earlier run's log goes
    file delete -force [file join $dir ngspice.log] [file join $dir ircap.lock]
    set script [file join $tmp hold.tcl]
    ircap::write_atomic $script [join [list [list lappend auto_path [file join $::repo lib]] {package require ircap} \
        [list ircap::ngspice::run_all [list $job] -jobs 1]] \n]
    set pid [on_fake hang {} {exec [info nameofexecutable] $script >& [file join $tmp hold.log] &}]
    set lock [file join $dir ircap.lock]
    # the holder's lock and its run's log (count of polls, no clock)
    for {set i 0} {$i < 3000 && !([file exists $lock] && [file exists [file join $dir ngspice.log]])} {incr i} {after 20}
    set held [ircap::read_file $lock]
    set before [file mtime [file join $dir [dict get $job name]]]
    set r1 [lindex [ircap::ngspice::run_all [list $job] -jobs 1] 0]
    set untouched [expr {[file mtime [file join $dir [dict get $job name]]] == $before && [file exists [file join $dir ngspice.log]]}]
    exec kill -KILL $pid
    for {set i 0} {$i < 3000 && [file isdirectory /proc/$pid]} {incr i} {after 20}
    set r2 [lindex [ircap::ngspice::run_all [list $job] -jobs 1] 0]
    list [expr {$held eq "[ircap::runlock::me]\n" ? "self" : [dict get [string trim $held] pid] == $pid}] \
        [dict get $r1 status] [string match "run folder * is held by process $pid on *" [dict get $r1 message]] $untouched \
        [dict get $r2 status] [file exists $lock]
} -cleanup {catch {exec kill -KILL $pid}} -result {1 error 1 1 ok 0}

test launch-7.3 {a lock that names no holder (garbled, empty) is never taken for stale: refused, naming the lock} -constraints ngspice -body {
    set job [lindex [plan [lrange $cells 0 0]] 0]
    set dir [dict get $job dir]
    set out {}
    foreach text {"* deliberate test fault (launch.test): not a holder" ""} {
        file mkdir $dir
        ircap::write_atomic [file join $dir ircap.lock] $text
        set r [lindex [ircap::ngspice::run_all [list $job] -jobs 1] 0]
        lappend out [dict get $r status] [string match "run folder * is held by a lock that names no holder*" [dict get $r message]]
        file delete [file join $dir ircap.lock]
    }
    lappend out [dict get [lindex [ircap::ngspice::run_all [list $job] -jobs 1] 0] status]
} -result {error 1 error 1 ok}

test launch-7.4 {a written job list holds its folders: another run is refused until collect releases them} -constraints ngspice -body {
    set w [ircap::ngspice::run_all [plan $cells] -jobs 2 -launcher write]
    set dir [dict get [lindex $w 0] batch]
    set r1 [ircap::ngspice::run_all [plan $cells] -jobs 2]
    ircap::launch::collect $dir
    set r2 [ircap::ngspice::run_all [plan $cells] -jobs 2]
    list [lmap j $r1 {dict get $j status}] [string match "*held by the written job list $dir *" [dict get [lindex $r1 0] message]] \
        [lmap j $r2 {dict get $j status}]
} -result {{error error} 1 {ok ok}}

if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
unset ::env(IRCAP_QUIET)
cleanupTests
