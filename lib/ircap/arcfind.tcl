# arcfind.tcl -- qa_compare -liberty ... -timing: every table of a user's
# timing groups against ircap's own runs at the library's own index points.
# Each point of a table is simulated there (char_timing's fixtures through
# timing::cell_job), never interpolated from ircap's grid, so the only
# differences left are the library's own.  This file reads the arcs and
# measures them under the conditions the causes need; arcjudge.tcl judges
# each table and names its causes, arcreport.tcl writes the findings and
# the corrected tables.

namespace eval ircap::arcfind {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # Thresholds (percent of the swing) a table may have been made with
    # when it disagrees with the library's own (issue 15): the delay's
    # input = output threshold, and the transition's lower/upper pair.
    variable delay_pcts {30 40 50 60 70}
    variable slew_pcts {{10 90} {20 80} {30 70}}
    # capacitive_load_unit applied wrongly to index_2: the load axis off
    # by the pf/ff factor
    variable load_factor 1000.0
    # runs again with the gaps doubled when a level is out of the window
    variable window_retries 2
    # drives from the probe, {corner view cell} -> drive, so that a second
    # stage does not probe again
    variable drives {}
    # the store of the last audit's first stage (measure): what the kit I/O
    # report judges again under the kit's disable convention
    variable last_store {}
}

proc ircap::arcfind::opt {d key default} {
    expr {[dict exists $d $key] ? [dict get $d $key] : $default}
}
proc ircap::arcfind::pkey {s l} {format "%.6g %.6g" $s $l}

# ---------------------------------------------------------------- the library's arcs

# The timing groups of the cells' output pins in a library, each
#   {cell out pin type sense group k tables {name table}}
# (group: the place of the timing group in its pin, counted from 1, by which
# the corrected text finds it).  Only the four NLDM tables are read.
proc ircap::arcfind::library_arcs {h cells} {
    variable tables
    set tpls [dict get [ircap::liberty::header $h] templates]
    set out {}
    foreach cell $cells {
        if {![ircap::liberty::has_cell $h $cell]} continue
        dict for {pn p} [dict get [ircap::liberty::cell $h $cell] pins] {
            set k 0
            foreach t [dict get $p timing] {
                incr k
                set a [dict create cell $cell out $pn pin [opt $t related_pin ""] group $k \
                    type [opt $t timing_type combinational] sense [opt $t timing_sense ""] tables {}]
                foreach tn $tables {
                    if {[dict exists $t tables $tn]} {
                        dict set a tables $tn [table_of [dict get $t tables $tn] $tpls "$cell/$pn $tn"]
                    }
                }
                lappend out [place $a]
            }
        }
    }
    # each group's siblings' senses (a non-unate input written as one
    # group a sense: arcjudge::judge_arc judges the pin's senses together)
    set by {}
    foreach a $out {dict lappend by [lmap x {cell out pin type} {dict get $a $x}] [dict get $a sense]}
    return [lmap a $out {dict set a pin_senses [dict get $by [lmap x {cell out pin type} {dict get $a $x}]]}]
}

# The role of a template variable: slew or load (the only two ircap times).
proc ircap::arcfind::role {var what} {
    switch -- $var {
        input_net_transition {return slew}
        total_output_net_capacitance {return load}
    }
    ircap::fail qa_compare "$what: table variable '$var' is not one ircap measures (input_net_transition, total_output_net_capacitance)"
}

