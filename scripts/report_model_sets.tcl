# report_model_sets.tcl -- sky130A's two model sets (set_kit -model_set
# combined|binned, kit.tcl) measured on the same work and judged against
# the kit's own tables (reports/model_sets_sky130.txt, docs/TIMING.md):
#   1. the floor of the arc error's divisor (kitarcs::err) against the
#      run-to-run scatter in ps measured here (half the time step);
#   2. the pin capacitances of every cell (char_pincap's transient method,
#      qa_compare -reference kit, as scripts/report_tran.tcl);
#   3. every combinational and three-state arc at every point of the kit's
#      tables (kitarcs::measure, the kit's conventions: kitarcs::conventional,
#      error (ircap - kit) / max(|kit|, floor)), as
#      scripts/report_timing_kit.tcl; per set, corner and netlist the edges
#      within 10 % and the medians per table kind;
#   4. the set chosen on one half of the cells (alternate cells of the
#      listed order, fixed before any run: halves) and reported on the
#      other half as well; where neither set reproduces a corner or a class
#      of tables; per cell;
#   5. what the error (kitarcs::err) changes in lib/ircap/claims.tcl's
#      claims of the shipped timed cells, under the kit's default set.
# ircap's default set is not changed here.
# usage: bin/ircap run scripts/report_model_sets.tcl ?-out FILE? ?-jobs N?
#   ?-corners LIST? ?-views LIST? ?-cells LIST?
#   (default reports/model_sets_sky130.txt, tt ss ff, extracted plain, every
#   cell of ircap::msets::cells; -cells takes short names, sky130_fd_sc_hd__
#   is added).  tests/model_sets.test sources this file with ::ircap_no_main
#   set and calls the procs.
if {[info commands ::ircap::fail] eq ""} {
    lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
    package require ircap
}

namespace eval ircap::msets {
    variable command {bin/ircap run scripts/report_model_sets.tcl}
    variable kit sky130A
    # the cells, in the order the halves alternate over: the six shipped
    # cells as shipped.tcl lists them, then twelve more combinational
    # cells of the library (single and multi-stage, stacked pull-ups and
    # pull-downs, drives 1 to 8).  A cell's half is its place here, fixed
    # before any run: the 1st, 3rd, 5th ... choose the set, the others
    # only report it.
    variable cells {
        ebufn_2 mux2i_1 a2bb2o_1 fa_1 sdfxtp_1 clkbuf_8
        inv_1 inv_4 nand2_1 nand3_1 nor2_1 nor3_1 a21oi_1 o21ai_2 and2_2 buf_8 xor2_1 nor2_4
    }
    # a cell with no combinational or three-state arc: its pins only
    # (sdfxtp_1's sequential arcs are not timed, docs/NOT_MET.md)
    variable untimed {sdfxtp_1}
    # an edge is within when the larger median |error| of its two tables is
    # at most this
    variable within 0.10
    # the floor's measurement: the cells with the smallest kit delay
    # (o21ai_2 cell_fall, 0.08 ps at ff) and transition (inv_4, 4.0 ps)
    # at the sub-grid of their tables (kitio::subgrid), extracted
    variable floor_cells {o21ai_2 inv_4}
}

proc ircap::msets::full {c} {return sky130_fd_sc_hd__$c}
proc ircap::msets::short {c} {regsub {^sky130_fd_sc_hd__} $c ""}
proc ircap::msets::pc {x} {expr {$x eq "" ? "-" : [format %.1f [expr {100.0 * $x}]]}}

# The two halves of some cells of the list (short names), each cell in the
# half its place in the whole list gives it: {choice held}.  A cell not in
# the list is an error: its half would be made up.
proc ircap::msets::halves {some} {
    variable cells
    set choice {}; set held {}
    foreach c $some {
        set i [lsearch -exact $cells [short $c]]
        if {$i < 0} {ircap::fail report_model_sets "cell '$c' is not in the listed order ([join $cells {, }]): it has no half"}
        if {$i % 2 == 0} {lappend choice [short $c]} else {lappend held [short $c]}
    }
    return [list $choice $held]
}

