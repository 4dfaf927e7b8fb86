# pincap.test -- cells, functions, sensitisation, decks, the ngspice runner
# and char_pincap -method tran on shipped cells against the kit's tables.
source [file join [file dirname [info script]] common.tcl]
set ::ircap_no_main 1
source [file join $::repo scripts write_cases.tcl]

set tmp [scratch pincap]
set env(IRCAP_QUIET) 1
ircap::shipped::define

proc fn {f a} {ircap::cell::eval_fn $f $a}

# --- Liberty function strings
test func-1.1 {operators: ! ' & * + | ^ and juxtaposition} {
    list [fn {!A} {A 1}] [fn {A'} {A 0}] [fn {A&B} {A 1 B 1}] [fn {A*B} {A 1 B 0}] \
        [fn {A+B} {A 0 B 1}] [fn {A|B} {A 0 B 0}] [fn {A^B} {A 1 B 1}] [fn {A B} {A 1 B 1}] [fn {(A)(B)} {A 1 B 0}]
} {0 1 1 0 1 0 0 1 0}

test func-1.2 {precedence: not, xor, and, or} {
    # A + B & C = A + (B & C);  A & B ^ C = A & (B ^ C)
    list [fn {A+B&C} {A 1 B 0 C 0}] [fn {A&B^C} {A 1 B 1 C 1}] [fn {!A^B} {A 1 B 1}]
} {1 0 1}

test func-1.3 {the kit's own functions} {
    list [fn {(D&!SCE) | (SCD&SCE)} {D 0 SCE 1 SCD 1}] \
        [fn {(!A1_N&!A2_N) | (B1&B2)} {A1_N 1 A2_N 0 B1 1 B2 1}]
} {1 1}

test func-1.4 {a bad function names what was expected} -body {
    ircap::cell::compile {A & (B + }
} -returnCodes error -result {function: in 'A & (B + ': expected an operand, found the end}

# --- sensitisation
proc states {cell pin} {
    lmap s [ircap::cell::sensitise $cell $pin] {ircap::cell::state_text [dict get $s state]}
}
test sens-1.1 {tri-state data pin is measured enabled} {
    states sky130_fd_sc_hd__ebufn_2 A
} {TE_B=0}

test sens-1.2 {the enable pin toggles the output between driven and high impedance} {
    list [states sky130_fd_sc_hd__ebufn_2 TE_B] [dict get [lindex [ircap::cell::sensitise sky130_fd_sc_hd__ebufn_2 TE_B] 0] kind]
} {{A=0 A=1} enable}

test sens-1.3 {mux select: sensitised only when the data differ} {
    states sky130_fd_sc_hd__mux2i_1 S
} {{A0=0 A1=1} {A0=1 A1=0}}

test sens-1.4 {full adder: states that toggle both outputs come first} {
    states sky130_fd_sc_hd__fa_1 A
} {{B=0 CIN=1} {B=1 CIN=0} {B=0 CIN=0} {B=1 CIN=1}}

test sens-1.5 {scan flop D: clock held low, scan path off} {
    states sky130_fd_sc_hd__sdfxtp_1 D
} {{CLK=0 SCD=0 SCE=0} {CLK=0 SCD=1 SCE=0}}

test sens-1.6 {scan flop SCE: only where D and SCD differ} {
    states sky130_fd_sc_hd__sdfxtp_1 SCE
} {{CLK=0 D=0 SCD=1} {CLK=0 D=1 SCD=0}}

test sens-1.7 {scan flop CLK: data held, every state} {
    llength [states sky130_fd_sc_hd__sdfxtp_1 CLK]
} 8

test sens-1.8 {-when selects states} {
    set s [ircap::cell::filter_when [ircap::cell::sensitise sky130_fd_sc_hd__fa_1 A] {B&!CIN}]
    lmap x $s {ircap::cell::state_text [dict get $x state]}
} {{B=1 CIN=0}}

test sens-1.9 {a pin that is not an input} -body {
    ircap::cell::sensitise sky130_fd_sc_hd__ebufn_2 Z
} -returnCodes error -result {char_pincap: cell 'sky130_fd_sc_hd__ebufn_2' has no input pin 'Z' (inputs: A, TE_B)}

# --- keyword arguments and errors
test args-1.1 {unknown option names the command and the option} -body {
    define_cell -name x -bogus 1
} -returnCodes error -match glob -result {define_cell: unknown option '-bogus'. usage: define_cell -name name*}

test args-1.2 {missing value} -body {
    char_pincap -cells
} -returnCodes error -match glob -result {char_pincap: -cells missing value.*}

test args-1.3 {bad method} -body {
    char_pincap -cells sky130_fd_sc_hd__ebufn_2 -method dc
} -returnCodes error -result {char_pincap: -method 'dc' is not one of: tran, ac, qs}

test args-1.3b {-branch is an AC sweep's option} -body {
    char_pincap -cells sky130_fd_sc_hd__ebufn_2 -method tran -branch up
} -returnCodes error -result {char_pincap: -branch up is an AC sweep's option; -method is tran}

test args-1.4 {unknown corner} -body {
    char_pincap -cells sky130_fd_sc_hd__ebufn_2 -corners tf
} -returnCodes error -result {char_pincap: unknown corner 'tf' of kit 'sky130A', expected one of: tt, ss, ff}

test args-1.5 {-when that selects nothing} -body {
    char_pincap -cells sky130_fd_sc_hd__ebufn_2 -pins A -when TE_B
} -returnCodes error -match glob -result {char_pincap: -when 'TE_B' selects no sensitising state of sky130_fd_sc_hd__ebufn_2/A*}

# --- decks: what ircap writes is what tests/cases holds
foreach cell $ircap::shipped::cells {
    set short [regsub {^sky130_fd_sc_hd__} $cell ""]
    test deck-1.$short "the deck of $short matches tests/cases" {
        set want [ircap::read_file [file join $::repo tests cases tran_$short.sp]]
        expr {[ircap::case_deck $cell] eq $want}
    } 1
}

test deck-2.1 {a template placeholder without a value is an error} -body {
    ircap::deck::fill "R1 a b @R@\nC1 a 0 @C@\n" {R 1k}
} -returnCodes error -result {deck: template placeholders without a value: C}

# --- the ngspice log parser: failures are errors with ngspice's words
test ngspice-1.1 {values and failed measurements} {
    lassign [ircap::ngspice::parse_log "f1_rr               =  -2.39590e-15 from=  2e-09 to=  3e-09\n meas tran f1_fr integ i(vf1) from=1 to=2 failed!\n" {f1_rr f1_fr}] v e
    list [dict get $v f1_rr] [dict keys $e] [string match *failed* [dict get $e f1_fr]]
} {-2.39590e-15 f1_fr 1}

test ngspice-1.2 {a run that did not converge: every measurement is an error} {
    lassign [ircap::ngspice::parse_log "doAnalyses: TRAN:  Timestep too small; time = 1e-09\nrun simulation(s) aborted\n" {f1_rr f2_rr}] v e
    list [dict size $v] [dict keys $e] [string match *Timestep* [dict get $e f2_rr]]
} {0 {f1_rr f2_rr} 1}

# --- broken models: a clear error, and no result written
test broken-1.1 {a model path that does not exist} -body {
    set_kit sky130A -models [file join $tmp no_such_models.lib]
} -returnCodes error -match glob -result {set_kit: -models '*no_such_models.lib' does not exist}

test broken-1.2 {models that do not load: error with ngspice's message, no CSV} -constraints ngspice -body {
    set csv [file join $tmp broken.csv]
    file delete -force $csv
    set_kit sky130A -models [file join $::repo tests cases models_broken.lib]
    set r [catch {char_pincap -cells sky130_fd_sc_hd__ebufn_2 -netlists plain -csv $csv} msg]
    set_kit sky130A
    list $r [string match {char_pincap: every measurement failed*} $msg] [file exists $csv]
} -result {1 1 0}

# --- the method on a sample against the kit (tt, extracted)
test tran-1.1 {ebufn_2 and mux2i_1, tt, extracted: median |error| within 10 %} -constraints ngspice -body {
    set rows [char_pincap -cells {sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__mux2i_1} -corners tt \
        -netlists extracted -csv [file join $tmp sample.csv]]
    set cmp [qa_compare -reference kit -rows $rows]
    set s [lindex [ircap::qa::summary $cmp] 0]
    puts [ircap::qa::report_text $cmp]
    list [dict get $s failed] [expr {[dict get $s median] <= 0.10}] [llength [ircap::results::read [file join $tmp sample.csv]]]
} -result {0 1 9}

test tran-1.2 {the ramp window keeps the kit's rise > fall asymmetry on ebufn_2/A} -constraints ngspice -body {
    foreach r [ircap::results::read [file join $tmp sample.csv]] {
        if {[dict get $r cell] eq "sky130_fd_sc_hd__ebufn_2" && [dict get $r pin] eq "A"} break
    }
    list [dict get $r pin] [expr {[dict get $r rise_capacitance] > [dict get $r fall_capacitance]}] \
        [expr {abs([dict get $r rise_settle] / [dict get $r fall_settle] - 1) < 0.01}]
} -result {A 1 1}

# --- the sane range of a measured pin capacitance (issue 29), on numbers:
# pincap::insane and each of its callers (the transient method's four
# windows, the AC sweep, the quasi-static ramps, the grid's windows via
# rgrid::sane).  The bounds are typed here as the rule states them (1 aF
# and 1 nF), never read from the code under test, so that a bound moved in
# the code fails these tests.  e = 0.05: each bound is tried at b(1-e) and
# b(1+e); every other item of a job sits just inside the same bound.
set lo 1e-18
set hi 1e-9
set e 0.05
# each bound: {name inside outside}
set sides [list lo [expr {$lo * (1 + $e)}] [expr {$lo * (1 - $e)}] \
    hi [expr {$hi * (1 - $e)}] [expr {$hi * (1 + $e)}]]

test sane-1.1 {pincap::insane: 1 aF and 1 nF, each side; 0 and below; not a number} -body {
    set out {}
    foreach {side in out_} $sides {
        lappend out $side [ircap::pincap::insane Cgg $in] [string match "capacitance * (Cgg) outside the sane range 1aF to 1nF for a pin" [ircap::pincap::insane Cgg $out_]]
    }
    foreach v [list 0 0.0 [expr {-$lo}] [expr {-$hi * (1 - $e)}]] {
        lappend out [expr {[ircap::pincap::insane Cgg $v] ne ""}]
    }
    foreach v {NaN nan abc {} Inf -Inf 1e400} {
        lappend out [string match "Cgg is not a finite number*" [ircap::pincap::insane Cgg $v]]
    }
    set out
} -result {lo {} 1 hi {} 1 1 1 1 1 1 1 1 1 1 1 1}

test sane-1.2 {rgrid::sane: the ramp window is a pin's capacitance (1 aF to 1 nF); a receiver segment may be negative, within 1 nF either sign} -body {
    set out {}
    foreach {side in out_} $sides {
        lappend out q $side [ircap::rgrid::sane q x $in] [expr {[ircap::rgrid::sane q x $out_] ne ""}]
    }
    foreach w {q1 q2} {
        foreach v [list [expr {$hi * (1 - $e)}] [expr {-$hi * (1 - $e)}] [expr {$lo * (1 - $e)}] 0.0 -1.9e-15] {
            lappend out [ircap::rgrid::sane $w x $v]
        }
        foreach v [list [expr {$hi * (1 + $e)}] [expr {-$hi * (1 + $e)}]] {
            lappend out [string match "capacitance * (x) beyond the sane magnitude 1nF for a pin" [ircap::rgrid::sane $w x $v]]
        }
        foreach v {NaN abc {} Inf} {lappend out [string match "x is not a finite number*" [ircap::rgrid::sane $w x $v]]}
    }
    # the ramp window refuses a negative value the segments take
    lappend out [expr {[ircap::rgrid::sane q x -1.9e-15] ne ""}]
} -result {q lo {} 1 q hi {} 1 {} {} {} {} {} 1 1 1 1 1 1 {} {} {} {} {} 1 1 1 1 1 1 1}

# A transient job as ircap::tran::collect receives it from the runner:
# fixtures {id pin state {rr fr rs fs}}, each window a capacitance; the
# .meas values are the charges the deck measures (the source delivers
# charge on a rising edge: negative current).
proc tran_job {fixtures} {
    set vdd 1.8
    set meta {}
    set values {}
    foreach f $fixtures {
        lassign $f id pin state caps
        dict set meta $id [dict create pin $pin state $state kind switch rank 0 swing $vdd slew 1e-10 load 1e-15]
        foreach k {rr fr rs fs} c $caps sign {-1 1 -1 1} {dict set values ${id}_$k [expr {$sign * $c * $vdd}]}
    }
    dict create values $values errors {} cond {} opts {-output switching} meta $meta cell sky130_fd_sc_hd__mux2i_1 \
        kit sky130A corner tt netlist extracted vdd $vdd log run.log
}
# four fixtures over three pins (A in two states), every window at c
# except window w of fixture f3 (pin S, state A0=1 A1=0) at p
proc tran_fixtures {c w p} {
    set out {}
    foreach id {f1 f2 f3 f4} pin {A0 A0 S A1} state {{A1=0 S=0} {A1=1 S=0} {A0=1 A1=0} {A0=0 S=1}} {
        set caps [lrepeat 4 $c]
        if {$id eq "f3"} {lset caps [lsearch {rr fr rs fs} $w] $p}
        lappend out [list $id $pin $state $caps]
    }
    return $out
}
# The verdict of a job's rows: how many rows, then {pin state message}
# of each that is not ok, and whether any ok row lacks its four windows.
proc verdicts {rows cols} {
    set bad {}
    set lost 0
    foreach r $rows {
        if {[dict get $r status] eq "ok"} {
            foreach c $cols {if {![dict exists $r $c] || ![ircap::is_finite [dict get $r $c]]} {set lost 1}}
            continue
        }
        lappend bad [list [dict get $r pin] [dict get $r state] [dict get $r message]]
    }
    list [llength $rows] $bad $lost
}

set names {rr {rising ramp} fr {falling ramp} rs {rise, settled} fs {fall, settled}}
set cols {rr rise_ramp fr fall_ramp rs rise_settle fs fall_settle}
foreach {w name} $names {
    foreach {side in out_} $sides {
        test sane-2.$w-$side-in "tran::collect: the $name window at $side*(1[expr {$side eq "lo" ? "+" : "-"}]$e) passes, every pin and state" -body {
            set rows [ircap::tran::collect [tran_job [tran_fixtures $in $w $in]]]
            set r [lindex $rows 2]
            list {*}[verdicts $rows {rise_ramp fall_ramp rise_settle fall_settle}] \
                [expr {abs([dict get $r [dict get $cols $w]] / $in - 1) < 1e-12}]
        } -result {4 {} 0 1}
        test sane-2.$w-$side-out "tran::collect: the $name window of one pin and state at $side*(1[expr {$side eq "lo" ? "-" : "+"}]$e) is refused, that item only, and named" -body {
            set rows [ircap::tran::collect [tran_job [tran_fixtures $in $w $out_]]]
            lassign [verdicts $rows {rise_ramp fall_ramp rise_settle fall_settle}] n bad lost
            lassign [lindex $bad 0] pin state msg
            set others [lmap {k x} $names {expr {$k eq $w ? [continue] : [string first $x $msg]}}]
            list $n [llength $bad] $pin $state $lost [string match "pin S: capacitance * ($name) outside the sane range 1aF to 1nF for a pin (log: run.log)" $msg] \
                $others [dict exists [lindex $rows 2] rise_capacitance]
        } -result {4 1 S {A0=1 A1=0} 0 1 {-1 -1 -1} 0}
    }
}

# The runner's finish on a log written here: every value of job as ngspice
# prints it, the line of measurement m replaced by line ("" drops it).
# Returns the finished job (ngspice::finish: what every launcher gives a
# method's collect).
proc finished {job m line} {
    set lines {}
    dict for {n v} [dict get $job values] {
        if {$n ne $m} {lappend lines [format "%-20s=  %.5e" $n $v]} elseif {$line ne ""} {lappend lines $line}
    }
    set dir [file join $::tmp finish]
    file mkdir $dir
    set log [file join $dir ngspice.log]
    set ch [open $log w]
    puts $ch "Circuit: a test's log\n[join $lines \n]"
    close $ch
    dict set job expect [dict keys [dict get $job values]]
    dict set job dir $dir
    return [ircap::ngspice::finish [dict remove $job values errors] $log 0 0.1]
}

test sane-2.9 {tran::collect after the runner: a window printed as nan or a word, or not printed, refuses that pin and state only} -body {
    set out {}
    set in [expr {$hi * (1 - $e)}]
    foreach line {{f3_fs               =  nan} {f3_fs               =  abc} {}} {
        set rows [ircap::tran::collect [finished [tran_job [tran_fixtures $in fs $in]] f3_fs $line]]
        lassign [verdicts $rows {rise_ramp fall_ramp rise_settle fall_settle}] n bad lost
        lappend out $n [lmap b $bad {lrange $b 0 1}] $lost
    }
    # the values themselves garbled, past the runner: an error, never a row
    foreach v {NaN abc {}} {
        lappend out [catch {ircap::tran::collect [tran_job [tran_fixtures $in fs $v]]}]
    }
    set out
} -result {4 {{S {A0=1 A1=0}}} 0 4 {{S {A0=1 A1=0}}} 0 4 {{S {A0=1 A1=0}}} 0 1 1 1}

# An AC sweep's job as ircap::ac::collect receives it after the sweep
# (-bias sweep: the per-bias analyses are in the job): fixtures {id pin
# cgg}, each read at two biases as one flat band.
proc ac_job {fixtures} {
    set meta {}
    set sweep {}
    foreach f $fixtures {
        lassign $f id pin c
        dict set meta $id [dict create pin $pin state "" kind switch rank 0]
        set per [lrepeat 2 [list 1 $c 900.0 0.0 1e3 1e8 0.001 "" band]]
        dict set sweep $id [dict create biases {0.0 1.8} per $per refused {}]
    }
    dict create status ok opts {-bias sweep -branch none} sweep $sweep meta $meta passes 1 \
        cell sky130_fd_sc_hd__mux2i_1 kit sky130A corner tt netlist extracted log run.log
}
proc ac_fixtures {c p} {
    lmap id {f1 f2 f3} pin {A0 S A1} {list $id $pin [expr {$id eq "f2" ? $p : $c}]}
}
foreach {side in out_} $sides {
    test sane-3.$side "ac::collect: Cgg at $side*(1-$e) and $side*(1+$e), three pins: inside passes every pin, outside refuses that pin only and names it" -body {
        set ok [verdicts [ircap::ac::collect [ac_job [ac_fixtures $in $in]]] cgg]
        set rows [ircap::ac::collect [ac_job [ac_fixtures $in $out_]]]
        lassign [verdicts $rows cgg] n bad lost
        list $ok $n [llength $bad] [lindex $bad 0 0] $lost \
            [string match "pin S: capacitance * (Cgg) outside the sane range 1aF to 1nF for a pin (log: run.log)" [lindex $bad 0 2]]
    } -result {{3 {} 0} 3 1 S 0 1}
}

test sane-3.9 {ac::collect: a Cgg that is NaN, a word or empty, or a sweep with no bias, fails: an error, never a row with a value} -body {
    set out {}
    foreach v {NaN abc {}} {
        set j [ac_job [ac_fixtures [expr {$hi * (1 - $e)}] 0]]
        dict set j sweep f2 biases {0.0}
        dict set j sweep f2 per [list [list 1 $v 900.0 0.0 1e3 1e8 0.001 "" band]]
        lappend out [catch {ircap::ac::collect $j}]
    }
    set j [ac_job [ac_fixtures [expr {$hi * (1 - $e)}] 0]]
    dict set j sweep f2 biases {}
    dict set j sweep f2 per {}
    lappend out [catch {ircap::ac::collect $j}]
} -result {1 1 1 1}

test sane-3.10 {ac::collect at one bias: no data file refuses every pin; one without a frequency point refuses every pin, naming the file and line} -body {
    set out {}
    set dir [file join $tmp acnone]
    file delete -force $dir
    file mkdir $dir
    set j [dict merge [ac_job [ac_fixtures [expr {$hi * (1 - $e)}] [expr {$hi * (1 - $e)}]]] \
        [dict create opts {-bias low -branch none} biases {0.0} dir $dir \
        vectors [concat {*}[lmap id {f1 f2 f3} {lmap x {a_p a_o b_p b_o} {string cat "i(V$id" $x ")"}}]]]]
    lassign [verdicts [ircap::ac::collect $j] cgg] n bad
    lappend out $n [lmap b $bad {lindex $b 0}]
    set ch [open [file join $dir ac_0.0.txt] w]
    puts $ch "Index frequency i(vf1a_p)"
    close $ch
    set rc [catch {ircap::ac::collect $j} rows]
    # a file of names alone (ngspice's wrdata writes none) refuses every
    # pin with the file and line named: never a value
    lappend out [expr {$rc ? "error" : [lmap b [lindex [verdicts $rows cgg] 1] {
        expr {[regexp {ac_0\.0\.txt:1: expected 25 columns, found 3} [lindex $b 2]] ? [lindex $b 0] : "?"}}]}]
} -result {3 {A0 S A1} {A0 S A1}}

# A quasi-static job as ircap::qs::collect receives it: fixtures {id pin
# rise fall}, the charges of the two ramps, and each fixture's written
# ramps (time, pin voltage, charge; no internal node) in dir.
proc qs_job {dir fixtures} {
    set vdd 1.8
    set meta {}
    set values {}
    lassign [ircap::qs::times] t1 t2 t3 t4
    foreach f $fixtures {
        lassign $f id pin rise fall
        dict set meta $id [dict create pin $pin state "" kind switch rank 0 swing $vdd]
        dict set values ${id}_qu [expr {-$rise * $vdd}]
        dict set values ${id}_qd [expr {$fall * $vdd}]
        set lines {}
        foreach k {0 1 2 3} {
            set t [expr {$t1 + $k * ($t2 - $t1) / 3.0}]
            lappend lines [format "%.6e %.6e %.6e" $t [expr {$k * $vdd / 3.0}] [expr {$rise * $k * $vdd / 3.0}]]
        }
        foreach k {0 1 2 3} {
            set t [expr {$t3 + $k * ($t4 - $t3) / 3.0}]
            lappend lines [format "%.6e %.6e %.6e" $t [expr {$vdd - $k * $vdd / 3.0}] [expr {$rise * $vdd - $fall * $k * $vdd / 3.0}]]
        }
        set ch [open [file join $dir qs_$id.txt] w]
        puts $ch [join $lines \n]
        close $ch
    }
    dict create status ok values $values errors {} meta $meta dir $dir nets {} vdd $vdd \
        cell sky130_fd_sc_hd__mux2i_1 kit sky130A corner tt netlist extracted log run.log
}
proc qs_fixtures {c p} {
    lmap id {f1 f2 f3} pin {A0 S A1} {expr {$id eq "f2" ? [list $id $pin $p $p] : [list $id $pin $c $c]}}
}
file mkdir [file join $tmp qs]
foreach {side in out_} $sides {
    test sane-4.$side "qs::collect: the stored charge at $side*(1-$e) and $side*(1+$e), three pins: inside passes every pin, outside refuses that pin only and names it" -body {
        set ok [verdicts [ircap::qs::collect [qs_job [file join $tmp qs] [qs_fixtures $in $in]]] cgg]
        set rows [ircap::qs::collect [qs_job [file join $tmp qs] [qs_fixtures $in $out_]]]
        lassign [verdicts $rows cgg] n bad lost
        list $ok $n [llength $bad] [lindex $bad 0 0] $lost \
            [string match "pin S: capacitance * (quasi-static charge) outside the sane range 1aF to 1nF for a pin (log: run.log)" [lindex $bad 0 2]]
    } -result {{3 {} 0} 3 1 S 0 1}
}

test sane-4.3 {qs::collect: the mean of the two ramps is judged: rise and fall either side of 1 nF, both orders} -body {
    # mean (1.10 + 0.96)/2 = 1.03 nF: refused in either order; (1.04 +
    # 0.86)/2 = 0.95 nF: passes in either order
    set out {}
    foreach {a b} {1.10e-9 0.96e-9 0.96e-9 1.10e-9 1.04e-9 0.86e-9 0.86e-9 1.04e-9} {
        set fx [list [list f1 A0 $a $b]]
        lappend out [lindex [verdicts [ircap::qs::collect [qs_job [file join $tmp qs] $fx]] cgg] 1 0 0]
    }
    set out
} -result {A0 A0 {} {}}

test sane-4.9 {qs::collect after the runner: a charge printed as nan or a word, or not printed, or its ramps' file gone, refuses that pin; garbled past the runner, an error} -body {
    set out {}
    set in [expr {$hi * (1 - $e)}]
    foreach line {{f2_qd               =  nan} {f2_qd               =  abc} {}} {
        set j [qs_job [file join $tmp qs] [qs_fixtures $in $in]]
        set rows [ircap::qs::collect [finished $j f2_qd $line]]
        set r [lindex $rows 1]
        lappend out [llength $rows] [dict get $r pin] [dict get $r status] [dict exists $r cgg] \
            [string match "pin S: *f2_qd*" [dict get $r message]]
    }
    set j [qs_job [file join $tmp qs] [qs_fixtures $in $in]]
    file delete [file join $tmp qs qs_f2.txt]
    lassign [verdicts [ircap::qs::collect $j] cgg] n bad lost
    lappend out $n [lmap b $bad {lindex $b 0}] $lost
    # the values themselves garbled, past the runner: an error, never a row
    foreach v {NaN abc {}} {
        set j [qs_job [file join $tmp qs] [qs_fixtures $in $in]]
        dict set j values f2_qd $v
        lappend out [catch {ircap::qs::collect $j}]
    }
    set out
} -result {3 S error 0 1 3 S error 0 1 3 S error 0 1 3 S 0 1 1 1}

# A grid job as ircap::rgrid::collect receives it: fixtures {id pin load
# caps}, caps a dict of the six windows' capacitances; each .meas value is
# the charge over its window, -C dv vdd, dv the input's step over the
# window as a fraction of vdd (computed here from the thresholds: 20 %,
# 50 %, 80 %).
set grid_th {lo_rise 0.2 in_rise 0.5 hi_rise 0.8 lo_fall 0.2 in_fall 0.5 hi_fall 0.8}
proc grid_job {fixtures} {
    set vdd 1.8
    set th $::grid_th
    set dv [dict create rise_ramp 1.0 rise_c1 [expr {[dict get $th in_rise] - [dict get $th lo_rise]}] \
        rise_c2 [expr {[dict get $th hi_rise] - [dict get $th in_rise]}] fall_ramp -1.0 \
        fall_c1 [expr {[dict get $th in_fall] - [dict get $th hi_fall]}] fall_c2 [expr {[dict get $th lo_fall] - [dict get $th in_fall]}]]
    set meta {}
    set values {}
    foreach f $fixtures {
        lassign $f id pin load caps
        dict set meta $id [dict create pin $pin state "" kind switch rank 0 load $load]
        dict for {w c} $caps {
            lassign [split $w _] edge k
            set k [dict get {ramp q c1 q1 c2 q2} $k]
            dict set values $id[string index $edge 0]_$k [expr {-$c * [dict get $dv $w] * $vdd}]
        }
    }
    dict create vdd $vdd values $values errors {} th $th cond {slew 1e-10 load ""} meta $meta \
        cell sky130_fd_sc_hd__mux2i_1 kit sky130A corner tt netlist extracted log run.log
}
set grid_windows {rise_ramp rise_c1 rise_c2 fall_ramp fall_c1 fall_c2}
# four fixtures (pins A0 and S at 1 fF and 10 fF), every window at c (a
# ramp window at |c|) except window w of g4 (S at 10 fF) at p
proc grid_fixtures {c w p} {
    set out {}
    foreach id {g1 g2 g3 g4} pin {A0 A0 S S} load {1e-15 1e-14 1e-15 1e-14} {
        set caps {}
        foreach x $::grid_windows {dict set caps $x [expr {[string match *_ramp $x] ? abs($c) : $c}]}
        if {$id eq "g4"} {dict set caps $w $p}
        lappend out [list $id $pin $load $caps]
    }
    return $out
}
foreach w $grid_windows {
    if {[string match *_ramp $w]} {
        set cases [list {*}$sides]
        set words "outside the sane range 1aF to 1nF for a pin"
    } else {
        set cases [list hi [expr {$hi * (1 - $e)}] [expr {$hi * (1 + $e)}] neg [expr {-$hi * (1 - $e)}] [expr {-$hi * (1 + $e)}]]
        set words "beyond the sane magnitude 1nF for a pin"
    }
    foreach {side in out_} $cases {
        test sane-5.$w-$side "rgrid::collect: $w at [ircap::eng $in F] passes every pin and load; at [ircap::eng $out_ F] on one pin and load it refuses that item only, and names it" -body {
            set rows [ircap::rgrid::collect [grid_job [grid_fixtures $in $w $in]]]
            set ok [verdicts $rows $grid_windows]
            set got [dict get [lindex $rows 3] $w]
            set rows [ircap::rgrid::collect [grid_job [grid_fixtures $in $w $out_]]]
            lassign [verdicts $rows $grid_windows] n bad lost
            set msg [lindex $bad 0 2]
            set others [lmap x $grid_windows {expr {$x eq $w ? [continue] : [string first $x $msg]}}]
            list $ok [expr {abs($got / $in - 1) < 1e-12}] $n [llength $bad] [lindex $bad 0 0] [dict get [lindex $rows 3] load] $lost \
                [string match "pin S: capacitance * ($w at 10fF) $words (log: run.log)" $msg] $others \
                [dict exists [lindex $rows 3] rise_capacitance]
        } -result {{4 {} 0} 1 4 1 S 1e-14 0 1 {-1 -1 -1 -1 -1} 0}
    }
}

test sane-5.9 {rgrid::collect after the runner: a window printed as nan or a word, or not printed, refuses that pin and load only; garbled past the runner, an error} -body {
    set out {}
    set in [expr {$hi * (1 - $e)}]
    foreach line {{g4f_q1              =  nan} {g4f_q1              =  abc} {}} {
        set rows [ircap::rgrid::collect [finished [grid_job [grid_fixtures $in fall_c1 $in]] g4f_q1 $line]]
        lassign [verdicts $rows $grid_windows] n bad lost
        lappend out $n [lmap b $bad {lindex $b 0}] [dict get [lindex $rows 3] status] $lost
    }
    foreach v {NaN abc {}} {
        lappend out [catch {ircap::rgrid::collect [grid_job [grid_fixtures $in fall_c1 $v]]}]
    }
    set out
} -result {4 S error 0 4 S error 0 4 S error 0 1 1 1}

cleanupTests