# A table as points: {shape 2d|1d|scalar template T n1 n2 entries
# {{i j slew load value} ...}} (i, j: the value's place in the table; a
# 1-D table's missing axis and a scalar's points are filled by place).
proc ircap::arcfind::table_of {d tpls what} {
    set vals [dict get $d values]
    set tpl [dict get $d template]
    set roles {}
    foreach i {1 2} {
        if {[dict exists $tpls $tpl variable_$i]} {lappend roles [role [dict get $tpls $tpl variable_$i] $what]}
    }
    set i1 [opt $d index_1 {}]
    set i2 [opt $d index_2 {}]
    set t [dict create template $tpl n1 [llength $i1] n2 [llength $i2] roles $roles entries {}]
    # how a replacement is written: this table's own template and indices
    dict set t write [dict create template $tpl n1 [llength $i1] n2 [llength $i2] roles $roles]
    if {![llength $i1]} {
        if {[llength [join $vals]] != 1} {ircap::fail qa_compare "$what: a table with no index must hold one value"}
        return [dict merge $t [dict create shape scalar value [lindex $vals 0 0]]]
    }
    set n2 [expr {[llength $i2] ? [llength $i2] : 1}]
    if {[llength $vals] != [llength $i1] && !([llength $vals] == 1 && [llength [lindex $vals 0]] == [llength $i1] && $n2 == 1)} {
        ircap::fail qa_compare "$what: [llength $vals] rows of values for [llength $i1] points of index_1"
    }
    if {$n2 == 1} {
        # one-dimensional: one row over index_1
        set row [join $vals]
        set e {}
        foreach x $i1 v $row {lappend e [list 0 [llength $e] [lindex $roles 0] $x $v]}
        return [dict merge $t [dict create shape 1d raw $e]]
    }
    set e {}
    for {set i 0} {$i < [llength $i1]} {incr i} {
        set row [lindex $vals $i]
        if {[llength $row] != $n2} {ircap::fail qa_compare "$what: row [expr {$i + 1}] holds [llength $row] values for [llength $i2] points of index_2"}
        for {set j 0} {$j < $n2} {incr j} {
            set x [lindex $i1 $i]; set y [lindex $i2 $j]
            lassign [expr {[lindex $roles 0] eq "load" ? [list $y $x] : [list $x $y]}] s l
            lappend e [list $i $j $s $l [lindex $row $j]]
        }
    }
    return [dict merge $t [dict create shape 2d entries $e]]
}

# Points for the tables that have no full index: a scalar is compared at
# every point of the arc's first two-dimensional table (it stands for the
# table there); a 1-D table's other axis is the middle of that table's.
proc ircap::arcfind::place {a} {
    set like ""
    dict for {tn t} [dict get $a tables] {if {$like eq "" && [dict get $t shape] eq "2d"} {set like $tn}}
    dict for {tn t} [dict get $a tables] {
        set shape [dict get $t shape]
        if {$shape eq "2d"} continue
        if {$like eq ""} {
            dict set a tables $tn unplaced "no two-dimensional table in the arc to place it at"
            continue
        }
        set le [dict get $a tables $like entries]
        if {$shape eq "scalar"} {
            dict set a tables $tn entries [lmap e $le {lreplace $e 4 4 [dict get $t value]}]
            dict set a tables $tn like $like
            dict set a tables $tn write [dict get $a tables $like write]
            continue
        }
        set mid [lindex $le [expr {[llength $le] / 2}]]
        dict set a tables $tn entries [lmap r [dict get $t raw] {
            lassign $r i j role x v
            expr {$role eq "slew" ? [list $i $j $x [lindex $mid 3] $v] : [list $i $j [lindex $mid 2] $x $v]}
        }]
    }
    return $a
}

