# arcjudge.tcl -- judge each table of a user's timing group against ircap's
# measurement at the table's own points (arcfind.tcl measures), and name
# the probable causes, each by its own signature:
#   timing_sense            the measured sense differs;
#   time unit               library/ircap nearer a power of 1000 than 1;
#   rise/fall swap          fits the other edge's table better than its
#                           own, where the two edges differ by > 5 %;
#   delay/transition swap   fits the same edge's other kind of table;
#   index transposed        its transpose fits (a square table);
#   thresholds              fits ircap at other delay or slew thresholds;
#   corner                  fits ircap at another corner of the kit;
#   load unit               fits ircap with the load axis 1000x off;
#   transition copied from delay, flat along an axis
#                           the library's own signatures of a table that
#                           no measurement at its index made (made);
#   time added              a delay table that is ircap's plus one time at
#                           every point (added);
#   disable convention      a three_state_disable table fits the driver
#                           turning off (the kit's convention of the
#                           cell's library: its gate at half swing, or its
#                           held current down to 10 %), not the released
#                           output (disable.tcl);
#   value (no cause found)  none fits.
# A table can carry several causes, most likely first: a unit error or a
# swap is named by its rule even when the values are also off, and then
# the rest is judged on the rescaled or swapped values.  The tolerances are
# findings.tcl's (delay, transition, swap_split, unit).

namespace eval ircap::arcjudge {
    # the arc types char_timing measures
    variable measured_types {combinational three_state_enable three_state_disable}
}

proc ircap::arcjudge::kind {tn} {expr {[string match cell_* $tn] ? "delay" : "transition"}}
proc ircap::arcjudge::partner {tn} {string map {rise fall fall rise} $tn}
proc ircap::arcjudge::other {tn} {
    dict get {cell_rise rise_transition rise_transition cell_rise cell_fall fall_transition fall_transition cell_fall} $tn
}
proc ircap::arcjudge::tol {tn} {ircap::findings::tol [kind $tn]}

# Worst |v - r| / |r| over the points (Inf where a reference is missing or 0).
# Every ratio here divides by a double: Tcl divides two whole numbers as
# integers (a line 100 -> 300 moved by 0, not 2/3).
proc ircap::arcjudge::dist {vals refs} {
    set w 0.0
    foreach v $vals r $refs {
        if {$r eq "" || $r == 0} {return Inf}
        set w [expr {max($w, abs($v - $r) / abs(double($r)))}]
    }
    return $w
}
# Sum of |ln(v / r)|: the distance "fits better" compares (Inf where a
# value or reference is not positive).
proc ircap::arcjudge::logsum {vals refs} {
    set s 0.0
    foreach v $vals r $refs {
        if {$r eq "" || $r <= 0 || $v <= 0} {return Inf}
        set s [expr {$s + abs(log(double($v) / $r))}]
    }
    return $s
}
# The median library/ircap ratio over the points where both are positive.
proc ircap::arcjudge::ratio {vals refs} {
    set rs {}
    foreach v $vals r $refs {if {$r ne "" && $r > 0 && $v > 0} {lappend rs [expr {double($v) / $r}]}}
    if {![llength $rs]} {return 0.0}
    return [ircap::median $rs]
}
# The power of 1000 nearest the ratio in log terms (0: nearer 1).
proc ircap::arcjudge::unit_power {r} {
    if {$r <= 0} {return 0}
    return [expr {round(log($r) / log([ircap::findings::tol unit]))}]
}

# Measured values of table tn at the entries' points under cond ("" where none).
proc ircap::arcjudge::ref {store cond a tn entries} {
    lmap e $entries {lindex [ircap::arcfind::value $store $cond $a $tn [lindex $e 2] [lindex $e 3]] 0}
}

