# offgrid.tcl -- the off-grid check of char_timing's tables (bilinear
# lookup as OpenSTA against direct ngspice runs at the middle of every
# index interval), the bound it is judged by, the tables the Liberty leaves
# out where they miss it, and the index refined where a table misses it
# (char_timing -refine n).  The tables and the lookup
# are in nldm.tcl; the decks in timing.tcl.

namespace eval ircap::timing {
    # issues 8 and 17: |table - direct| / |direct| at every interval
    # middle of every table; a table beyond it is left out of the Liberty
    # (leave_out), a delay's floor only explains a miss (judge)
    variable offgrid_bound 0.05
}

# ---------------------------------------------------------------- points

# The linear middles of an axis' intervals.
proc ircap::timing::middles {axis} {
    lmap a [lrange $axis 0 end-1] b [lrange $axis 1 end] {expr {($a + $b) / 2.0}}
}

# Off-grid points of an index: the linear middle of every interval (where
# a bilinear table's error from a curved response is largest), crossed on
# both axes: {tag slew load}.  mode sample keeps the two diagonals.
proc ircap::timing::offgrid_points {ix mode} {
    set m1 [middles [dict get $ix index_1]]
    set m2 [middles [dict get $ix index_2]]
    set pts {}
    set k 0
    set n1 [llength $m1]; set n2 [llength $m2]
    for {set i 0} {$i < $n1} {incr i} {
        for {set j 0} {$j < $n2} {incr j} {
            if {$mode eq "sample"} {
                # the two diagonals of the grid of interval middles
                set on [expr {round(double($i) * ($n2 - 1) / max(1, $n1 - 1))}]
                set off [expr {$n2 - 1 - $on}]
                if {$j != $on && $j != $off} continue
            }
            lappend pts [list [list o [incr k]] [lindex $m1 $i] [lindex $m2 $j]]
        }
    }
    return $pts
}

# Where x lies on an axis (relative 1e-9): its position, else -1.
proc ircap::timing::index_of {axis x} {
    set i 0
    foreach v $axis {
        if {abs($v - $x) <= 1e-9 * abs($v)} {return $i}
        incr i
    }
    return -1
}

# ---------------------------------------------------------------- check

# Run a cell's fixtures at off-grid points (one ngspice per cell) and
# compare every measured delay and transition with the bilinear lookup of
# the cell's tables.  Returns rows
#   {cell corner pin out type table slew load table_value direct error
#    slope floor base judged ok}
# (error relative to the direct run, judged as judge says) and the failed
# points.
proc ircap::timing::offgrid {result cells mode {corner ""} {jobs ""}} {
    if {$corner eq ""} {set corner [lindex [dict keys [dict get $result libraries]] 0]}
    if {$jobs eq ""} {set jobs [ircap::ngspice::cores]}
    set pts {}
    foreach c $cells {dict set pts $c [offgrid_points [dict get $result indices $corner $c] $mode]}
    return [offgrid_check $result $corner $pts offgrid-$mode $jobs]
}

# The check of given points: pts {cell {{tag slew load} ...}}.
proc ircap::timing::offgrid_check {result corner pts subdir jobs} {
    set js {}
    set cells [dict keys [dict filter $pts script {k v} {llength $v}]]
    foreach c $cells {
        lappend js {*}[part_jobs $c $corner [dict get $result netlist] [dict get $result drive $corner $c] \
            [dict get $pts $c] $subdir [parts $jobs [llength $cells]]]
    }
    if {![llength $js]} {return {{} {}}}
    set done [ircap::ngspice::run_all $js -jobs $jobs -label "off-grid check"]
    set rows {}
    set failed {}
    foreach j $done {
        set cell [lindex [dict get $j id] 0]
        lassign [collect $j] samples senses errors
        lappend failed {*}$errors
        foreach s $samples {
            set a [find_arc [dict get $result arcs] $cell $corner [dict get $s out] [dict get $s pin] [dict get $s type] \
                [dict get $s sense]]
            set i1 [dict get $a index_1]; set i2 [dict get $a index_2]
            set rws [dict get $a tables [dict get $s table]]
            set x [dict get $s slew]; set y [dict get $s load]
            set tv [lookup $i1 $i2 $rws $x $y]
            set dv [dict get $s value]
            set rel [expr {$dv != 0 ? ($tv - $dv) / $dv : ($tv == $dv ? 0.0 : 1e300)}]
            lappend rows [judge [dict create cell $cell corner $corner pin [dict get $s pin] out [dict get $s out] \
                type [dict get $s type] sense [dict get $s sense] table [dict get $s table] slew $x load $y table_value $tv direct $dv \
                slope [lookup_slope $i1 $i2 $rws $x $y] error $rel]]
        }
    }
    return [list $rows $failed]
}

