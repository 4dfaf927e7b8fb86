# agree.test -- the methods agree on the I/O cells with the output held
# (issue 14): the transient's settle window, the AC sweep along the
# branches plus the jump of a hysteresis, the quasi-static ramps.  Bound:
# 5 % (the issue's worst, reports/ac_miller.txt).  On the receiver (a
# Schmitt trigger), one driver (every pin and state of tbuf_2) and the
# level-restoring buffer (a keeper: AC against the quasi-static ramps).
# agree-5.*: the same on the SG13G2 receiver and buffer (issue 17,
# reports/iocells_sg13.txt), at typ.
source [file join [file dirname [info script]] common.tcl]
set tmp [scratch agree]
set env(IRCAP_QUIET) 1
ircap::iocells::define {ircap_io__rxhys_1 ircap_io__tbuf_2 ircap_io__lrbuf_1}
set csv [file join $tmp a.csv]
file delete -force $csv
proc rel {a b} {expr {$a / $b - 1}}
proc show {what a b} {puts [format "%s: %s against %s (%+.2f %%)" $what [ircap::eng $a F] [ircap::eng $b F] [expr {100 * [rel $a $b]}]]}
proc row {rows {state -}} {lindex [lmap r $rows {expr {[dict get $r state] eq $state ? $r : [continue]}}] 0}

# --- the agreement bound at its limit (5 %), on numbers.  Methods agree
# when max / min - 1 of their values is within the bound; a value s above
# the reference is ref (1 + s), s below it ref / (1 + s), s the bound moved
# by e = 5 % either way (4.75 % and 5.25 %), computed in the test.
set ::ref 10e-15
proc off {s side {ref ""}} {
    if {$ref eq ""} {set ref $::ref}
    expr {$side eq "above" ? $ref * (1 + $s) : $ref / (1 + $s)}
}
# the verdict's tail after the values: "all agree within ...", or which
# agree and which differs; its percentages as N% (4.75 % prints as 4.7 or
# 4.8 by the last bit: the values are asserted where they are returned)
proc verdict {line} {
    set v [regsub {^methods \(output held\): (?:[^:,]+ [0-9.]+(?: \([-+][0-9.]+%\))?(?:, )?)+: } $line {}]
    regsub -all {[0-9]+\.[0-9]%} $v N%
}
# (method that differs, the two that agree) from a verdict naming one
proc odd {line} {
    set v [verdict $line]
    if {[regexp {^AC and quasi-static agree within N%, the transient differs} $v]} {
        return [list "transient settle" "AC along the branches + jump" "quasi-static"]
    }
    if {[regexp {^(.+) and (.+) agree within N%, (.+) differs \(no cause measured\)$} $v -> x y z]} {
        return [list $z $x $y]
    }
    return [list none $v]
}

foreach {id side} {1 above 2 below} {
    test agree-0.$id "agreement of two methods: AC 4.75 % $side the transient agrees, 5.25 % does not" -body {
        lmap s {0.0475 0.0525} {verdict [ircap::agree::line $::ref [off $s $side] "" ""]}
    } -result [list "all agree within N%" "the methods differ by up to N%, [expr {$side eq "above" ? "transient settle lowest, AC along the branches + jump highest" : "AC along the branches + jump lowest, transient settle highest"}] (no cause measured)"]
}

# One method planted 4.75 % or 5.25 % above or below the other two (which
# agree exactly): all agree, or the verdict names the planted method as
# the one that differs and the other two as agreeing.
set n 2
foreach planted {t a q} name {"transient settle" "AC along the branches + jump" "quasi-static"} {
    foreach side {above below} {
        incr n
        test agree-0.$n "agreement of three methods: $name 4.75 % $side the others agrees, 5.25 % is the one named as differing" -body {
            set out {}
            foreach s {0.0475 0.0525} {
                set v [dict create t $::ref a $::ref q $::ref]
                dict set v $planted [off $s $side]
                set l [ircap::agree::line [dict get $v t] [dict get $v a] [dict get $v q] ""]
                lappend out [expr {[verdict $l] eq "all agree within N%" ? "agree" : [odd $l]}]
            }
            set out
        } -result [list agree [concat [list $name] [lmap x {"transient settle" "AC along the branches + jump" "quasi-static"} {expr {$x eq $name ? [continue] : $x}}]]]
    }
}

