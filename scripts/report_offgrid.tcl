# report_offgrid.tcl -- the off-grid section of scripts/report_timing.tcl
# (sourced by it): the refinement's rounds and each missed table's worst
# error round by round, the worst row of every table, the figures over the
# tables written and over every table, the tables left out of the Liberty,
# and the floor as an explanation beside a delay near zero.  Every number
# is computed here from what char_timing -refine returned.

# Do a delay table's four values around (s, l) differ in sign (the delay
# passes through zero inside the interval)?
proc sign_change {r corner x} {
    set a [ircap::timing::find_arc [dict get $r arcs] [dict get $x cell] $corner [dict get $x out] [dict get $x pin] [dict get $x type] \
        [dict get $x sense]]
    set i [lindex [ircap::timing::axis_pos [dict get $a index_1] [dict get $x slew]] 0]
    set j [lindex [ircap::timing::axis_pos [dict get $a index_2] [dict get $x load]] 0]
    set t [dict get $a tables [dict get $x table]]
    set v [list [lindex $t $i $j] [lindex $t $i [expr {$j+1}]] [lindex $t [expr {$i+1}] $j] [lindex $t [expr {$i+1}] [expr {$j+1}]]]
    return [expr {[tcl::mathfunc::min {*}$v] < 0 && [tcl::mathfunc::max {*}$v] > 0}]
}

proc where {x} {
    format "%s %s->%s %s %s at (%.4g ns, %.4g pF)" [short [dict get $x cell]] [dict get $x pin] [dict get $x out] \
        [regsub {three_state_} [dict get $x type] ts_] [dict get $x table] [expr {[dict get $x slew]*1e9}] [expr {[dict get $x load]*1e12}]
}

proc offgrid_section {rows failed rounds nref r corner} {
    set b $ircap::timing::offgrid_bound
    set out "off-grid check: bilinear lookup (as OpenSTA) against direct ngspice runs at the linear middle of every\n"
    append out "interval of the final index on both axes ([llength $rows] values, [llength $failed] failed points); error = (table - direct) / |direct|,\n"
    append out "bound [format %g [expr {100*$b}]] % on every value; a table that misses it is left out of the Liberty (with the other table of its edge)\n"
    append out "refinement (char_timing -refine $nref, lib/ircap/offgrid.tcl): a middle where a table missed [format %g [expr {100*$b}]] % became an index point\n"
    append out "of its cell, on the axis the table bends along there (both when neither dominates); its row or column was run\n"
    append out "and the new intervals' middles checked:\n"
    if {![llength $rounds]} {append out "  no middle missed: no index refined\n"}
    foreach x $rounds {
        lassign $x round - cell s l
        append out [format "  round %d %-9s input transitions + {%s} ns, loads + {%s} pF\n" $round [short $cell] \
            [join [lmap v $s {format %.4g [expr {$v*1e9}]}] ", "] [join [lmap v $l {format %.4g [expr {$v*1e12}]}] ", "]]
    }
    foreach c [dict keys [dict get $r indices $corner]] {
        set ix [dict get $r indices $corner $c]
        append out [format "  final index %-9s %d x %d\n" [short $c] [llength [dict get $ix index_1]] [llength [dict get $ix index_2]]]
    }
    append out [history_lines [dict get $r offgrid history]]
    set left {}
    foreach l [dict get $r left_out] {dict set left [lmap k {cell corner out pin type sense table} {dict get $l $k}] $l}
    append out [format "  %-18s %-24s %-16s %9s %9s  %s\n" cell arc table "worst" "at (ns, pF)" "direct ns, table - direct ps (, error against the floor where it exceeds |direct|)"]
    set wd 0.0; set wt 0.0; set ad 0.0; set at 0.0
    dict for {k x} [ircap::timing::table_worst $rows] {
        lassign $k c - o p ty - tb
        set e [expr {abs([dict get $x judged])}]
        set gone [dict exists $left $k]
        if {[string match cell_* $tb]} {
            set ad [expr {max($ad, $e)}]
            if {!$gone} {set wd [expr {max($wd, $e)}]}
        } else {
            set at [expr {max($at, $e)}]
            if {!$gone} {set wt [expr {max($wt, $e)}]}
        }
        set fl [expr {[dict get $x floor] > abs([dict get $x direct]) ? [format ", %+.2f%%" [expr {100.0 * [dict get $x floored]}]] : ""}]
        append out [format "  %-18s %-24s %-16s %9s  %.4g, %.4g  %.4f, %+.1f%s%s\n" [short $c] [regsub {three_state_} "$p->$o $ty" ts_] $tb \
            [format %+.2f%% [expr {100.0 * [dict get $x judged]}]] [expr {[dict get $x slew]*1e9}] [expr {[dict get $x load]*1e12}] \
            [expr {[dict get $x direct]*1e9}] [expr {([dict get $x table_value] - [dict get $x direct])*1e12}] $fl \
            [expr {$gone ? "  (left out)" : ""}]]
    }
    append out [format "worst |error| over all arcs: delay %.2f %%, transition %.2f %% (bound 5 %%: %s)\n" \
        [expr {100*$wd}] [expr {100*$wt}] [expr {$wd <= $b && $wt <= $b && ![llength $failed] ? "met" : "missed"}]]
    append out [format "worst |error| over every table measured: delay %.2f %%, transition %.2f %%\n" [expr {100*$ad}] [expr {100*$at}]]
    append out "(the first line is over the tables the Liberty holds; tables left out of it, each with its worst error:)\n"
    if {![dict size $left]} {append out "  none left out\n"}
    dict for {k l} $left {append out "left out: [ircap::timing::left_text $l]\n"}
    append out [floor_lines $rows $r $corner]
    return $out
}

