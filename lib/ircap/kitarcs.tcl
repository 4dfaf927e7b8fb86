# kitarcs.tcl -- a kit's shipped standard cells' timing arcs against the
# kit's own tables, at every point of them (scripts/report_timing_kit.tcl,
# reports/timing_kit_sky130.txt, docs/TIMING.md): ircap's values measured
# at the kit's index points through the audit's runs (arcfind::measure:
# char_timing's fixtures at exactly those points), every sensitising state
# of an arc's side inputs kept so that the side rule can be chosen by
# measurement; the figures per cell, arc, table kind, corner and netlist;
# the gate items (claims.tcl) and the Liberty of the arcs ircap claims, at
# the kit's own indices.

namespace eval ircap::kitarcs {
    # the specification's bounds on the median |error| against the kit's
    # tables, per netlist view
    variable bounds {extracted 0.10 plain 0.25}
    # |error| histogram bins (fractions), the last open
    variable bins {0.02 0.05 0.10 0.25 0.50}
    # the absolute floor (s) of err's divisor, for kit values near zero
    # (sky130 hd writes delays of 0.08 ps, and below zero, at its slowest
    # input transitions): the worst run-to-run scatter measured, a point
    # run again with half the time step, 3.05 ps (ss, inv_4 A->Y cell_rise
    # at 224 ps, 1.22 pF, a delay of 3230 ps; o21ai_2 and inv_4, the cells
    # with the kit's smallest delay and transition, at the sub-grid of
    # their tables, tt/ss/ff, extracted and plain:
    # scripts/report_model_sets.tcl section 1), rounded up to 0.5 ps: a
    # difference the run itself can make is no error of a kit value
    variable floor 3.5e-12
}

# Every arc of cells in a kit Liberty measured at every point of its
# tables (or those a command only keeps of each arc, big_arcs), each
# sensitising state of the side inputs kept (side worst measures them all;
# with_rule makes them one).  Returns {arcs store}.
proc ircap::kitarcs::measure {libfile corner view cells jobs {only ""}} {
    set h [ircap::cell::liberty_handle $libfile]
    set hd [ircap::liberty::header $h]
    set arcs [ircap::arcfind::library_arcs $h $cells]
    # only: a command that cuts each arc's tables to some of their points
    if {$only ne ""} {set arcs [lmap a $arcs {{*}$only $a}]}
    set reqs {}
    foreach cell [lsort -unique [lmap a $arcs {dict get $a cell}]] {
        foreach r [ircap::arcfind::requests head $cell $corner $hd $arcs "" 1.0] {
            lappend reqs [dict set r side worst]
        }
    }
    ircap::progress "kitarcs: [llength $arcs] arcs in [llength $reqs] requests at the kit's points, $corner $view"
    return [list $arcs [ircap::arcfind::measure $reqs $view $jobs]]
}

# A store whose head values are its states' values made one by a rule:
# first, mean, worst (timing::side_reduce's), or an integer k: the k-th
# sensitising state of each arc and sense (an arc with fewer has none).
proc ircap::kitarcs::with_rule {store rule} {
    set vals {}
    dict for {k sv} [dict get $store head states] {
        set vs [lmap x $sv {lindex $x 1}]
        if {[string is integer -strict $rule]} {
            if {$rule >= [llength $vs]} continue
            dict set vals $k [lindex $vs $rule]
            continue
        }
        dict set vals $k [ircap::timing::side_value $rule $vs]
    }
    dict set store head vals $vals
    return $store
}

# A store under the conventions ircap takes for a kit's tables (the ones
# reports/timing_kit_sky130.txt chose by measurement): char_timing's side
# rule, and the disable as the kit's library times it (kitio::kit_store:
# sky130's held current).
proc ircap::kitarcs::conventional {store} {
    return [ircap::kitio::kit_store [with_rule $store $ircap::timing::side_inputs]]
}

# The most sensitising states any arc of a store has.
proc ircap::kitarcs::max_states {store} {
    set n 0
    dict for {k sv} [dict get $store head states] {set n [expr {max($n, [llength $sv])}]}
    return $n
}

# Each arc judged against a store (arcjudge::judge_arc): its tables'
# errors as the audit gives them, (kit - ircap) / ircap.  The claims of
# lib/ircap/claims.tcl, reports/timing_kit_sky130.txt and the landing
# gate rest on these today; judge_kit gives them relative to the kit.
proc ircap::kitarcs::judge {arcs store} {
    lmap a $arcs {ircap::arcjudge::judge_arc $a $store}
}