# The set the rule chooses from figures {set {within median} ...} of the
# choice half: the most edges within; equal counts, the lower pooled
# median |error|; equal medians too, the kit's default (the first of
# kit::model_sets), so that the order of figs never decides.  Returns
# {set why}.
proc ircap::msets::choose {figs order} {
    set best ""
    foreach s $order {
        if {![dict exists $figs $s]} continue
        lassign [dict get $figs $s] w m
        if {$best eq ""} {set best $s; continue}
        lassign [dict get $figs $best] bw bm
        if {$w > $bw || ($w == $bw && $m ne "" && ($bm eq "" || $m < $bm))} {set best $s}
    }
    if {$best eq ""} {ircap::fail report_model_sets "no set has figures to choose by"}
    set others [lmap s [dict keys $figs] {expr {$s eq $best ? [continue] : $s}}]
    lassign [dict get $figs $best] bw bm
    set why "most edges within"
    foreach s $others {
        lassign [dict get $figs $s] w m
        if {$w == $bw} {set why [expr {$m eq $bm ? "equal counts and medians: the kit's default" : "equal counts: the lower median"}]}
    }
    return [list $best $why]
}

# The edges of judged arcs of some cells (kitarcs::items): {within n
# failed}, an edge not judged (a failed table) counted in n, never within.
proc ircap::msets::edge_count {found corner view cells} {
    variable kit
    variable within
    set w 0; set n 0; set bad 0
    foreach it [ircap::kitarcs::items $kit $found $corner $view] {
        if {[short [lindex $it 1 1]] ni $cells} continue
        incr n
        set v [lindex $it 2]
        if {$v eq ""} {incr bad; continue}
        if {$v <= $within} {incr w}
    }
    return [list $w $n $bad]
}

# The |errors| of every point of the ok tables of some cells' judged
# arcs, by class: {all {..} cell_rise {..} ... combinational {..} ...},
# and the count of tables not judged.  Returns {classes failed}.
proc ircap::msets::points {found cells} {
    set by {all {}}
    set bad 0
    foreach f $found {
        if {[short [dict get $f cell]] ni $cells} continue
        dict for {tn t} [dict get $f tables] {
            if {[dict get $t status] ne "ok"} {incr bad; continue}
            set abs [lmap x [dict get $t errs] {expr {abs($x)}}]
            foreach k [list all $tn [dict get $f type]] {dict lappend by $k {*}$abs}
        }
    }
    return [list $by $bad]
}

# The median of a class of points ("" where it has none).
proc ircap::msets::med {by k} {expr {[dict exists $by $k] ? [ircap::median [dict get $by $k]] : ""}}

# The |errors| of the pin capacitances of some cells at a corner and view
# (qa_compare -reference kit's rows, both edges): {errs failed}.
proc ircap::msets::pin_errs {cmp corner view cells} {
    set errs {}; set bad 0
    foreach d $cmp {
        if {[dict get $d corner] ne $corner || [dict get $d netlist] ne $view || [short [dict get $d cell]] ni $cells} continue
        if {[dict get $d status] ne "ok"} {incr bad; continue}
        lappend errs [expr {abs([dict get $d err_rise])}] [expr {abs([dict get $d err_fall])}]
    }
    return [list $errs $bad]
}

# The run-to-run scatter in ps: the floor cells at the sub-grid of their
# tables, measured again with half the time step (as
# scripts/report_arc_tolerance.tcl), at each corner on one view; the worst
# |difference| per kind and where.  Returns {delay {ps at} transition {ps at}}.
proc ircap::msets::scatter {corners view jobs} {
    variable kit
    variable floor_cells
    set cs [lmap c $floor_cells {full $c}]
    ircap::shipped::define $cs
    set w {delay {0.0 ""} transition {0.0 ""}}
    foreach corner $corners {
        set lib [dict get [ircap::kit::corner_info $kit $corner] liberty]
        lassign [ircap::kitarcs::measure $lib $corner $view $cs $jobs ircap::kitio::subgrid] - base
        set saved $ircap::timing::tdiv
        set ircap::timing::tdiv [expr {2 * $saved}]
        try {
            lassign [ircap::kitarcs::measure $lib $corner $view $cs $jobs ircap::kitio::subgrid] - half
        } finally {
            set ircap::timing::tdiv $saved
        }
        dict for {k v} [dict get $base head vals] {
            if {![dict exists $half head vals $k]} {ircap::fail report_model_sets "scatter: the half-step run lacks $k"}
            set d [expr {abs([dict get $half head vals $k] - $v) * 1e12}]
            set kind [ircap::arcjudge::kind [lindex $k 4]]
            if {$d > [lindex [dict get $w $kind] 0]} {
                lassign [lindex $k 5] sl ld
                dict set w $kind [list $d [format "%s %s %s->%s %s at %s, %s: %.2f ps in the base run" $corner [short [lindex $k 0]] \
                    [lindex $k 2] [lindex $k 1] [lindex $k 4] [ircap::eng $sl s] [ircap::eng $ld F] [expr {$v * 1e12}]]]
            }
        }
        if {![dict size [dict get $base head vals]]} {ircap::fail report_model_sets "scatter: no value measured at $corner"}
    }
    return $w
}

