# notmet.test -- scripts/not_met.tcl on crafted reports and test results:
# a row is met only by a figure a report states within its bound or by
# tests that passed in this run; just past the bound, a missing or garbled
# line, a failed or absent test keep the row; an entry of claims.tcl stays
# a row even when its report meets; a stale list fails -check.
source [file join [file dirname [info script]] common.tcl]
set tmp [scratch notmet]
set script [file join $::repo scripts not_met.tcl]

# Run the script on a folder of crafted reports; returns {rc output}.
proc notmet {files {results ""} args} {
    set d [file join $::tmp r[incr ::nrun]]
    file delete -force $d
    file mkdir $d
    # each crafted report says so in its first line: its figures are
    # planted, some just past a bound on purpose
    dict for {name text} $files {
        ircap::write_atomic [file join $d $name] "DELIBERATE TEST FAULT (tests/notmet.test): a crafted report, its figures planted\n$text"
    }
    set res [file join $d tests.txt]
    ircap::write_atomic $res $results
    set rc [catch {exec [info nameofexecutable] $::script -reports $d -results $res {*}$args 2>@1} out]
    return [list $rc $out]
}
# the line of the list that names `what` (a row or a footer line)
proc line_of {out what} {
    foreach l [split $out \n] {
        if {[string first $what $l] >= 0} {return $l}
    }
    return ""
}
proc ihp {tt ss ff} {
    set t ""
    foreach c {tt ss ff} v [list $tt $ss $ff] {
        append t [format "summary %-4s extracted tran  pins x edges  32  median |error|  %s%%  worst  22.0%%  failed 0\n" $c $v]
    }
    return $t
}
set what {SG13G2 shipped cells, extracted netlists}

test notmet-1.1 {a report's figure within the bound at every corner: met, in the footer} -body {
    lassign [notmet [dict create ihp_sg13g2.txt [ihp 9.9 8.8 10.0]]] rc out
    list $rc [string match "- *9.9 % tt, 8.8 % ss, 10.0 % ff*" [line_of $out $what]]
} -result {0 1}

test notmet-1.2 {one corner just past the bound: a row with the figure} -body {
    set out {}
    foreach c {{10.1 8.8 9.6} {9.9 10.1 9.6} {9.9 8.8 10.1}} {
        lassign [notmet [dict create ihp_sg13g2.txt [ihp {*}$c]]] rc o
        lappend out [string match "| *10.1 %*" [line_of $o $what]]
    }
    set out
} -result {1 1 1}

test notmet-1.3 {a missing report, a missing corner's line, a garbled figure: not measured, and the row stays} -body {
    set out {}
    lassign [notmet {}] rc o
    lappend out [string match "| *not measured*" [line_of $o $what]]
    lassign [notmet [dict create ihp_sg13g2.txt [join [lrange [split [ihp 9.9 8.8 9.6] \n] 0 1] \n]]] rc o
    lappend out [string match "| *not measured*" [line_of $o $what]]
    lassign [notmet [dict create ihp_sg13g2.txt [string map {9.9% x.y%} [ihp 9.9 8.8 9.6]]]] rc o
    lappend out [string match "| *not measured*" [line_of $o $what]]
} -result {1 1 1}

set trows {models-2.1 models-2.2 models-2.3 models-3.1 models-3.2 models-3.3}
set twhat {identity of the model subset}
test notmet-2.1 {a row met by tests: met only when each named test passed in this run} -body {
    set out {}
    set all [join [lmap n $trows {string cat "PASSED " $n}] \n]
    lassign [notmet {} $all] rc o
    lappend out [string match "- *passed in this CI run*" [line_of $o $twhat]]
    lassign [notmet {} [string map {"PASSED models-3.2" "FAILED models-3.2"} $all]] rc o
    lappend out [string match "| *missed in this run: models-3.2 failed*" [line_of $o $twhat]]
    lassign [notmet {} [string map {"PASSED models-3.2" ""} $all]] rc o
    lappend out [string match "| *models-3.2 did not run*" [line_of $o $twhat]]
    lassign [notmet {} ""] rc o
    lappend out [string match "| *not measured: no test results*" [line_of $o $twhat]]
} -result {1 1 1 1}

test notmet-3.1 {an entry of claims.tcl whose report meets the bound stays a row and says to take it off} -body {
    set t ""
    foreach c {tt ss ff} {append t "summary $c   plain     tran  pins x edges  34  median |error|  20.0%  worst  44.6%  failed 0\n"}
    lassign [notmet [dict create tran_kit_agreement.txt $t]] rc o
    string match "| *left out*20.0 % tt*take it off lib/ircap/claims.tcl*" [line_of $o "plain netlists (no wiring)"]
} -result 1

test notmet-3.2 {the agreement row: a missing 'AC sweeps refused' line is not measured, never 0} -body {
    set sec "the second methods against the transient held (settle window)\n  tt: worst |error| 0.80 % over 7 pins\n  ss: worst |error| 1.16 % over 7 pins\n  ff: worst |error| 0.62 % over 7 pins\nexceptions (0):\n"
    lassign [notmet [dict create iocells_sg13.txt "${sec}AC sweeps refused by the flatness check (0):\n"]] rc o1
    lassign [notmet [dict create iocells_sg13.txt $sec]] rc o2
    list [string match "- *" [line_of $o1 "SG13G2 I/O cells: the second methods"]] \
        [string match "| *not measured*AC sweeps refused*" [line_of $o2 "SG13G2 I/O cells: the second methods"]]
} -result {1 1}

test notmet-4.1 {-check: the list as written passes; a changed or missing list fails, naming the line} -body {
    set d [file join $::tmp check]
    file mkdir $d
    set lf [file join $d NOT_MET.md]
    lassign [notmet [dict create ihp_sg13g2.txt [ihp 9.9 8.8 9.6]] "" -write -list $lf] rc o
    set r1 [lindex [notmet [dict create ihp_sg13g2.txt [ihp 9.9 8.8 9.6]] "" -check -list $lf] 0]
    lassign [notmet [dict create ihp_sg13g2.txt [ihp 9.9 8.8 10.1]] "" -check -list $lf] r2 o2
    file delete $lf
    set r3 [lindex [notmet {} "" -check -list $lf] 0]
    list $rc $r1 $r2 [regexp {stale; it reads now: \| .*10\.1 %} $o2] [regexp {(\d+) rows} $o2] $r3
} -result {0 0 1 1 1 1}

test notmet-4.2 {the committed docs/NOT_MET.md lists every entry of claims.tcl by what it is} -body {
    set t [ircap::read_file [file join $::repo docs NOT_MET.md]]
    set missing {}
    foreach e $ircap::claims::left_out {
        if {[string first "| left out | [string map {| \\|} [lindex $e 2]] |" $t] < 0} {lappend missing [lindex $e 2]}
    }
    list [llength $ircap::claims::left_out] $missing
} -match glob -result {[1-9]* {}}

cleanupTests
