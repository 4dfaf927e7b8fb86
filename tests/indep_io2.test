# indep_io2.test -- the project's receiver against an independent
# simulation: the receiver model (Liberty's receiver_capacitance1/2_rise/fall,
# C1 and C2) that char_receiver writes for ircap_io__rxhys_1/A, corner tt, the
# cell's own netlist (cells/).  The driver's tables: indep_io.test; what both
# use (a Liberty read as text, the deck runner): indep_io.tcl.
#
# The reference is tests/cases/indep_io_rxhys_1.sp, a deck written the way a
# designer writes one: linear ramps on A from the operating point, the
# charge through a 0 V ammeter in series with A integrated between the
# thresholds, over the voltage step (C1: near slew threshold to the delay
# threshold, C2: on to the far slew threshold, the receiver document's
# definition), its thresholds the header's of the cells' Liberty
# (indep_io-7.4).  Nothing in it comes from ircap's templates or code.
# ircap's values are what it writes: char_receiver -points 2 -refine 0 on
# a 2 x 2 grid, rxhys_1's own Liberty index at positions 3, 4 (input
# transition: 122 ps, 282 ps) and 4, 5 (load: 12.9 fF, 29.1 fF), its
# Liberty read as text.  The deck runs the first transition at both loads;
# the pin-based form ircap writes is the mean over the grid's loads, so the
# deck's mean is its reference (the loads move no value by more than 0.01 %).
# At 122 ps C1 and C2 of each edge differ most among the grid's transitions
# (at 282 ps C2 rise and fall lie 1.5 % apart, in a copy of the deck run
# there; not reproduced by a committed command).
#
# The bound lies between measured figures (ngspice 45; indep_io-7.1 prints
# them again on every run):
#   the gap, ircap against the deck: C1 rise +0.30 %, C2 rise -1.19 %,
#     C1 fall +0.17 %, C2 fall -0.08 %.  A copy of the deck with ircap's own
#     time step, 10 ps (its grid's step is at most 10 ps), gives ircap's
#     values within 0.07 %: that step leaves C2 rise 1.2 % off, the Schmitt
#     stage switching inside that segment.  Halving the deck's own step (a
#     two-hundredth of the ramp) moves no value by more than 0.02 %.  (Both
#     copies of the deck: not reproduced by a committed command.);
#   the quantities a fault would confuse, from the deck: C1 and C2 of the
#     rising edge 5.9 % apart, of the falling edge 14 %; C2 rise and fall
#     8.9 %, C1 rise and fall 17 %.
#   So rcv_bound = 2.5 %: about twice the largest gap, under half the
#   nearest confusion.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] indep_io.tcl]
set env(IRCAP_QUIET) 1

namespace eval indep_io {
    variable rx ircap_io__rxhys_1
    variable rx_deck [file join $::repo tests cases indep_io_rxhys_1.sp]
    variable rcv_bound 0.025
    variable rcv_names {receiver_capacitance1_rise receiver_capacitance2_rise
        receiver_capacitance1_fall receiver_capacitance2_fall}
    # the receiver grid's positions in rxhys_1's own index: {slews} {loads}
    variable rcv_at {{3 4} {4 5}}
}

# ---------------------------------------------------------------- the receiver