# The sense measured of an arc's input (non_unate where its states give
# both), and whether the library has it wrong: the senses of the
# library's groups of that input (one non_unate group, or one group a
# sense) against the measured ones.  Returns {sense wrong}.
proc ircap::arcjudge::measured_sense {store a} {
    set pieces {}
    if {[dict exists $store head senses]} {
        foreach s [dict get $store head senses] {
            if {[dict get $s cell] eq [dict get $a cell] && [dict get $s out] eq [dict get $a out]
                    && [dict get $s pin] eq [dict get $a pin] && [dict get $s type] eq [dict get $a type]} {lappend pieces $s}
        }
    }
    set s [ircap::timing::sense_of [dict get $a type] $pieces]
    if {$s eq ""} {return {"(not measured)" 0}}
    set lib [expr {[dict exists $a pin_senses] ? [dict get $a pin_senses] : [list [dict get $a sense]]}]
    return [list $s [expr {[ircap::timing::unate_set $lib] ne [ircap::timing::unate_set $s]}]]
}

# One arc: its sense and every table judged.  Returns
#   {cell out pin type group lib_sense meas_sense sense_wrong tables {tn finding}
#    wrong causes {name ...} status}
proc ircap::arcjudge::judge_arc {a store} {
    variable measured_types
    if {[dict get $a type] ni $measured_types} {
        return [unmeasured $a "ircap times combinational and three-state arcs only"]
    }
    set f [dict create cell [dict get $a cell] out [dict get $a out] pin [dict get $a pin] type [dict get $a type] \
        group [dict get $a group] lib_sense [dict get $a sense] tables {} wrong 0 causes {} status ok]
    lassign [measured_sense $store $a] ms wrong
    dict set f meas_sense $ms
    dict set f sense_wrong $wrong
    set names {}
    if {[dict get $f sense_wrong]} {
        dict set f wrong 1
        lappend names [list timing_sense -1 0]
    }
    dict for {tn t} [dict get $a tables] {
        set tf [judge_table $a $tn $t $store]
        dict set f tables $tn $tf
        if {[dict get $tf wrong]} {
            dict set f wrong 1
            foreach c [dict get $tf causes] {lappend names [list [lindex $c 0] [lindex $c 3] [lindex $c 2]]}
        }
        if {[dict get $tf status] ne "ok"} {dict set f status error}
    }
    # the arc's causes: each once, at its best rank and fit among the tables
    set best {}
    foreach n $names {
        lassign $n c k r
        if {![dict exists $best $c] || $k < [lindex [dict get $best $c] 0]
                || ($k == [lindex [dict get $best $c] 0] && $r < [lindex [dict get $best $c] 1])} {
            dict set best $c [list $k $r]
        }
    }
    set l [lmap {c kr} $best {list $c {*}$kr}]
    dict set f causes [lmap x [lsort -real -index 1 [lsort -real -index 2 $l]] {lindex $x 0}]
    return $f
}

# An arc judged without a measurement, and why: its status "not measured:
# why", never ok (judge_arc's shape, no tables).
proc ircap::arcjudge::unmeasured {a why} {
    dict create cell [dict get $a cell] out [dict get $a out] pin [dict get $a pin] type [dict get $a type] \
        group [dict get $a group] lib_sense [dict get $a sense] meas_sense "(not measured)" sense_wrong 0 \
        tables {} wrong 0 causes {} status "not measured: $why"
}

# The error of a library value against ircap's, (v - m) / |m|: a 0 against
# a 0 agrees (a convention that writes a released output's transition as
# 0, sky130's disable arcs); any other value against a 0 is infinitely off.
proc ircap::arcjudge::rel {v m} {
    if {$m == 0} {return [expr {$v == 0 ? 0.0 : "Inf"}]}
    return [expr {($v - $m) / abs(double($m))}]
}

