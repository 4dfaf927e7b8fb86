# model_sets.test -- the measurement that chooses sky130A's model set
# (scripts/report_model_sets.tcl, reports/model_sets_sky130.txt): the arc
# error against the kit (kitarcs::err, (ircap - kit) / max(|kit|, floor))
# and its floor at the limit on each side; the tables of a judged arc made
# relative to the kit; the two halves of the listed cells, fixed and
# disjoint; the rule that chooses a set on made-up figures, in both orders
# of the sets; the counts and medians the report gives.  Fast: no ngspice
# run; every expected value is computed in the test by formula from the
# stated bounds (floor 3.5 ps, within 10 %), never read from the code.
source [file join [file dirname [info script]] common.tcl]
set ::ircap_no_main 1
source [file join $::repo scripts report_model_sets.tcl]

proc err_of {script} {
    if {[catch {uplevel 1 $script} m]} {return $m}
    return "no error: $m"
}
# a float compared to 1e-12 of its size
proc near {a b} {expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b), 1e-30)}}

# the stated floor of kitarcs.tcl, typed here so that moving it fails
set F 3.5e-12

# ---------------------------------------------------------------- 1: the error

test model_sets-1.1 {err is relative to the kit: ircap 10 % above and below a 100 ps kit value give +0.1 and -0.1, ircap 150 ps gives +0.5 (not (kit - ircap) / ircap)} -body {
    lmap {i k} {110e-12 100e-12 90e-12 100e-12 150e-12 100e-12} {near [ircap::kitarcs::err $i $k] [expr {($i - $k) / $k}]}
} -result {1 1 1}

test model_sets-1.2 {err's floor, kit just above it (1.05 x 3.5 ps): divided by |kit|, either sign of the kit value} -body {
    set out {}
    foreach k [list [expr {1.05 * $F}] [expr {-1.05 * $F}]] {
        set i [expr {$k + 1e-12}]
        lappend out [near [ircap::kitarcs::err $i $k] [expr {1e-12 / (1.05 * $F)}]]
    }
    set out
} -result {1 1}

test model_sets-1.3 {err's floor, kit just below it (0.95 x 3.5 ps): divided by the floor, either sign of the kit value} -body {
    set out {}
    foreach k [list [expr {0.95 * $F}] [expr {-0.95 * $F}]] {
        set i [expr {$k - 1e-12}]
        lappend out [near [ircap::kitarcs::err $i $k] [expr {-1e-12 / $F}]]
    }
    set out
} -result {1 1}