# ---------------------------------------------------------------- the runs

# Every set's runs: {set {pins cmp arcs {corner {view found}} files text}}.
proc ircap::msets::run_all {sets corners views cells jobs} {
    variable kit
    variable untimed
    set pincells [lmap c $cells {full $c}]
    set timed [lmap c $cells {expr {$c in $untimed ? [continue] : [full $c]}}]
    ircap::shipped::define $pincells
    set D {}
    set nstep [expr {[llength $sets] * (1 + [llength $corners] * [llength $views])}]
    set k 0
    set t0 [clock seconds]
    foreach s $sets {
        ircap::set_kit $kit -model_set $s
        dict set D $s files [ircap::kit::model_set_text $kit]
        ircap::progress "model sets: \[[incr k]/$nstep\] $s pin capacitances, [llength $pincells] cells ([expr {[clock seconds] - $t0}] s so far)"
        set rows [ircap::char_pincap -cells $pincells -corners $corners -netlists $views -jobs $jobs]
        dict set D $s pins [ircap::qa_compare -reference kit -rows $rows]
        foreach corner $corners {
            set lib [dict get [ircap::kit::corner_info $kit $corner] liberty]
            foreach view $views {
                ircap::progress "model sets: \[[incr k]/$nstep\] $s arcs $corner $view, [llength $timed] cells ([expr {[clock seconds] - $t0}] s so far)"
                lassign [ircap::kitarcs::measure $lib $corner $view $timed $jobs] arcs store
                dict set D $s arcs $corner $view [ircap::kitarcs::judge_kit $arcs [ircap::kitarcs::conventional $store]]
            }
        }
    }
    return $D
}

# ---------------------------------------------------------------- the figures

# The figures of a set on some cells over corners and views: {within n
# failed median tables_failed}, the median over every point of every ok
# table of those cells at those corners and views.
proc ircap::msets::figures {D s corners views cells} {
    set w 0; set n 0; set bad 0; set all {}; set tbad 0
    foreach corner $corners {
        foreach view $views {
            set found [dict get $D $s arcs $corner $view]
            lassign [edge_count $found $corner $view $cells] w1 n1 b1
            incr w $w1; incr n $n1; incr bad $b1
            lassign [points $found $cells] by tb
            lappend all {*}[dict get $by all]
            incr tbad $tb
        }
    }
    return [list $w $n $bad [ircap::median $all] $tbad]
}

# One line of a set's arc figures on some cells at a corner and view.
proc ircap::msets::arc_line {D s corner view cells} {
    set found [dict get $D $s arcs $corner $view]
    lassign [edge_count $found $corner $view $cells] w n bad
    lassign [points $found $cells] by tb
    set line [format "%5d/%-4d %3s" $w $n [expr {$bad ? "($bad)" : ""}]]
    foreach k {cell_rise cell_fall rise_transition fall_transition all} {append line [format " %6s" [pc [med $by $k]]]}
    return "$line[expr {$tb ? "  $tb tables not judged" : ""}]"
}

# Section 2: pin capacitances per corner, netlist, half and set.
proc ircap::msets::pins_section {D sets corners views halves} {
    variable command
    set out "2. Pin capacitances against the kit (char_pincap -method tran, every sensitising state, their mean;\n"
    append out "   qa_compare -reference kit: error = (ircap - kit) / kit), median |error| % over pins x edges, per corner,\n"
    append out "   netlist, half and set ($command, section 2):\n"
    append out [format "   %-6s %-9s %-8s" corner netlist half]
    foreach s $sets {append out [format " %22s" "$s n median worst"]}
    append out "\n"
    foreach corner $corners {
        foreach view $views {
            foreach {hname hc} $halves {
                append out [format "   %-6s %-9s %-8s" $corner $view $hname]
                foreach s $sets {
                    lassign [pin_errs [dict get $D $s pins] $corner $view $hc] errs bad
                    append out [format " %9s %5s %5s" [expr {$bad ? "[llength $errs]+${bad}f" : [llength $errs]}] \
                        [pc [ircap::median $errs]] [pc [ircap::maxabs $errs]]]
                }
                append out "\n"
            }
        }
    }
    return "$out   (n: pins x edges judged, +Nf: pins whose runs failed)\n\n"
}