# Unequal methods, both orders: the spread is max / min - 1, and a verdict
# of no single odd method names the lowest and the highest.  Values 1,
# 1.02, 1 + s (times ref), the extremes put on different methods.
test agree-0.9 {three unequal methods: a spread of 4.75 % agrees, 5.25 % differs naming the lowest and the highest (both orders)} -body {
    set out {}
    foreach {t a q} [list 1.0 1.02 X X 1.0 1.02 1.02 X 1.0] {
        foreach s {0.0475 0.0525} {
            set v [lmap x [list $t $a $q] {expr {($x eq "X" ? 1 + $s : $x) * $::ref}}]
            lappend out [verdict [ircap::agree::line {*}$v ""]]
        }
    }
    set out
} -result [list "all agree within N%" "the methods differ by up to N%, transient settle lowest, quasi-static highest (no cause measured)" \
    "all agree within N%" "the methods differ by up to N%, AC along the branches + jump lowest, transient settle highest (no cause measured)" \
    "all agree within N%" "the methods differ by up to N%, quasi-static lowest, AC along the branches + jump highest (no cause measured)"]

# The transient 40 % low (a keeper), AC and quasi-static 0.2 % apart: the
# conduction is named as the cause when |cond| exceeds 5 % of the
# quasi-static value, either sign; 4.75 % is no cause.
test agree-0.10 {the keeper's conduction: 5.25 % of the quasi-static value, either sign, is the cause; 4.75 % is not} -body {
    set q $::ref
    lmap sign {1 -1} {
        lmap s {0.0475 0.0525} {
            set l [ircap::agree::line [expr {0.6 * $q}] [expr {1.002 * $q}] $q [expr {$sign * $s * $q}]]
            regexp -inline {the transient differs: (no cause measured|the pin conducts)} $l
        }
    }
} -result {{{{the transient differs: no cause measured} {no cause measured}} {{the transient differs: the pin conducts} {the pin conducts}}} {{{the transient differs: no cause measured} {no cause measured}} {{the transient differs: the pin conducts} {the pin conducts}}}}

