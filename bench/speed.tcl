# speed.tcl -- how fast ircap runs ngspice, measured in one run:
#   1. overhead: ircap's wall time (-jobs 1) against the sum of the ngspice
#      processes' own time (the runner's launch-to-exit time, and ngspice's
#      own "Total elapsed time");
#   2. batched sessions (one ngspice a cell, every fixture in one deck)
#      against one ngspice process a measurement (one pin/state fixture a
#      deck: how CharLib, lctime and libretto run), same worker count;
#   3. scaling: wall time for 1, 2, 4 and all cores;
#   4. threads per ngspice process (num_threads) on the largest deck;
#   5. the whole shipped set end to end (six cells, tt/ss/ff, plain and
#      extracted; transient, and AC if that method runs).
# Measurements 1-3 are the transient method, tt, extracted netlists, the
# six shipped cells, every sensitising state (char_pincap's defaults).
#   usage: bin/ircap run bench/speed.tcl ?-out reports/speed.txt?
set cells [ircap::shipped::define]
set cores [ircap::ngspice::hw_cores]
set out ""
proc line {s} {global out; puts $s; flush stdout; append out $s\n}
proc loadavg {} {
    if {[catch {lrange [ircap::read_file /proc/loadavg] 0 2} l]} {return ?}
    return $l
}
proc sum {l} {set s 0.0; foreach x $l {set s [expr {$s + $x}]}; return $s}
proc wall {script} {
    set t0 [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}
# the runner's jobs of the last char_pincap: planned (enter), finished (leave)
proc on_enter {cmd op} {set ::planned [lindex $cmd 1]}
proc on_leave {cmd code res op} {set ::finished $res}
trace add execution ircap::ngspice::run_all enter on_enter
trace add execution ircap::ngspice::run_all leave on_leave
set csv [ircap::build_dir bench speed.csv]
set ::env(IRCAP_QUIET) 1

set t_all [clock milliseconds]
line "ircap speed bench: [llength $cells] shipped cells, transient method"
catch {exec ngspice -v} v
regexp {ngspice-[0-9.]+} $v v
line [format "machine: %d cores (nproc); load average at start %s; %s" $cores [loadavg] $v]

# warm-up: Magic extraction and the kit Liberty are cached after one plan,
# so every timed run below measures the same work
foreach c $cells {ircap::tran::plan $c tt extracted [dict create -slew_index [ircap::tran::default_slew_index] \
    -load_index [ircap::tran::default_load_index] -states chosen -when "" -output switching -bias low -pins ""]}

# --- 1 and 3: ircap at 1, 2, 4 and all cores
set walls {}
set lj {1 2 4}
if {$cores ni $lj} {lappend lj $cores}
foreach n $lj {
    set w [wall {char_pincap -cells $cells -netlists extracted -corners tt -jobs $n -csv $csv}]
    dict set walls $n $w
    dict set threads $n [dict get [lindex $::finished 0] threads]
    if {$n == 1} {
        set jobs1 $::planned
        set done1 $::finished
    }
}
set nmeas 0
foreach j $done1 {incr nmeas [dict size [dict get $j meta]]}
set runner [sum [lmap j $done1 {dict get $j seconds}]]
set own [sum [lmap j $done1 {dict get $j ngspice_seconds}]]
set w1 [dict get $walls 1]
line ""
line "1. overhead (tt, extracted, [llength $done1] ngspice processes, $nmeas pin/state measurements, -jobs 1, [dict get $threads 1] thread(s) a process)"
line [format "   ircap wall time (char_pincap: plan, run, CSV)        %7.2f s" $w1]
line [format "   sum of ngspice processes, launch to exit (runner)    %7.2f s   ratio %.3f" $runner [expr {$w1 / $runner}]]
line [format "   sum of ngspice's own Total elapsed time              %7.2f s   ratio %.3f   (goal <= 1.10)" $own [expr {$w1 / $own}]]

# --- 2: one ngspice process a measurement, from the same decks
# Each fixture block of a cell's deck (a pin in one state: its rising and
# falling edge) becomes a deck of its own: same header, models, analysis.
proc split_job {job} {
    set text [dict get $job text]
    set a [string first "\n* fixture " $text]
    set z [string first "\n* analysis" $text]
    set head [string range $text 0 $a]
    set tail [string range $text [expr {$z + 1}] end]
    set body [string range $text [expr {$a + 1}] $z]
    regexp {\n\.include "([^"]+)"} $head -> netfile
    set out {}
    foreach blk [lrange [split [string map [list "\n* fixture " "\x01* fixture "] $body] \x01] 0 end] {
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
line "2. batched sessions against one ngspice process a measurement ([llength $per] decks, one pin/state fixture each)"
foreach n [list 1 $cores] {
    set w [wall {set pdone [ircap::ngspice::run_all $per -jobs $n -label permeas]}]
    set bad [llength [lsearch -all -inline -not -exact [lmap j $pdone {dict get $j status}] ok]]
    line [format "   -jobs %-2d  ircap %7.2f s   per-measurement %7.2f s (%d failed)   ircap %.1fx faster   (goal >= 5x)" \
        $n [dict get $walls $n] $w $bad [expr {$w / [dict get $walls $n]}]]
}
# the two ways agree? (the time steps differ, so not to the last digit)
set worst 0.0
set bval {}
foreach j $done1 {dict for {k v} [dict get $j values] {dict set bval "[dict get $j cell] $k" $v}}
foreach j $pdone {
    dict for {k v} [dict get $j values] {
        set b [dict get $bval "[dict get $j cell] $k"]
        if {$b != 0} {set worst [expr {max($worst, abs($v - $b) / abs($b))}]}
    }
}
line [format "   largest difference of a measured charge, per-measurement vs batched: %.3f %%" [expr {100 * $worst}]]

line ""
line "3. scaling (the same char_pincap run; threads a process = min(cores / workers, $ircap::ngspice::max_threads))"
foreach n $lj {
    line [format "   -jobs %-2d  %d thread(s) a process  wall %7.2f s  speed-up %.2f" $n [dict get $threads $n] \
        [dict get $walls $n] [expr {$w1 / [dict get $walls $n]}]]
}

# --- 4: threads a process on the largest deck
set big [lindex $done1 0]
foreach j $done1 {if {[dict get $j ngspice_seconds] > [dict get $big ngspice_seconds]} {set big $j}}
set bigplan [lindex $jobs1 [lsearch -exact [lmap j $jobs1 {dict get $j id}] [dict get $big id]]]
line ""
line "4. threads a process (one ngspice on the largest deck, [dict get $big cell], nothing else of ircap running)"
set tl {1 2 4}
if {$cores ni $tl} {lappend tl $cores}
foreach t $tl {
    set ::env(IRCAP_THREADS) $t
    set j [ircap::ngspice::run $bigplan]
    unset ::env(IRCAP_THREADS)
    line [format "   num_threads %-2d  ngspice %6.2f s  (%s)" $t [dict get $j ngspice_seconds] [dict get $j status]]
}

# --- 5: the whole shipped set
line ""
line "5. whole shipped set end to end, -jobs $cores"
foreach method {tran ac} {
    if {[catch {
        set w [wall {set rows [char_pincap -method $method -cells $cells -netlists {plain extracted} -corners {tt ss ff} -jobs $cores -csv $csv]}]
    } err]} {
        line "   $method: skipped, it errors: [string range [lindex [split $err \n] 0] 0 160]"
        continue
    }
    set ok [llength [lsearch -all -exact [lmap r $rows {dict get $r status}] ok]]
    line [format "   %-4s %d ngspice processes, %d rows (%d ok)  wall %7.2f s  sum of ngspice time %7.2f s" \
        $method [llength $::finished] [llength $rows] $ok $w [sum [lmap j $::finished {dict get $j seconds}]]]
}
line ""
line [format "bench took %.0f s; load average at end %s (other work on the machine inflates every time above)" \
    [expr {([clock milliseconds] - $t_all) / 1000.0}] [loadavg]]
if {[lindex $argv 0] eq "-out"} {ircap::write_atomic [lindex $argv 1] $out}
