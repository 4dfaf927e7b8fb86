# receiver.tcl -- Liberty's CCS receiver model from char_pincap's grid rows
# (rgrid.tcl): the tables over input transition x output load, the
# pin-based form (input transition only), the capacitance ranges, the
# off-grid check against direct transistor-level runs, and the groups
# added to a library built by char_timing (nldm.tcl).
#
# Liberty's receiver model splits an input edge at the delay threshold
# (input_threshold_pct_*): receiver_capacitance1_* is the capacitance
# from the near slew threshold to the delay threshold,
# receiver_capacitance2_* from there to the far slew threshold (for a
# falling edge the near threshold is slew_upper_threshold_pct_fall).  A
# pin-based model sits in a receiver_capacitance group of the input pin,
# indexed by input_net_transition; an arc-based one sits in the timing
# group of the output whose related_pin is the input, indexed by
# input_net_transition x total_output_net_capacitance, so it can follow
# the Miller coupling to the output.  OpenSTA's reader takes both forms
# (LibertyReader: receiver_capacitance{1,2}_{rise,fall}, a lu_table_template
# of those variables).
#
# Tables are the mean over the pin's sensitising states (as the single
# rise/fall_capacitance of nldm.tcl's pin_caps); the ranges span every
# state and every grid point.

namespace eval ircap::receiver {
    # The arc-based form (where its off-grid check meets the bound) is
    # written where it differs from the pin-based one by more than arc_tol
    # at some grid point, or where the pin-based one misses.  2 %: the off-grid
    # bound is 5 %, and a pin-based table within 2 % of every arc point
    # leaves at least 3 % for its own interpolation error; the arc-based
    # tables cost a table per arc and edge.
    variable arc_tol 0.02
    # The off-grid bound of issue 16: interpolated C, C1, C2 against a
    # direct run.
    variable offgrid_bound 0.05
    variable quantities {c c1 c2}
}

# The column of a grid row that holds quantity q of an edge.
proc ircap::receiver::column {edge q} {
    return [expr {$q eq "c" ? "${edge}_ramp" : "${edge}_$q"}]
}

# Tables from grid rows: {corner cell pin} -> {slews loads states
#   rise {c rows c1 rows c2 rows} fall {...} range {rise {min max} fall ..}
#   per_state {state {rise {c rows ..} ..}}}
# rows[i][j] at slew i and load j.  A failed row is an error: no table is
# filled with a default.
proc ircap::receiver::tables {rows} {
    variable quantities
    set acc {}
    foreach r $rows {
        if {[dict get $r method] ne "grid"} continue
        set k [list [dict get $r corner] [dict get $r cell] [dict get $r pin]]
        if {[dict get $r status] ne "ok"} {
            ircap::fail receiver "[dict get $r cell]/[dict get $r pin] ([dict get $r corner], [dict get $r state], [ircap::eng [dict get $r slew] s], [ircap::eng [dict get $r load] F]) failed: [dict get $r message]"
        }
        dict lappend acc $k $r
    }
    set out {}
    dict for {k rs} $acc {dict set out $k [pin_tables $rs]}
    return $out
}

proc ircap::receiver::pin_tables {rs} {
    variable quantities
    set slews [lsort -real -unique [lmap r $rs {dict get $r slew}]]
    set loads [lsort -real -unique [lmap r $rs {dict get $r load}]]
    set states [lsort -unique [lmap r $rs {dict get $r state}]]
    set v {}
    foreach r $rs {
        set i [lsearch -real -exact $slews [dict get $r slew]]
        set j [lsearch -real -exact $loads [dict get $r load]]
        foreach edge {rise fall} {
            foreach q $quantities {dict set v [dict get $r state] $edge $q $i $j [dict get $r [column $edge $q]]}
        }
    }
    set t [dict create slews $slews loads $loads states $states]
    foreach edge {rise fall} {
        set lo Inf; set hi -Inf
        foreach q $quantities {
            set tab {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set sum 0.0
                    foreach st $states {
                        if {![dict exists $v $st $edge $q $i $j]} {
                            ircap::fail receiver "[dict get [lindex $rs 0] cell]/[dict get [lindex $rs 0] pin]: no $edge $q at [ircap::eng [lindex $slews $i] s], [ircap::eng [lindex $loads $j] F] in state $st"
                        }
                        set x [dict get $v $st $edge $q $i $j]
                        set sum [expr {$sum + $x}]
                        if {$q eq "c"} {set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x)}]}
                        dict set t per_state $st $edge $q $i $j $x
                    }
                    lappend row [expr {$sum / [llength $states]}]
                }
                lappend tab $row
            }
            dict set t $edge $q $tab
        }
        dict set t range $edge [list $lo $hi]
    }
    return $t
}

