# kitio.tcl -- a kit's I/O pads against the kit's own I/O Liberty: the
# conventions a pin's value can be read with (which states it averages,
# which window of the transient), the kit's values and ranges, and the
# comparison per pin, corner and netlist that scripts/report_kit_io.tcl
# and the tests print (docs/KIT_IO.md); what ircap does not claim of them
# (claims.tcl): the pins left out of the corrected Liberty, the report's
# lines on them.
#
# A pin's rows come from char_pincap -states every at each input
# transition of the pin's own table index: one row per state of the other
# inputs, sense_kind "static" where the pin toggles no output.

namespace eval ircap::kitio {
    # the state sets a pin's value may average
    #   sensitising  the states where the pin toggles an output
    #   every        every state of the other inputs (as a characteriser
    #                that measures all vectors)
    #   static       the states where it toggles none (a driver disabled)
    variable state_sets {sensitising every static}
    variable windows {ramp settle}
    # how the states' values make the pin's: their mean, or the least or
    # largest (a characteriser that keeps one vector's value)
    variable aggregates {mean min max}
    # the way that reproduces the kit's core pins at every transition
    # (reports/kit_io_sg13g2.txt section 2: median 6.4-6.8 % at typ over
    # the seven transitions of the pins' own index, the least worst of the
    # 18 ways): every state, the least, the whole charge (settle window);
    # the input transition index used with it (the settle window barely
    # moves with it)
    variable convention {every min settle 3}
}

# The rows of a state set.  static falls back to every state where the
# pin has no static state (an input pad, an output pad's only input).
proc ircap::kitio::select {rows states} {
    set ok [lmap r $rows {expr {[dict get $r status] eq "ok" ? $r : [continue]}}]
    switch -- $states {
        every {return $ok}
        sensitising {return [lmap r $ok {expr {[dict get $r sense_kind] ne "static" ? $r : [continue]}}]}
        static {
            set s [lmap r $ok {expr {[dict get $r sense_kind] eq "static" ? $r : [continue]}}]
            return [expr {[llength $s] ? $s : $ok}]
        }
    }
    ircap::fail kitio "unknown state set '$states', expected one of: [join $ircap::kitio::state_sets {, }]"
}

# {rise fall} of a pin's rows: over a state set, a window's values made
# one by an aggregate (mean, min, max); "" when no row is ok.
proc ircap::kitio::value {rows states window {agg mean}} {
    set sel [select $rows $states]
    if {![llength $sel]} {return ""}
    set out {}
    foreach e {rise fall} {
        set vs [lmap x $sel {dict get $x ${e}_$window}]
        switch -- $agg {
            mean {lappend out [expr {[tcl::mathop::+ {*}$vs] / [llength $vs]}]}
            min {lappend out [tcl::mathfunc::min {*}$vs]}
            max {lappend out [tcl::mathfunc::max {*}$vs]}
            default {ircap::fail kitio "unknown aggregate '$agg', expected one of: [join $ircap::kitio::aggregates {, }]"}
        }
    }
    return $out
}

# The kit's values of a pin at a corner: a dict rise fall, and where the
# kit gives them rise_range fall_range {lo hi}.
proc ircap::kitio::reference {cell pin corner} {
    set c [ircap::cell::get $cell]
    set h [ircap::kit::liberty [dict get $c kit] $corner [dict get $c library]]
    set p [ircap::liberty::pin $h [dict get $c libcell] $pin]
    set out {}
    foreach e {rise fall} {
        set v [expr {[dict exists $p ${e}_capacitance] ? [dict get $p ${e}_capacitance] : [dict get $p capacitance]}]
        dict set out $e $v
        if {[dict exists $p ${e}_capacitance_range]} {dict set out ${e}_range [dict get $p ${e}_capacitance_range]}
    }
    return $out
}

# char_pincap rows grouped: {cell pin corner netlist} -> {slew -> rows}.
proc ircap::kitio::group {rows} {
    set g {}
    foreach r $rows {
        set k [list [dict get $r cell] [dict get $r pin] [dict get $r corner] [dict get $r netlist]]
        set s [format %.6g [dict get $r slew]]
        if {[dict exists $g $k $s]} {
            dict set g $k $s [concat [dict get $g $k $s] [list $r]]
        } else {
            dict set g $k $s [list $r]
        }
    }
    return $g
}