# Section 3: the arcs per corner, netlist, half and set.
proc ircap::msets::arcs_section {D sets corners views halves} {
    variable command
    variable within
    set out "3. Timing arcs against the kit at every point of its tables (kitarcs::measure, the kit's conventions:\n"
    append out "   kitarcs::conventional; kitarcs::judge_kit, error = (ircap - kit) / max(|kit|, floor)): edges within\n"
    append out "   [pc $within] % / edges (an edge: an arc's delay table with its transition table, the larger of the two\n"
    append out "   medians, kitarcs::items; (N): edges with a table not judged, never within), then the median |error| %\n"
    append out "   over every point of every table of each kind and of all four ($command, section 3):\n"
    append out [format "   %-6s %-9s %-8s %-9s %14s %6s %6s %6s %6s %6s\n" corner netlist half set edges c_rise c_fall r_tran f_tran all]
    foreach corner $corners {
        foreach view $views {
            foreach {hname hc} $halves {
                foreach s $sets {
                    append out [format "   %-6s %-9s %-8s %-9s %s\n" $corner $view $hname $s [arc_line $D $s $corner $view $hc]]
                }
            }
        }
    }
    return $out\n
}

# A comparison of the sets on some cells: one line a set and the rule's
# pick.  Returns {text pick}.
proc ircap::msets::compare {D sets corners views cells label} {
    variable kit
    set figs {}
    set out ""
    foreach s $sets {
        lassign [figures $D $s $corners $views $cells] w n bad m tb
        dict set figs $s [list $w $m]
        append out [format "     %-14s %-9s edges within %4d / %-4d (%5.1f %%)%s  median |error| %5s %%%s\n" $label $s $w $n \
            [expr {$n ? 100.0 * $w / $n : 0}] [expr {$bad ? ", $bad not judged" : ""}] [pc $m] [expr {$tb ? " ($tb tables not judged)" : ""}]]
    }
    lassign [choose $figs [ircap::kit::model_sets $kit]] pick why
    return [list $out $pick $why]
}

# One line of the sets on some cells at some corners and views: each set's
# edges within and median, and the rule's pick.
proc ircap::msets::short_line {D sets corners views cells} {
    variable kit
    set figs {}
    set line ""
    foreach s $sets {
        lassign [figures $D $s $corners $views $cells] w n bad m
        dict set figs $s [list $w $m]
        append line [format "  %s %d/%d %s%%" $s $w $n [pc $m]]
    }
    lassign [choose $figs [ircap::kit::model_sets $kit]] pick why
    return "$line  -> $pick ($why)"
}