# The pin-based table of an edge and quantity: per input transition, the
# mean over the loads of the grid.
proc ircap::receiver::pin_based {t edge q} {
    return [lmap row [dict get $t $edge $q] {expr {[tcl::mathop::+ {*}$row] / double([llength $row])}}]
}

# How far the arc-based tables stand from the pin-based ones: the worst
# |arc - pin| / |pin| over edges, C1 and C2 and every grid point.
proc ircap::receiver::arc_difference {t} {
    return [lindex [arc_difference_at $t] 0]
}

# The same with where it is: {worst edge q slew load}.  A table with no
# value, a row of another length than the loads, a value that is not a
# finite number or a pin-based value of 0 is an error: a difference of 0
# is a verdict (the arc-based form left out), never what a table that
# cannot be judged reads as.
proc ircap::receiver::arc_difference_at {t} {
    set slews [dict get $t slews]
    set loads [dict get $t loads]
    set worst ""
    set at {}
    foreach edge {rise fall} {
        foreach q {c1 c2} {
            set n 0
            foreach row [dict get $t $edge $q] s $slews {
                if {[llength $row] != [llength $loads]} {
                    ircap::fail receiver "arc difference: $edge $q at [ircap::eng $s s]: [llength $row] value(s) for [llength $loads] loads"
                }
                foreach x $row l $loads {
                    if {![ircap::is_finite $x]} {
                        ircap::fail receiver "arc difference: $edge $q '$x' at [ircap::eng $s s], [ircap::eng $l F] is not a finite number"
                    }
                    incr n
                }
            }
            if {!$n} {ircap::fail receiver "arc difference: no $edge $q value in the tables"}
            foreach row [dict get $t $edge $q] p [pin_based $t $edge $q] s $slews {
                if {$p == 0} {ircap::fail receiver "arc difference: the pin-based $edge $q at [ircap::eng $s s] is 0"}
                foreach x $row l $loads {
                    set d [expr {abs($x - $p) / abs($p)}]
                    if {$worst eq "" || $d > $worst} {set worst $d; set at [list $edge $q $s $l]}
                }
            }
        }
    }
    return [list $worst {*}$at]
}

# Linear interpolation in one axis as OpenSTA's Table1 (the interval found
# on the axis, extrapolated beyond its ends).
proc ircap::receiver::lookup1 {axis values x} {
    if {[llength $axis] < 2} {return [lindex $values 0]}
    lassign [ircap::timing::axis_pos $axis $x] i f
    return [expr {(1 - $f) * [lindex $values $i] + $f * [lindex $values [expr {$i + 1}]]}]
}

# The value a reader takes from the model at (slew, load): the arc-based
# table (bilinear, as OpenSTA's Table2) or the pin-based one.
proc ircap::receiver::model_value {t edge q form slew load} {
    if {$form eq "arc"} {
        return [ircap::timing::lookup [dict get $t slews] [dict get $t loads] [dict get $t $edge $q] $slew $load]
    }
    return [lookup1 [dict get $t slews] [pin_based $t $edge $q] $slew]
}

# The Miller part of a pin: at each input transition, how much C moves
# over the loads of the grid, (max - min) / min of the state mean; the
# largest over the transitions, per edge.  Returns
#   {rise {spread s at_slew s} fall {...} grid {rise (max-min)/mean ...}}
proc ircap::receiver::spread {t} {
    set out {}
    foreach edge {rise fall} {
        set best 0.0; set at ""
        foreach row [dict get $t $edge c] s [dict get $t slews] {
            set lo [tcl::mathfunc::min {*}$row]; set hi [tcl::mathfunc::max {*}$row]
            set x [expr {($hi - $lo) / $lo}]
            if {$x > $best || $at eq ""} {set best $x; set at $s}
        }
        lassign [dict get $t range $edge] lo hi
        dict set out $edge [dict create spread $best at_slew $at grid [expr {2 * ($hi - $lo) / ($hi + $lo)}]]
    }
    return $out
}

# ---------------------------------------------------------------- off-grid