# One pin read with a convention {states aggregate window slew}, slew an
# index into the pin's transitions (sorted): a dict with the value pair,
# the kit's, the errors, and two readings of the kit's _range for each
# edge with their ends' errors: over the transitions (range) and over the
# states at the chosen transition (srange).
proc ircap::kitio::pin_result {cell pin corner byslew conv} {
    lassign $conv states agg window si
    set slews [lsort -real [dict keys $byslew]]
    set ref [reference $cell $pin $corner]
    set d [dict create cell $cell pin $pin corner $corner ref $ref status ok]
    set vals {}
    foreach s $slews {
        set v [value [dict get $byslew $s] $states $window $agg]
        if {$v eq ""} {
            set bad [lindex [dict get $byslew $s] 0]
            return [dict merge $d [dict create status error message [dict get $bad message]]]
        }
        lappend vals $v
    }
    set k [expr {min($si, [llength $vals] - 1)}]
    set v [lindex $vals $k]
    dict set d slew [lindex $slews $k]
    # the spread over the selected states at that transition
    set sel [select [dict get $byslew [lindex $slews $k]] $states]
    foreach e {rise fall} k {0 1} {
        dict set d $e [lindex $v $k]
        dict set d err_$e [ircap::relerr [lindex $v $k] [dict get $ref $e]]
        set col [lmap x $vals {lindex $x $k}]
        dict set d ${e}_range [list [tcl::mathfunc::min {*}$col] [tcl::mathfunc::max {*}$col]]
        set sv [lmap x $sel {dict get $x ${e}_$window}]
        dict set d ${e}_srange [list [tcl::mathfunc::min {*}$sv] [tcl::mathfunc::max {*}$sv]]
        if {[dict exists $ref ${e}_range]} {
            lassign [dict get $ref ${e}_range] lo hi
            foreach rk {range srange} {
                lassign [dict get $d ${e}_$rk] mlo mhi
                dict set d err_${e}_$rk [list [ircap::relerr $mlo $lo] [ircap::relerr $mhi $hi]]
            }
        }
    }
    return $d
}

# Median and worst |error| of a list of pin results, over rise and fall;
# which: "" all pins, or a class of pin_class (core, pad).
proc ircap::kitio::stats {results {which ""}} {
    set errs {}
    set failed 0
    foreach d $results {
        if {$which ne "" && [pin_class [dict get $d cell] [dict get $d pin]] ne $which} continue
        if {[dict get $d status] ne "ok"} {incr failed; continue}
        lappend errs [expr {abs([dict get $d err_rise])}] [expr {abs([dict get $d err_fall])}]
    }
    if {![llength $errs]} {return [list 0 "" "" $failed]}
    return [list [llength $errs] [ircap::median $errs] [ircap::maxabs $errs] $failed]
}

# The items of a kit gate's per-pin worst term (claims::pin_gate) from pin
# results: {view_key cell pin value class}, keyed {kit library corner
# view}, value the larger |error| of the pin's two edges, "" where its run
# failed; class its pin_class (claims.tcl leaves the pads' pins out by it).
proc ircap::kitio::pin_items {results kit library view} {
    lmap d $results {
        set v [expr {[dict get $d status] eq "ok" ? max(abs([dict get $d err_rise]), abs([dict get $d err_fall])) : ""}]
        list [list $kit $library [dict get $d corner] $view] [dict get $d cell] [dict get $d pin] $v \
            [pin_class [dict get $d cell] [dict get $d pin]]
    }
}

# Median |error| of the ends of the ranges (kind range or srange) over a
# list of pin results, a class of pin_class ("" all).
proc ircap::kitio::range_stats {results kind {which ""}} {
    set errs {}
    foreach d $results {
        if {$which ne "" && [pin_class [dict get $d cell] [dict get $d pin]] ne $which} continue
        if {[dict get $d status] ne "ok"} continue
        foreach e {rise fall} {
            if {![dict exists $d err_${e}_$kind]} continue
            foreach x [dict get $d err_${e}_$kind] {lappend errs [expr {abs($x)}]}
        }
    }
    if {![llength $errs]} {return ""}
    return [ircap::median $errs]
}

# The kit's timing tables against ircap at the kit's own index points,
# the library's own thresholds and corner (stage 1 of the audit,
# arcfind::audit, without the runs that look for causes): the judged arcs.
# grid "sub": each table at the first, middle and last of its input
# transitions and of its loads only (9 of the kit's 42 points): the whole
# grid of the ten pads at one corner is hours of runs (the InOut pads'
# released outputs need their windows doubled twice), so the report takes
# the whole grid at typ, where it looks for causes, and this sub-grid at
# slow and fast.
proc ircap::kitio::arc_compare {libfile corner view cells jobs {grid all}} {
    set h [ircap::cell::liberty_handle $libfile]
    set hd [ircap::liberty::header $h]
    set arcs [ircap::arcfind::library_arcs $h $cells]
    if {$grid eq "sub"} {set arcs [lmap a $arcs {subgrid $a}]}
    set reqs {}
    foreach cell [lsort -unique [lmap a $arcs {dict get $a cell}]] {
        lappend reqs {*}[ircap::arcfind::requests head $cell $corner $hd $arcs "" 1.0]
    }
    ircap::progress "kitio: [llength $arcs] arcs in [llength $reqs] requests (a cell's output each) at the kit's points, $corner"
    return [judge_both $arcs [ircap::arcfind::measure $reqs $view $jobs]]
}