# The points {slew load} of some tables of a cell's arcs, once each.
# which: a list of {out pin type table} to take, or "" for every table.
proc ircap::arcfind::points {arcs cell {which ""}} {
    set seen {}
    set out {}
    foreach a $arcs {
        if {[dict get $a cell] ne $cell} continue
        dict for {tn t} [dict get $a tables] {
            if {$which ne "" && [list [dict get $a out] [dict get $a pin] [dict get $a type] $tn] ni $which} continue
            foreach e [dict get $t entries] {
                set k [pkey [lindex $e 2] [lindex $e 3]]
                if {[dict exists $seen $k]} continue
                dict set seen $k 1
                lappend out [lrange $e 2 3]
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- measurement

# A condition to measure a cell under: cond is its name in the store
# (head, slew:10/90, corner:ss, load:x1000, load:/1000), hd the header
# whose thresholds set ramps and levels, factor the load scale, extra the
# delay thresholds (fractions) also measured in the same run.
proc ircap::arcfind::request {cond cell corner hd points factor {extra {}} {out ""} {arcs {}}} {
    return [dict create cond $cond cell $cell corner $corner header $hd points $points factor $factor extra $extra \
        out $out arcs $arcs]
}

# The requests of a cell under a condition, one per output pin of its
# arcs (only the tables in which, "" every table): each runs its
# output's fixtures at its output's points; given tables, only the
# fixtures of their arcs (a second stage that looks for a disable table's
# cause need not run the enable and combinational fixtures again).  Together, every fixture ran
# at every point of the cell: an InOut pad's p2c points (24-240 fF) left
# its released pad short of its window (the pad's own capacitance is 10x
# the probe's intercept there), and its pad points (1-10 pF) put p2c's
# small driver into 10 pF.
proc ircap::arcfind::requests {cond cell corner hd arcs which factor {extra {}}} {
    set outs [lsort -unique [lmap a $arcs {expr {[dict get $a cell] eq $cell ? [dict get $a out] : [continue]}}]]
    set reqs {}
    foreach o $outs {
        set keys {}
        foreach a $arcs {
            if {[dict get $a cell] ne $cell || [dict get $a out] ne $o} continue
            foreach tn [dict keys [dict get $a tables]] {
                set k [list $o [dict get $a pin] [dict get $a type] $tn]
                if {$which eq "" || $k in $which} {lappend keys $k}
            }
        }
        if {![llength $keys]} continue
        set pts [points $arcs $cell $keys]
        set only [expr {$which eq "" ? {} : [lsort -unique [lmap k $keys {lrange $k 0 2}]]}]
        if {[llength $pts]} {
            lappend reqs [request $cond $cell $corner $hd $pts $factor $extra [expr {[llength $outs] > 1 ? $o : ""}] $only]
        }
    }
    return $reqs
}

# The probe's drive of cells at corners, probed once per session (one
# probe run per corner, all corners at once): by {corner cells} ->
# {corner {cell drive}}.
proc ircap::arcfind::drive_of {by view jobs} {
    variable drives
    set need {}
    dict for {corner cells} $by {
        foreach c $cells {if {![dict exists $drives [list $corner $view $c]]} {dict lappend need $corner $c}}
    }
    if {[dict size $need]} {
        # probe every needed cell at every needed corner (the probe is one run per corner)
        set cs [lsort -unique [concat {*}[dict values $need]]]
        set d [ircap::timing::drives $cs [dict keys $need] $view $jobs]
        dict for {corner dc} $d {dict for {c x} $dc {dict set drives [list $corner $view $c] $x}}
    }
    set out {}
    dict for {corner cells} $by {
        foreach c $cells {dict set out $corner $c [dict get $drives [list $corner $view $c]]}
    }
    return $out
}

# Run the requests (one ngspice per request) and add what they measured to
# the store: cond -> {vals {key value} errs {key message} senses {...}},
# key {cell out pin type table slew load} at the table's own point (a
# scaled load is stored under the point it stands for).
proc ircap::arcfind::measure {reqs view jobs {store {}}} {
    if {![llength $reqs]} {return $store}
    set by {}
    foreach r $reqs {dict lappend by [dict get $r corner] [dict get $r cell]}
    set drive [drive_of $by $view $jobs]
    # a request's points in parts when there are fewer requests than
    # workers (a pad's 42 points took 22 min in one process, 32 s a point:
    # the pull resistor's settling), at least 4 points a part; the tags
    # stay the request's, so keep reads every part the same way
    set parts [expr {max(1, (2 * $jobs + [llength $reqs] - 1) / [llength $reqs])}]
    set js {}
    foreach r $reqs {
        set pts {}
        set k 0
        foreach p [dict get $r points] {
            lassign $p s l
            lappend pts [list [incr k] $s [expr {$l * [dict get $r factor]}]]
        }
        set n [expr {min($parts, max(1, [llength $pts] / 4))}]
        set size [expr {([llength $pts] + $n - 1) / $n}]
        set cond [dict get $r cond]
        set opts [dict create header [dict get $r header] extra_levels [dict get $r extra]]
        if {[opt $r side ""] ne ""} {dict set opts side [dict get $r side]}
        set out [opt $r out ""]
        if {$out ne ""} {dict set opts outs [list $out]}
        if {[llength [opt $r arcs {}]]} {dict set opts arcs [dict get $r arcs]}
        for {set i 0} {$i < [llength $pts]} {incr i $size} {
            set sub audit-[string map {: - / _} $cond][expr {$out ne "" ? "-$out" : ""}][expr {$n > 1 ? "-p[expr {$i / $size}]" : ""}]
            set plan [list [dict get $r cell] [dict get $r corner] $view \
                [dict get $drive [dict get $r corner] [dict get $r cell]] [lrange $pts $i [expr {$i + $size - 1}]] $sub $opts]
            set j [ircap::timing::cell_job {*}$plan]
            dict set j id "[dict get $r cell] $cond[expr {$out ne "" ? " $out" : ""}][expr {$n > 1 ? " part [expr {$i / $size}]" : ""}]"
            dict set j audit $r
            dict set j plan $plan
            lappend js $j
        }
    }
    foreach j [run_watched $js $jobs] {
        set store [keep $store $j]
    }
    return $store
}

# A job with a level crossing (p<point>_f<fixture>_a..) that ngspice did
# not find before the run ended ("failed!" of a .meas line, "out of
# interval" of a .control meas).
proc ircap::arcfind::short_window {j} {
    return [expr {[llength [short_points $j]] > 0}]
}

# Run the audit's jobs; a point whose output never reached a level it
# measures inside its window ("out of interval": the window is planned
# from the drive probe, whose intercept can miss a pad's own capacitance by
# 5x: SG13G2's IOPadInOut4mA released pad fell with 7.7 ns where 4 ns was
# planned) runs again with its gaps doubled, at most twice; what is still
# out of interval then stays an error of its points.  Where every point
# of a job ran short, the job runs again whole (the same deck as before,
# so IRCAP_REUSE_RUNS reads it back); otherwise only the short points run
# again, split over the workers, and the job's other points keep their
# values (a retried point's values override its errors in keep/value).
# Measured: at typ, the InOut pads' second retry held 10-19 of 42 points,
# and a whole part at 4x gaps took over an hour in one process.
proc ircap::arcfind::run_watched {js jobs} {
    variable window_retries
    set done {}
    for {set k 0} {[llength $js]} {incr k} {
        set short {}
        foreach j [ircap::ngspice::run_all $js -jobs $jobs -label "qa_compare -timing[expr {$k ? " (window x[expr {1 << $k}])" : ""}]"] {
            set tags [short_points $j]
            if {![llength $tags] || $k >= $window_retries} {
                lappend done $j
            } else {
                lappend short [list $j $tags]
            }
        }
        set again {}
        set per [expr {max(1, $jobs / max(1, [llength $short]))}]
        foreach sj $short {
            lassign $sj j tags
            lassign [dict get $j plan] cell corner view drive pts sub opts
            dict set opts window [expr {2.0 * ([dict exists $opts window] ? [dict get $opts window] : 1.0)}]
            set w $sub-w[expr {1 << ($k + 1)}]
            # a deck names its points p1, p2 ... in the job's order
            set retry [lmap i $tags {lindex $pts [expr {$i - 1}]}]
            if {[llength $retry] == [llength $pts]} {
                lappend again [watched_job $j [list $cell $corner $view $drive $pts $w $opts] ""]
                continue
            }
            lappend done $j
            set n [expr {min($per, [llength $retry])}]
            set size [expr {([llength $retry] + $n - 1) / $n}]
            for {set i 0} {$i < [llength $retry]} {incr i $size} {
                set part [lrange $retry $i [expr {$i + $size - 1}]]
                lappend again [watched_job $j [list $cell $corner $view $drive $part $w-r[expr {$i / $size}] $opts] \
                    " retry [expr {$i / $size}]"]
            }
        }
        set js $again
    }
    return $done
}

# The positions (1 ...) in the job of those points (short_window).
proc ircap::arcfind::short_points {j} {
    set tags {}
    dict for {n msg} [dict get $j errors] {
        if {[regexp {^p(\d+)_f\d+_a} $n -> t] && [regexp {failed|out of interval} $msg]} {lappend tags $t}
    }
    return [lsort -integer -unique $tags]
}

# A job of run_watched's again: the plan's points under the job's audit.
proc ircap::arcfind::watched_job {j plan suffix} {
    return [dict merge [ircap::timing::cell_job {*}$plan] \
        [dict create id [dict get $j id]$suffix audit [dict get $j audit] plan $plan]]
}

# Collect a finished job into the store, at its own thresholds and (for
# the delay candidates it measured as extra levels) at each candidate's.
proc ircap::arcfind::keep {store j} {
    set r [dict get $j audit]
    set th [dict get $j th]
    set pts [dict get $r points]
    # the disable arcs read at the driver's gate (disable.tcl), where the
    # library names its gates: under gate:<cond>
    lassign [ircap::timing::gate_samples $j] gs ges
    foreach s $gs {
        lassign [lindex $pts [expr {[dict get $s tag] - 1}]] sl ld
        dict set store gate:[dict get $r cond] vals [vkey $s [pkey $sl $ld]] [dict get $s value]
    }
    foreach e $ges {
        lassign [lindex $pts [expr {[dict get $e tag] - 1}]] sl ld
        dict set store gate:[dict get $r cond] errs [list [dict get $e cell] [dict get $e pin] [pkey $sl $ld]] [dict get $e message]
    }
    set views [list [dict get $r cond] $th]
    foreach f [dict get $r extra] {
        set t2 $th
        foreach k {in_rise in_fall out_rise out_fall} {dict set t2 $k $f}
        lappend views delay:[format %g [expr {100 * $f}]] $t2
    }
    foreach {cond t} $views {
        lassign [ircap::timing::collect [dict set j th $t] 1] raw senses errors
        # each state's value kept (the side-input study of a report), the
        # states' values made one by the job's side rule
        foreach s $raw {
            lassign [lindex $pts [expr {[dict get $s tag] - 1}]] sl ld
            add_state store $cond [vkey $s [pkey $sl $ld]] [dict get $s state] [dict get $s value]
        }
        foreach s [ircap::timing::side_reduce $raw [dict get $j side]] {
            lassign [lindex $pts [expr {[dict get $s tag] - 1}]] sl ld
            add_value store $cond [vkey $s [pkey $sl $ld]] [dict get $s value]
        }
        foreach e $errors {
            lassign [lindex $pts [expr {[dict get $e tag] - 1}]] sl ld
            dict set store $cond errs [list [dict get $e cell] [dict get $e pin] [pkey $sl $ld]] [dict get $e message]
        }
        if {$cond eq "head"} {
            set had [expr {[dict exists $store head senses] ? [dict get $store head senses] : {}}]
            dict set store head senses [concat $had $senses]
        }
    }
    return $store
}

# One state's value added to a store under a condition's states (the
# side-input study; kitarcs::with_rule makes them one).
proc ircap::arcfind::add_state {storeVar cond k state value} {
    upvar 1 $storeVar store
    set had [expr {[dict exists $store $cond states $k] ? [dict get $store $cond states $k] : {}}]
    dict set store $cond states $k [linsert $had end [list $state $value]]
}

# A value set in a store under a condition, its sense added to those
# measured of its arc (senses_of, which senses_for reads).
proc ircap::arcfind::add_value {storeVar cond k value} {
    upvar 1 $storeVar store
    dict set store $cond vals $k $value
    set ak [lrange $k 0 3]
    set had [expr {[dict exists $store $cond senses_of $ak] ? [dict get $store $cond senses_of $ak] : {}}]
    if {[lindex $k 6] ni $had} {dict set store $cond senses_of $ak [lsort [concat $had [list [lindex $k 6]]]]}
}

# A store's key of a sample at a point: {cell out pin type table point
# sense} (sense "" where the sample has none: the gate convention's).
proc ircap::arcfind::vkey {s pk} {
    list [dict get $s cell] [dict get $s out] [dict get $s pin] [dict get $s type] [dict get $s table] $pk \
        [opt $s sense ""]
}

# The senses a store's values of an arc's table come under: the library's
# where it was measured; both of a non_unate group (the larger value
# taken, value); the one measured where that is all there is (a sense
# the library has wrong is judged by arcjudge::measured_sense, the
# values are still compared); "" (a value with no sense).
proc ircap::arcfind::senses_for {store cond a} {
    set ak [lmap x {cell out pin type} {dict get $a $x}]
    set ms [expr {[dict exists $store $cond senses_of $ak] ? [dict get $store $cond senses_of $ak] : {}}]
    set ls [dict get $a sense]
    if {$ls in $ms} {return [list $ls]}
    if {$ls eq "non_unate" && [llength $ms] == 2} {return $ms}
    if {[llength $ms] == 1} {return $ms}
    return {""}
}

# The measured value of a table name at a point under a condition, or
# {} with the reason as the second element when there is none.
proc ircap::arcfind::value {store cond a tn s l} {
    set pk [pkey $s $l]
    set vs {}
    foreach sn [senses_for $store $cond $a] {
        set k [list [dict get $a cell] [dict get $a out] [dict get $a pin] [dict get $a type] $tn $pk $sn]
        if {[dict exists $store $cond vals $k]} {lappend vs [dict get $store $cond vals $k]}
    }
    if {[llength $vs]} {return [list [tcl::mathfunc::max {*}$vs] ""]}
    set ek [list [dict get $a cell] [dict get $a pin] $pk]
    if {[dict exists $store $cond errs $ek]} {return [list "" [dict get $store $cond errs $ek]]}
    return [list "" "not measured under $cond"]
}

# ---------------------------------------------------------------- the audit

# Audit the timing groups of cells in a library at a corner.  Stage 1 runs
# the library's own thresholds at its corner (the delay candidates as
# extra levels of the same run).  Tables no cause explains then get, at
# their own points only, stage 2: the load axis scaled the way the
# library/ircap ratio trends along it; and stage 3: the other slew
# thresholds and the other corners of the kit.  Returns the arc findings
# (arcjudge::judge_arc).
proc ircap::arcfind::audit {libfile corner view cells jobs} {
    variable delay_pcts
    set h [ircap::cell::liberty_handle $libfile]
    set hd [ircap::liberty::header $h]
    # a cell that is not defined has no netlist to time: its arcs are
    # findings "not measured", never judged
    set arcs {}
    set undefined {}
    foreach a [library_arcs $h $cells] {
        if {[info exists ::ircap::cell::cells([dict get $a cell])]} {lappend arcs $a; continue}
        lappend undefined [ircap::arcjudge::unmeasured $a \
            "cell '[dict get $a cell]' is not defined, so there is no netlist to time (define_cell)"]
    }
    if {![llength $arcs]} {return $undefined}
    set extra [lmap p $delay_pcts {expr {$p / 100.0}}]
    set reqs {}
    foreach cell [lsort -unique [lmap a $arcs {dict get $a cell}]] {
        lappend reqs {*}[requests head $cell $corner $hd $arcs "" 1.0 $extra]
    }
    ircap::progress "qa_compare -timing: [llength $arcs] arcs in [llength $reqs] requests (a cell's output each) at the library's points"
    set store [measure $reqs $view $jobs]
    set found [lmap a $arcs {ircap::arcjudge::judge_arc $a $store}]
    variable last_store $store
    foreach {stage what} {load_axis "the load axis scaled" thresholds_corners "other slew thresholds and corners"} {
        set reqs [$stage $arcs $found $hd $corner]
        if {![llength $reqs]} continue
        ircap::progress "qa_compare -timing: [llength $reqs] runs ($what) for the tables no cause explains yet"
        set store [measure $reqs $view $jobs $store]
        set found [lmap a $arcs {ircap::arcjudge::judge_arc $a $store}]
    }
    return [concat $found $undefined]
}

# The unexplained tables of each cell: {cell {{out pin type table} ...}};
# with a load direction, only those whose library/ircap ratio trends that
# way along the load axis.
proc ircap::arcfind::unexplained {arcs found {trend ""}} {
    set want {}
    foreach a $arcs f $found {
        dict for {tn tf} [dict get $f tables] {
            if {![dict get $tf unexplained]} continue
            if {$trend ne "" && [dict get $tf trend] ne $trend} continue
            dict lappend want [dict get $a cell] [list [dict get $a out] [dict get $a pin] [dict get $a type] $tn]
        }
    }
    return $want
}

# Stage 3: the other slew-threshold pairs and the other corners, each
# only where it can explain the table: a table slower than ircap
# (library/ircap above 1) is tried at the slow corners (ss), a faster one
# at the fast corners (ff); a transition table larger than ircap's at the
# wider threshold pairs (its edge measured over more of the swing),
# a smaller one at the narrower; a delay table at every pair (the
# thresholds set its input ramp, either way).
proc ircap::arcfind::thresholds_corners {arcs found hd corner} {
    variable slew_pcts
    set th [ircap::timing::thresholds $hd]
    set width [expr {[dict get $th hi_rise] - [dict get $th lo_rise]}]
    set want {}
    foreach a $arcs f $found {
        set cell [dict get $a cell]
        dict for {tn tf} [dict get $f tables] {
            if {![dict get $tf unexplained]} continue
            set key [list [dict get $a out] [dict get $a pin] [dict get $a type] $tn]
            set slow [expr {[dict get $tf ratio] > 1}]
            foreach pair $slew_pcts {
                lassign $pair lo hi
                set w [expr {($hi - $lo) / 100.0}]
                if {abs($w - $width) < 1e-9} continue
                if {[ircap::arcjudge::kind $tn] eq "transition" && ($w > $width) != $slow} continue
                dict lappend want [list $cell slew:$lo/$hi] $key
            }
            foreach c [ircap::kit::corners [dict get [ircap::cell::get $cell] kit]] {
                if {$c eq $corner || ($slow && [string match f* $c]) || (!$slow && [string match s* $c])} continue
                dict lappend want [list $cell corner:$c] $key
            }
        }
    }
    set reqs {}
    dict for {k keys} $want {
        lassign $k cell cond
        if {[string match corner:* $cond]} {
            lappend reqs {*}[requests $cond $cell [string range $cond 7 end] $hd $arcs $keys 1.0]
            continue
        }
        lassign [split [string range $cond 5 end] /] lo hi
        set h2 $hd
        foreach e {rise fall} {
            dict set h2 slew_lower_threshold_pct_$e $lo
            dict set h2 slew_upper_threshold_pct_$e $hi
        }
        lappend reqs {*}[requests $cond $cell $corner $h2 $arcs $keys 1.0]
    }
    return $reqs
}

# Stage 2: the load axis 1000x the other way: a library/ircap ratio that
# grows along the load axis says the table was made at larger loads than
# index_2 states (x1000), one that falls, at smaller (/1000).
proc ircap::arcfind::load_axis {arcs found hd corner} {
    variable load_factor
    set reqs {}
    foreach {cond f} [list load:x1000 $load_factor load:/1000 [expr {1.0 / $load_factor}]] {
        dict for {cell keys} [unexplained $arcs $found $cond] {
            lappend reqs {*}[requests $cond $cell $corner $hd $arcs $keys $f]
        }
    }
    return $reqs
}