# Off-grid points of a grid: the linear middle of every slew interval,
# each with two loads off the load index (the middles on the two
# diagonals of the grid of interval middles, as timing::offgrid_points
# sample): {slew {load load}}.
proc ircap::receiver::offgrid_points {slews loads} {
    set ix [dict create index_1 $slews index_2 $loads]
    set by {}
    foreach p [ircap::timing::offgrid_points $ix sample] {
        lassign $p - s l
        dict lappend by $s $l
    }
    set out {}
    dict for {s ls} $by {lappend out [list $s [lsort -real -unique $ls]]}
    return $out
}

# Direct transistor-level runs at the off-grid points of every table (one
# job per cell and transition) compared with the model a reader takes:
# rows {corner cell pin edge q form slew load model direct base error rel},
# direct the mean over the states as the tables are, rel = (model -
# direct) / direct, and error = (model - direct) / base: base is direct
# for C, and for C1 and C2 the larger of |direct| and the pin's C over
# the whole ramp at that point.  A receiver segment can pass through zero
# (lrbuf_1's keeper: C2 from +1.8 to -1.9 fF between 1.04 and 1.5 ns,
# reports/receiver_models.txt), where its own relative error means
# nothing (+80 % of about -0.03 fF at a point between them, in a run
# not reproduced by a committed command); measured against the pin's C
# it is the share of the edge's charge the model misplaces.
# Forms: arc (bilinear) and pin (linear in the transition).  only: {corner
# cell} -> the transitions to run (default: every interval's middle).
proc ircap::receiver::offgrid {tables view jobs {only {}}} {
    set js {}
    set want {}
    dict for {k t} $tables {
        lassign $k corner cell pin
        dict lappend want [list $corner $cell] $pin
    }
    dict for {cc pins} $want {
        lassign $cc corner cell
        set t [dict get $tables [list $corner $cell [lindex $pins 0]]]
        foreach p [offgrid_points [dict get $t slews] [dict get $t loads]] {
            lassign $p s ls
            if {[dict exists $only $cc] && [lsearch -real [dict get $only $cc] $s] < 0} continue
            set o [dict create -pins $pins -when "" -states all -slew $s -loads $ls]
            lappend js [ircap::rgrid::plan $cell $corner $view $o]
        }
    }
    if {![llength $js]} {return {}}
    set done [ircap::ngspice::run_all $js -jobs $jobs -label "receiver off-grid check"]
    # the direct value at each point: the mean over the states
    set acc {}
    foreach j $done {
        foreach r [ircap::rgrid::collect $j] {
            if {[dict get $r status] ne "ok"} {
                ircap::fail receiver "off-grid run of [dict get $r cell]/[dict get $r pin] failed: [dict get $r message]"
            }
            set k [list [dict get $r corner] [dict get $r cell] [dict get $r pin] [dict get $r slew] [dict get $r load]]
            dict lappend acc $k $r
        }
    }
    set out {}
    dict for {k rs} $acc {
        lassign $k corner cell pin s l
        lappend out {*}[point_rows [dict get $tables [list $corner $cell $pin]] $corner $cell $pin $s $l $rs]
    }
    return $out
}

# The rows of offgrid at one point (slew s, load l) of a pin with tables
# t, from the direct runs rs there (grid rows, one a state): for each
# edge, C, C1 and C2 and form (arc, pin), the model a reader takes and
# the direct value, the mean over the states as the tables are; error
# and rel as offgrid_error.  Twelve rows.
proc ircap::receiver::point_rows {t corner cell pin s l rs} {
    if {![llength $rs]} {ircap::fail receiver "off-grid point of $cell/$pin: no direct run"}
    set mean [list apply {{rs col} {expr {[tcl::mathop::+ {*}[lmap r $rs {dict get $r $col}]] / double([llength $rs])}}} $rs]
    set out {}
    foreach edge {rise fall} {
        set c [{*}$mean [column $edge c]]
        foreach q {c c1 c2} {
            set x [{*}$mean [column $edge $q]]
            foreach form {arc pin} {
                set m [model_value $t $edge $q $form $s $l]
                lappend out [dict merge [dict create corner $corner cell $cell pin $pin edge $edge q $q form $form \
                    slew $s load $l model $m direct $x] [offgrid_error $q $m $x $c]]
            }
        }
    }
    return $out
}