test agree-0.11 {agreement: a method at zero, negative, NaN or a word is an error naming it, never agreement; so is a conduction that is no number} -body {
    set out {}
    foreach bad {0 0.0 -1.0e-14 NaN abc} {
        lappend out [catch {ircap::agree::line $::ref $bad $::ref ""} m] [string match "agree: method 'AC along the branches + jump': value '$bad' F is not a positive capacitance*" $m]
    }
    lappend out [catch {ircap::agree::line $::ref $::ref $::ref NaN} m] $m
} -result {1 1 1 1 1 1 1 1 1 1 1 {agree: the quasi-static ramps' conduction 'NaN' F is not a number}}

# --- items judged one by one (agree::against): four pin states, values
# 1 %, 2 % and 3 % off their unequal references, one planted at 4.75 % or
# 5.25 % above or below its reference, first or last: the verdict names it
# as the worst, and past the bound only it.
foreach {id side} {12 above 13 below} {
    test agree-0.$id "pin states against a reference: one 5.25 % $side is the one past the bound, first or last; 4.75 % is the worst and passes" -body {
        set out {}
        foreach where {first last} {
            foreach s {0.0475 0.0525} {
                set pairs [list [list {B s=1} [off 0.01 above 8e-15] 8e-15] [list {C s=0} [off 0.02 below 9e-15] 9e-15] [list {D -} [off 0.03 above 11e-15] 11e-15]]
                set p [list {A s=0} [off $s $side 12e-15] 12e-15]
                set pairs [expr {$where eq "first" ? [linsert $pairs 0 $p] : [concat $pairs [list $p]]}]
                set v [ircap::agree::against test $pairs]
                lappend out [dict get $v n] [dict get $v item] [format %.4f [dict get $v worst]] [dict get $v past]
            }
        }
        set out
    } -result {4 {A s=0} 0.0475 {} 4 {A s=0} 0.0525 {{A s=0}} 4 {A s=0} 0.0475 {} 4 {A s=0} 0.0525 {{A s=0}}}
}

test agree-0.14 {pin states against a reference, unequal in both orders: the worst is the larger apart} -body {
    lmap pairs {{{x 1.03e-15 1e-15} {y 1.04e-15 1e-15}} {{y 1.04e-15 1e-15} {x 1.03e-15 1e-15}}} {
        set v [ircap::agree::against test $pairs]
        list [dict get $v item] [format %.3f [dict get $v worst]] [dict get $v n]
    }
} -result {{y 0.040 2} {y 0.040 2}}

test agree-0.15 {pin states against a reference: none, a zero, negative, NaN or word value or reference, or an item twice is an error naming it} -body {
    set out [list [catch {ircap::agree::against "AC held" {}} m] $m]
    foreach {v r} {0 1e-15 -1e-15 1e-15 NaN 1e-15 abc 1e-15 1e-15 0 1e-15 -1e-15 1e-15 NaN} {
        lappend out [catch {ircap::agree::against "AC held" [list {ok 1e-15 1e-15} [list P $v $r]]} m] [regexp {^agree: AC held: item 'P': (value|reference) '[^']+' F is not a positive capacitance} $m]
    }
    lappend out [catch {ircap::agree::against "AC held" {{P 1e-15 1e-15} {P 1e-15 1e-15}}} m] $m
} -result {1 {agree: AC held: no item to judge} 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 {agree: AC held: item 'P' is given twice}}

test agree-0.16 {a pin's AC value from no AC row is an error} -body {
    list [catch {ircap::agree::ac_value {}} m] $m
} -result {1 {agree: no AC row: a pin's AC value needs at least one}}

test agree-1.1 {rxhys_1: the AC along each branch plus its jump meets the held transient's settle window within 5 %} -constraints ngspice -body {
    set held [row [char_pincap -cells ircap_io__rxhys_1 -output held -csv $csv]]
    set out {}
    foreach b {up down} k {rise_settle fall_settle} {
        set a [row [char_pincap -cells ircap_io__rxhys_1 -method ac -bias sweep -branch $b -csv $csv]]
        set sum [expr {[dict get $a cgg] + [dict get $a jump]}]
        show "rxhys_1/A $b: AC [ircap::eng [dict get $a cgg] F] + jump [ircap::eng [dict get $a jump] F]" $sum [dict get $held $k]
        lappend out [expr {abs([rel $sum [dict get $held $k]]) <= 0.05}] [expr {[dict get $a jump] > 0}]
    }
    set out
} -result {1 1 1 1}

test agree-1.2 {rxhys_1: the quasi-static ramps find the hysteresis window and meet the settle window within 5 %} -constraints ngspice -body {
    set held [row [char_pincap -cells ircap_io__rxhys_1 -output held -csv $csv]]
    set q [row [char_pincap -cells ircap_io__rxhys_1 -method qs -csv $csv]]
    set st [expr {([dict get $held rise_settle] + [dict get $held fall_settle]) / 2}]
    show "rxhys_1/A quasi-static (window [dict get $q hyst_lo]-[dict get $q hyst_hi] V)" [dict get $q cgg] $st
    # the window holds the trip points the cell's own test measures
    # (cells/README.md: VTH- 0.630 V, VTH+ 1.113 V)
    list [expr {abs([rel [dict get $q cgg] $st]) <= 0.05}] \
        [expr {[dict get $q hyst_lo] < 0.63 && [dict get $q hyst_hi] > 1.113}]
} -result {1 1}

test agree-1.3 {rxhys_1: the sweep solved from scratch reaches the unstable state inside the window (negative Cgg)} -constraints ngspice -body {
    set a [row [char_pincap -cells ircap_io__rxhys_1 -method ac -bias sweep -csv $csv]]
    puts "rxhys_1/A from scratch: [ircap::eng [dict get $a cgg] F], down to [ircap::eng [dict get $a min_cgg] F] at [dict get $a min_bias] V"
    expr {[dict get $a min_cgg] < 0 && [dict get $a min_bias] > 0.63 && [dict get $a min_bias] < 1.113}
} -result 1

# tbuf_2: A with TE_B=0, TE_B with A=0 and A=1 (reports/ac_miller.txt),
# two methods each against the held transient: six items judged.
test agree-2.1 {tbuf_2: AC along the rising branch and the quasi-static ramps meet the held transient within 5 %, every pin and state (6 items)} -constraints ngspice -body {
    set held [char_pincap -cells ircap_io__tbuf_2 -output held -csv $csv]
    set ac [char_pincap -cells ircap_io__tbuf_2 -method ac -bias sweep -branch up -csv $csv]
    set qs [char_pincap -cells ircap_io__tbuf_2 -method qs -csv $csv]
    set pairs {}
    foreach h $held {
        set k [list [dict get $h pin] [dict get $h state]]
        set st [expr {([dict get $h rise_settle] + [dict get $h fall_settle]) / 2}]
        foreach {what rows} [list AC $ac qs $qs] {
            set r [lmap x $rows {expr {[list [dict get $x pin] [dict get $x state]] eq $k ? $x : [continue]}}]
            if {[llength $r] != 1} {error "tbuf_2/$k: [llength $r] $what rows"}
            set r [lindex $r 0]
            set v [expr {[dict get $r cgg] + ([dict exists $r jump] ? [dict get $r jump] : 0)}]
            show "tbuf_2/$k $what" $v $st
            lappend pairs [list [concat $k $what] $v $st]
        }
    }
    set v [ircap::agree::against "tbuf_2 against transient held" $pairs]
    list [dict get $v n] [lsort [lmap p $pairs {lindex $p 0}]] [dict get $v past]
} -result {6 {{A TE_B=0 AC} {A TE_B=0 qs} {TE_B A=0 AC} {TE_B A=0 qs} {TE_B A=1 AC} {TE_B A=1 qs}} {}}

test agree-3.1 {lrbuf_1: the keeper's AC (parallel form) and the quasi-static ramps agree within 5 %; the charge grows with the ramp time} -constraints ngspice -body {
    set a [row [char_pincap -cells ircap_io__lrbuf_1 -method ac -bias sweep -csv $csv]]
    set q [row [char_pincap -cells ircap_io__lrbuf_1 -method qs -csv $csv]]
    char_pincap -cells ircap_io__lrbuf_1 -output held -csv $csv
    show "lrbuf_1/A AC ([dict get $a parallel_points] biases in the parallel form) against quasi-static" [dict get $a cgg] [dict get $q cgg]
    set keep $ircap::qs::ramp
    set ircap::qs::ramp 2e-9
    set fast [row [char_pincap -cells ircap_io__lrbuf_1 -method qs -csv [file join $tmp fast.csv]]]
    set ircap::qs::ramp $keep
    show "lrbuf_1/A quasi-static at 2 ns against [ircap::eng $keep s]" [dict get $fast cgg] [dict get $q cgg]
    # the keeper's conduction is most of each ramp's charge, and cancels
    list [expr {abs([rel [dict get $a cgg] [dict get $q cgg]]) <= 0.05}] [expr {[dict get $a parallel_points] > 0}] \
        [expr {[dict get $fast cgg] < 0.9 * [dict get $q cgg]}] [expr {abs([dict get $q conduction]) > [dict get $q cgg]}]
} -result {1 1 1 1}

test agree-4.1 {findings: each I/O pin's line says which methods agree} -constraints ngspice -body {
    set rows [ircap::results::read $csv]
    set m [ircap::findings::measured $rows ircap_io__rxhys_1 A tt extracted]
    puts [dict get $m agree]
    set l [ircap::findings::measured $rows ircap_io__lrbuf_1 A tt extracted]
    puts [dict get $l agree]
    list [string match "*all agree within*" [dict get $m agree]] [string match "*AC and quasi-static agree*the pin conducts*" [dict get $l agree]]
} -result {1 1}

# --- SG13G2 (issue 17): the receiver and the level-restoring buffer, typ.
# Both cells in each run (two workers), along the rising branch only: the
# falling one is the report's (reports/iocells_sg13.txt), the suite's time
# is short.
set cells13 {ircap_sg13__rxhys_1 ircap_sg13__lrbuf_1}
ircap::iocells_sg13::define $cells13
set csv13 [file join $tmp sg13.csv]
file delete -force $csv13
proc rows13 {} {
    global cells13 csv13 rows13
    if {![info exists rows13]} {
        foreach {n args} {held {-output held} up {-method ac -bias sweep -branch up} qs {-method qs}} {
            foreach r [char_pincap -cells $cells13 {*}$args -csv $csv13] {dict set rows13 $n [dict get $r cell] $r}
        }
    }
    return $rows13
}

test agree-5.1 {SG13G2 rxhys_1: the AC along the rising branch plus its jump, and the quasi-static ramps, meet the held transient's settle window within 5 %} -constraints ngspice -body {
    set d [rows13]
    set held [dict get $d held ircap_sg13__rxhys_1]
    set a [dict get $d up ircap_sg13__rxhys_1]
    set q [dict get $d qs ircap_sg13__rxhys_1]
    set st [expr {([dict get $held rise_settle] + [dict get $held fall_settle]) / 2}]
    set sum [expr {[dict get $a cgg] + [dict get $a jump]}]
    show "ircap_sg13__rxhys_1/A up: AC [ircap::eng [dict get $a cgg] F] + jump [ircap::eng [dict get $a jump] F]" $sum [dict get $held rise_settle]
    show "ircap_sg13__rxhys_1/A quasi-static (window [dict get $q hyst_lo]-[dict get $q hyst_hi] V)" [dict get $q cgg] $st
    list [expr {abs([rel $sum [dict get $held rise_settle]]) <= 0.05}] [expr {[dict get $a jump] > 0}] \
        [expr {abs([rel [dict get $q cgg] $st]) <= 0.05}]
} -result {1 1 1}

test agree-5.2 {SG13G2 lrbuf_1: AC and the quasi-static ramps agree within 5 %; the held transient differs, and the ramp at its own rate meets it within 5 %} -constraints ngspice -body {
    set d [rows13]
    set a [dict get $d up ircap_sg13__lrbuf_1]
    set q [dict get $d qs ircap_sg13__lrbuf_1]
    set h [dict get $d held ircap_sg13__lrbuf_1]
    set st [expr {([dict get $h rise_settle] + [dict get $h fall_settle]) / 2}]
    show "ircap_sg13__lrbuf_1/A AC ([dict get $a parallel_points] biases in the parallel form) against quasi-static" [dict get $a cgg] [dict get $q cgg]
    show "ircap_sg13__lrbuf_1/A AC against the held transient" [dict get $a cgg] $st
    # the reason the transient differs, measured: the same charge at the
    # transient's own full ramp (the library's slew over its thresholds)
    # and time step (tran.tcl: the full ramp / 20)
    set hd [ircap::liberty::header [ircap::cell::liberty_handle [ircap::iocells_sg13::liberty]]]
    set keep [list $ircap::qs::ramp $ircap::qs::steps]
    lassign [list [ircap::tran::full_ramp [dict get $h slew] $hd rise] 20] ircap::qs::ramp ircap::qs::steps
    try {
        set fast [row [char_pincap -cells ircap_sg13__lrbuf_1 -method qs -csv [file join $tmp fast13.csv]]]
    } finally {
        lassign $keep ircap::qs::ramp ircap::qs::steps
    }
    show "ircap_sg13__lrbuf_1/A quasi-static at the transient's own ramp against the held transient" [dict get $fast cgg] $st
    set line [dict get [ircap::findings::measured [ircap::results::read $csv13] ircap_sg13__lrbuf_1 A tt extracted] agree]
    puts $line
    list [expr {abs([rel [dict get $a cgg] [dict get $q cgg]]) <= 0.05}] [expr {[dict get $a parallel_points] > 0}] \
        [expr {abs([rel [dict get $a cgg] $st]) > 0.05}] [expr {abs([rel [dict get $fast cgg] $st]) <= 0.05}] \
        [string match "*AC and quasi-static agree*the pin conducts*(reports/iocells_sg13.txt)" $line]
} -result {1 1 1 1 1}

cleanupTests
