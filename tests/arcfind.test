# arcfind.test -- qa_compare -liberty ... -timing: every timing table of a
# user's library against ircap simulated at the table's own index points.
# The inputs are ircap's own (scripts/write_arc_faults.tcl regenerates
# them): tests/cases/arc_clean.lib holds ircap's tables of the drivers x2,
# x4 and x8 at a 2x2 table (no finding allowed); arc_faults.lib the same
# with one fault of every kind of issue 15 planted on every driver, listed
# in arc_faults.txt.  Each fault must be caught by a table whose worst
# point lies outside its tolerance, with the planted cause named first.
source [file join [file dirname [info script]] common.tcl]
set tmp [scratch arcfind]
set env(IRCAP_QUIET) 1
set cases [file join $::repo tests cases]
set cells {ircap_io__tbuf_2 ircap_io__tbuf_4 ircap_io__tbuf_8}
ircap::iocells::define $cells

# the arc findings of an audit with no pin rows
proc audit {lib} {
    set res [qa_compare -liberty $lib -rows {} -cells $::cells -corner tt -netlist extracted -timing]
    return [lmap f $res {expr {[dict exists $f tables] ? $f : [continue]}}]
}
proc arc {found cell pin type} {
    foreach f $found {
        if {[dict get $f cell] eq $cell && [dict get $f pin] eq $pin && [dict get $f type] eq $type} {return $f}
    }
    error "no arc $cell $pin $type"
}
# the planted faults of one cause: {cell pin type table} each
proc planted {cause} {
    set out {}
    foreach line [split [ircap::read_file [file join $::cases arc_faults.txt]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line cell pin type table c
        if {$c eq $cause} {lappend out [list $cell $pin $type $table]}
    }
    return $out
}
# the number of planted table faults (each table once)
proc nplanted {} {
    set n 0
    foreach line [split [ircap::read_file [file join $::cases arc_faults.txt]] \n] {
        if {$line ne "" && [string index $line 0] ne "#" && [lindex $line 3] ne "timing_sense"} {incr n}
    }
    return $n
}
# For every planted fault of a cause: {caught first-cause} per table, where
# caught says the worst point lies beyond the table's tolerance; prints
# the table's line of evidence.
proc check {cause} {
    set out {}
    foreach p [planted $cause] {
        lassign $p cell pin type tn
        set f [arc $::faults $cell $pin $type]
        set t [dict get $f tables $tn]
        set c [lindex [dict get $t causes] 0]
        puts [format "%s %s %s %s: worst %s (tolerance %.1f %%), %s: %s" $cell $pin $type $tn \
            [ircap::arcjudge::pct [dict get $t worst]] [expr {100 * [ircap::arcjudge::tol $tn]}] [lindex $c 0] [lindex $c 1]]
        lappend out [list [expr {abs([dict get $t worst]) > [ircap::arcjudge::tol $tn]}] [lindex $c 0]]
    }
    return [lsort -unique $out]
}

test arcfind-1.1 {a clean library of ircap's own tables: every table compared, no finding} -constraints ngspice -body {
    set found [audit [file join $cases arc_clean.lib]]
    set n 0
    set worst 0
    foreach f $found {
        dict for {tn t} [dict get $f tables] {
            if {[dict get $t status] eq "ok"} {incr n}
            set worst [expr {max($worst, abs([dict get $t worst]))}]
        }
    }
    puts [format "clean library: %d arcs, %d tables compared, worst |err| %.4f %%" [llength $found] $n [expr {100 * $worst}]]
    list [llength $found] $n [llength [lmap f $found {expr {[dict get $f wrong] ? $f : [continue]}}]]
} -result {9 36 0}

test arcfind-2.0 {the library with planted faults: audited once for the cases below} -constraints ngspice -body {
    set ::faults [audit [file join $cases arc_faults.lib]]
    write_findings [file join $tmp arc_faults_findings.txt]
    write_liberty -corrected [file join $tmp arc_faults.corrected.lib]
    llength $::faults
} -result 9

foreach {n cause} {1 {rise/fall swap} 2 {delay/transition swap} 3 {time unit} 4 {load unit} 5 {index transposed}
        6 thresholds 7 corner 8 {value (no cause found)}} {
    test arcfind-2.$n "fault: $cause, on the drivers x2, x4 and x8" -constraints ngspice -body {
        set p [planted $cause]
        list [lsort -unique [lmap x $p {lindex $x 0}]] [check $cause]
    } -result [list $cells [list [list 1 $cause]]]
}

test arcfind-2.9 {fault: timing_sense inverted, on the drivers x2, x4 and x8} -constraints ngspice -body {
    lmap p [planted timing_sense] {
        lassign $p cell pin type
        set f [arc $::faults $cell $pin $type]
        puts "$cell $pin $type: library [dict get $f lib_sense], measured [dict get $f meas_sense]"
        list [dict get $f sense_wrong] [lindex [dict get $f causes] 0]
    }
} -result {{1 timing_sense} {1 timing_sense} {1 timing_sense}}

test arcfind-2.10 {the thresholds found are the ones the tables were made with} -constraints ngspice -body {
    lsort -unique [lmap p [planted thresholds] {
        lassign $p cell pin type tn
        set c [lindex [dict get [arc $::faults $cell $pin $type] tables $tn causes] 0 1]
        lindex [regexp -inline {(?:thresholds at|thresholds) [0-9-]+ %} $c] 0
    }]
} -result {{thresholds 10-90 %} {thresholds at 30 %}}

test arcfind-3.1 {the findings report holds the arcs beside the pins, with a histogram per table kind} -constraints ngspice -body {
    set t [ircap::read_file [file join $tmp arc_faults_findings.txt]]
    list [regexp {timing arcs:} $t] [llength [regexp -all -inline {histogram of (?:cell_rise|cell_fall|rise_transition|fall_transition),} $t]] \
        [regexp {arc summary: 9 arcs, 36 tables, (\d+) wrong tables, 3 wrong timing_sense} $t -> nw] [expr {$nw == [nplanted] ? "all planted" : $nw}]
} -cleanup {unset -nocomplain nw} -result {1 4 1 {all planted}}

test arcfind-3.2 {the corrected library: every wrong table replaced by ircap's values and marked, OpenSTA reads it with no warning} -constraints {ngspice sta} -body {
    set lib [file join $tmp arc_faults.corrected.lib]
    set t [ircap::read_file $lib]
    set marks [regexp -all {/\* ircap: replaced by ircap's values} $t]
    set smarks [regexp -all {timing_sense : "[a-z_]+"; /\* ircap: was} $t]
    set log [run_sta "read_liberty $lib" $tmp]
    # every table now holds ircap's own values: those of the clean library
    # wherever the index is the clean one (the load-unit tables keep their
    # wrong index, so their values are ircap's at those loads instead)
    set cor [ircap::liberty::read $lib]
    set cln [ircap::liberty::read [file join $cases arc_clean.lib]]
    set same 0; set differ 0; set other_index 0
    foreach c $cells {
        foreach tc [dict get [ircap::liberty::pin $cor $c Z] timing] tk [dict get [ircap::liberty::pin $cln $c Z] timing] {
            dict for {tn d} [dict get $tc tables] {
                set k [dict get $tk tables $tn]
                if {[dict get $d index_2] ne [dict get $k index_2]} {incr other_index; continue}
                set ok 1
                foreach a [join [dict get $d values]] b [join [dict get $k values]] {
                    if {abs($a / $b - 1) > 1e-6} {set ok 0}
                }
                if {$ok} {incr same} else {incr differ}
            }
        }
    }
    list $marks $smarks [regexp -nocase {warning|error} $log] $same $differ $other_index
} -result [list [nplanted] 3 0 33 0 3]

# --- the judging rules on their own (no simulation): a made-up store of
# ircap's values at four points, and a library table built from them
proc synth {tables} {
    set a [dict create cell c out Z pin A type combinational sense positive_unate group 1 tables {}]
    set store {}
    set pts {{1e-11 1e-15} {1e-11 1e-13} {1e-9 1e-15} {1e-9 1e-13}}
    foreach tn $ircap::arcfind::tables {
        foreach p $pts v [dict get $tables $tn] {
            dict set store head vals [list c Z A combinational $tn [ircap::arcfind::pkey {*}$p] positive_unate] $v
        }
    }
    dict set store head senses_of {c Z A combinational} positive_unate
    return [list $a $store $pts]
}
proc judge_one {tables tn libvals {more {}}} {
    lassign [synth $tables] a store pts
    set w [dict create template t n1 2 n2 2 roles {slew load}]
    foreach {n vs} [list {*}$more $tn $libvals] {
        set e {}
        foreach p $pts v $vs ij {{0 0} {0 1} {1 0} {1 1}} {lappend e [list {*}$ij {*}$p $v]}
        dict set a tables $n [dict create shape 2d n1 2 n2 2 roles {slew load} entries $e write $w template t]
    }
    set f [ircap::arcjudge::judge_arc $a $store]
    return [lmap c [dict get $f tables $tn causes] {lindex $c 0}]
}
set ::measured {cell_rise {100e-12 300e-12 200e-12 400e-12} cell_fall {94e-12 282e-12 188e-12 376e-12}
    rise_transition {50e-12 500e-12 80e-12 530e-12} fall_transition {40e-12 400e-12 70e-12 430e-12}}

test arcfind-4.1 {a time unit error with the values also 30 % off: "time unit" named first, the value too} -body {
    judge_one $::measured rise_transition [lmap v [dict get $::measured rise_transition] {expr {$v * 1.3 * 1000}}]
} -result {{time unit} {value (no cause found)}}

test arcfind-4.2 {a rise/fall swap where the edges differ by 6 %, values otherwise exact: "rise/fall swap"} -body {
    judge_one $::measured cell_rise [dict get $::measured cell_fall]
} -result {{rise/fall swap}}

test arcfind-4.3 {values off with no signature: "value (no cause found)" alone} -body {
    judge_one $::measured cell_rise {130e-12 300e-12 200e-12 330e-12}
} -result {{value (no cause found)}}

# A 3 x 3 table judged at its corners only (a sub-grid, kitio::subgrid):
# its transpose is not among the entries judged, so that check is not
# made (it read entries past the four and failed on an empty value).
test arcfind-4.3b {a sub-grid of a square table off with no signature: judged, "value (no cause found)", no transpose read} -body {
    lassign [synth $::measured] a store pts
    set w [dict create template t n1 3 n2 3 roles {slew load}]
    set e {}
    foreach p $pts v {130e-12 300e-12 200e-12 330e-12} ij {{0 0} {0 2} {2 0} {2 2}} {lappend e [list {*}$ij {*}$p $v]}
    dict set a tables cell_rise [dict create shape 2d n1 3 n2 3 roles {slew load} entries $e write $w template t]
    set f [ircap::arcjudge::judge_arc $a $store]
    list [dict get $f tables cell_rise status] [lmap c [dict get $f tables cell_rise causes] {lindex $c 0}]
} -result {ok {{value (no cause found)}}}

test arcfind-4.4 {a table flat along input transition where ircap's moves by 25-100 %: "flat along input transition"} -body {
    judge_one $::measured cell_rise {150e-12 350e-12 150.000001e-12 350e-12}
} -result {{flat along input transition}}

test arcfind-4.5 {a transition table that repeats its delay table entry for entry: "transition copied from delay"} -body {
    set d {150e-12 350e-12 250e-12 450e-12}
    judge_one $::measured rise_transition $d [list cell_rise $d]
} -result {{transition copied from delay}}

test arcfind-4.6 {a flat table where ircap's moves by 1 % (under the tolerance) is no "flat" signature (it is ircap's plus 50 ps: "time added")} -body {
    set m [dict replace $::measured cell_rise {100e-12 300e-12 101e-12 300e-12}]
    set cs [judge_one $m cell_rise {150e-12 350e-12 150e-12 350e-12}]
    list [lsearch -glob $cs flat*] [lindex $cs 0]
} -result {-1 {time added}}

test arcfind-4.7 {library - ircap the same at every load is an added time, not a load axis off: no trend; a ratio that grows is load:x1000} -body {
    set E {}
    foreach p {{1e-11 1e-15} {1e-11 1e-13} {1e-9 1e-15} {1e-9 1e-13}} ij {{0 0} {0 1} {1 0} {1 1}} {lappend E [list {*}$ij {*}$p 0]}
    set M {100e-12 300e-12 200e-12 400e-12}
    list [ircap::arcjudge::trend $E [lmap m $M {expr {$m + 30e-12}}] $M 0.035] \
        [ircap::arcjudge::trend $E [lmap m $M k {1.0 1.5 1.0 1.5} {expr {$m * $k}}] $M 0.035]
} -result {{} load:x1000}

test arcfind-4.8 {a delay table 30 ps over ircap's at every point is "time added"; one that grows with the input transition is not} -body {
    set a [judge_one $::measured cell_rise [lmap m [dict get $::measured cell_rise] {expr {$m + 30e-12}}]]
    set b [judge_one $::measured cell_rise [lmap m [dict get $::measured cell_rise] k {1 1 5 5} {expr {$m + $k * 30e-12}}]]
    list $a [expr {"time added" in $b}]
} -result {{{time added}} 0}

test arcfind-5.1 {a window too short for the released output runs again with its gaps doubled until every level is inside it} -constraints ngspice -body {
    # tbuf_2 at 1 pF with its gaps at 0.4 of the plan: the disable arc's
    # released output misses the far level (measured: at 0.5 one level is
    # still missed, at 1 none)
    set drive [dict get [ircap::arcfind::drive_of [dict create tt ircap_io__tbuf_2] extracted 2] tt ircap_io__tbuf_2]
    set plan [list ircap_io__tbuf_2 tt extracted $drive {{1 1e-10 1e-12}} watch [dict create window 0.4]]
    set j [ircap::timing::cell_job {*}$plan]
    dict set j id watch; dict set j audit {}; dict set j plan $plan
    set first [ircap::arcfind::short_window [lindex [ircap::ngspice::run_all [list $j] -jobs 1 -label watch] 0]]
    set done [lindex [ircap::arcfind::run_watched [list $j] 2] 0]
    list $first [ircap::arcfind::short_window $done] [dict size [dict get $done errors]] [file tail [dict get $done dir]] \
        [lindex [file split [dict get $done dir]] end-1]
} -result {1 0 0 ircap_io__tbuf_2 watch-w2}

test arcfind-5.2 {a .control meas that finds no crossing is that measurement's failure, not a fatal line of the run} -body {
    lassign [ircap::ngspice::parse_log "Error: measure  p1_f5_a1_1  when(WHEN) : out of interval\np1_f5_v0 = 1.0\n" {p1_f5_a1_1 p1_f5_v0}] values errors fatal
    list $values [dict keys $errors] [string match "*out of interval*" [dict get $errors p1_f5_a1_1]] $fatal
} -result {{p1_f5_v0 1.0} p1_f5_a1_1 1 {}}

test arcfind-5.3 {only the points that ran short run again, the job's other points keep their values} -constraints ngspice -body {
    set drive [dict get [ircap::arcfind::drive_of [dict create tt ircap_io__tbuf_2] extracted 2] tt ircap_io__tbuf_2]
    # a part of a request: its points' tags (5 6 7) are not their places in the deck (p1 p2 p3)
    set plan [list ircap_io__tbuf_2 tt extracted $drive {{5 1e-10 1e-12} {6 1e-10 2e-12} {7 1e-10 3e-12}} watch53 {}]
    set j [ircap::timing::cell_job {*}$plan]
    dict set j id watch; dict set j audit {}; dict set j plan $plan
    # ngspice stands aside: point 2 runs short on the first pass, nothing after
    rename ircap::ngspice::run_all real_run_all
    proc ircap::ngspice::run_all {js args} {
        lmap j $js {
            set e [expr {[string match *-w2* [dict get $j dir]] ? {} : {p2_f1_a1_1 {out of interval}}}]
            dict set j errors $e
        }
    }
    try {
        set done [ircap::arcfind::run_watched [list $j] 4]
    } finally {
        rename ircap::ngspice::run_all {}
        rename real_run_all ircap::ngspice::run_all
    }
    lmap d $done {list [lindex [file split [dict get $d dir]] end-1] [lmap p [lindex [dict get $d plan] 4] {lindex $p 0}]}
} -result {{watch53 {5 6 7}} {watch53-w2-r0 6}}

cleanupTests