# One table: {status message entries measured errs worst median at wrong
# causes {{name evidence resid} ...} unexplained ratio}.
proc ircap::arcjudge::judge_table {a tn t store} {
    set f [dict create status ok message "" entries {} measured {} errs {} worst "" median "" at "" \
        wrong 0 causes {} unexplained 0 ratio 1.0 trend "" shape [dict get $t shape] write [dict get $t write]]
    if {[dict exists $t unplaced]} {
        return [dict merge $f [dict create status error message [dict get $t unplaced]]]
    }
    set E [dict get $t entries]
    dict set f entries $E
    # a table with no point, or a value that is not a finite number, has
    # nothing to be judged on: an error of the table, never a pass
    if {![llength $E]} {
        return [dict merge $f [dict create status error message "no values: the table has no point to judge"]]
    }
    set vals [lmap e $E {lindex $e 4}]
    set M {}
    foreach e $E {
        set at "[ircap::eng [lindex $e 2] s], [ircap::eng [lindex $e 3] F]"
        if {![ircap::is_finite [lindex $e 4]]} {
            return [dict merge $f [dict create status error message "library value '[lindex $e 4]' at $at is not a number"]]
        }
        lassign [ircap::arcfind::value $store head $a $tn [lindex $e 2] [lindex $e 3]] m why
        if {$m eq ""} {
            return [dict merge $f [dict create status error message "no measurement at $at: $why"]]
        }
        if {![ircap::is_finite $m]} {
            return [dict merge $f [dict create status error message "ircap's value '$m' at $at is not a number"]]
        }
        lappend M $m
    }
    set errs [lmap v $vals m $M {rel $v $m}]
    set abs [lmap x $errs {expr {abs($x)}}]
    set w [ircap::maxabs $errs]
    set at [lindex $E [lsearch -exact -real $abs $w]]
    dict set f measured $M
    dict set f errs $errs
    dict set f worst [lindex $errs [lsearch -exact -real $abs $w]]
    dict set f median [ircap::median $abs]
    dict set f at [lrange $at 2 3]
    dict set f ratio [ratio $vals $M]
    if {$w <= [tol $tn]} {return $f}
    dict set f wrong 1
    lassign [causes $a $tn $t $vals $M $store] cs r
    dict set f causes $cs
    dict set f ratio $r
    dict set f unexplained [expr {[lsearch -exact [lmap c $cs {expr {[lindex $c 2] <= [tol $tn]}}] 1] < 0}]
    dict set f trend [trend $E $vals $M [tol $tn]]
    return $f
}

# Which way library/ircap moves along the load axis: the median over the
# slews of its change from the smallest to the largest load, beyond the
# tolerance: load:x1000 (grows: the table was made at larger loads than
# index_2 says), load:/1000 (falls), or "".  (A unit factor cancels.)
# A time added at every load (library - ircap the same along each line of
# the load axis, within the tolerance of the line's mean) makes the ratio
# fall too, but no load unit adds a constant: no trend (SG13G2's I/O pads:
# every core-side delay 180-210 ps over ircap's at typ, and the audit ran
# the whole pad grid at 1-10 fF for nothing).
proc ircap::arcjudge::trend {E vals M tv} {
    set by {}
    set diff {}
    foreach e $E v $vals m $M {
        if {$m <= 0 || $v <= 0} continue
        dict lappend by [lindex $e 2] [list [lindex $e 3] [expr {double($v) / $m}]]
        dict lappend diff [lindex $e 2] [list [expr {$v - $m}] $m]
    }
    set ch {}
    set offset 1
    dict for {s pts} $by {
        if {[llength $pts] < 2} continue
        set pts [lsort -real -index 0 $pts]
        lappend ch [expr {[lindex $pts end 1] / [lindex $pts 0 1]}]
        set ds [lmap x [dict get $diff $s] {lindex $x 0}]
        set mean [expr {[tcl::mathop::+ {*}[lmap x [dict get $diff $s] {lindex $x 1}]] / double([llength $ds])}]
        if {[tcl::mathfunc::max {*}$ds] - [tcl::mathfunc::min {*}$ds] > $tv * $mean} {set offset 0}
    }
    if {![llength $ch] || $offset} {return ""}
    set c [ircap::median $ch]
    if {$c > 1 + $tv} {return load:x1000}
    if {$c < 1 / (1 + $tv)} {return load:/1000}
    return ""
}