# A cell's points as jobs in parts, dealt in turn (a part gets small and
# large loads alike), at least 4 points a part: a round with fewer cells
# than workers still keeps them busy (a refinement round is often one
# cell).  A part's id is the cell's job id and "part k".
proc ircap::timing::part_jobs {c corner view drive pts subdir parts} {
    set n [expr {min($parts, max(1, [llength $pts] / 4))}]
    if {$n == 1} {return [list [cell_job $c $corner $view $drive $pts $subdir]]}
    set js {}
    for {set k 0} {$k < $n} {incr k} {
        set mine {}
        for {set i $k} {$i < [llength $pts]} {incr i $n} {lappend mine [lindex $pts $i]}
        set j [cell_job $c $corner $view $drive $mine $subdir-p$k]
        dict set j id "[dict get $j id] part $k"
        lappend js $j
    }
    return $js
}

# Parts a cell's points go in when ncells share the workers.
proc ircap::timing::parts {jobs ncells} {
    expr {max(1, (2 * $jobs + $ncells - 1) / max(1, $ncells))}
}

# An arc's key: a non-unate input's two arcs differ by their sense.
proc ircap::timing::arc_key {a} {
    return [lmap k {cell corner out pin type sense} {dict get $a $k}]
}

# The arc of a cell's output, input and type (and sense, where given: a
# non-unate input has one arc a sense).
proc ircap::timing::find_arc {arcs cell corner out pin type {sense ""}} {
    foreach a $arcs {
        if {[dict get $a cell] eq $cell && [dict get $a corner] eq $corner && [dict get $a out] eq $out
                && [dict get $a pin] eq $pin && [dict get $a type] eq $type
                && ($sense eq "" || [dict get $a sense] eq $sense)} {return $a}
    }
    ircap::fail char_timing "no arc $cell $pin->$out $type at $corner"
}

# The bilinear table's slope along the input transition at (x, y): the
# secant of the interval holding x, interpolated in y.
proc ircap::timing::lookup_slope {i1 i2 rows x y} {
    lassign [axis_pos $i1 $x] a -
    lassign [axis_pos $i2 $y] b fb
    set a1 [expr {$a + 1}]; set b1 [expr {$b + 1}]
    set d0 [expr {[lindex $rows $a1 $b] - [lindex $rows $a $b]}]
    set d1 [expr {[lindex $rows $a1 $b1] - [lindex $rows $a $b1]}]
    return [expr {((1 - $fb) * $d0 + $fb * $d1) / double([lindex $i1 $a1] - [lindex $i1 $a])}]
}

# A row of the check judged: judged = (table - direct) / |direct|, ok when
# |judged| <= offgrid_bound: the bound holds on every off-grid value.
# floor and floored only explain a delay's miss, they pass nothing: floor
# = s |dd/ds| delay_floor / offgrid_bound (s the input transition, dd/ds
# the table's slope along it) is the delay change an input transition
# delay_floor off would make, floored the error against max(|direct|,
# floor).  Where the delay crosses zero (an enable whose output leaves
# during a slow input edge) the relative error has no bound: such a value
# misses, and its table is left out of the Liberty (leave_out).  A
# direct or table value (or, for a delay, the transition or slope) that
# is not a finite number is an error: the check cannot judge it.
proc ircap::timing::judge {row} {
    variable offgrid_bound
    set d [dict get $row direct]
    set delay [string match cell_* [dict get $row table]]
    # a value that is not a finite number is an error, never a pass
    foreach k [expr {$delay ? {direct table_value slew slope} : {direct table_value}}] {
        if {![ircap::is_finite [figure $row $k]]} {
            ircap::fail char_timing "off-grid check: [dict get $row table] at ([figure $row slew], [figure $row load]):\
                $k '[figure $row $k]' is not a finite number"
        }
    }
    set floor 0.0
    if {$delay} {
        set floor [expr {[ircap::findings::tol delay_floor] / $offgrid_bound * [dict get $row slew] * abs([dict get $row slope])}]
    }
    set diff [expr {[dict get $row table_value] - $d}]
    set j [rel $diff [expr {abs($d)}]]
    return [dict merge $row [dict create floor $floor floored [rel $diff [expr {max(abs($d), $floor)}]] \
        base [expr {abs($d)}] judged $j ok [expr {abs($j) <= $offgrid_bound}]]]
}