# The same with each table's errors made relative to the kit
# (kit_relative: the kit's tables are the reference, where arcjudge judges
# a library against ircap); scripts/report_model_sets.tcl judges by it.
proc ircap::kitarcs::judge_kit {arcs store} {
    lmap a $arcs {kit_relative [ircap::arcjudge::judge_arc $a $store]}
}

# The error of ircap's value against the kit's, relative to the kit's:
# (ircap - kit) / max(|kit|, floor).  Below the floor a relative error says
# nothing (a kit delay of 0.08 ps, or one crossing zero), so the
# difference is taken relative to the floor; a 0 against a 0 agrees.
proc ircap::kitarcs::err {ircap kit} {
    variable floor
    return [expr {($ircap - $kit) / max(abs(double($kit)), $floor)}]
}

# A judged arc whose ok tables' errs, worst (signed), median |error| and
# the point of the worst are err's (ircap against the kit); arcjudge's
# verdict on the table (wrong, causes) is left as it judged it.
proc ircap::kitarcs::kit_relative {f} {
    dict for {tn t} [dict get $f tables] {
        if {[dict get $t status] ne "ok"} continue
        set E [dict get $t entries]
        set errs [lmap e $E m [dict get $t measured] {err $m [lindex $e 4]}]
        set abs [lmap x $errs {expr {abs($x)}}]
        set i [lsearch -exact -real $abs [ircap::maxabs $errs]]
        dict set t errs $errs
        dict set t worst [lindex $errs $i]
        dict set t median [ircap::median $abs]
        dict set t at [lrange [lindex $E $i] 2 3]
        dict set f tables $tn $t
    }
    return $f
}

# An arc's name in reports and keys: PIN->OUT TYPE SENSE.
proc ircap::kitarcs::arc_name {f} {
    format "%s->%s %s %s" [dict get $f pin] [dict get $f out] [dict get $f type] [dict get $f lib_sense]
}

# The figures of judged arcs: one row a judged table
#   {cell arc table median worst n errs status message}
# (median and worst of |error| over the table's points, worst signed).
proc ircap::kitarcs::rows {found} {
    set out {}
    foreach f $found {
        dict for {tn t} [dict get $f tables] {
            set r [dict create cell [dict get $f cell] arc [arc_name $f] table $tn status [dict get $t status] \
                message [dict get $t message] median "" worst "" n 0 errs {}]
            if {[dict get $t status] eq "ok"} {
                set e [dict get $t errs]
                dict set r errs $e
                dict set r n [llength $e]
                dict set r median [ircap::median [lmap x $e {expr {abs($x)}}]]
                dict set r worst [dict get $t worst]
            }
            lappend out $r
        }
    }
    return $out
}

# The median |error| of each table kind over rows (every point of every
# table of that kind pooled); "" for a kind with a failed table.
proc ircap::kitarcs::kind_medians {rows} {
    set by {}
    set bad {}
    foreach r $rows {
        set tn [dict get $r table]
        if {[dict get $r status] ne "ok"} {dict set bad $tn 1; continue}
        foreach x [dict get $r errs] {dict lappend by $tn [expr {abs($x)}]}
    }
    set out {}
    foreach tn {cell_rise cell_fall rise_transition fall_transition} {
        if {[dict exists $bad $tn]} {dict set out $tn ""; continue}
        if {[dict exists $by $tn]} {dict set out $tn [ircap::median [dict get $by $tn]]}
    }
    return $out
}

# The gate items of judged arcs at a corner and netlist view: one an arc's
# edge (its delay table with its transition table: a Liberty edge with one
# of the two is timed at 0 ps, offgrid.tcl leave_out), keyed {kit cell arc
# corner view edge}, valued by the larger of the two tables' median
# |error| ("" when a table could not be judged).
proc ircap::kitarcs::items {kit found corner view} {
    set by {}
    foreach r [rows $found] {
        set edge [edge_of [dict get $r table]]
        set k [list $kit [dict get $r cell] [dict get $r arc] $corner $view $edge]
        if {![dict exists $by $k]} {dict set by $k 0.0}
        if {[dict get $r status] ne "ok" || [dict get $by $k] eq ""} {dict set by $k ""; continue}
        dict set by $k [expr {max([dict get $by $k], [dict get $r median])}]
    }
    set out {}
    dict for {k v} $by {lappend out [list arc $k $v]}
    return $out
}

