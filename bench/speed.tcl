# speed.tcl -- how fast ircap runs ngspice, measured in one run (issue 12):
#   1. overhead: ircap's wall time (-jobs 1) against the ngspice processes'
#      own time, and the share of that time spent in analyses;
#   2. batched sessions (one ngspice a cell, every fixture in one deck)
#      against one ngspice process a measurement, both with the model
#      subset, at -jobs 1 and -jobs N;
#   3. the whole shipped set (six cells, tt/ss/ff, plain and extracted),
#      transient and AC, with the model subset against the whole corner
#      section (set_kit -models full), in the same run;
#   4. the analysis share per method: sum of ngspice's "Total analysis
#      time" over the sum of its "Total elapsed time" (tran, AC, timing),
#      and over ircap's wall time times the workers (tran, AC; -jobs 1, N);
#   5. scaling: the whole set at 1, 2, 4 and N workers, one thread a run
#      (parallelism is across runs only: ngspice.tcl);
#   6. job granularity: the whole set at -jobs N, jobs split finer or not;
#   7. wall time of `ircap demo` (and, with -suite, of the test suite on
#      two cores, as CI runs it) with the whole section (IRCAP_MODELS=full)
#      and with the subset;
#   8. model sets (set_kit -model_set): the time an ngspice process takes
#      to read its models and solve one operating point, sky130A's combined
#      and binned sets side by side, subset and whole section, one small
#      deck (inv_1, tt, plain), one thread, min and median of repeats.
# N is min(8, cores).
#   usage: bin/ircap run bench/speed.tcl ?-out reports/speed.txt? ?-suite?
#          bin/ircap run bench/speed.tcl -suite_only ?-out reports/suite_time.txt?
#          bin/ircap run bench/speed.tcl -model_sets_only ?-reps N? ?-out FILE?
set cells [ircap::shipped::define]
set cores [ircap::ngspice::hw_cores]
set N [expr {min(8, $cores)}]
set outfile ""
set suite 0
set suite_only 0
set sets_only 0
set set_reps 5
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -out {set outfile [lindex $argv [incr i]]}
        -suite {set suite 1}
        -suite_only {set suite 1; set suite_only 1}
        -model_sets_only {set sets_only 1}
        -reps {set set_reps [lindex $argv [incr i]]}
        default {error "speed.tcl: unknown argument '[lindex $argv $i]' (usage: ?-out FILE? ?-suite? ?-suite_only? ?-model_sets_only? ?-reps N?)"}
    }
}
if {![string is integer -strict $set_reps] || $set_reps < 1} {error "speed.tcl: -reps '$set_reps' is not a positive integer"}
set out ""
proc line {s} {global out; puts $s; flush stdout; append out $s\n}
proc loadavg {} {
    if {[catch {lrange [ircap::read_file /proc/loadavg] 0 2} l]} {return ?}
    return $l
}
proc sum {l} {set s 0.0; foreach x $l {if {$x ne ""} {set s [expr {$s + $x}]}}; return $s}
proc wall {script} {
    set t0 [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}
# every job the runner finished since the last `reset`, and the jobs it
# was given by the last call (planned)
proc on_enter {cmd op} {set ::planned [lindex $cmd 1]}
proc on_leave {cmd code res op} {lappend ::finished {*}$res}
proc reset {} {set ::finished {}}
trace add execution ircap::ngspice::run_all enter on_enter
trace add execution ircap::ngspice::run_all leave on_leave
set csv [ircap::build_dir bench speed.csv]
set ::env(IRCAP_QUIET) 1
proc whole {method n} {
    global cells csv
    reset
    set w [wall {set rows [char_pincap -method $method -cells $cells -netlists {plain extracted} \
        -corners {tt ss ff} -jobs $n -csv $csv]}]
    set bad [llength [lsearch -all -inline -not -exact [lmap r $rows {dict get $r status}] ok]]
    return [dict create wall $w rows [llength $rows] bad $bad jobs $::finished]
}
# The analysis share of finished jobs: 1 - (time to load) / (time to run),
# both whole processes.  The time to load is that of a twin of each deck
# with its analyses and .control block taken out (ngspice reads the deck,
# models and netlists, then stops), in the same folder; decks that run
# their analyses from .control print no totals of their own, so one
# measure serves every method.  Returns {analysis elapsed share}.
proc share {jobs} {
    set twins {}
    set k 0
    foreach j $jobs {
        if {[dict get $j status] ne "ok"} continue
        set text [ircap::read_file [dict get $j deckfile]]
        regsub -all -nocase {\n\.control\n.*?\n\.endc} $text "" text
        regsub -all -nocase -line {^\s*\.(tran|ac|dc|op|meas|measure)\M.*$} $text "" text
        regsub -all -line {^\+.*$} $text "" text
        set name twin[incr k].sp
        ircap::write_atomic [file join [dict get $j dir] $name] $text
        lappend twins [dict create id "twin $k" name $name dir [dict get $j dir] text $text \
            info [dict get $j info] expect {}]
    }
    set run [ircap::ngspice::run_all $twins -jobs 1 -label twins]
    foreach t $twins {file delete [file join [dict get $t dir] [dict get $t name]]}
    set e [sum [lmap j $jobs {expr {[dict get $j status] eq "ok" ? [dict get $j seconds] : 0}}]]
    set load [sum [lmap j $run {dict get $j seconds}]]
    return [list [expr {$e - $load}] $e [expr {$e > 0 ? 1.0 - $load / $e : 0}]]
}
# ngspice's own totals (decks without a .control block): {analysis elapsed share}
proc own_share {jobs} {
    set a [sum [lmap j $jobs {dict get $j analysis_seconds}]]
    set e [sum [lmap j $jobs {dict get $j ngspice_seconds}]]
    return [list $a $e [expr {$e > 0 ? $a / $e : 0}]]
}
proc opts {} {
    dict create -method tran -slew_index [ircap::tran::default_slew_index] \
        -load_index [ircap::tran::default_load_index] -states all -when "" \
        -output switching -bias low -pins ""
}

proc section7 {} {
    global cores suite out
    # --- 7: the user's commands, whole section against subset
    line ""
    line "7. wall time of the README's commands, whole section (IRCAP_MODELS=full) against the model subset"
    set ircap_bin [file join [ircap::root] bin ircap]
    set runs [list demo [list $ircap_bin demo]]
    # the suite as CI runs it: two cores (taskset where the machine has it), two workers
    set pin [expr {[auto_execok taskset] ne "" && $cores >= 2 ? {taskset -c 0,1} : {}}]
    if {$suite} {lappend runs "scripts/test" [list env IRCAP_JOBS=2 {*}$pin bash [file join [ircap::root] scripts test]]}
    foreach {name cmd} $runs {
        set w {}
        foreach m {full subset} {
            set t0 [clock milliseconds]
            set rc [catch {exec env IRCAP_MODELS=$m IRCAP_QUIET=1 {*}$cmd 2>@1} log]
            # a failed run's output ends with Tcl's "child process exited
            # abnormally": the line before it, and the tests that failed
            set lines [split [string trim $log] \n]
            if {$rc && [string match "child process*" [lindex $lines end]]} {set lines [lrange $lines 0 end-1]}
            set tail [lindex $lines end]
            set failed [lmap l $lines {expr {[regexp {^==== (\S+) .*FAILED$} $l -> t] ? $t : [continue]}}]
            if {[llength $failed]} {append tail " (failed: [join [lsort -unique $failed] {, }])"}
            dict set w $m [expr {([clock milliseconds] - $t0) / 1000.0}]
            dict set w ${m}_tail [expr {$rc ? "failed: $tail" : $tail}]
        }
        # a failed run's time is no timing of the command: no speed-up from
        # it, and its last lines below (the suite's always: its counts)
        set failed_run [expr {[string match failed:* [dict get $w full_tail]] || [string match failed:* [dict get $w subset_tail]]}]
        line [format "   %-13s whole section %7.1f s   subset %7.1f s   %s" $name [dict get $w full] [dict get $w subset] \
            [expr {$failed_run ? "FAILED: no speed-up" : [format "%.1fx faster" [expr {[dict get $w full] / [dict get $w subset]}]]}]]
        if {$name eq "scripts/test" || $failed_run} {line "                 last lines: [dict get $w full_tail] / [dict get $w subset_tail]"}
    }
    if {!$suite} {line "   (scripts/test: run with -suite, or -suite_only)"}
}

# --- 8: model sets
# One tran deck of inv_1 (tt, plain) is planned and run under each set and
# mode; its twin (the same circuit and models, the analyses and .control
# block replaced by one .op) is then run reps times, -jobs 1, the variants
# alternating, and each process timed launch to exit (the runner's
# seconds).  The binned subset is timed once more with every .param
# statement of its section put back in front of its devices, as the subset
# was before it kept only those named (models.tcl): the difference is what
# those statements cost a process.  A run that fails is no time: its
# variant is reported failed, with its first error.
# .param statements of a text outside its subckts (a subckt's own
# .param l = 1 w = 1 ... is the device's, not the section's)
proc top_params {text} {
    set n 0
    set depth 0
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\M} $l]} {incr depth}
        if {[regexp -nocase {^\s*\.ends\M} $l]} {incr depth -1}
        if {$depth == 0 && [regexp -nocase {^\s*\.param\M} $l]} {incr n}
    }
    return $n
}
proc section8 {reps} {
    set cell sky130_fd_sc_hd__inv_1
    ircap::shipped::define $cell
    line ""
    line "8. model sets: an ngspice process reading its models and solving one .op ($cell, tt, plain; one thread, -jobs 1, $reps runs each, alternating)"
    set twins {}
    foreach set {combined binned} {
        foreach mode {subset full} {
            set_kit sky130A -models $mode -model_set $set
            set j [ircap::tran::plan $cell tt plain [opts]]
            set r [lindex [ircap::ngspice::run_all [list $j] -jobs 1 -label "sets $set $mode"] 0]
            if {[dict get $r status] ne "ok"} {
                line "   $set $mode: the deck failed: [dict get $r message]"
                continue
            }
            set text [ircap::read_file [dict get $r deckfile]]
            regsub -all -nocase {\n\.control\n.*?\n\.endc} $text "" text
            regsub -all -nocase -line {^\s*\.(tran|ac|dc|op|meas|measure)\M.*$} $text "" text
            regsub -all -line {^\+.*$} $text "" text
            regsub -nocase -line {^\.end\s*$} $text ".op\n.end" text
            dict set twins "$set $mode" [list [dict get $r dir] [dict get $r info] $text]
            if {$set eq "binned" && $mode eq "subset"} {
                # the same deck with every .param statement of the section
                regexp {\.include "([^"]+/models/[^"]+\.spice)"} $text -> sub
                set info [dict get $r info]
                set ix [ircap::models::get_index [lindex [dict get $info models] 0] [dict get $info section] {} binned]
                set all ""
                foreach st [dict get $ix stmts] {
                    if {[lindex $st 0] eq "global"} {append all [lindex $st 2] \n}
                }
                set subtext [ircap::read_file $sub]
                set n0 [top_params $subtext]
                set n1 [top_params $all]
                set every [file join [dict get $r dir] every_param.spice]
                ircap::write_atomic $every "* bench/speed.tcl section 8: $sub with every global statement of its section in front\n$all$subtext"
                dict set twins "binned subset, every .param" [list [dict get $r dir] $info [string map [list $sub $every] $text]]
                set counts [list $n0 $n1 [llength [split $subtext \n]] [llength [split $all \n]]]
            }
        }
    }
    set_kit sky130A -models subset -model_set combined
    set times {}
    set failed {}
    for {set k 0} {$k < $reps} {incr k} {
        foreach name [dict keys $twins] {
            lassign [dict get $twins $name] dir info text
            set tw [dict create id "twin $name" name twin_sets.sp dir $dir text $text info $info expect {}]
            set r [lindex [ircap::ngspice::run_all [list $tw] -jobs 1 -label "twin $name"] 0]
            file delete [file join $dir twin_sets.sp]
            if {[dict get $r status] ne "ok"} {
                dict set failed $name [dict get $r message]
                continue
            }
            dict lappend times $name [dict get $r seconds]
        }
    }
    foreach name [dict keys $twins] {
        if {[dict exists $failed $name]} {
            line [format "   %-28s failed: %s" $name [dict get $failed $name]]
            continue
        }
        set t [lsort -real [dict get $times $name]]
        line [format "   %-28s min %6.3f s   median %6.3f s   (%s)" $name [lindex $t 0] [ircap::median $t] \
            [join [lmap x [dict get $times $name] {format %.3f $x}] ", "]]
    }
    if {[info exists counts]} {
        lassign $counts n0 n1 l0 l1
        line [format "   binned subset: %d .param statements of the section's %d kept (its global statements: %d lines; the subset file: %d lines)" $n0 $n1 $l1 $l0]
    }
}