# The check's rows (judge) judged whole: every row within the bound (its
# ok), at least one row, and no point that failed to run (failed, the
# check's second result).  Returns {ok 0|1 tables N worst {delay ROW
# transition ROW} failed {{key why} ...}}: tables the number of tables
# judged, worst the row of largest |judged| of each kind (the first of
# equals; absent where no row of the kind), key {cell corner out pin type
# sense table slew load} of each row that misses or was not judged.
proc ircap::timing::offgrid_verdict {rows failed} {
    variable offgrid_bound
    set tables {}; set worst {}; set out {}
    foreach r $rows {
        set key [lmap k {cell corner out pin type sense table slew load} {figure $r $k}]
        set j [figure $r judged]
        if {![ircap::is_finite $j] || [figure $r ok] ni {0 1}} {
            lappend out [list $key "not judged ('$j')"]
            continue
        }
        dict set tables [lrange $key 0 6] 1
        set kind [expr {[string match cell_* [lindex $key 6]] ? "delay" : "transition"}]
        if {![dict exists $worst $kind] || abs($j) > abs([dict get $worst $kind judged])} {dict set worst $kind $r}
        if {![dict get $r ok]} {lappend out [list $key [format "%+.2f %% (bound %g %%)" [expr {100 * $j}] \
            [expr {100 * $offgrid_bound}]]]}
    }
    foreach f $failed {lappend out [list {} "a point failed to run: [figure $f message]"]}
    if {![llength $rows]} {lappend out [list {} "nothing judged"]}
    return [dict create ok [expr {![llength $out]}] tables [dict size $tables] worst $worst failed $out]
}

# diff / base, a difference from a zero base as large as a double goes.
proc ircap::timing::rel {diff base} {
    expr {$base > 0 ? $diff / $base : ($diff == 0 ? 0.0 : 1e300)}
}

# The worst row of every table of the rows (largest |judged|):
# {{cell corner out pin type table} row}.
proc ircap::timing::table_worst {rows} {
    set worst {}
    foreach r $rows {
        set k [lmap x {cell corner out pin type sense table} {dict get $r $x}]
        if {![dict exists $worst $k] || abs([dict get $r judged]) > abs([dict get $worst $k judged])} {
            dict set worst $k $r
        }
    }
    return $worst
}

# The tables the Liberty leaves out: each table whose worst off-grid value
# misses the bound, with the other table of its edge (cell_rise with
# rise_transition, cell_fall with fall_transition): OpenSTA 3.1 reads an
# edge with its delay table but no transition table (or the reverse) with
# a warning ("missing cell_rise") and times it at 0 ps, while an edge
# with neither table is left untimed without a word (tests/timing.test
# timing-2.11).  rows: the check of every middle of the final index.
# Returns one dict a table {cell corner out pin type table worst row by},
# by the missed table that took it out (itself when it missed).
proc ircap::timing::leave_out {rows} {
    variable offgrid_bound
    set worst [table_worst $rows]
    set out {}
    dict for {k r} $worst {
        if {abs([dict get $r judged]) <= $offgrid_bound} continue
        set tb [lindex $k end]
        set edge [expr {[string match *rise* $tb] ? "rise" : "fall"}]
        foreach t [list cell_$edge ${edge}_transition] {
            set k2 [lreplace $k end end $t]
            if {[dict exists $out $k2] && [dict get $out $k2 by] eq $t} continue
            set d [dict create worst "" row {} by $tb]
            foreach n {cell corner out pin type sense table} v $k2 {dict set d $n $v}
            if {[dict exists $worst $k2]} {
                dict set d row [dict get $worst $k2]
                dict set d worst [dict get $worst $k2 judged]
            }
            dict set out $k2 $d
        }
    }
    return [dict values $out]
}