# The arcs judged under both disable conventions: {ircap found kit found}
# (ircap: the released output through the output threshold; kit: the
# driver turning off as the kit's library times it, disable.tcl: sg13g2_io's
# gate at half swing, its transition written as the delay).
proc ircap::kitio::judge_both {arcs store} {
    set ks [kit_store $store]
    return [dict create ircap [lmap a $arcs {ircap::arcjudge::judge_arc $a $store}] \
        kit [lmap a $arcs {ircap::arcjudge::judge_arc $a $ks}]]
}

# A store whose three_state_disable values under head are those of the
# driver-gate convention (gate:head); a disable point without one is left
# unmeasured (its error, where the gate's run gave one, named).
proc ircap::kitio::kit_store {store} {
    if {![dict exists $store head vals]} {return $store}
    set gv [expr {[dict exists $store gate:head vals] ? [dict get $store gate:head vals] : {}}]
    set vals {}
    dict for {k v} [dict get $store head vals] {
        if {[lindex $k 3] ne "three_state_disable"} {dict set vals $k $v; continue}
        # the gate's values have no sense of their own (arcfind::vkey)
        set gk [lreplace $k 6 6 ""]
        if {[dict exists $gv $gk]} {dict set vals $k [dict get $gv $gk]}
    }
    dict set store head vals $vals
    if {[dict exists $store gate:head errs]} {
        dict for {k m} [dict get $store gate:head errs] {dict set store head errs $k $m}
    }
    return $store
}

# An arc with each table's entries at the first, middle and last of its
# index_1 and of its index_2 values only.
proc ircap::kitio::subgrid {a} {
    dict for {tn t} [dict get $a tables] {
        set keep [subgrid_keep [dict get $t entries]]
        dict set t entries [lmap e [dict get $t entries] {expr {[on_subgrid $keep $e] ? $e : [continue]}}]
        dict set a tables $tn $t
    }
    return $a
}

# The sub-grid's values of a table's entries: {2 slews 3 loads}, each the
# first, middle and last of its axis.
proc ircap::kitio::subgrid_keep {E} {
    set keep {}
    foreach i {2 3} {
        set vs [lsort -real -unique [lmap e $E {lindex $e $i}]]
        dict set keep $i [lsort -unique [list [lindex $vs 0] [lindex $vs [expr {[llength $vs] / 2}]] [lindex $vs end]]]
    }
    return $keep
}

proc ircap::kitio::on_subgrid {keep e} {
    expr {[lindex $e 2] in [dict get $keep 2] && [lindex $e 3] in [dict get $keep 3]}
}

# A judged arc with each table's points and errors cut to its sub-grid
# (subgrid's points), to set a whole-grid judgement beside a sub-grid one.
proc ircap::kitio::subgrid_judged {f} {
    dict for {tn t} [dict get $f tables] {
        if {[dict get $t status] ne "ok"} continue
        set keep [subgrid_keep [dict get $t entries]]
        set errs {}
        foreach e [dict get $t entries] x [dict get $t errs] {
            if {[on_subgrid $keep $e]} {lappend errs $x}
        }
        dict set f tables $tn errs $errs
    }
    return $f
}

# Per arc type and table: the |errors| of every point of the judged arcs,
# (library - ircap) / ircap: {{type table} {abs errors}}, and the tables
# that could not be judged.
proc ircap::kitio::arc_errors {found} {
    set by {}
    set bad {}
    foreach f $found {
        dict for {tn t} [dict get $f tables] {
            if {[dict get $t status] ne "ok"} {
                lappend bad "[dict get $f cell] [dict get $f pin]->[dict get $f out] [dict get $f type] $tn: [dict get $t message]"
                continue
            }
            foreach e [dict get $t errs] {dict lappend by [list [dict get $f type] $tn] [expr {abs($e)}]}
        }
    }
    return [list $by $bad]
}