set t_all [clock milliseconds]
line "ircap speed bench: [llength $cells] shipped cells; N = $N workers"
catch {exec ngspice -v} v
regexp {ngspice-[0-9.]+} $v v
line [format "machine: %d cores (nproc); load average at start %s; %s" $cores [loadavg] $v]
if {$sets_only} {
    section8 $set_reps
    line [format "bench took %.0f s; load average at end %s" [expr {([clock milliseconds] - $t_all) / 1000.0}] [loadavg]]
    if {$outfile ne ""} {ircap::write_atomic $outfile $out}
    return
}
if {$suite_only} {
    section7
    line [format "bench took %.0f s; load average at end %s" [expr {([clock milliseconds] - $t_all) / 1000.0}] [loadavg]]
    if {$outfile ne ""} {ircap::write_atomic $outfile $out}
    return
}

# warm-up: Magic extraction, the kit Liberty and the model index are cached
# after one plan and run, so every timed run below measures the same work
set_kit sky130A -models subset
foreach c $cells {ircap::tran::plan $c tt extracted [opts]}
whole tran $N

# --- 1: overhead
reset
set w1 [wall {char_pincap -cells $cells -netlists extracted -corners tt -jobs 1 -csv $csv}]
set jobs1 $::planned
set done1 $::finished
set nmeas 0
foreach j $done1 {incr nmeas [dict size [dict get $j meta]]}
set runner [sum [lmap j $done1 {dict get $j seconds}]]
lassign [own_share $done1] an own sh
line ""
line "1. overhead (tran, tt, extracted, [llength $done1] ngspice processes, $nmeas pin/state measurements, -jobs 1, model subset)"
line [format "   ircap wall time (char_pincap: plan, run, CSV)        %7.2f s" $w1]
line [format "   sum of ngspice processes, launch to exit (runner)    %7.2f s   ratio %.3f" $runner [expr {$w1 / $runner}]]
line [format "   sum of ngspice's own Total elapsed time              %7.2f s   ratio %.3f   (goal <= 1.10)" $own [expr {$w1 / $own}]]
line [format "   sum of ngspice's Total analysis time                 %7.2f s   share of elapsed %.2f" $an $sh]