# The receiver grid {slews loads}: rcv_at's positions of the index of
# rxhys_1's own Liberty (its A -> Y cell_rise), read from the file's text.
proc indep_io::rcv_grid {} {
    variable rx; variable rcv_at
    set text [ircap::read_file [ircap::iocells::liberty]]
    set u [units $text]
    set cell [body $text "cell\\s*\\(\\s*\"$rx\"\\s*\\)\\s*\\\{" "cell $rx"]
    set y [body $cell {pin\s*\(\s*"Y"\s*\)\s*\{} "pin Y"]
    set t [table [lindex [bodies $y {timing\s*\(\s*\)\s*\{}] 0] cell_rise [list [dict get $u time] [dict get $u cap] [dict get $u time]]]
    lassign $rcv_at is js
    list [lmap i $is {lindex [dict get $t index_1] $i}] [lmap j $js {lindex [dict get $t index_2] $j}]
}

# ircap's written pin-based receiver model of rxhys_1/A at the input
# transition s: {name value}, a table not written absent; the arc-based
# tables (in A -> Y's timing group) named with {arc name}.
proc indep_io::written_rcv {text s} {
    variable rx; variable rcv_names
    set u [units $text]
    set sc [list [dict get $u time] [dict get $u cap] [dict get $u cap]]
    set cell [body $text "cell\\s*\\(\\s*\"$rx\"\\s*\\)\\s*\\\{" "cell $rx"]
    set a [body $cell {pin\s*\(\s*"A"\s*\)\s*\{} "pin A"]
    set out {}
    foreach rc [bodies $a {receiver_capacitance\s*\(\s*\)\s*\{}] {
        foreach n $rcv_names {
            if {![regexp "\\m$n\\s*\\(" $rc]} continue
            set t [table $rc $n $sc]
            set i [lsearch -exact [lmap x [dict get $t index_1] {expr {abs($x / $s - 1.0) < 1e-6}}] 1]
            if {$i < 0} {error "$n: no index point at [format %.6g $s] s"}
            dict set out $n [lindex [dict get $t values] 0 $i]
        }
    }
    set y [body $cell {pin\s*\(\s*"Y"\s*\)\s*\{} "pin Y"]
    foreach tm [bodies $y {timing\s*\(\s*\)\s*\{}] {
        foreach n $rcv_names {if {[regexp "\\m$n\\M" $tm]} {dict set out [list arc $n] 1}}
    }
    return $out
}

# The deck's values {name {C at load 1, C at load 2}}.
proc indep_io::rcv_values {meas} {
    set out {}
    foreach n $::indep_io::rcv_names {
        regexp {receiver_capacitance(\d)_(\w+)} $n -> i edge
        set v [lmap l {l1 l2} {expr {[dict exists $meas rcv${i}_${edge}_$l] ? [dict get $meas rcv${i}_${edge}_$l] : [continue]}}]
        if {[llength $v] == 2} {dict set out $n $v}
    }
    return $out
}

# What does not match the deck: {item why}, item {receiver NAME}.  The
# pin-based form is the mean over the grid's loads (the receiver document,
# "Tables and the Liberty"), so it is compared with the deck's mean; an
# arc-based table is not expected (indep_io-7.2) and is an item of its own.
proc indep_io::rcv_verdict {ref got} {
    variable rcv_names; variable rcv_bound
    set out {}
    foreach n $rcv_names {
        set k [list receiver $n]
        if {![dict exists $ref $n]} {lappend out [list $k "the deck measured no value"]; continue}
        if {![dict exists $got $n]} {lappend out [list $k "ircap wrote no value"]; continue}
        set r [expr {[tcl::mathop::+ {*}[dict get $ref $n]] / 2.0}]
        set g [dict get $got $n]
        if {!($r > 0) || !(abs($g / $r - 1.0) <= $rcv_bound)} {
            lappend out [list $k [format "ircap %.4g F, deck %.4g F" $g $r]]
        }
        if {[dict exists $got [list arc $n]]} {lappend out [list [list receiver arc $n] "an arc-based table, not compared"]}
    }
    return $out
}

proc indep_io::rcv_run {} {
    once rcv_run {
        ircap::iocells::define [list $::indep_io::rx]
        set g [lmap l [rcv_grid] {lmap x $l {format %.7g $x}}]
        set r [char_receiver -cells $::indep_io::rx -liberty [file join $::indep_io::dir rcv.lib] -corner tt -netlist plain \
            -points 2 -refine 0 -grid $g -jobs 2 -csv [file join $::indep_io::dir rcv.csv]]
        dict create text [ircap::read_file [dict get $r file]] forms [dict get $r forms] grid $g
    }
}
proc indep_io::rcv_got {} {
    once rcv_got {written_rcv [dict get [rcv_run] text] [lindex [dict get [rcv_run] grid] 0 0]}
}
proc indep_io::rcv_text {} {
    lassign [dict get [rcv_run] grid] s l
    deck_text $::indep_io::rx_deck [list @SLEW@ [lindex $s 0] @LOAD1@ [lindex $l 0] @LOAD2@ [lindex $l 1]]
}
proc indep_io::rcv_ref {} {once rcv_ref {rcv_values [run_deck [rcv_text] rcv]}}
# Planted faults on a copy of ircap's receiver values: {name factor} scaled,
# {a b ...} pairs exchanged.
proc indep_io::rcv_scaled {got names f} {
    foreach n $names {dict set got $n [expr {[dict get $got $n] * $f}]}
    return $got
}
proc indep_io::rcv_swapped {got pairs} {
    set g $got
    foreach {a b} $pairs {dict set g $a [dict get $got $b]; dict set g $b [dict get $got $a]}
    return $g
}
# ---------------------------------------------------------------- the comparison

test indep_io-7.1 {ircap's written C1 and C2 of rxhys_1/A, both edges, match the independent deck within the bound} -body {
    set ref [indep_io::rcv_ref]
    set got [indep_io::rcv_got]
    set mean [dict map {n v} $ref {expr {[tcl::mathop::+ {*}$v] / 2.0}}]
    # the figures the bound is set between
    puts "indep_io: receiver at [dict get [indep_io::rcv_run] grid]: [join [lmap n $indep_io::rcv_names {
        expr {[dict exists $got $n] && [dict exists $mean $n] ?
              [format "%s ircap %.5g F, deck %.5g F (loads %s), %+.2f %%" $n [dict get $got $n] [dict get $mean $n] [dict get $ref $n] \
                  [expr {100.0 * ([dict get $got $n] / [dict get $mean $n] - 1.0)}]] : "$n -"}
    }] {; }]"
    set c [lmap {a b} {receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall receiver_capacitance2_fall
        receiver_capacitance2_rise receiver_capacitance2_fall receiver_capacitance1_rise receiver_capacitance1_fall} {
        format "%s/%s %.3f" $a $b [expr {[dict get $mean $a] / [dict get $mean $b]}]
    }]
    puts "indep_io: receiver deck: [join $c {, }]"
    indep_io::rcv_verdict $ref $got
} -result {}

test indep_io-7.2 {ircap writes A's pin-based form, every table, and no arc-based one (its check decides)} -body {
    set f [dict get [indep_io::rcv_run] forms $indep_io::rx A]
    list [dict get $f pin] [dict get $f arc] [lsort [dict keys [indep_io::rcv_got]]]
} -result [list 1 0 [lsort $indep_io::rcv_names]]

test indep_io-7.3 {the grid is rxhys_1's own index at positions 3, 4 and 4, 5} -body {
    dict get [indep_io::rcv_run] grid
} -result {{1.224745e-10 2.823108e-10} {1.28969e-14 2.90645e-14}}

test indep_io-7.4 {the deck's thresholds are the header's of the cells' Liberty} -body {
    indep_io::header_mismatch
} -result {}

# ---------------------------------------------------------------- planted faults

foreach n $indep_io::rcv_names {
    foreach {t f} {8.1 2.0 8.2 0.5} {
        test indep_io-$t-$n "ircap's $n x$f fails on it only" -body {
            indep_io::items [indep_io::rcv_verdict [indep_io::rcv_ref] [indep_io::rcv_scaled [indep_io::rcv_got] $n $f]]
        } -result [list [list receiver $n]]
    }
}

test indep_io-8.3 {rise and fall exchanged fails on C1 and C2 of both edges} -body {
    indep_io::items [indep_io::rcv_verdict [indep_io::rcv_ref] [indep_io::rcv_swapped [indep_io::rcv_got] \
        {receiver_capacitance1_rise receiver_capacitance1_fall receiver_capacitance2_rise receiver_capacitance2_fall}]]
} -result [lsort [lmap n $indep_io::rcv_names {list receiver $n}]]

test indep_io-8.4 {C1 and C2 exchanged on both edges fails on all four} -body {
    indep_io::items [indep_io::rcv_verdict [indep_io::rcv_ref] [indep_io::rcv_swapped [indep_io::rcv_got] \
        {receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall receiver_capacitance2_fall}]]
} -result [lsort [lmap n $indep_io::rcv_names {list receiver $n}]]

test indep_io-8.5 {the falling edge's segments taken from the low side (the sense of the edge reversed) fails on the falling C1 and C2 only} -body {
    indep_io::items [indep_io::rcv_verdict [indep_io::rcv_ref] [indep_io::rcv_swapped [indep_io::rcv_got] \
        {receiver_capacitance1_fall receiver_capacitance2_fall}]]
} -result {{receiver receiver_capacitance1_fall} {receiver receiver_capacitance2_fall}}

# e = 0.1: each table just inside (0.9 x) and just past (1.1 x) the bound,
# above and below the deck's mean, the others at ircap's values
foreach n $indep_io::rcv_names {
    foreach {side sg} {above 1 below -1} {
        foreach {t k want} [list 9.1 0.9 {} 9.2 1.1 [list [list receiver $n]]] {
            test indep_io-$t-$n-$side "$n $side the deck by $k x the bound" -body {
                set got [indep_io::rcv_got]
                set m [expr {[tcl::mathop::+ {*}[dict get [indep_io::rcv_ref] $n]] / 2.0}]
                dict set got $n [expr {$m * (1.0 + $sg * $k * $indep_io::rcv_bound)}]
                indep_io::items [indep_io::rcv_verdict [indep_io::rcv_ref] $got]
            } -result $want
        }
    }
}

# ---------------------------------------------------------------- removed or garbled input

test indep_io-10.1 {no receiver group in ircap's Liberty fails on every table, it does not pass} -body {
    set text [dict get [indep_io::rcv_run] text]
    set bad "/* DELIBERATE TEST FAULT: the receiver group renamed */\n[regsub {receiver_capacitance\s*\(\s*\)} $text {gone_group ()}]"
    indep_io::items [indep_io::rcv_verdict [indep_io::rcv_ref] [indep_io::written_rcv $bad [lindex [dict get [indep_io::rcv_run] grid] 0 0]]]
} -result [lsort [lmap n $indep_io::rcv_names {list receiver $n}]]

test indep_io-10.2 {an arc-based table in A -> Y's group is named, not passed over} -body {
    set text [dict get [indep_io::rcv_run] text]
    set i [string first {related_pin : "A";} $text]
    if {$i < 0} {error "no timing group of A in ircap's receiver library"}
    set bad "/* DELIBERATE TEST FAULT: an arc-based table added */\n[string replace $text $i $i {receiver_capacitance1_rise ("t") { values("1"); }
                r}]"
    indep_io::items [indep_io::rcv_verdict [indep_io::rcv_ref] [indep_io::written_rcv $bad [lindex [dict get [indep_io::rcv_run] grid] 0 0]]]
} -result {{receiver arc receiver_capacitance1_rise}}

test indep_io-10.3 {a .meas removed from the deck fails on that table, it does not pass} -body {
    set lines [split [indep_io::rcv_text] \n]
    set kept [lsearch -all -inline -not -glob $lines {meas tran q2f2 *}]
    if {[llength $kept] != [llength $lines] - 1} {error "the deck has no single .meas of q2f2"}
    set m [indep_io::run_deck "* DELIBERATE TEST FAULT: the .meas of q2f2 removed\n[join $kept \n]" rcv_garbled_meas]
    set v [indep_io::rcv_verdict [indep_io::rcv_values $m] [indep_io::rcv_got]]
    list [indep_io::items $v] [lindex $v 0 1]
} -result {{{receiver receiver_capacitance2_fall}} {the deck measured no value}}

test indep_io-10.4 {a deck without the kit's models is a failed run, an error} -body {
    set lines [split [indep_io::rcv_text] \n]
    set kept [lsearch -all -inline -not -glob $lines {.lib *sky130.lib.spice*}]
    if {[llength $kept] != [llength $lines] - 1} {error "the deck has no single .lib of the kit's models"}
    indep_io::run_deck "* DELIBERATE TEST FAULT: the kit's models not loaded\n[join $kept \n]" rcv_garbled_lib
} -returnCodes error -match glob -result {*exited with status 1*unknown subckt*sky130_fd_pr__nfet_01v8*}

test indep_io-10.5 {the written value at a transition the table does not hold is an error} -body {
    indep_io::written_rcv [dict get [indep_io::rcv_run] text] 1e-10
} -returnCodes error -match glob -result {*no index point at 1e-10 s}

cleanupTests