# Section 4: the set chosen on the choice half, reported on the held-out
# half, per corner and per corner and netlist.  Sets ::msets_pick.
proc ircap::msets::choice_section {D sets corners views choice held} {
    variable command
    variable within
    variable kit
    set out "4. The set chosen by measurement ($command, section 4).\n"
    append out "   Rule, fixed before the runs: on the choice half, pooled over every corner and netlist run, the set\n"
    append out "   with more edges within [pc $within] % wins; equal counts, the lower median |error| over every point of\n"
    append out "   every table; equal medians too, the kit's default ([lindex [ircap::kit::model_sets $kit] 0]).\n"
    append out "   Choice half: [join $choice {, }];\n"
    append out "   held-out half (never used to choose): [join $held {, }].\n"
    lassign [compare $D $sets $corners $views $choice "choice half"] t pick why
    append out $t
    append out "   chosen on the choice half: $pick ($why)\n"
    lassign [compare $D $sets $corners $views $held "held-out half"] t hpick hwhy
    append out $t
    append out "   the rule on the held-out half alone would pick: $hpick ($hwhy): [expr {$hpick eq $pick ? "agrees" : "DISAGREES"}]\n"
    lassign [compare $D $sets $corners $views [concat $choice $held] "all cells"] t
    append out $t
    append out "   pin capacitances, median |error| % over pins x edges of every corner run, per netlist and half:\n"
    foreach view $views {
        foreach {hname hc} [list choice $choice held-out $held] {
            append out [format "     %-9s %-8s" $view $hname]
            foreach s $sets {
                set errs {}; set bad 0
                foreach corner $corners {
                    lassign [pin_errs [dict get $D $s pins] $corner $view $hc] e b
                    lappend errs {*}$e
                    incr bad $b
                }
                append out [format "  %s %s %%%s" $s [pc [ircap::median $errs]] [expr {$bad ? " ($bad pins failed)" : ""}]]
            }
            append out "\n"
        }
    }
    append out "   per netlist (corners pooled), per corner (netlists pooled) and per corner and netlist, each half:\n"
    append out "   edges within / edges, median |error| %, the rule's pick:\n"
    set groups [lmap v $views {list $corners [list $v]}]
    foreach corner $corners {
        lappend groups [list [list $corner] $views]
        foreach v $views {lappend groups [list [list $corner] [list $v]]}
    }
    set seen {}
    foreach g $groups {
        lassign $g cs vs
        if {[dict exists $seen $g]} continue
        dict set seen $g 1
        foreach {hname hc} [list choice $choice held-out $held] {
            append out [format "     %-8s %-17s %-8s%s\n" [join $cs +] [join $vs +] $hname [short_line $D $sets $cs $vs $hc]]
        }
    }
    set ::msets_pick $pick
    return $out\n
}

# Section 5: where neither set reproduces the kit: a corner and netlist
# whose pooled median, or a class of tables (a table kind, an arc type)
# whose median, or the pin capacitances' median, misses the bound of the
# netlist (kitarcs::bounds: extracted 10 %, plain 25 %) under every set.
proc ircap::msets::neither_section {D sets corners views cells} {
    variable command
    set out "5. Where neither set reproduces the kit: every cell, each corner and netlist; a class whose median |error|\n"
    append out "   misses its netlist's bound (kitarcs::bounds: [join [lmap {v b} $ircap::kitarcs::bounds {string cat "$v " [pc $b] " %"}] {, }]) under every set\n"
    append out "   ($command, section 5):\n"
    set n 0
    foreach corner $corners {
        foreach view $views {
            set b [dict get $ircap::kitarcs::bounds $view]
            set by {}
            foreach s $sets {
                lassign [points [dict get $D $s arcs $corner $view] $cells] cls
                dict for {k v} $cls {dict set by $k $s [ircap::median $v]}
                lassign [pin_errs [dict get $D $s pins] $corner $view $cells] errs
                dict set by "pin capacitance" $s [ircap::median $errs]
            }
            dict for {k m} $by {
                set ms [dict values $m]
                if {[llength $ms] < [llength $sets] || [lsearch -exact $ms ""] >= 0} continue
                if {[llength [lmap x $ms {expr {$x > $b ? $x : [continue]}}]] < [llength $sets]} continue
                incr n
                append out [format "   %-3s %-9s %-20s" $corner $view [expr {$k eq "all" ? "every table" : $k}]]
                dict for {s x} $m {append out [format "  %s %s %%" $s [pc $x]]}
                append out "  (bound [pc $b] %)\n"
            }
        }
    }
    if {!$n} {append out "   none: every class meets its bound under at least one set\n"}
    return $out\n
}

# Section 6: per cell, each corner and netlist: each set's edges within,
# median |error| over its tables' points and pin capacitance median.
proc ircap::msets::cells_section {D sets corners views cells choice} {
    variable command
    variable untimed
    set out "6. Per cell (C: choice half, H: held-out), each corner and netlist, each set: edges within / edges,\n"
    append out "   median |error| % over every point of its tables, pin capacitance median |error| % ($command, section 6):\n"
    foreach c $cells {
        foreach corner $corners {
            foreach view $views {
                set line [format "   %-9s %s %-3s %-9s" $c [expr {$c in $choice ? "C" : "H"}] $corner $view]
                foreach s $sets {
                    set found [dict get $D $s arcs $corner $view]
                    lassign [pin_errs [dict get $D $s pins] $corner $view [list $c]] errs bad
                    set pm "[pc [ircap::median $errs]][expr {$bad ? "+${bad}f" : ""}]"
                    if {$c in $untimed} {
                        append line [format "  %-8s %-14s pins %5s" $s "(no arcs)" $pm]
                        continue
                    }
                    lassign [edge_count $found $corner $view [list $c]] w n bad
                    lassign [points $found [list $c]] by
                    append line [format "  %-8s %3d/%-3d %6s pins %5s" $s $w $n [pc [med $by all]] $pm]
                }
                append out $line\n
            }
        }
    }
    return $out\n
}