# --- 2: one ngspice process a measurement, from the same decks
# Each fixture block of a cell's deck (a pin in one state: its rising and
# falling edge) becomes a deck of its own: same header, models, analysis.
proc split_job {job} {
    set text [dict get $job text]
    set a [string first "\n* fixture " $text]
    # the fixtures end where the deck's step control (every deck needs
    # it) or, without one, the analysis begins
    set z [string first "\n* step control" $text]
    if {$z < 0} {set z [string first "\n* analysis" $text]}
    set head [string range $text 0 $a]
    set tail [string range $text [expr {$z + 1}] end]
    set body [string range $text [expr {$a + 1}] $z]
    regexp {\n\.include "([^"]+)"} $head -> netfile
    set out {}
    foreach blk [split [string map [list "\n* fixture " "\x01* fixture "] $body] \x01] {
        if {![regexp {^\* fixture (f[0-9]+):} $blk -> id]} continue
        set dir [ircap::build_dir bench speed permeas [dict get $job cell] $id]
        file mkdir $dir
        file copy -force [file join [dict get $job dir] $netfile] [file join $dir $netfile]
        set expect [lsearch -all -inline -glob [dict get $job expect] ${id}_*]
        lappend out [dict merge $job [dict create id "[dict get $job cell] $id" \
            name [dict get $job cell]_$id.sp dir $dir text "$head$blk\n$tail" expect $expect]]
    }
    return $out
}
set per {}
foreach j $jobs1 {lappend per {*}[split_job $j]}
line ""
line "2. batched sessions against one ngspice process a measurement (model subset; [llength $per] decks, one pin/state fixture each)"
foreach n [list 1 $N] {
    set wb [expr {$n == 1 ? $w1 : [wall {char_pincap -cells $cells -netlists extracted -corners tt -jobs $n -csv $csv}]}]
    set wp [wall {set pdone [ircap::ngspice::run_all $per -jobs $n -label permeas]}]
    set bad [llength [lsearch -all -inline -not -exact [lmap j $pdone {dict get $j status}] ok]]
    line [format "   -jobs %-2d  batched %7.2f s   per-measurement %7.2f s (%d failed)   per-measurement / batched %.2f" \
        $n $wb $wp $bad [expr {$wp / $wb}]]
}
# the two ways agree? (the time steps differ, so not to the last digit)
set worst 0.0
set bval {}
foreach j $done1 {dict for {k v} [dict get $j values] {dict set bval "[dict get $j cell] $k" $v}}
foreach j $pdone {
    dict for {k v} [dict get $j values] {
        # the window charges (not the charge meter's raw reads, whose
        # first is 0 give or take the leakage before the ramp)
        if {![regexp {_(rr|fr|rs|fs)$} $k]} continue
        set b [dict get $bval "[dict get $j cell] $k"]
        if {$b != 0} {set worst [expr {max($worst, abs($v - $b) / abs($b))}]}
    }
}
line [format "   largest difference of a measured charge, per-measurement vs batched: %.3f %%" [expr {100 * $worst}]]