# The off-grid error of a model value m against the direct run's x
# (offgrid): {base b error e rel r}, error = (m - x) / base, base x for C
# and for C1 and C2 the larger of |x| and the pin's C over the whole ramp
# there (c); rel = (m - x) / x.  A value that is not a finite number or a
# base of 0 is an error: no point is judged on it.
proc ircap::receiver::offgrid_error {q m x c} {
    if {$q ni {c c1 c2}} {ircap::fail receiver "off-grid error: no quantity '$q' (c, c1, c2)"}
    foreach {what v} [list model $m direct $x C $c] {
        if {![ircap::is_finite $v]} {ircap::fail receiver "off-grid $q: $what '$v' is not a finite number"}
    }
    set base [expr {$q eq "c" ? double($x) : max(abs($x), double($c))}]
    if {$base == 0} {ircap::fail receiver "off-grid $q: the base is 0 (direct $x, C $c)"}
    set rel [expr {$x != 0 ? ($m - $x) / double($x) : ($m == $x ? 0.0 : Inf)}]
    return [dict create base $base error [expr {($m - $x) / $base}] rel $rel]
}

# Refine a cell's grid where the tables miss the off-grid bound: the
# middle of every transition interval with an arc-based error beyond it
# becomes a grid point (all loads), its two halves are checked in turn,
# up to `rounds` times.  The index a cell's delay tables use is spaced for
# the delay, which bends most at slow inputs; an input's capacitance bends
# where an internal node switches inside the ramp (lrbuf_1: C peaks near
# 180 ps, C2 changes sign near 1.3 ns), so its grid may need points the
# delay's does not.  Returns {rows tables offgrid}: every grid row, the
# tables, and the off-grid rows of the final grid's intervals.
proc ircap::receiver::refine {cell corner view rows loads jobs csv rounds} {
    set tables [cell_tables $rows $corner $cell]
    set checked {}
    set only {}
    for {set round 0} {1} {incr round} {
        set off [offgrid $tables $view $jobs $only]
        set bad [beyond $off]
        if {![llength $bad] || $round >= $rounds} {
            lappend checked {*}$off
            break
        }
        # the failing middles become grid points; their rows leave the check
        lappend checked {*}[lmap o $off {expr {[lsearch -real $bad [dict get $o slew]] >= 0 ? [continue] : $o}}]
        ircap::progress "char_receiver: $cell: [llength $bad] transition interval(s) beyond the off-grid bound, refined (round [expr {$round + 1}])"
        lappend rows {*}[ircap::char_pincap -cells $cell -corners $corner -netlists $view -grid [list $bad $loads] \
            -jobs $jobs -csv $csv]
        set tables [cell_tables $rows $corner $cell]
        # the new halves: their middles, on the new grid
        set slews [dict get [lindex [dict values $tables] 0] slews]
        set mids {}
        foreach a [lrange $slews 0 end-1] b [lrange $slews 1 end] {
            if {[lsearch -real $bad $a] >= 0 || [lsearch -real $bad $b] >= 0} {lappend mids [expr {($a + $b) / 2.0}]}
        }
        set only [dict create [list $corner $cell] $mids]
    }
    return [list $rows $tables $checked]
}

# The transitions of the off-grid rows whose arc-based error is beyond the
# bound (refine makes them grid points), sorted; an error that is not a
# finite number is an error.
proc ircap::receiver::beyond {off} {
    variable offgrid_bound
    set bad {}
    foreach o $off {
        if {[dict get $o form] ne "arc"} continue
        set e [dict get $o error]
        if {![ircap::is_finite $e]} {
            ircap::fail receiver "off-grid row of [dict get $o cell]/[dict get $o pin] at [ircap::eng [dict get $o slew] s]: error '$e' is not a finite number"
        }
        if {abs($e) > $offgrid_bound} {lappend bad [dict get $o slew]}
    }
    return [lsort -real -unique $bad]
}

proc ircap::receiver::cell_tables {rows corner cell} {
    return [tables [lmap r $rows {expr {[dict get $r cell] eq $cell && [dict get $r corner] eq $corner ? $r : [continue]}}]]
}

# ---------------------------------------------------------------- Liberty