# Section 1: the floor against the scatter measured (sc, scatter's), and
# how many of the kit's points lie within it (their error is taken
# relative to the floor), counted on the judged arcs of set s.
proc ircap::msets::floor_section {D s corners views sc how} {
    set f $ircap::kitarcs::floor
    set out "1. The floor of the arc error (kitarcs::err: (ircap - kit) / max(|kit|, floor), floor [format %g [expr {$f * 1e12}]] ps)\n"
    append out "   against the run-to-run scatter: [join $ircap::msets::floor_cells {, }] at the sub-grid of their tables, each corner run,\n"
    append out "   [lindex $views 0], measured again with half the time step; worst |difference| ($how):\n"
    dict for {k v} $sc {append out [format "   %-10s %6.3f ps  at %s\n" $k [lindex $v 0] [lindex $v 1]]}
    set big [tcl::mathfunc::max {*}[lmap {k v} $sc {lindex $v 0}]]
    append out "   the floor is [expr {$f * 1e12 >= $big ? "at or above" : "BELOW"}] the worst scatter: a difference the run itself can make is not read\n"
    append out "   as a relative error of a kit value nearer zero.  The kit's points within the floor (|kit| < floor: the error\n"
    append out "   is relative to the floor there), every table of the arcs judged, [lindex $views 0]:\n"
    foreach corner $corners {
        set n 0; set under 0; set neg 0; set zero 0
        foreach a [dict get $D $s arcs $corner [lindex $views 0]] {
            dict for {tn t} [dict get $a tables] {
                foreach e [dict get $t entries] {
                    set v [lindex $e 4]
                    incr n
                    if {abs($v) < $f} {incr under}
                    if {$v < 0} {incr neg}
                    if {$v == 0} {incr zero}
                }
            }
        }
        append out [format "   %-3s %5d of %5d points (%d of them 0, the disable transitions the kit writes 0; %d below 0)\n" $corner $under $n $zero $neg]
    }
    return $out\n
}

# Section 7: what the error changes in the claims (lib/ircap/claims.tcl):
# the shipped timed cells under the kit's default set s, each corner and
# netlist, against the netlist's bound; the gate's failing lines.
proc ircap::msets::claims_section {D s corners views cmd} {
    variable kit
    set timed [lmap c $ircap::shipped::timing_cells {short $c}]
    set out "7. The claims of lib/ircap/claims.tcl under this error (kitarcs::err), judged as reports/timing_kit_sky130.txt\n"
    append out "   judges them (claims::gate on kitarcs::items, extracted 10 %, plain 25 %), on this run's $s figures of the\n"
    append out "   cells it times ([join $timed {, }]); that report was written with arcjudge's (kit - ircap) / ircap and is\n"
    append out "   not rewritten here.  Each edge whose line fails ($cmd, section 7):\n"
    foreach corner $corners {
        foreach view $views {
            set its [lmap it [ircap::kitarcs::items $kit [dict get $D $s arcs $corner $view] $corner $view] {
                expr {[short [lindex $it 1 1]] in $timed ? $it : [continue]}
            }]
            set g [ircap::claims::gate timing_kit_$view [dict get $ircap::kitarcs::bounds $view] $its]
            foreach l [dict get $g lines] {
                if {[string match "*FAIL*" $l]} {append out "   [string map {"gate timing_kit_" ""} $l]\n"}
            }
            append out "   [lindex [dict get $g lines] end]\n"
        }
    }
    return $out\n
}

# ---------------------------------------------------------------- the report