# The edge a table belongs to: rise (cell_rise, rise_transition) or fall.
proc ircap::kitarcs::edge_of {tn} {expr {[string match *rise* $tn] ? "rise" : "fall"}}

# Is an arc's edge claimed at a corner and view (claims.tcl)?
proc ircap::kitarcs::claimed {kit f corner view edge} {
    expr {![ircap::claims::left_out arc [list $kit [dict get $f cell] [arc_name $f] $corner $view $edge]]}
}

# The rows (rows) of the claimed edges' tables at a corner and view.
proc ircap::kitarcs::claimed_rows {kit rows corner view} {
    lmap r $rows {
        set key [list $kit [dict get $r cell] [dict get $r arc] $corner $view [edge_of [dict get $r table]]]
        expr {[ircap::claims::left_out arc $key] ? [continue] : $r}
    }
}

# A text histogram of |error| over rows: one line a bin, a bar of #.
proc ircap::kitarcs::histogram {rows {width 50}} {
    variable bins
    set all {}
    foreach r $rows {foreach x [dict get $r errs] {lappend all [expr {abs($x)}]}}
    if {![llength $all]} {return "    (no value)\n"}
    set counts [lrepeat [expr {[llength $bins] + 1}] 0]
    foreach x $all {
        set i 0
        while {$i < [llength $bins] && $x > [lindex $bins $i]} {incr i}
        lset counts $i [expr {[lindex $counts $i] + 1}]
    }
    set top [tcl::mathfunc::max {*}$counts]
    set out ""
    set lo 0
    foreach c $counts i [concat $bins [list ""]] {
        set label [expr {$i eq "" ? [format "  > %g %%" [expr {100 * $lo}]] : [format "%3g - %g %%" [expr {100 * $lo}] [expr {100 * $i}]]}]
        append out [format "    %-12s %6d %s\n" $label $c [string repeat # [expr {int(ceil(double($width) * $c / $top))}]]]
        if {$i ne ""} {set lo $i}
    }
    return $out
}

# The arcs of some cells whose store holds more than one sensitising state
# for a table of theirs (the arcs a side rule can change).
proc ircap::kitarcs::multi_arcs {arcs store cells} {
    set multi {}
    dict for {k sv} [dict get $store head states] {
        if {[llength $sv] > 1} {dict set multi [lrange $k 0 3] 1}
    }
    lmap a $arcs {
        if {[dict get $a cell] ni $cells || ![dict exists $multi [lmap x {cell out pin type} {dict get $a $x}]]} continue
        set a
    }
}

# The median |error| against the kit over every point of every table of
# judged arcs, and the count of points; "" where a table failed.
proc ircap::kitarcs::pooled {found} {
    set all {}
    foreach r [rows $found] {
        if {[dict get $r status] ne "ok"} {return [list "" 0]}
        foreach x [dict get $r errs] {lappend all [expr {abs($x)}]}
    }
    return [list [ircap::median $all] [llength $all]]
}

# The side rules judged on arcs: {rule {median n}} for each rule of rules
# (first, mean, worst, or a state's place), pooled over the arcs' points.
proc ircap::kitarcs::side_study {arcs store rules} {
    set out {}
    foreach rule $rules {
        dict set out $rule [pooled [judge $arcs [with_rule $store $rule]]]
    }
    return $out
}

# The rule of a study with the least pooled median (the first of equals).
proc ircap::kitarcs::best {study} {
    set best ""
    dict for {rule mn} $study {
        set m [lindex $mn 0]
        if {$m eq ""} continue
        if {$best eq "" || $m < [lindex [dict get $study $best] 0]} {set best $rule}
    }
    if {$best eq ""} {ircap::fail kitarcs "no rule could be judged: every one has a failed table"}
    return $best
}

# The Liberty arcs of the kit's arcs that ircap claims at a corner and view
# (claims.tcl: an arc's edge left out is in no Liberty ircap writes; an
# arc with no edge left is dropped), at the
# kit's own index points, each value the store's (arcfind::value): the
# shape timing::build_library takes, {cell corner out pin type sense
# index_1 index_2 tables {tn rows}}, every table on the arc's index (a
# scalar the kit writes at the points of the arc's other tables).  A
# claimed arc with a point not measured is an error: no library is written
# with a hole.
proc ircap::kitarcs::claimed_arcs {kit arcs found store corner view} {
    set out {}
    foreach a $arcs f $found {
        set x [dict create cell [dict get $a cell] corner $corner out [dict get $a out] pin [dict get $a pin] \
            type [dict get $a type] sense [dict get $a sense] tables {}]
        dict for {tn t} [dict get $a tables] {
            # a scalar the kit writes (its disable transitions, 0) is placed
            # at its arc's table's points (arcfind::place): written there
            if {[dict get $t shape] ne "2d" && ![dict exists $t like]} continue
            if {![claimed $kit $f $corner $view [edge_of $tn]]} continue
            set E [dict get $t entries]
            set i1 {}; set i2 {}
            foreach e $E {
                lassign $e i j s l
                dict set i1 $i $s; dict set i2 $j $l
            }
            set i1 [lmap i [lsort -integer [dict keys $i1]] {dict get $i1 $i}]
            set i2 [lmap j [lsort -integer [dict keys $i2]] {dict get $i2 $j}]
            if {[dict exists $x index_1] && ([dict get $x index_1] ne $i1 || [dict get $x index_2] ne $i2)} {
                ircap::fail kitarcs "[dict get $a cell] [arc_name $f] $tn: its index differs from the arc's other tables"
            }
            dict set x index_1 $i1
            dict set x index_2 $i2
            set rows [lrepeat [llength $i1] [lrepeat [llength $i2] ""]]
            foreach e $E {
                lassign $e i j s l
                lassign [ircap::arcfind::value $store head $a $tn $s $l] v why
                if {$v eq ""} {ircap::fail kitarcs "[dict get $a cell] [arc_name $f] $tn at [ircap::eng $s s], [ircap::eng $l F]: $why"}
                lset rows $i $j $v
            }
            dict set x tables $tn $rows
        }
        if {[dict size [dict get $x tables]]} {lappend out $x}
    }
    return $out
}

# Write the Liberty of claimed arcs at a corner (timing::build_library: the
# kit Liberty's header and pins, ircap's input capacitances from pincap
# rows, max_capacitance the last load of each cell's index): {handle file}.
proc ircap::kitarcs::write_library {name corner arcs pinrows file} {
    set pc {}
    dict for {k v} [ircap::timing::pin_caps $pinrows] {
        if {[lindex $k 0] eq $corner} {dict set pc [lrange $k 1 2] $v}
    }
    set cmax {}
    foreach a $arcs {
        set c [dict get $a cell]
        set l [lindex [dict get $a index_2] end]
        if {![dict exists $cmax $c] || $l > [dict get $cmax $c]} {dict set cmax $c $l}
    }
    set h [ircap::timing::build_library $name $corner $arcs $pc $cmax]
    ircap::liberty::write $file $h
    return [list $h $file]
}

# Yosys reads a library of the shipped cells, and no other, and maps a
# design that instantiates each of them (templates/timing_kit_design.v,
# timing_kit_yosys.ys): a cell the library leaves out is Yosys's error,
# never a cell the kit's Liberty lends.  Returns {log cells}.
proc ircap::kitarcs::yosys_map {lib dir} {
    set fill [dict create LIBERTY $lib]
    foreach {k c} {FA fa_1 MUX2I mux2i_1 A2BB2O a2bb2o_1 CLKBUF clkbuf_8 EBUFN ebufn_2} {dict set fill $k sky130_fd_sc_hd__$c}
    lassign [ircap::tools::yosys_map timing_kit_design.v timing_kit_yosys.ys $fill $dir "mapping with $lib"] log - cells
    return [list $log $cells]
}

# An arc with each table's entries cut to its n largest loads.
proc ircap::kitarcs::big_arcs {n a} {
    dict for {tn t} [dict get $a tables] {
        if {![dict exists $t entries]} continue
        set E [dict get $t entries]
        set big [lrange [lsort -real -unique -decreasing [lmap e $E {lindex $e 3}]] 0 [expr {$n - 1}]]
        dict set a tables $tn entries [lmap e $E {expr {[lindex $e 3] in $big ? $e : [continue]}}]
    }
    return $a
}

# A store (arcfind::keep's shape, head only) of samples of every state
# made elsewhere (drivewave::measure): vals by the first state, states,
# senses_of; with_rule then makes the states one.
proc ircap::kitarcs::store_of {samples} {
    set store {}
    foreach s $samples {
        set k [ircap::arcfind::vkey $s [ircap::arcfind::pkey [dict get $s slew] [dict get $s load]]]
        ircap::arcfind::add_state store head $k [dict get $s state] [dict get $s value]
        if {![dict exists $store head vals $k]} {ircap::arcfind::add_value store head $k [dict get $s value]}
    }
    return $store
}