# Add the receiver model and the capacitance ranges of every pin with
# tables to the cells of a library built by char_timing (handle h, one
# corner).  Each input pin gets rise/fall_capacitance_range; each form of
# the receiver model is written only where its own off-grid check meets
# the bound (checks: {cell {pin {pin e arc e}}}, the worst |error| of each
# form, from form_checks; a form not checked is not written): the
# pin-based receiver_capacitance group where it meets, and the arc-based
# receiver_capacitance{1,2}_{rise,fall} in every timing group with the pin
# as related_pin where it meets and either differs from the pin-based one
# by more than arc_tol at some grid point or stands in for a pin-based
# form that misses; neither where both miss.  A form not written is taken
# out of h if an earlier call put it there.
# Returns {cell {pin {pin 0|1 arc 0|1 difference x pin_error e arc_error e}}}.
proc ircap::receiver::add_models {h tables corner checks} {
    set u [ircap::liberty::units $h]
    set what {}
    foreach cell [ircap::liberty::cells $h] {
        set lc [ircap::liberty::cell $h $cell]
        set pins [dict get $lc pins]
        set arcs {}
        dict for {pn p} $pins {
            set k [list $corner $cell $pn]
            if {![dict exists $tables $k]} continue
            set t [dict get $tables $k]
            foreach edge {rise fall} {dict set p ${edge}_capacitance_range [dict get $t range $edge]}
            set f [choose $t [expr {[dict exists $checks $cell $pn] ? [dict get $checks $cell $pn] : {}}]]
            set pin [dict get $f pin]
            set arc [dict get $f arc]
            set p [dict remove $p receiver]
            if {$pin} {dict set p receiver [pin_groups $h $t $u]}
            dict set pins $pn $p
            dict set what $cell $pn $f
            # "": the pin's arc-based tables taken out of its timing groups
            if {$arc} {dict set arcs $pn $t} else {dict set arcs $pn ""}
        }
        dict for {pn p} $pins {
            if {![dict exists $p timing] || ![llength [dict get $p timing]]} continue
            set tg {}
            foreach tm [dict get $p timing] {
                set rp [expr {[dict exists $tm related_pin] ? [dict get $tm related_pin] : ""}]
                if {[dict exists $arcs $rp]} {
                    if {[dict exists $tm tables]} {
                        dict set tm tables [dict filter [dict get $tm tables] script {n -} {expr {![string match receiver_capacitance* $n]}}]
                    }
                    if {[dict get $arcs $rp] ne ""} {set tm [arc_tables $h $tm [dict get $arcs $rp] $u]}
                }
                lappend tg $tm
            }
            dict set pins $pn timing $tg
        }
        dict set lc pins $pins
        ircap::liberty::set_cell $h $cell $lc
    }
    return $what
}

# The forms of a pin's receiver model that add_models writes, from its
# tables t and its checks ({pin e arc e}, form_checks'; a form missing is
# not checked): {pin 0|1 arc 0|1 difference x pin_error e arc_error e},
# pin where the pin-based check meets the off-grid bound, arc where the
# arc-based one meets it and either the arc-based tables differ from the
# pin-based ones by more than arc_tol or the pin-based form misses; e ""
# where not checked.  A check that is not a finite number is an error.
proc ircap::receiver::choose {t checks} {
    variable arc_tol
    variable offgrid_bound
    set out {}
    foreach form {pin arc} {
        set e ""
        if {[dict exists $checks $form]} {set e [dict get $checks $form]}
        set have [expr {![string equal $e ""]}]
        if {$have && ![ircap::is_finite $e]} {
            ircap::fail receiver "the $form-based off-grid check '$e' is not a finite number"
        }
        dict set ok $form [expr {$have && abs($e) <= $offgrid_bound}]
        dict set ok ${form}_error $e
    }
    set diff [arc_difference $t]
    set pin [dict get $ok pin]
    set arc [expr {[dict get $ok arc] && ($diff > $arc_tol || !$pin)}]
    return [dict create pin $pin arc $arc difference $diff pin_error [dict get $ok pin_error] arc_error [dict get $ok arc_error]]
}

# The pin-based receiver_capacitance group of a pin's tables.
proc ircap::receiver::pin_groups {h t u} {
    set n [llength [dict get $t slews]]
    set tpl1 [template $h ircap_rcv_$n [list $n] $u]
    set rc {}
    foreach q {c1 c2} i {1 2} {
        foreach edge {rise fall} {
            dict set rc receiver_capacitance${i}_$edge [dict create template $tpl1 \
                index_1 [dict get $t slews] values [list [pin_based $t $edge $q]]]
        }
    }
    return $rc
}

# The worst |error| of each form of every pin's model over the off-grid
# rows: {cell {pin {pin e arc e}}}; a pin or form with no row has no entry
# (choose: not checked, not written).
proc ircap::receiver::form_checks {offgrid} {
    set out {}
    foreach o $offgrid {
        set k [list [dict get $o cell] [dict get $o pin] [dict get $o form]]
        set e [dict get $o error]
        if {![ircap::is_finite $e]} {
            ircap::fail receiver "off-grid row of [join [lrange $k 0 1] /] ([lindex $k 2]-based): error '$e' is not a finite number"
        }
        set e [expr {abs($e)}]
        if {![dict exists $out {*}$k] || $e > [dict get $out {*}$k]} {dict set out {*}$k $e}
    }
    return $out
}