# The library's tables that no measurement at their own index made, by
# the library alone (the signatures of arcjudge::made, without ircap's
# values): a transition table equal to its arc's delay table entry for
# entry, and a table flat along an axis.  Returns
# {{cell pin out type table why} ...}.
proc ircap::kitio::synthetic {arcs} {
    set out {}
    foreach a $arcs {
        dict for {tn t} [dict get $a tables] {
            if {[dict exists $t unplaced] || [dict get $t shape] ne "2d"} continue
            set E [dict get $t entries]
            set vals [lmap e $E {lindex $e 4}]
            set key [list [dict get $a cell] [dict get $a pin] [dict get $a out] [dict get $a type] $tn]
            if {[ircap::arcjudge::copied $a $tn $vals]} {
                lappend out [list {*}$key "equal to its [ircap::arcjudge::other $tn], entry for entry"]
            }
            foreach axis {2 3} name {"input transition" "load"} {
                if {[ircap::arcjudge::flat $E $vals $axis 1e-4]} {lappend out [list {*}$key "flat along $name (every line within 0.01 %)"]}
            }
        }
    }
    return $out
}

# The verdict on the kit's run as shipped (set_kit -fixes off, report_kit_io
# section 1): code and result as results::expected_failure gave them on
# char_pincap.  The repairs exist because that run fails; its cause (the
# error, or the first failed row's message) is what the report prints.  A
# run with no failure is an error: the report would otherwise print a
# repair that nothing shows to be needed.
proc ircap::kitio::shipped_verdict {code result what} {
    if {$code} {return $result}
    foreach r $result {
        if {[dict exists $r status] && [dict get $r status] ne "ok"} {return [dict get $r message]}
    }
    ircap::fail report_kit_io "$what as shipped (set_kit -fixes off) ran without an error (every one of its [llength $result] rows ok): the kit repairs' cause did not show"
}

# ---------------------------------------------------------------- what ircap claims
# claims.tcl names the models whose figure misses the specification's
# bound: their values go into no Liberty ircap writes.  For the kit's pads
# two entries count: a netlist view (sg13g2_io's extracted netlists) and a
# class of pins (the pads' pad pins, on the pad supply).  Every decision
# below asks claims::left_out, so an entry taken off the list puts the
# values back with no change here.

namespace eval ircap::kitio {
    # the specification's bound on the pads' pin capacitance against the
    # kit's Liberty (claims.tcl's entries say "median 10 %")
    variable bound 0.10
}

# A pin's class as claims.tcl keys pins: "pad" on the pad side (its supply
# domain is not the core's vdd: sg13g2_io's pad, on iovdd), else "core".
proc ircap::kitio::pin_class {cell pin} {
    expr {[ircap::cell::pin_node [ircap::cell::get $cell] $pin] eq "vdd" ? "core" : "pad"}
}

# The claims.tcl entries that leave out a pin's capacitance measured at a
# corner on a netlist view: {{kind key} ...}, empty when ircap claims it.
proc ircap::kitio::unclaimed {cell pin corner view} {
    set c [ircap::cell::get $cell]
    ircap::claims::pin_entries [dict get $c kit] [dict get $c library] $cell $pin $corner $view [pin_class $cell $pin]
}

# An audit's corrected Liberty (findings::corrected_text) in which every
# measured pin ircap does not claim keeps the library's capacitance as
# written, marked with claims.tcl's why: ircap's value goes into no
# Liberty, and no reader takes the library's value for one ircap stands
# behind (nor does OpenSTA fall back on the header's default pin
# capacitance, as it would for a pin with none).  A pin not measured stays
# as findings leaves it (not checked, as written).  Returns {text left},
# left {{cell pin whys} ...}.
proc ircap::kitio::corrected_text {libfile pins {timing {}}} {
    set keep {}
    set left {}
    foreach p $pins {
        if {[dict get $p measured]} {
            set out [unclaimed [dict get $p cell] [dict get $p pin] [dict get $p corner] [dict get $p netlist]]
            if {[llength $out]} {
                set whys [lmap o $out {ircap::claims::why {*}$o}]
                lappend left [list [dict get $p cell] [dict get $p pin] $whys]
                dict set p claim [join $whys "; "]
            }
        }
        lappend keep $p
    }
    return [list [ircap::findings::corrected_text $libfile $keep $timing] $left]
}

# The last audit's corrected Liberty (qa_compare -liberty), written with
# corrected_text: the list of pins left out.
proc ircap::kitio::write_corrected {file} {
    set last $ircap::qa::last
    if {![dict size $last]} {ircap::fail kitio "no audit yet: run qa_compare -liberty first"}
    ircap::check_output kitio file $file
    lassign [corrected_text [dict get $last liberty] [dict get $last pins] [dict get $last timing]] text left
    ircap::write_atomic $file $text kitio
    return $left
}