# --- 3: the whole set, subset against the whole section
line ""
line "3. whole shipped set (tt/ss/ff, plain and extracted), -jobs $N: model subset against the whole corner section"
# Each mode runs three times, alternating, and the median counts: one run of
# each was the figure before, and the same subset run read 8.58 s here and
# 6.80 s in section 5 of the same bench (other work on the machine).
set reps 3
proc walls {runs} {join [lmap r $runs {format %.2f [dict get $r wall]}] ", "}
proc median_run {runs} {lindex [lsort -real -index 1 [lmap r $runs {list $r [dict get $r wall]}]] [expr {[llength $runs] / 2}] 0}
foreach method {tran ac} {
    set fr_runs {}
    set s_runs {}
    for {set k 0} {$k < $reps} {incr k} {
        set_kit sky130A -models full
        set f [whole $method $N]
        # the load-only twins read the decks as run: before the subset run
        # rewrites the same folders
        if {$k == 0} {lassign [share [dict get $f jobs]] fa fe fr}
        lappend fr_runs $f
        set_kit sky130A -models subset
        lappend s_runs [whole $method $N]
    }
    set f [median_run $fr_runs]
    set s [median_run $s_runs]
    set sp($method) $s
    line [format "   %-4s whole section %7.2f s (%d jobs, %d rows, %d failed)   subset %7.2f s (%d jobs, %d failed)   %.1fx faster   (goal >= 5x)" \
        $method [dict get $f wall] [llength [dict get $f jobs]] [dict get $f rows] [dict get $f bad] \
        [dict get $s wall] [llength [dict get $s jobs]] [dict get $s bad] [expr {[dict get $f wall] / [dict get $s wall]}]]
    line [format "        medians of %d runs each, alternating; whole section %s s, model subset %s s" $reps [walls $fr_runs] [walls $s_runs]]
    line [format "        whole section: analysis share %.2f (%.1f s of %.1f s)" $fr $fa $fe]
}