# The worst |error| of every table that missed the bound on some round's
# index, round by round: whether refinement brought it within the bound.
proc history_lines {hist} {
    set b $ircap::timing::offgrid_bound
    set keys {}
    foreach h $hist {
        dict for {k w} [lindex $h 1] {if {abs($w) > $b && $k ni $keys} {lappend keys $k}}
    }
    if {![llength $keys]} {return "  every table within the bound on the first index\n"}
    set out "  worst |error| of each table that missed on some round's index, round 0 (the first index) to [lindex $hist end 0]:\n"
    foreach k $keys {
        lassign $k c - o p ty tb
        set ws [lmap h $hist {
            expr {[dict exists [lindex $h 1] $k] ? [format "%.1f %%" [expr {100 * abs([dict get [lindex $h 1] $k])}]] : "-"}
        }]
        append out [format "    %-9s %-24s %-16s %s\n" [short $c] [regsub {three_state_} "$p->$o $ty" ts_] $tb [join $ws ", "]]
    }
    return $out
}

# The floor, measured on these rows and printed as an explanation only:
# where it exceeds |direct|, how near zero the delay was there, and the
# values beyond the bound it would have let pass (none passes by it).
proc floor_lines {rows r corner} {
    set b $ircap::timing::offgrid_bound
    set nd 0; set fl {}
    foreach x $rows {
        if {![string match cell_* [dict get $x table]]} continue
        incr nd
        if {[dict get $x floor] > abs([dict get $x direct])} {lappend fl $x}
    }
    set out "the floor s |dd/ds| x [ircap::findings::tol delay_floor] / [format %g $b] (s the input transition, dd/ds the table's slope along it; lib/ircap/findings.tcl tol delay_floor: what an input transition that much off moves a delay)\n"
    append out "explains a delay's miss and passes no value:\n"
    if {![llength $fl]} {return "$out  it exceeds |direct| at none of the $nd delay values\n"}
    set dmin [tcl::mathfunc::min {*}[lmap x $fl {expr {abs([dict get $x direct])}}]]
    set dmax [tcl::mathfunc::max {*}[lmap x $fl {expr {abs([dict get $x direct])}}]]
    set smin [tcl::mathfunc::min {*}[lmap x $fl {dict get $x slew}]]
    set nsign 0; set nmiss 0; set nwould 0; set big ""
    foreach x $fl {
        incr nsign [sign_change $r $corner $x]
        if {[dict get $x ok]} continue
        incr nmiss
        if {abs([dict get $x floored]) <= $b} {incr nwould}
        set d [expr {abs([dict get $x table_value] - [dict get $x direct])}]
        if {$big eq "" || $d > abs([dict get $big table_value] - [dict get $big direct])} {set big $x}
    }
    append out [format "  it exceeds |direct| at %d of the %d delay values: |direct| %.1f to %.1f ps, input transitions from %.4g ns;\n" \
        [llength $fl] $nd [expr {$dmin*1e12}] [expr {$dmax*1e12}] [expr {$smin*1e9}]]
    append out [format "  at %d of them the table's four values around the point differ in sign (the delay passes through zero there:\n" $nsign]
    append out "  an enable whose output leaves while its slow input edge is still above 50 %, where no relative error is bounded);\n"
    append out "  $nmiss of them miss [format %g [expr {100*$b}]] %, $nwould of which the floor would have let pass"
    if {$big ne ""} {
        append out [format "; the largest |table - direct| among them %.1f ps (%s, direct %.1f ps, error %+.1f %%, against the floor %+.1f %%)" \
            [expr {abs([dict get $big table_value] - [dict get $big direct])*1e12}] [where $big] \
            [expr {[dict get $big direct]*1e12}] [expr {100*[dict get $big judged]}] [expr {100*[dict get $big floored]}]]
    }
    return "$out\n"
}

# The written Liberty read back: none of the left-out tables in it, each
# named in a comment of its cell.
proc left_out_check {lib r} {
    set left [dict get $r left_out]
    if {![llength $left]} {return "Liberty [file tail $lib]: every table measured is written\n"}
    set h [ircap::liberty::read $lib]
    set text [ircap::read_file $lib]
    set held 0; set named 0
    foreach l $left {
        dict for {pn p} [dict get [ircap::liberty::cell $h [dict get $l cell]] pins] {
            if {$pn ne [dict get $l out]} continue
            foreach t [dict get $p timing] {
                if {[dict get $t related_pin] eq [dict get $l pin] && [dict get $t timing_type] eq [dict get $l type]
                        && [dict exists $t tables [dict get $l table]]} {incr held}
            }
        }
        if {[string first "/* ircap: left out [ircap::timing::left_text $l] */" $text] >= 0} {incr named}
    }
    return "Liberty [file tail $lib] read back: $held of the [llength $left] tables left out are in it, $named named in a comment of their cell\n"
}