# A left-out table in one line (the report, the progress line and the
# Liberty comment say the same): CELL PIN->OUT TYPE TABLE: off-grid worst
# X % (bound B %), and the missed table of its edge when it went with it.
proc ircap::timing::left_text {l} {
    variable offgrid_bound
    set w [dict get $l worst]
    set t [format "%s %s->%s %s %s: off-grid worst %s (bound %g %%)" [dict get $l cell] [dict get $l pin] \
        [dict get $l out] [dict get $l type] [dict get $l table] \
        [expr {$w eq "" ? "not checked" : [format "%.2f %%" [expr {100 * abs($w)}]]}] [expr {100 * $offgrid_bound}]]
    if {[dict get $l by] ne [dict get $l table]} {append t ", with [dict get $l by] (its edge's other table)"}
    return $t
}

# ---------------------------------------------------------------- refinement

# char_timing -refine n: the check at every interval middle of every
# cell's index; where a table misses the bound at a middle, the middle
# becomes an index point of its cell (on the axis split_axes names), the
# new row or column is run, and the new intervals' middles are checked;
# at most n rounds.  Every arc of a cell shares its index: one ngspice
# runs them all at each point.  result: char_timing's dict with store
# (grid_store).  Returns it with arcs, indices and store updated and
# offgrid {rows R failed F rounds {{round corner cell slews loads} ...}
# history {{round {table worst} ...} ...}}: the rows are the check of every
# middle of the final index, history the worst |error| of every table on
# the index of each round (round 0 the first grid), which shows whether
# refinement brought a table within the bound.
proc ircap::timing::refine {result rounds} {
    set jobs [dict get $result jobs]
    set todo {}
    dict for {corner cs} [dict get $result indices] {
        dict for {c ix} $cs {dict set todo $corner $c [offgrid_points $ix full]}
    }
    set rows {}; set failed {}; set log {}; set hist {}
    for {set round 0} {1} {incr round} {
        set new {}
        dict for {corner pts} $todo {
            lassign [offgrid_check $result $corner $pts offgrid-r$round $jobs] r f
            lappend new {*}$r
            lappend failed {*}$f
        }
        lappend rows {*}$new
        lappend hist [list $round [dict map {k r} [table_worst $rows] {dict get $r judged}]]
        if {$round >= $rounds} break
        set adds [misses $result $new]
        if {![dict size $adds]} break
        dict for {key a} $adds {lappend log [list [expr {$round + 1}] {*}$key {*}$a]}
        lassign [refine_round $result $adds $rows [expr {$round + 1}]] result rows todo
    }
    dict set result offgrid [dict create rows $rows failed $failed rounds $log history $hist]
    return $result
}

# The middles the check's rows miss, each cell's: {{corner cell} {slews loads}}.
proc ircap::timing::misses {result rows} {
    set adds {}
    foreach r $rows {
        if {[dict get $r ok]} continue
        set key [list [dict get $r corner] [dict get $r cell]]
        if {![dict exists $adds $key]} {dict set adds $key {{} {}}}
        set a [find_arc [dict get $result arcs] {*}[lreverse $key] [dict get $r out] [dict get $r pin] [dict get $r type] \
            [dict get $r sense]]
        lassign [dict get $adds $key] s l
        foreach axis [split_axes $a [dict get $r table] [dict get $r slew] [dict get $r load]] {
            if {$axis == 1} {lappend s [dict get $r slew]} else {lappend l [dict get $r load]}
        }
        dict set adds $key [list [lsort -real -unique $s] [lsort -real -unique $l]]
    }
    return $adds
}

# The axes (1 input transition, 2 load) to split at a missed middle: the
# one along which a parabola through the interval and a neighbour
# predicts the larger interpolation error there, both when the other
# predicts at least half as much (or neither predicts any).
proc ircap::timing::split_axes {a table s l} {
    set i1 [dict get $a index_1]; set i2 [dict get $a index_2]
    set rows [dict get $a tables $table]
    set i [lindex [axis_pos $i1 $s] 0]
    set j [lindex [axis_pos $i2 $l] 0]
    set es 0.0; set el 0.0
    foreach k {0 1} {
        set es [expr {$es + 0.5 * [bend $i1 [lmap r $rows {lindex $r [expr {$j + $k}]}] $i]}]
        set el [expr {$el + 0.5 * [bend $i2 [lindex $rows [expr {$i + $k}]] $j]}]
    }
    set m [expr {max(abs($es), abs($el))}]
    if {$m == 0} {return {1 2}}
    set out {}
    if {abs($es) >= 0.5 * $m} {lappend out 1}
    if {abs($el) >= 0.5 * $m} {lappend out 2}
    return $out
}