# --- 4: analysis share per method
line ""
line "4. analysis share (model subset): time in analyses / time of the ngspice processes (1 - load-only twin / run),"
line "   and / (ircap wall x workers); for tran also ngspice's own totals (Total analysis / Total elapsed)"
foreach method {tran ac} {
    lassign [share [dict get $sp($method) jobs]] a e r
    set s1 [whole $method 1]
    lassign [share [dict get $s1 jobs]] a1
    set own [expr {$method eq "tran" ? [format "   ngspice's own %.2f" [lindex [own_share [dict get $sp($method) jobs]] 2]] : ""}]
    line [format "   %-6s %6.1f s of %6.1f s: %.2f%s   / wall x workers: -jobs 1 %.2f, -jobs %d %.2f%s" \
        $method $a $e $r [expr {$method eq "tran" ? " (goal >= 0.5)" : ""}] [expr {$a1 / [dict get $s1 wall]}] $N \
        [expr {$a / ([dict get $sp($method) wall] * $N)}] $own]
}
ircap::iocells::define
reset
set wt [wall {char_timing -cells {ircap_io__tbuf_2 ircap_io__rxhys_1} -corners tt -slew_points 3 -load_points 3 \
    -jobs $N -liberty_dir [ircap::build_dir bench timing]}]