test model_sets-1.4 {err: a 0 against a kit 0 agrees (sky130's disable transitions); 1 ps against a kit 0 is 1 ps / floor} -body {
    list [ircap::kitarcs::err 0 0] [near [ircap::kitarcs::err 1e-12 0.0] [expr {1e-12 / $F}]]
} -result {0.0 1}

# A judged table as arcjudge gives it: kit values on two points, ircap's
# measured values.
proc judged {kit meas} {
    set E {}
    set i 0
    foreach v $kit {lappend E [list 0 $i 1e-11 [expr {1e-15 * ($i + 1)}] $v]; incr i}
    dict create status ok message "" entries $E measured $meas errs {} worst "" median "" at ""
}

test model_sets-1.5 {kit_relative: errs, median, signed worst and its point from err, the worst positive or negative in either order; a table not judged is left as it was} -body {
    set out {}
    foreach {kit meas} {{100e-12 2e-12} {103e-12 2.05e-12} {2e-12 100e-12} {2.05e-12 95e-12}} {
        set f [dict create cell c tables [dict create cell_rise [judged $kit $meas] \
            cell_fall [dict create status error message "no measurement" errs {}]]]
        set t [dict get [ircap::kitarcs::kit_relative $f] tables cell_rise]
        set want [lmap m $meas k $kit {expr {($m - $k) / max(abs($k), $F)}}]
        set w [expr {abs([lindex $want 0]) > abs([lindex $want 1]) ? 0 : 1}]
        lappend out [expr {[near [lindex [dict get $t errs] 0] [lindex $want 0]] && [near [lindex [dict get $t errs] 1] [lindex $want 1]]}] \
            [near [dict get $t worst] [lindex $want $w]] [lindex [dict get $t at] 1] \
            [near [dict get $t median] [expr {(abs([lindex $want 0]) + abs([lindex $want 1])) / 2}]] \
            [dict get [ircap::kitarcs::kit_relative $f] tables cell_fall errs]
    }
    set out
} -result {1 1 1e-15 1 {} 1 1 2e-15 1 {}}

# A store of ircap's values (arcfind's shape) for an arc's cell_rise.
proc one_arc {kit} {
    set E {}
    set i 0
    foreach v $kit {lappend E [list 0 $i 1e-11 [expr {1e-15 * ($i + 1)}] $v]; incr i}
    set t [dict create shape 2d n1 1 n2 [llength $kit] entries $E write {} roles {slew load}]
    dict create cell c out Y pin A type combinational sense negative_unate group 1 tables [dict create cell_rise $t]
}
# ircap's values of one_arc {100e-12 2e-12}'s two points: 103 ps and 2.05 ps
proc two_point_store {} {
    set store {}
    foreach m {103e-12 2.05e-12} l {1e-15 2e-15} {
        ircap::arcfind::add_value store head [list c Y A combinational cell_rise [ircap::arcfind::pkey 1e-11 $l] negative_unate] $m
    }
    return $store
}
test model_sets-1.6 {kitarcs::judge_kit: a table's errs are err's against the kit (3 % above 100 ps; 0.05 ps above a 2 ps kit value, divided by the floor), not arcjudge's (kit - ircap) / ircap} -body {
    set a [one_arc {100e-12 2e-12}]
    set store [two_point_store]
    set t [dict get [lindex [ircap::kitarcs::judge_kit [list $a] $store] 0] tables cell_rise]
    lmap x [dict get $t errs] w [list 0.03 [expr {0.05e-12 / $F}]] {near $x $w}
} -result {1 1}

test model_sets-1.7 {kitarcs::judge keeps the audit's error, (kit - ircap) / ircap, on which claims.tcl and reports/timing_kit_sky130.txt rest: the same table as 1.6} -body {
    set a [one_arc {100e-12 2e-12}]
    set store [two_point_store]
    set t [dict get [lindex [ircap::kitarcs::judge [list $a] $store] 0] tables cell_rise]
    lmap x [dict get $t errs] w [list [expr {(100e-12 - 103e-12) / 103e-12}] [expr {(2e-12 - 2.05e-12) / 2.05e-12}]] {near $x $w}
} -result {1 1}

# ---------------------------------------------------------------- 2: the halves

test model_sets-2.1 {the halves are fixed: alternate cells of the listed order, the first in the choice half} -body {
    ircap::msets::halves $ircap::msets::cells
} -result {{ebufn_2 a2bb2o_1 sdfxtp_1 inv_1 nand2_1 nor2_1 a21oi_1 and2_2 xor2_1} {mux2i_1 fa_1 clkbuf_8 inv_4 nand3_1 nor3_1 o21ai_2 buf_8 nor2_4}}

test model_sets-2.2 {the halves are disjoint, together every listed cell once, the six shipped and twelve more} -body {
    lassign [ircap::msets::halves $ircap::msets::cells] c h
    list [llength [lmap x $c {expr {$x in $h ? $x : [continue]}}]] [expr {[lsort [concat $c $h]] eq [lsort -unique $ircap::msets::cells]}] \
        [llength $ircap::msets::cells] [llength [lmap x $ircap::shipped::cells {expr {[ircap::msets::short $x] in $ircap::msets::cells ? $x : [continue]}}]]
} -result {0 1 18 6}

test model_sets-2.3 {a trial's cells keep the halves of their places in the list, given in either order and with the library prefix} -body {
    list [ircap::msets::halves {mux2i_1 inv_1 sky130_fd_sc_hd__nor2_4}] [ircap::msets::halves {nor2_4 sky130_fd_sc_hd__inv_1 mux2i_1}]
} -result {{inv_1 {mux2i_1 nor2_4}} {inv_1 {nor2_4 mux2i_1}}}

test model_sets-2.4 {a cell not in the list has no half: an error naming it, before any run} -body {
    list [err_of {ircap::msets::halves {inv_1 nokit_inv}}] [err_of {ircap::msets::options {-cells {inv_1 nokit_inv}}}]
} -match glob -result {{report_model_sets: cell 'nokit_inv' is not in the listed order*} {report_model_sets: cell 'nokit_inv'*}}

test model_sets-2.5 {options refused before any run: an unknown key, a netlist view the report does not run, a corner the kit lacks, a key with no value} -body {
    lmap a {{-nokit 1} {-views rc} {-corners nokit_corner} {-jobs 2 -cells}} {err_of {ircap::msets::options $a}}
} -match glob -result {{report_model_sets: unknown argument '-nokit'*} {report_model_sets: -views 'rc' is not one of: extracted, plain} {set_corner: unknown corner 'nokit_corner' of kit 'sky130A'*} {report_model_sets: '-cells' has no value}}

# ---------------------------------------------------------------- 3: the choice rule

# The rule on figures given in both orders of the sets (the kit's list of
# sets, its default first, as the report passes it): the same pick both
# times, or both picks listed.
proc pick2 {a b} {
    set out {}
    foreach figs [list [dict create combined $a binned $b] [dict create binned $b combined $a]] {
        lappend out [ircap::msets::choose $figs [ircap::kit::model_sets sky130A]]
    }
    lsort -unique $out
}

test model_sets-3.1 {the rule: more edges within wins over a lower median, whichever set has them, in both orders} -body {
    list [pick2 {41 0.09} {40 0.04}] [pick2 {40 0.04} {41 0.09}]
} -result {{{combined {most edges within}}} {{binned {most edges within}}}}

test model_sets-3.2 {the rule: equal counts, the lower median wins, whichever set has it, in both orders} -body {
    list [pick2 {40 0.051} {40 0.049}] [pick2 {40 0.049} {40 0.051}]
} -result {{{binned {equal counts: the lower median}}} {{combined {equal counts: the lower median}}}}

test model_sets-3.3 {the rule: equal counts and medians, the kit's default (combined) whatever the order; a set with no median loses a tie} -body {
    list [pick2 {40 0.05} {40 0.05}] [pick2 {40 ""} {40 0.2}] [pick2 {40 0.2} {40 ""}]
} -result {{{combined {equal counts and medians: the kit's default}}} {{binned {equal counts: the lower median}}} {{combined {equal counts: the lower median}}}}

# ---------------------------------------------------------------- 4: counts and medians

# A judged arc of cell c (short name) whose two tables of each edge carry
# the given medians (|errors| whose median is that value).
proc arc_medians {c pin rise_med fall_med {rtr 0.01} {ftr 0.01}} {
    set tabs {}
    foreach {tn m} [list cell_rise $rise_med rise_transition $rtr cell_fall $fall_med fall_transition $ftr] {
        if {$m eq "fail"} {dict set tabs $tn [dict create status error message "no measurement" errs {}]; continue}
        dict set tabs $tn [dict create status ok message "" errs [list $m [expr {-$m}] $m] worst $m median $m]
    }
    dict create cell sky130_fd_sc_hd__$c out Y pin $pin type combinational lib_sense negative_unate tables $tabs
}

test model_sets-4.1 {edges within 10 %: one edge at 10.5 % among edges at 9.5 % is the one not within, on either edge and either table} -body {
    set out {}
    foreach planted {{0.105 0.095 0.01 0.01} {0.095 0.105 0.01 0.01} {0.095 0.095 0.105 0.01} {0.095 0.095 0.01 0.105}} {
        set found [list [arc_medians inv_1 A {*}$planted] [arc_medians nand2_1 A 0.095 0.095] [arc_medians nand2_1 B 0.095 0.095]]
        lappend out [ircap::msets::edge_count $found tt extracted {inv_1 nand2_1}]
    }
    set out
} -result {{5 6 0} {5 6 0} {5 6 0} {5 6 0}}

test model_sets-4.1b {edges within 10 %: an edge at exactly 10 % is within (at most the bound), on either edge} -body {
    list [ircap::msets::edge_count [list [arc_medians inv_1 A 0.10 0.2]] tt extracted {inv_1}] \
        [ircap::msets::edge_count [list [arc_medians inv_1 A 0.2 0.10]] tt extracted {inv_1}]
} -result {{1 2 0} {1 2 0}}

test model_sets-4.2 {edges: a table not judged counts its edge, never within, and as failed; cells of the other half are not counted} -body {
    set found [list [arc_medians inv_1 A fail 0.02] [arc_medians nand2_1 A 0.02 0.02] [arc_medians mux2i_1 S 0.5 0.5]]
    list [ircap::msets::edge_count $found tt extracted {inv_1 nand2_1}] [ircap::msets::edge_count $found tt extracted {mux2i_1}]
} -result {{3 4 1} {0 2 0}}

test model_sets-4.3 {medians per class over every point of the ok tables, unequal inputs in either order of the arcs; the failed table counted} -body {
    set a [arc_medians inv_1 A 0.01 0.30]
    set b [arc_medians nand2_1 A 0.05 fail]
    set out {}
    foreach found [list [list $a $b] [list $b $a]] {
        lassign [ircap::msets::points $found {inv_1 nand2_1}] by bad
        lappend out [lmap k {cell_rise cell_fall rise_transition all combinational three_state_enable} {
            set m [ircap::msets::med $by $k]
            expr {$m eq "" ? "" : [format %.6g $m]}
        }] $bad
    }
    set out
} -result {{0.03 0.3 0.01 0.01 0.01 {}} 1 {0.03 0.3 0.01 0.01 0.01 {}} 1}

test model_sets-4.4 {pin capacitance errors of the cells, corner and view asked only, both edges, a failed pin counted apart} -body {
    set cmp {}
    foreach {c corner view st r f} {inv_1 tt extracted ok 0.02 -0.04 inv_1 ss extracted ok 0.5 0.5 nand2_1 tt extracted error - -
            nand2_1 tt plain ok 0.3 0.3 mux2i_1 tt extracted ok 0.7 0.7} {
        lappend cmp [dict create cell sky130_fd_sc_hd__$c corner $corner netlist $view status $st err_rise $r err_fall $f]
    }
    ircap::msets::pin_errs $cmp tt extracted {inv_1 nand2_1}
} -result {{0.02 0.04} 1}

cleanupTests