# The error (table - curve) at the middle of interval i of an axis that a
# parabola through it and one neighbour predicts (the second divided
# difference x h^2 / 4), the larger of the two neighbours'.
proc ircap::timing::bend {axis vals i} {
    set h [expr {[lindex $axis [expr {$i + 1}]] - [lindex $axis $i]}]
    set best 0.0
    foreach k [list [expr {$i - 1}] $i] {
        if {$k < 0 || $k + 2 >= [llength $axis]} continue
        lassign [lrange $axis $k [expr {$k + 2}]] x0 x1 x2
        lassign [lrange $vals $k [expr {$k + 2}]] y0 y1 y2
        set dd [expr {(($y2 - $y1) / ($x2 - $x1) - ($y1 - $y0) / ($x1 - $x0)) / ($x2 - $x0)}]
        set e [expr {$dd * $h * $h / 4.0}]
        if {abs($e) > abs($best)} {set best $e}
    }
    return $best
}

# One round: the new index points of every cell (adds), their grid points
# run (one ngspice per cell), the tables assembled again; the rows of the
# split intervals dropped; the new intervals' middles to check.
# Returns {result rows todo}.
proc ircap::timing::refine_round {result adds rows round} {
    set view [dict get $result netlist]
    set js {}
    set grid {}
    set todo {}
    dict for {key a} $adds {
        lassign $key corner c
        lassign $a s l
        set ix [dict get $result indices $corner $c]
        set o1 [dict get $ix index_1]; set o2 [dict get $ix index_2]
        set n1 [lsort -real -unique [concat $o1 $s]]
        set n2 [lsort -real -unique [concat $o2 $l]]
        set pts {}
        set k 0
        foreach x $n1 {
            foreach y $n2 {
                if {[index_of $s $x] >= 0 || [index_of $l $y] >= 0} {lappend pts [list [list r [incr k]] $x $y]}
            }
        }
        dict set grid $key $pts
        dict set result indices $corner $c index_1 $n1
        dict set result indices $corner $c index_2 $n2
        set m1 [middles $o1]; set m2 [middles $o2]
        set chk {}
        set k 0
        foreach x [middles $n1] {
            foreach y [middles $n2] {
                if {[index_of $m1 $x] < 0 || [index_of $m2 $y] < 0} {lappend chk [list [list o $round [incr k]] $x $y]}
            }
        }
        dict set todo $corner $c $chk
        set rows [lmap r $rows {
            if {[dict get $r corner] eq $corner && [dict get $r cell] eq $c
                && ([index_of $s [dict get $r slew]] >= 0 || [index_of $l [dict get $r load]] >= 0)} continue
            set r
        }]
    }
    dict for {key pts} $grid {
        lassign $key corner c
        lappend js {*}[part_jobs $c $corner $view [dict get $result drive $corner $c] $pts refine-r$round \
            [parts [dict get $result jobs] [dict size $grid]]]
    }
    ircap::progress "char_timing: refine round $round: [dict size $adds] cell(s), [llength $js] job(s)"
    set done [ircap::ngspice::run_all $js -jobs [dict get $result jobs] -label "char_timing refine"]
    set store [grid_store $done [dict get $result store]]
    dict set result store $store
    # the refined cells' arcs in place of their old ones, order kept
    set sub [dict filter $store script {k v} {dict exists $adds $k}]
    set fresh {}
    foreach x [grid_arcs $sub [dict get $result indices]] {
        dict set fresh [arc_key $x] $x
    }
    dict set result arcs [lmap x [dict get $result arcs] {
        expr {[dict exists $fresh [arc_key $x]] ? [dict get $fresh [arc_key $x]] : $x}
    }]
    return [list $result $rows $todo]
}