# The causes of a wrong table, most likely first: {causes ratio} (ratio:
# library/ircap after a unit rescaling, which sets the load axis's
# direction for the second stage).
proc ircap::arcjudge::causes {a tn t vals M store} {
    set tv [tol $tn]
    set E [dict get $t entries]
    # a measured condition that fits the values as written is the most
    # specific signature (a load axis 1000x off also puts library/ircap
    # near 1/1000): it alone is named (a cause that leaves the values off,
    # the other disable convention, is named with the rest below)
    set out [fits $a $tn $t $vals $M $store]
    if {[lsearch -exact [lmap c $out {expr {[lindex $c 2] <= $tv}}] 1] >= 0} {return [list [rank $out $tv] [ratio $vals $M]]}
    set out {}
    set k [unit_power [ratio $vals $M]]
    if {$k != 0} {
        set fk [expr {pow([ircap::findings::tol unit], $k)}]
        set r0 [ratio $vals $M]
        set vals [lmap v $vals {expr {$v / $fk}}]
        set d [dist $vals $M]
        lappend out [list "time unit" [format "library/ircap %.4g: the values are %gx, written for a time_unit %g times %s; rescaled, worst %s" \
            $r0 $fk [expr {$k > 0 ? $fk : 1.0 / $fk}] [expr {$k > 0 ? "smaller" : "larger"}] [pct [worst $vals $M]]] $d]
        if {$d <= $tv} {return [list [rank $out $tv] [ratio $vals $M]]}
    }
    set P [ref $store head $a [partner $tn] $E]
    # the split needs both edges measured and positive at every point (a
    # convention's 0, sky130's disable transitions, has no split: its
    # asymmetry divides by zero)
    if {[lsearch -exact $P ""] < 0 && [llength [lmap m $M p $P {expr {$m > 0 && $p > 0 ? 1 : [continue]}}]] == [llength $M]} {
        set split [ircap::median [lmap m $M p $P {expr {abs([ircap::findings::asym $m $p])}}]]
        set dw [logsum $vals $M]
        set ds [logsum $vals $P]
        if {$split > [ircap::findings::tol swap_split] && $ds < $dw} {
            lappend out [list "rise/fall swap" [format "fits ircap's %s (worst %s) better than its own %s (worst %s); measured %s and %s differ by %.1f %%" \
                [partner $tn] [pct [worst $vals $P]] $tn [pct [worst $vals $M]] $tn [partner $tn] [expr {100 * $split}]] [dist $vals $P]]
            if {[dist $vals $P] <= $tv} {return [list [rank $out $tv] [ratio $vals $P]]}
        }
    }
    lappend out {*}[fits $a $tn $t $vals $M $store]
    if {[lsearch -exact [lmap c $out {expr {[lindex $c 2] <= $tv}}] 1] < 0} {
        lassign [lindex $E [lsearch -exact -real [lmap v $vals m $M {expr {abs($v - $m) / abs(double($m))}}] [dist $vals $M]]] - - s l
        lappend out [list "value (no cause found)" [format "worst %s at %s, %s; median |err| %.1f %%" [pct [worst $vals $M]] \
            [ircap::eng $s s] [ircap::eng $l F] [expr {100 * [ircap::median [lmap v $vals m $M {expr {abs($v - $m) / abs(double($m))}}]]}]] Inf]
    }
    return [list [rank $out $tv] [ratio $vals $M]]
}

# Most likely first: causes that fit within tolerance (best fit first),
# then a unit error that leaves the values off (a factor of 1000 is no
# accident), then no cause, then a swap that leaves them off (the pair
# lies nearer swapped, but that explains little).  Each cause gets its
# rank as a fourth element.
proc ircap::arcjudge::rank {causes tv} {
    set out {}
    foreach c $causes {
        lassign $c name - r
        set k [expr {$r <= $tv ? 0 : $name eq "time unit" ? 1 : $name eq "value (no cause found)" ? 2 : 3}]
        lappend out [list {*}[lrange $c 0 2] $k]
    }
    return [lsort -real -index 3 [lsort -real -index 2 $out]]
}