# The options: defaults, then argv's; each checked before anything runs.
proc ircap::msets::options {argv} {
    variable kit
    variable cells
    set o [dict create -out [file join [ircap::root] reports model_sets_sky130.txt] -jobs [ircap::ngspice::cores] \
        -corners [ircap::kit::corners $kit] -views {extracted plain} -cells $cells]
    foreach {k v} $argv {
        if {![dict exists $o $k]} {
            ircap::fail report_model_sets "unknown argument '$k' (usage: ?-out FILE? ?-jobs N? ?-corners LIST? ?-views LIST? ?-cells LIST?)"
        }
        dict set o $k $v
    }
    if {[llength $argv] % 2} {ircap::fail report_model_sets "'[lindex $argv end]' has no value"}
    ircap::check_integer report_model_sets -jobs [dict get $o -jobs] 1
    foreach c [dict get $o -corners] {ircap::kit::check_corner $kit $c}
    foreach v [dict get $o -views] {ircap::check_oneof report_model_sets -views $v {extracted plain}}
    foreach key {-corners -views -cells} {ircap::check_nonempty report_model_sets $key [dict get $o $key]}
    dict set o -cells [lmap c [dict get $o -cells] {short $c}]
    halves [dict get $o -cells]
    ircap::check_output report_model_sets -out [dict get $o -out]
    return $o
}

# What a run covers and what it leaves out, plainly.
proc ircap::msets::coverage {o} {
    variable kit
    variable cells
    set miss {}
    foreach {key all} [list -corners [ircap::kit::corners $kit] -views {extracted plain} -cells $cells] {
        set left [lmap x $all {expr {$x in [dict get $o $key] ? [continue] : $x}}]
        if {[llength $left]} {lappend miss "[dict get {-corners corners -views netlists -cells cells} $key] [join $left {, }]"}
    }
    if {![llength $miss]} {return "covers every corner (tt, ss, ff), both netlists and every listed cell at every point of the kit's tables"}
    return "covers only corners [join [dict get $o -corners] {, }], netlists [join [dict get $o -views] {, }] and the cells below; NOT RUN: [join $miss {; }]"
}

proc ircap::msets::report {argv} {
    variable kit
    variable command
    variable untimed
    set o [options $argv]
    foreach {v key} {jobs -jobs corners -corners views -views cells -cells} {set $v [dict get $o $key]}
    set saved [ircap::kit::model_set $kit]
    set sets [ircap::kit::model_sets $kit]
    lassign [halves $cells] choice held
    set t0 [clock seconds]
    ircap::progress "model sets: the floor's scatter, [llength $corners] corners"
    set sc [scatter $corners [lindex $views 0] $jobs]
    set tf [expr {[clock seconds] - $t0}]
    try {
        set D [run_all $sets $corners $views $cells $jobs]
    } finally {
        ircap::set_kit $kit -model_set $saved
    }
    set truns [expr {[clock seconds] - $t0}]
    set cmd [string trim "$command $argv"]
    set out "sky130A's model sets against the kit's tables (sky130_fd_sc_hd), measured on the same work\n"
    append out "made by: $cmd ($jobs workers); ircap's default set stays [lindex $sets 0] (kit.tcl)\n"
    foreach s $sets {append out "set $s: [dict get $D $s files]\n"}
    append out "this run [coverage $o]\n"
    append out "cells (short for sky130_fd_sc_hd__*), in the listed order the halves alternate over:\n"
    append out "   choice half:   [join $choice {, }]\n   held-out half: [join $held {, }]\n"
    append out "   pins of every cell; arcs of every cell but [join $untimed {, }] (no combinational or three-state arc)\n"
    append out "kit Liberty of each corner: [join [lmap c $corners {file tail [ircap::kit::liberty_file $kit $c]}] {, }]\n\n"
    append out [floor_section $D [lindex $sets 0] $corners $views $sc "$cmd, section 1; $tf s"]
    append out [pins_section $D $sets $corners $views [list choice $choice held-out $held all $cells]]
    append out [arcs_section $D $sets $corners $views [list choice $choice held-out $held all $cells]]
    append out [choice_section $D $sets $corners $views $choice $held]
    append out [neither_section $D $sets $corners $views $cells]
    append out [cells_section $D $sets $corners $views $cells $choice]
    append out [claims_section $D [lindex $sets 0] $corners $views $cmd]
    append out "runs: $truns s on $jobs workers; wall time: [expr {[clock seconds] - $t0}] s\n"
    ircap::write_atomic [dict get $o -out] $out report_model_sets
    return $out
}

if {![info exists ::ircap_no_main]} {
    puts [ircap::msets::report $argv]
}