# What OpenSTA takes for some pins of a library (cells/pins as
# {cell/pin ...}): {{cell/pin farads ...} bad}, bad the log's warning and
# error lines.
proc ircap::kitio::sta_pin_caps {lib pins dir} {
    set text "read_liberty $lib\nset_cmd_units -capacitance fF\n"
    foreach cp $pins {
        append text "puts \"ircap_pincap $cp \[get_property \[get_lib_pins */$cp\] capacitance\]\"\n"
    }
    lassign [ircap::tools::run_sta $text $dir pin_caps -task "pin capacitances of $lib"] log bad
    set out {}
    foreach cp $pins {
        if {![regexp -line "^ircap_pincap [regsub -all {\W} $cp {\\&}] (\\S+)\$" $log -> v] || ![string is double -strict $v]} {
            ircap::fail kitio "OpenSTA gave no capacitance for $cp (log: [file join $dir pin_caps.log])"
        }
        dict set out $cp [expr {$v * [ircap::units::cap ff]}]
    }
    return [list $out $bad]
}

# The report's lines on the pin capacitances claims.tcl leaves out, each
# with the median that puts it there, then the accuracy gate over them
# (claims::gate: a claimed view meets the bound over its claimed pins; a
# left-out item that meets it makes the list stale).  summary: {corner
# view which} -> {n median worst failed}, which all, core or pad (stats).
proc ircap::kitio::claim_lines {summary kit library corners views} {
    variable bound
    set lines {}
    set items {}
    set classes {}
    foreach corner $corners {
        foreach view $views {
            set vkey [list $kit $library $corner $view]
            set vout [ircap::claims::left_out view $vkey]
            set claimed {}
            foreach class {core pad} {
                set pkey [list $kit $library $class]
                if {![ircap::claims::left_out pin $pkey]} {lappend claimed $class; continue}
                lassign [dict get $summary [list $corner $view $class]] n med
                lappend lines [left_line pin $pkey $corner $view $class $n $med]
                if {![dict exists $classes $class]} {dict set classes $class ""}
                set w [dict get $classes $class]
                if {$med ne "" && ($w eq "" || $med > $w)} {dict set classes $class $med}
            }
            if {$vout} {
                lassign [dict get $summary [list $corner $view all]] n med
                lappend lines [left_line view $vkey $corner $view all $n $med]
                lappend items [list view $vkey $med]
            } elseif {[llength $claimed]} {
                # a claimed view is judged over its claimed pins only
                set which [expr {[llength $claimed] == 2 ? "all" : [lindex $claimed 0]}]
                lappend items [list view $vkey [lindex [dict get $summary [list $corner $view $which]] 1]]
            }
        }
    }
    # a class stays left out while any corner or view misses: its worst
    dict for {class med} $classes {lappend items [list pin [list $kit $library $class] $med]}
    set g [ircap::claims::gate kitio_pincap $bound $items]
    return [concat $lines [dict get $g lines]]
}

proc ircap::kitio::left_line {kind key corner view class n med} {
    set e [ircap::claims::entry $kind $key]
    format "left out: %s %s  %s %s %s  pins x edges %3d  median |error| %s  bound %s" $kind [join $key /] \
        $corner $view $class $n [expr {$med eq "" ? "not measured" : [format %5.1f%% [expr {100 * $med}]]}] [lindex $e 3]
}

# The report's lines on the second methods against the transient that
# miss the methods' agreement bound (agree.tcl) or gave no value, pin by
# pin: worst {{cell pin corner} error}, bad {{cell pin corner} {msg ...}}
# (msg "state: cause"), both of one method.
proc ircap::kitio::miss_lines {meth worst bad corners} {
    set lines {}
    set M [string toupper $meth]
    foreach corner $corners {
        foreach pk [lsort [dict keys $worst]] {
            set e [dict get $worst $pk]
            if {[lindex $pk 2] ne $corner || abs($e) <= $ircap::agree::bound} continue
            lappend lines [format "%s miss %s %s/%s  %s / tran - 1 %+.1f%%  bound %g %%" $meth $corner [lindex $pk 0] [lindex $pk 1] \
                $M [expr {100 * $e}] [expr {100 * $ircap::agree::bound}]]
        }
        foreach pk [lsort [dict keys $bad]] {
            if {[lindex $pk 2] ne $corner} continue
            set msgs [dict get $bad $pk]
            lappend lines [format "%s miss %s %s/%s  no value: %d state%s failed, first %s" $meth $corner [lindex $pk 0] [lindex $pk 1] \
                [llength $msgs] [expr {[llength $msgs] > 1 ? "s" : ""}] [lindex $msgs 0]]
        }
    }
    return $lines
}