proc ircap::arcjudge::pct {x} {expr {$x eq "Inf" ? "-" : [format "%+.1f %%" [expr {100 * $x}]]}}
# the signed error of largest magnitude
proc ircap::arcjudge::worst {vals refs} {
    set w 0.0
    foreach v $vals r $refs {
        if {$r eq "" || $r == 0} {return Inf}
        set e [expr {($v - $r) / abs(double($r))}]
        if {abs($e) > abs($w)} {set w $e}
    }
    return $w
}

# The structural causes whose reference fits the table within tolerance:
# {{name evidence resid} ...}.
proc ircap::arcjudge::fits {a tn t vals M store} {
    set E [dict get $t entries]
    set tv [tol $tn]
    set out [concat [made $a $tn $t $vals $M] [added $tn $vals $M $tv]]
    # the same edge's other kind of table
    set R [ref $store head $a [other $tn] $E]
    set d [dist $vals $R]
    if {$d <= [tol [other $tn]]} {
        lappend out [list "delay/transition swap" [format "matches ircap's %s (worst %s), not its own %s" [other $tn] [pct [worst $vals $R]] $tn] $d]
    }
    # a square table read with its axes exchanged (its whole grid judged:
    # a sub-grid's entries, kitio::subgrid, have no transpose among them)
    if {[dict get $t shape] eq "2d" && [dict get $t n1] == [dict get $t n2] && [dict get $t n1] > 1
            && [llength $E] == [dict get $t n1] * [dict get $t n2]} {
        set n [dict get $t n1]
        set T [lmap e $E {lindex $vals [expr {[lindex $e 1] * $n + [lindex $e 0]}]}]
        set d [dist $T $M]
        if {$d <= $tv} {
            lappend out [list "index transposed" [format "its transpose matches ircap (worst %s): the values run along index_2 where the template says index_1" [pct [worst $T $M]]] $d]
        }
    }
    foreach cond [dict keys $store] {
        if {$cond eq "head"} continue
        set R [ref $store $cond $a $tn $E]
        set d [dist $vals $R]
        # the other disable convention is named even where the values are
        # also off, when it lies nearer than the released output: it says
        # how the table was made (ranked after the fits)
        if {$d > $tv && !($cond eq "gate:head" && $d < [dist $vals $M])} continue
        set w [pct [worst $vals $R]]
        switch -glob -- $cond {
            delay:* {
                if {[kind $tn] ne "delay"} continue
                set p [string range $cond 6 end]
                lappend out [list thresholds "matches ircap with input and output thresholds at $p % (worst $w), not the library's: the table was made at other delay thresholds" $d]
            }
            slew:* {
                lappend out [list thresholds "matches ircap with slew thresholds [string map {/ -} [string range $cond 5 end]] % (worst $w), not the library's: the table was made at other slew thresholds" $d]
            }
            corner:* {
                lappend out [list corner "matches ircap at corner [string range $cond 7 end] (worst $w), not at the library's operating conditions" $d]
            }
            gate:* {
                # only the disable arcs have values under gate:
                if {$cond ne "gate:head"} continue
                set how "the driver turning off as the cell's kit library times it, disable.tcl"
                if {$d > $tv} {
                    lappend out [list "disable convention" "lies nearer ircap's disable delay read at the driver ($how; worst $w) than the released output (worst [pct [worst $vals $M]]): made as the driver turning off, the values off beside that" $d]
                    continue
                }
                set tr [expr {[kind $tn] eq "transition" ? "; the transition written as that delay" : ""}]
                lappend out [list "disable convention" "matches ircap's disable delay read at the driver ($how; worst $w), not the released output through the output threshold$tr" $d]
            }
            load:* {
                set how [expr {$cond eq "load:x1000" ? "1000x larger" : "1000x smaller"}]
                lappend out [list "load unit" "matches ircap with the loads $how than index_2 says (worst $w): index_2 written for the other capacitive_load_unit" $d]
            }
        }
    }
    return $out
}