lassign [share $::finished] a e r
line [format "   %-6s %6.1f s of %6.1f s: %.2f   (char_timing, tbuf_2 and rxhys_1, 3x3 points, %d processes, wall %.1f s)" \
    timing $a $e $r [llength $::finished] $wt]

# --- 5: scaling
line ""
line "5. scaling: the whole set, tran, model subset (one thread a run: workers are runs)"
set lj {1 2 4}
if {$N ni $lj} {lappend lj $N}
foreach n $lj {
    set r [whole tran $n]
    dict set walls $n [dict get $r wall]
    line [format "   -jobs %-2d  %2d jobs  wall %7.2f s  speed-up %.2f%s" $n [llength [dict get $r jobs]] [dict get $r wall] \
        [expr {[dict get $walls 1] / [dict get $r wall]}] [expr {$n == 8 ? "   (goal >= 6 at 8)" : ""}]]
}

# --- 6: granularity
line ""
line "6. job granularity: the whole set, tran, -jobs $N; a job is split while heavier than the total / (factor x workers)"
set saved $ircap::pincap::split_factor
foreach f {0 1 2 4 8} {
    set ircap::pincap::split_factor $f
    set r [whole tran $N]
    set mx [lindex [lsort -real [lmap j [dict get $r jobs] {dict get $j seconds}]] end]
    line [format "   factor %-2s %3d jobs  wall %7.2f s  longest job %5.2f s%s" $f [llength [dict get $r jobs]] \
        [dict get $r wall] $mx [expr {$f == 0 ? "   (no split: one job a cell, corner and netlist)" : $f == $saved ? "   (the default)" : ""}]]
}
set ircap::pincap::split_factor $saved

section7
section8 $set_reps
line ""
line [format "bench took %.0f s; load average at end %s (other work on the machine inflates every time above)" \
    [expr {([clock milliseconds] - $t_all) / 1000.0}] [loadavg]]
if {$outfile ne ""} {ircap::write_atomic $outfile $out}