# The pins a form of whose model is left out (what: add_models' answer;
# checks: form_checks): {pin {cell/pin e ...} both {cell/pin {pin e arc
# e} ...}}, pin the pins with no pin-based form (the arc-based one
# written), both the pins with neither; e "" where the form was not
# checked.
proc ircap::receiver::left_out_pins {what} {
    set out [dict create pin {} both {}]
    dict for {cell pins} $what {
        dict for {pn f} $pins {
            if {[dict get $f pin]} continue
            if {[dict get $f arc]} {
                dict lappend out pin $cell/$pn [dict get $f pin_error]
            } else {
                dict lappend out both $cell/$pn [dict create pin [dict get $f pin_error] arc [dict get $f arc_error]]
            }
        }
    }
    return $out
}

# A timing group with the arc-based receiver tables of its related pin.
proc ircap::receiver::arc_tables {h tm t u} {
    set n1 [llength [dict get $t slews]]; set n2 [llength [dict get $t loads]]
    set tpl [template $h ircap_rcv_${n1}x$n2 [list $n1 $n2] $u]
    foreach q {c1 c2} i {1 2} {
        foreach edge {rise fall} {
            dict set tm tables receiver_capacitance${i}_$edge [dict create template $tpl \
                index_1 [dict get $t slews] index_2 [dict get $t loads] values [dict get $t $edge $q]]
        }
    }
    return $tm
}

# A lu_table_template of input_net_transition (x total_output_net_capacitance
# when sizes has two counts); its index is a placeholder, every table
# gives its own.  Returns the name.
proc ircap::receiver::template {h name sizes u} {
    set d [dict create variable_1 input_net_transition]
    dict set d index_1 [lmap i [iota [lindex $sizes 0]] {expr {$i * [dict get $u time]}}]
    if {[llength $sizes] > 1} {
        dict set d variable_2 total_output_net_capacitance
        dict set d index_2 [lmap i [iota [lindex $sizes 1]] {expr {$i * [dict get $u cap]}}]
    }
    ircap::liberty::set_template $h $name $d
    return $name
}

proc ircap::receiver::iota {n} {
    set out {}
    for {set i 1} {$i <= $n} {incr i} {lappend out $i}
    return $out
}

# A cell without timing arcs (a flop, whose clock-to-output arcs
# char_timing does not measure) added to a library: pins and functions
# from the cell's Liberty, input capacitances from the grid's middle point
# (the state mean, as char_timing takes its one point at the middle of
# the index: nldm.tcl's pin_caps), the receiver model by add_models.
proc ircap::receiver::add_cell {h cell corner tables} {
    set c [ircap::cell::get $cell]
    set lc [ircap::liberty::cell [ircap::cell::liberty_handle [dict get $c liberty]] [dict get $c libcell]]
    set pins {}
    dict for {pn p} [dict get $lc pins] {
        dict set p timing {}
        set p [dict remove $p capacitance rise_capacitance fall_capacitance]
        set k [list $corner $cell $pn]
        if {[dict exists $tables $k]} {
            foreach edge {rise fall} {dict set p ${edge}_capacitance [grid_middle [dict get $tables $k] $edge]}
            dict set p capacitance [expr {([dict get $p rise_capacitance] + [dict get $p fall_capacitance]) / 2.0}]
        }
        dict set pins $pn $p
    }
    dict set lc pins $pins
    ircap::liberty::set_cell $h $cell $lc
}

proc ircap::receiver::grid_middle {t edge} {
    set rows [dict get $t $edge c]
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    return [lindex $row [expr {[llength $row] / 2}]]
}

# Keep only what ircap measured or what is not a number of the reference
# library's (a kit's cells): the cell's area and footprint, the pins'
# direction, functions, rails and what ircap wrote.  The kit's own
# numbers (leakage, max_transition, min_capacitance) are left out.
proc ircap::receiver::own_only {h cell} {
    set lc [ircap::liberty::cell $h $cell]
    dict set lc attrs [dict filter [dict get $lc attrs] key area cell_footprint]
    set pins {}
    dict for {pn p} [dict get $lc pins] {dict set pins $pn [dict remove $p max_transition min_capacitance]}
    dict set lc pins $pins
    ircap::liberty::set_cell $h $cell $lc
}