# The signatures of a table no measurement at its own index made, read
# from the library alone (no run explains them): a transition table that
# repeats its arc's delay table entry for entry, and a table whose every
# line along an axis is flat (within 1e-4: SG13G2's I/O Liberty steps
# such lines by 1e-6 ns to keep them monotonic) where ircap's varies
# along it by more than the tolerance.  {{name evidence resid} ...}, resid
# 0: the signature is the library's own.
proc ircap::arcjudge::made {a tn t vals M} {
    set out {}
    set E [dict get $t entries]
    if {[copied $a $tn $vals]} {
        lappend out [list "transition copied from delay" "equals its own [other $tn] entry for entry: no output edge was measured (as a characteriser writes for a released output)" 0.0]
    }
    if {[dict get $t shape] ne "2d"} {return $out}
    foreach axis {2 3} name {"input transition" load} {
        if {![flat $E $vals $axis 1e-4]} continue
        set spread [expr {[spread $E $M $axis]}]
        if {$spread <= [tol $tn]} continue
        lappend out [list "flat along $name" [format "every line along %s within 0.01 %%, where ircap's moves by up to %.1f %%: the table was not measured along it" \
            $name [expr {100 * $spread}]] 0.0]
    }
    return $out
}

# Whether a transition table (its values vals) repeats its arc's delay
# table of the same edge entry for entry.
proc ircap::arcjudge::copied {a tn vals} {
    set o [other $tn]
    expr {[kind $tn] eq "transition" && [dict exists $a tables $o entries]
        && $vals eq [lmap e [dict get $a tables $o entries] {lindex $e 4}]}
}

# Whether every line of a table along an axis (2: input transition, 3:
# load) holds its first value within rel.
proc ircap::arcjudge::flat {E vals axis rel} {
    set lines {}
    foreach e $E v $vals {dict lappend lines [lindex $e [expr {5 - $axis}]] $v}
    dict for {- vs} $lines {
        set v0 [lindex $vs 0]
        foreach v $vs {if {abs($v - $v0) > $rel * abs($v0)} {return 0}}
    }
    return 1
}

# The largest relative spread of ircap's values along an axis, over the lines.
proc ircap::arcjudge::spread {E M axis} {
    set lines {}
    foreach e $E m $M {dict lappend lines [lindex $e [expr {5 - $axis}]] $m}
    set w 0.0
    dict for {- ms} $lines {
        set lo [tcl::mathfunc::min {*}$ms]
        set hi [tcl::mathfunc::max {*}$ms]
        set base [expr {max(abs($lo), abs($hi))}]
        if {$base > 0} {set w [expr {max($w, ($hi - $lo) / double($base))}]}
    }
    return $w
}

# A delay table that is ircap's plus one time at every point: library -
# ircap the same over both axes (its spread within the tolerance of the
# table's smallest delay), the rest within the tolerance.  An input
# threshold shifted would scale with the input transition, another corner
# or a load axis off with the values: a constant says the stage before the
# output differs (an input stage, a level shifter, the models), as on
# SG13G2's I/O pads (+180-210 ps on every core-side delay at typ).
proc ircap::arcjudge::added {tn vals M tv} {
    if {[kind $tn] ne "delay" || [lsearch -exact $M ""] >= 0} {return {}}
    set ds [lmap v $vals m $M {expr {$v - $m}}]
    set d [ircap::median $ds]
    set small [tcl::mathfunc::min {*}[lmap m $M {expr {abs($m)}}]]
    if {$d == 0 || $small <= 0 || abs($d) <= $tv * $small} {return {}}
    set spread [expr {[tcl::mathfunc::max {*}$ds] - [tcl::mathfunc::min {*}$ds]}]
    if {$spread > $tv * $small} {return {}}
    set rest [dist [lmap v $vals {expr {$v - $d}}] $M]
    if {$rest > $tv} {return {}}
    return [list [list "time added" [format "library = ircap %+.0f ps at every point (spread %.0f ps over the table; the rest within %+.1f %%): the stage before the output differs (an input stage, a level shifter, the models), not the load or the input transition" \
        [expr {$d * 1e12}] [expr {$spread * 1e12}] [expr {100 * [worst [lmap v $vals {expr {$v - $d}}] $M]}]] $rest]]
}
