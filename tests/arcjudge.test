# arcjudge.test -- the judging rules of arcjudge.tcl on their own, on
# tables of numbers (no simulation): a store of ircap's values at a 3 x 3
# grid of points, computed in the test by formula, and library tables
# built from them with one fault planted.  Each bound is held by a pair
# just past it, a twentieth of its own size either way (b*0.95 passes,
# b*1.05 fails), for the library above and below, for each table kind;
# over several items (points, tables, arcs, lines) one item is planted and
# the verdict must name it and no other.  The bounds are written here as
# numbers (delay 3.5 %, transition 3 %, swap split 5 %, flat 1e-4), never
# read from the product, so that a bound that moves is seen.
source [file join [file dirname [info script]] common.tcl]
set env(IRCAP_QUIET) 1

set ::S {1e-11 1e-10 1e-9}
set ::L {1e-15 1e-14 1e-13}
set ::bound {cell_rise 0.035 cell_fall 0.035 rise_transition 0.03 fall_transition 0.03}
set ::split 0.05
set ::flat 1e-4
set ::kinds {cell_rise cell_fall rise_transition fall_transition}

# The points {slew load}, slew index i major: point k is {i j} = {k/3 k%3}.
proc points {} {
    set o {}
    foreach s $::S {foreach l $::L {lappend o [list $s $l]}}
    return $o
}
# A table's nine values from a formula of s and l.
proc grid {f} {lmap p [points] {apply [list {s l} [list expr $f]] {*}$p}}
proc ij {k} {list [expr {$k / 3}] [expr {$k % 3}]}
# ircap's released-output values: neither symmetric (no transpose fits)
# nor flat, rise and fall 20-25 % apart (no swap within the bounds).
set ::M [dict create \
    cell_rise       [grid {40e-12 + 0.25*$s + 3000*$l}] \
    cell_fall       [grid {0.8*(40e-12 + 0.25*$s + 3000*$l) + 5e-12}] \
    rise_transition [grid {20e-12 + 0.6*$s + 5000*$l}] \
    fall_transition [grid {0.85*(20e-12 + 0.6*$s + 5000*$l) + 2e-12}]]

# A library table {shape 2d ...} from nine values (arcfind::table_of's form).
proc table {vals} {
    set e {}
    foreach p [points] v $vals k {0 1 2 3 4 5 6 7 8} {lappend e [list {*}[ij $k] {*}$p $v]}
    set w [dict create template t n1 3 n2 3 roles {slew load}]
    dict create shape 2d template t n1 3 n2 3 roles {slew load} entries $e write $w
}
# An arc of cell c, output Z, with tables {tn values}.
proc arc {pin type sense tables} {
    set a [dict create cell c out Z pin $pin type $type sense $sense group 1 tables {}]
    dict for {tn vs} $tables {dict set a tables $tn [table $vs]}
    return $a
}
# ircap's values of an arc's tables put in a store under cond; under head
# also the senses measured (sense: positive_unate, negative_unate or
# non_unate, the input edges that made the output's); a gate: cond's
# values have no sense (arcfind::vkey).
proc put {store cond pin type tables {sense positive_unate}} {
    set ak [list c Z $pin $type]
    set sns [expr {$sense eq "non_unate" ? {negative_unate positive_unate} : [list $sense]}]
    if {[string match gate:* $cond]} {set sns {""}}
    dict for {tn vs} $tables {
        foreach p [points] v $vs {
            foreach sn $sns {dict set store $cond vals [list {*}$ak $tn [ircap::arcfind::pkey {*}$p] $sn] $v}
        }
    }
    if {$cond ne "head"} {return $store}
    dict set store head senses_of $ak $sns
    set had [expr {[dict exists $store head senses] ? [dict get $store head senses] : {}}]
    foreach sn $sns {
        foreach in {rise fall} {
            set out [expr {$sn eq "positive_unate" ? $in : [string map {rise fall fall rise} $in]}]
            # a three-state arc: one input edge makes both output edges
            if {$type ne "combinational"} {
                if {$in ne [expr {$sn eq "positive_unate" ? "rise" : "fall"}]} continue
                foreach out {rise fall} {lappend had [dict create cell c out Z pin $pin type $type in_edge $in out_edge $out]}
                continue
            }
            lappend had [dict create cell c out Z pin $pin type $type in_edge $in out_edge $out]
        }
    }
    dict set store head senses $had
    return $store
}
# Each value scaled: vs * (1 + x) where x is one number or a list.
proc scaled {vs x} {
    if {[llength $x] == 1} {set x [lrepeat [llength $vs] $x]}
    lmap v $vs f $x {expr {$v * (1 + $f)}}
}
# The wrong tables of judged arcs: {pin table {i j} sign first-cause} each.
proc wrongs {found} {
    set out {}
    foreach f $found {
        dict for {tn t} [dict get $f tables] {
            if {![dict get $t wrong]} continue
            lassign [dict get $t at] s l
            set at [list [lsearch -exact -real $::S $s] [lsearch -exact -real $::L $l]]
            lappend out [list [dict get $f pin] $tn $at [expr {[dict get $t worst] > 0 ? "+" : "-"}] \
                [lindex [dict get $t causes] 0 0]]
        }
    }
    return $out
}
proc names {t} {lmap c [dict get $t causes] {lindex $c 0}}
# judge one arc (pin A, combinational) whose tables are ircap's but tn's,
# which holds vals; returns the judged table tn.
proc judge1 {tn vals {m ""} {more {}}} {
    if {$m eq ""} {set m $::M}
    set st [put {} head A combinational $m]
    set a [arc A combinational positive_unate [dict merge $m $more [list $tn $vals]]]
    dict get [ircap::arcjudge::judge_arc $a $st] tables $tn
}

# ---------------------------------------------------------------- 1. the tolerance
# Three arcs (A, B, C) of four tables each; every point of every table off
# by half the bound, alternately above and below, but one point of one
# table of one arc just inside or just past it.  Each table kind, the
# library above and below; the planted point is the first, the middle or
# the last of the table (the worst is found wherever it is).
foreach tn $::kinds k {0 4 8 5} host {A B C A} {
    foreach side {above below} sg {1 -1} {
        foreach {case e} {inside 0.95 past 1.05} {
            set want [expr {$case eq "inside" ? {} : [list [list $host $tn [ij $k] [expr {$sg > 0 ? "+" : "-"}] "value (no cause found)"]]}]
            test arcjudge-1.[incr ::n1] "tolerance: $tn [dict get $::bound $tn] x $e $side ircap at point [ij $k] of arc $host, the rest at half: [expr {$case eq "inside" ? "no finding" : "that table alone"}]" -body {
                set st {}
                set arcs {}
                foreach pin {A B C} {
                    set st [put $st head $pin combinational $::M]
                    set lib {}
                    foreach t $::kinds {
                        set b [dict get $::bound $t]
                        set x [lmap i {0 1 2 3 4 5 6 7 8} {expr {($i % 2 ? -0.5 : 0.5) * $b}}]
                        if {$pin eq $host && $t eq $tn} {lset x $k [expr {$sg * $b * $e}]}
                        dict set lib $t [scaled [dict get $::M $t] $x]
                    }
                    lappend arcs [arc $pin combinational positive_unate $lib]
                }
                set found [lmap a $arcs {ircap::arcjudge::judge_arc $a $st}]
                list [wrongs $found] [lmap f $found {dict get $f wrong}]
            } -result [list $want [lmap p {A B C} {expr {$case eq "past" && $p eq $host}}]]
        }
    }
}

# ---------------------------------------------------------------- 2. the swap split
# ircap's edges made rise/fall split s apart at every point (the table's
# own edge the larger, or the smaller); the library's table holds the
# other edge's values exactly, the three other tables ircap's.  Above 5 %
# the swap is named, below it the table is only off.
proc split_store {tn s larger} {
    set f [expr {$larger ? (2 - $s) / (2 + $s) : (2 + $s) / (2 - $s)}]
    set m $::M
    dict set m [ircap::arcjudge::partner $tn] [lmap v [dict get $::M $tn] {expr {$v * $f}}]
    return $m
}
foreach tn $::kinds {
    foreach larger {1 0} {
        foreach {case e} {under 0.95 over 1.05} {
            set s [expr {$::split * $e}]
            test arcjudge-2.[incr ::n2] "swap split: $tn [expr {$larger ? "larger" : "smaller"}] than its partner by [format %.2f [expr {100 * $s}]] % ($case 5 %): [expr {$case eq "over" ? "rise/fall swap" : "no swap"}], that table alone" -body {
                set m [split_store $tn $s $larger]
                set st [put {} head A combinational $m]
                set a [arc A combinational positive_unate [dict replace $m $tn [dict get $m [ircap::arcjudge::partner $tn]]]]
                set f [ircap::arcjudge::judge_arc $a $st]
                list [lmap w [wrongs [list $f]] {lindex $w 1}] [names [dict get $f tables $tn]]
            } -result [list [list $tn] [expr {$case eq "over" ? {{rise/fall swap}} : {{value (no cause found)}}}]]
        }
    }
}
# The split is the median over the points: five points over 5 % and four
# under name the swap, four over and five under do not (each placed first
# and last in turn).
foreach {n pattern want} {
    17 {1 1 1 1 1 0 0 0 0} {{rise/fall swap}}
    18 {0 0 0 0 1 1 1 1 1} {{rise/fall swap}}
    19 {0 0 0 0 0 1 1 1 1} {{value (no cause found)}}
    20 {1 1 1 1 0 0 0 0 0} {{value (no cause found)}}
} {
    test arcjudge-2.$n "swap split, a median over the points: $pattern (1: 5.25 %, 0: 4.75 %)" -body {
        set m $::M
        dict set m cell_fall [lmap v [dict get $::M cell_rise] o $pattern {
            set s [expr {$::split * ($o ? 1.05 : 0.95)}]
            expr {$v * (2 - $s) / (2 + $s)}
        }]
        names [judge1 cell_rise [dict get $m cell_fall] $m]
    } -result $want
}

# Both tables of an edge pair exchanged: both named, or neither.
foreach {n pair} {21 {cell_rise cell_fall} 23 {rise_transition fall_transition}} {
    foreach {case e} {under 0.95 over 1.05} {
        test arcjudge-2.[expr {$n + ($case eq "over")}] "swap split: $pair both exchanged, split 5 % x $e: [expr {$case eq "over" ? "both named" : "neither named"}]" -body {
            set m [split_store [lindex $pair 0] [expr {$::split * $e}] 1]
            set a [arc A combinational positive_unate [dict merge $m [list [lindex $pair 0] [dict get $m [lindex $pair 1]] [lindex $pair 1] [dict get $m [lindex $pair 0]]]]]
            set f [ircap::arcjudge::judge_arc $a [put {} head A combinational $m]]
            lmap tn $pair {lindex [names [dict get $f tables $tn]] 0}
        } -result [lrepeat 2 [expr {$case eq "over" ? "rise/fall swap" : "value (no cause found)"}]]
    }
}

# ---------------------------------------------------------------- 3. the flat-table rule
# A table whose every line along an axis holds its first value (the
# library's own signature of a table not measured along it) but one value
# of one line moved by 1e-4 x e, up or down, first or last in its line.
# ircap's values move along both axes by far more than the tolerance.
foreach axis {slew load} name {{input transition} load} {
    foreach {k line} {6 0 2 1} {
        foreach sg {1 -1} {
            foreach {case e} {inside 0.95 past 1.05} {
                test arcjudge-3.[incr ::n3] "flat rule: cell_rise flat along $name but point [ij $k] moved by [expr {$sg > 0 ? "+" : "-"}]$e x 1e-4: [expr {$case eq "inside" ? "flat" : "not flat"}]" -body {
                    set m [dict get $::M cell_rise]
                    # each line's value: ircap's at the middle of the axis
                    set lib [lmap q {0 1 2 3 4 5 6 7 8} {
                        lassign [ij $q] i j
                        lindex $m [expr {$axis eq "slew" ? 3 + $j : 3 * $i + 1}]
                    }]
                    lset lib $k [expr {[lindex $lib $k] * (1 + $sg * $::flat * $e)}]
                    set cs [names [judge1 cell_rise $lib]]
                    list [lsearch -inline -glob $cs flat*] [expr {[lindex $cs 0] eq "value (no cause found)"}]
                } -result [expr {$case eq "inside" ? [list "flat along $name" 0] : {{} 1}}]
            }
        }
    }
}
# The flat signature also needs ircap's own values to move along the axis
# by more than the tolerance (its largest relative spread over the
# lines): one line of ircap's moves by 3.5 % x e, the others by half of
# it, rising or falling along the load; the library 20 % over, flat.
foreach line {0 2} {
    foreach dir {rising falling} {
        foreach {case e} {inside 0.95 past 1.05} {
            test arcjudge-3.[incr ::n3] "flat rule: ircap's line $line $dir along the load by 3.5 % x $e, the others by half: [expr {$case eq "past" ? "flat along load named" : "not named"}]" -body {
                set base {50e-12 150e-12 400e-12}
                set m [lmap q {0 1 2 3 4 5 6 7 8} {
                    lassign [ij $q] i j
                    set sp [expr {[dict get $::bound cell_rise] * ($i == $line ? $e : 0.5)}]
                    set g [expr {$sp / (1 - $sp)}]
                    set t [expr {$dir eq "rising" ? $j / 2.0 : (2 - $j) / 2.0}]
                    expr {[lindex $base $i] * (1 + $g * $t)}
                }]
                set lib [lmap q {0 1 2 3 4 5 6 7 8} {expr {1.2 * [lindex $base [expr {$q / 3}]]}}]
                lsearch -inline -glob [names [judge1 cell_rise $lib [dict replace $::M cell_rise $m]]] flat*
            } -result [expr {$case eq "past" ? "flat along load" : ""}]
        }
    }
}

# ---------------------------------------------------------------- 4. the trend and the time added
# trend: the median over the slews of library/ircap's change from the
# smallest to the largest load, beyond 1 + tolerance (load:x1000) or
# below 1 / (1 + tolerance) (load:/1000); a time added at every load
# (library - ircap the same along each line, within the tolerance of the
# line's mean) has no trend.  The entries as judge_table gives them.
proc entries {} {dict get [table [lrepeat 9 0]] entries}
# library/ircap 2 at the smallest load, changing by ch_i along line i.
# rev 1: the entries, values and ircap's in reverse order (largest load first).
proc trend_of {chs {rev 0}} {
    set E [entries]
    set m [dict get $::M cell_rise]
    set v [lmap q {0 1 2 3 4 5 6 7 8} {
        lassign [ij $q] i j
        expr {[lindex $m $q] * 2 * pow([lindex $chs $i], $j / 2.0)}
    }]
    if {$rev} {lassign [list [lreverse $E] [lreverse $v] [lreverse $m]] E v m}
    ircap::arcjudge::trend $E $v $m 0.035
}
foreach {n chs want} {
    1 {1.03325 1.03325 1.0} {}
    2 {1.03675 1.03675 1.0} load:x1000
    3 {1.0 1.03675 1.03675} load:x1000
    4 {1.03675 1.0 1.0} {}
    5 {1.0 1.0 1.03675} {}
} {
    test arcjudge-4.$n "trend up: library/ircap along the load per line $chs (bound 1.035, the median): '$want'" -body {
        trend_of $chs
    } -result $want
}
foreach {n e1 e2 e3 want} {
    6 0.95 0.95 0 {}
    7 1.05 1.05 0 load:/1000
    8 0 1.05 1.05 load:/1000
    9 1.05 0 0 {}
} {
    set chs [lmap e [list $e1 $e2 $e3] {expr {1 / (1 + 0.035 * $e)}}]
    test arcjudge-4.$n "trend down: library/ircap along the load per line 1/(1 + 0.035 x {$e1 $e2 $e3}): '$want'" -body {
        trend_of $chs
    } -result $want
}
test arcjudge-4.10 {trend: the entries in reverse order (largest load first) give the same direction} -body {
    list [trend_of {1.03675 1.03675 1.0} 1] [trend_of {0.9 0.9 1.0} 1]
} -result {load:x1000 load:/1000}
# ircap's plus 50 ps at every point: library/ircap falls along the load
# (from 2.1 to 1.15 on the first line) but no trend; one line's last
# point moved by 3.5 % x e of its line's mean of ircap, up or down.
set ::n4 11
foreach line {0 2} {
    foreach sg {1 -1} {
        foreach {case e} {inside 0.95 past 1.05} {
            test arcjudge-4.[incr ::n4] "time added at every load, line $line moved by [expr {$sg > 0 ? "+" : "-"}]$e x 3.5 % of its mean: [expr {$case eq "past" ? "load:/1000" : "no trend"}]" -body {
                set m [dict get $::M cell_rise]
                set v [lmap x $m {expr {$x + 50e-12}}]
                set mean [expr {([lindex $m [expr {3 * $line}]] + [lindex $m [expr {3 * $line + 1}]] + [lindex $m [expr {3 * $line + 2}]]) / 3.0}]
                set k [expr {3 * $line + 2}]
                lset v $k [expr {[lindex $v $k] + $sg * 0.035 * $e * $mean}]
                ircap::arcjudge::trend [entries] $v $m 0.035
            } -result [expr {$case eq "past" ? "load:/1000" : ""}]
        }
    }
}

# time added (added): a delay table that is ircap's plus d at every point,
# |d| beyond the tolerance of the smallest delay, library - ircap spread
# within it, the rest within the tolerance.  ircap's smallest cell_rise
# 45.5 ps (the first point): tolerance x smallest 1.5925 ps.
set ::small [expr {40e-12 + 0.25e-11 + 3e-12}]
proc added_of {ds {m ""}} {
    if {$m eq ""} {set m [dict get $::M cell_rise]}
    set v [lmap x $m d $ds {expr {$x + $d}}]
    lmap c [ircap::arcjudge::added cell_rise $v $m 0.035] {lindex $c 0}
}
set ::n5 30
foreach sg {1 -1} {
    foreach {case e} {inside 0.95 past 1.05} {
        test arcjudge-4.[incr ::n5] "time added: [expr {$sg > 0 ? "+" : "-"}]$e x 3.5 % x the smallest delay at every point: [expr {$case eq "past" ? "named" : "not named"}]" -body {
            set d [expr {$sg * 0.035 * $e * $::small}]
            list [added_of [lrepeat 9 $d]] [added_of [lrepeat 9 $d] [lreverse [dict get $::M cell_rise]]]
        } -result [expr {$case eq "past" ? {{{time added}} {{time added}}} : {{} {}}}]
    }
}
# 3 x tolerance x smallest at every point but one, moved by e x that
# tolerance, up or down: at the middle point (the rest within 3.5 %), and
# at the smallest point (the rest there e x 3.5 % too).
foreach k {4 0} {
    foreach sg {1 -1} {
        foreach {case e} {inside 0.95 past 1.05} {
            test arcjudge-4.[incr ::n5] "time added: spread [expr {$sg > 0 ? "+" : "-"}]$e x 3.5 % x the smallest at point [ij $k]: [expr {$case eq "past" ? "not named" : "named"}]" -body {
                set d [expr {3 * 0.035 * $::small}]
                set ds [lrepeat 9 $d]
                lset ds $k [expr {$d + $sg * 0.035 * $e * $::small}]
                added_of $ds
            } -result [expr {$case eq "past" ? {} : {{time added}}}]
        }
    }
}
test arcjudge-4.50 {time added through the judge: a delay table 3 x over is "time added"; the same on a transition table is not} -body {
    set d [expr {3 * 0.035 * $::small}]
    list [names [judge1 cell_rise [lmap x [dict get $::M cell_rise] {expr {$x + $d}}]]] \
        [names [judge1 cell_fall [lmap x [dict get $::M cell_fall] {expr {$x - $d}}]]] \
        [expr {"time added" in [names [judge1 rise_transition [lmap x [dict get $::M rise_transition] {expr {$x + 20e-12}}]]]}]
} -result {{{time added}} {{time added}} 0}

# ---------------------------------------------------------------- 5. timing sense
# Three arcs: A measured positive, B negative, C both (non_unate).  One
# library group states a sense wrongly; the verdict names that arc alone.
proc sense_judge {libs} {
    set st {}
    foreach pin {A B C} ms {positive_unate negative_unate non_unate} {set st [put $st head $pin combinational $::M $ms]}
    set out {}
    foreach pin {A B C} ls $libs {
        set a [arc $pin combinational [lindex $ls 0] $::M]
        dict set a pin_senses $ls
        set f [ircap::arcjudge::judge_arc $a $st]
        lappend out [list $pin [dict get $f meas_sense] [dict get $f sense_wrong] [dict get $f causes]]
    }
    return $out
}
foreach {n libs want} {
    1 {positive_unate negative_unate non_unate} {0 0 0}
    2 {negative_unate negative_unate non_unate} {1 0 0}
    3 {positive_unate positive_unate non_unate} {0 1 0}
    4 {positive_unate negative_unate positive_unate} {0 0 1}
    5 {positive_unate negative_unate {positive_unate negative_unate}} {0 0 0}
    6 {non_unate negative_unate non_unate} {1 0 0}
} {
    test arcjudge-5.$n "timing_sense: library $libs against measured positive, negative, non_unate: wrong $want" -body {
        sense_judge $libs
    } -result [lmap pin {A B C} ms {positive_unate negative_unate non_unate} w $want {
        list $pin $ms $w [expr {$w ? "timing_sense" : ""}]
    }]
}
test arcjudge-5.7 {timing_sense of a three-state arc: by the input edge alone} -body {
    set st [put {} head A three_state_enable $::M negative_unate]
    lmap ls {negative_unate positive_unate} {
        set f [ircap::arcjudge::judge_arc [arc A three_state_enable $ls $::M] $st]
        list [dict get $f meas_sense] [dict get $f sense_wrong]
    }
} -result {{negative_unate 0} {negative_unate 1}}

# ---------------------------------------------------------------- 6. the disable convention
# A three_state_disable arc: ircap's released output through the output
# threshold (head) and the driver turning off as the kit's library times
# it (gate:head, disable.tcl), whose transition is written as its delay
# (named gates, sg13g2_io) or as 0 (the held current, sky130 hd).
set ::R [dict create \
    cell_rise       [grid {100e-12 + 0.2*$s + 8000*$l}] \
    cell_fall       [grid {120e-12 + 0.2*$s + 9000*$l}] \
    rise_transition [grid {50e-12 + 0.1*$s + 20000*$l}] \
    fall_transition [grid {60e-12 + 0.1*$s + 22000*$l}]]
proc driver {conv} {
    set d [dict create cell_rise [grid {30e-12 + 0.3*$s + 20*$l}] cell_fall [grid {35e-12 + 0.35*$s + 25*$l}]]
    foreach e {rise fall} {
        dict set d ${e}_transition [expr {$conv eq "gate" ? [dict get $d cell_$e] : [lrepeat 9 0.0]}]
    }
    return $d
}
proc dis_store {conv {g ""}} {
    if {$g eq ""} {set g [driver $conv]}
    put [put {} head A three_state_disable $::R] gate:head A three_state_disable $g
}
proc dis_judge {lib store} {
    ircap::arcjudge::judge_arc [arc A three_state_disable positive_unate $lib] $store
}
# {first cause, its evidence's first word, "disable convention" named}
proc dis_causes {t} {
    set cs [dict get $t causes]
    set i [lsearch -exact -index 0 $cs "disable convention"]
    list [lindex $cs 0 0] [lindex [lindex $cs $i 1] 0] [expr {$i >= 0}]
}
# One table made as the driver turning off (the gate convention), its
# points at half the bound alternately up and down but one just inside or
# just past it; the other tables ircap's released output.
foreach tn $::kinds k {8 0 4 2} {
    foreach side {above below} sg {1 -1} {
        foreach {case e} {inside 0.95 past 1.05} {
            test arcjudge-6.[incr ::n6] "disable convention: $tn the driver's x (1 [expr {$sg > 0 ? "+" : "-"}] [dict get $::bound $tn] x $e) at [ij $k]: [expr {$case eq "inside" ? "matches, named first" : "lies nearer, named after the value"}]" -body {
                set b [dict get $::bound $tn]
                set x [lmap i {0 1 2 3 4 5 6 7 8} {expr {($i % 2 ? -0.5 : 0.5) * $b}}]
                lset x $k [expr {$sg * $b * $e}]
                set f [dis_judge [dict replace $::R $tn [scaled [dict get [driver gate] $tn] $x]] [dis_store gate]]
                list [lmap w [wrongs [list $f]] {lindex $w 1}] [dis_causes [dict get $f tables $tn]]
            } -result [list [list $tn] [expr {$case eq "inside" ? {{disable convention} matches 1} : {{value (no cause found)} lies 1}}]]
        }
    }
}
# Named beside the value only where it lies nearer the driver than the
# released output: the driver at (1 - a) x ircap's, the library at
# (1 - x) x ircap's where its distance to the driver is k times its
# distance to ircap's (x = a / (1 + k (1 - a))).
foreach tn {cell_rise fall_transition} {
    foreach a {0.3 -0.3} {
        foreach {case k} {nearer 0.95 farther 1.05} {
            test arcjudge-6.[incr ::n6] "disable convention: $tn, the driver at (1 - $a) x ircap's, the library $k x as far from it as from ircap's: [expr {$case eq "nearer" ? "named" : "not named"}]" -body {
                set x [expr {$a / (1 + $k * (1 - $a))}]
                set g [dict create]
                foreach t $::kinds {dict set g $t [scaled [dict get $::R $t] [expr {-$a}]]}
                set f [dis_judge [dict replace $::R $tn [scaled [dict get $::R $tn] [expr {-$x}]]] [dis_store gate $g]]
                lrange [dis_causes [dict get $f tables $tn]] 0 2
            } -result [expr {$case eq "nearer" ? {{value (no cause found)} lies 1} : {{value (no cause found)} {} 0}}]
        }
    }
}
# Both conventions: a library made as ircap's (the released output), as
# the named gates (transition = delay) and as the held current
# (transition 0), each judged as ircap times it (the store) and as the
# kit's library does (kitio::kit_store: the driver's values under head).
proc both {lib conv} {
    set st [dis_store $conv]
    lmap s [list $st [ircap::kitio::kit_store $st]] {
        set f [dis_judge $lib $s]
        lmap t $::kinds {
            set tf [dict get $f tables $t]
            expr {![dict get $tf wrong] ? "ok" : "disable convention" in [names $tf] ? "convention" : [lindex [names $tf] 0]}
        }
    }
}
test arcjudge-6.25 {a library made as the released output: right as ircap times it, every table wrong as the kit does} -body {
    list [both $::R gate] [both $::R current]
} -result [lrepeat 2 [list {ok ok ok ok} [lrepeat 4 {value (no cause found)}]]]
test arcjudge-6.26 {a library made at the named gates (transition = delay): the convention named on every table as ircap times it, right as the kit does} -body {
    both [driver gate] gate
} -result {{convention convention convention convention} {ok ok ok ok}}
# (the zero transitions against ircap's released output: a table of zeros
# is flat along both axes where ircap's moves, the signature of a table no
# measurement made)
test arcjudge-6.27 {a library made as the held current (transition 0): the delays named, the zero transitions flat, as ircap times it; right as the kit does (0 against 0)} -body {
    both [driver current] current
} -result {{convention convention {flat along input transition} {flat along input transition}} {ok ok ok ok}}
test arcjudge-6.28 {a transition written as 0 against a driver's non-zero one is wrong as the kit times it; a non-zero one against the held current's 0 too} -body {
    list [lindex [both [dict replace [driver gate] fall_transition [lrepeat 9 0.0]] gate] 1] \
        [lindex [both [dict replace [driver current] rise_transition [dict get [driver gate] cell_rise]] current] 1]
} -result {{ok ok ok {flat along input transition}} {ok ok {transition copied from delay} ok}}

# ---------------------------------------------------------------- 7. garbled and empty tables
# A table with nothing to judge, or a value that is not a number, is an
# error of that table (its arc's status error), never a pass.
proc outcome {tn t} {
    set a [arc A combinational positive_unate $::M]
    dict set a tables $tn $t
    if {[catch {ircap::arcjudge::judge_arc $a [put {} head A combinational $::M]} f]} {return [list raised $f]}
    list [dict get $f status] [dict get $f tables $tn status] [dict get $f wrong]
}
test arcjudge-7.1 {an empty table (no entries) is an error} -body {
    outcome cell_rise [dict replace [table [dict get $::M cell_rise]] entries {}]
} -result {error error 0}
foreach {n word} {2 abc 3 NaN 4 Inf 5 {} 6 -Inf} {
    test arcjudge-7.$n "a table with '$word' at one point is an error of that table" -body {
        set vs [dict get $::M fall_transition]
        lset vs 4 $word
        outcome fall_transition [table $vs]
    } -result {error error 0}
}
test arcjudge-7.7 {a point with no measurement is an error of its table} -body {
    set st [put {} head A combinational $::M]
    dict unset st head vals [list c Z A combinational cell_fall [ircap::arcfind::pkey {*}[lindex [points] 8]] positive_unate]
    set f [ircap::arcjudge::judge_arc [arc A combinational positive_unate $::M] $st]
    list [dict get $f status] [dict get $f tables cell_fall status] [string match "no measurement at*" [dict get $f tables cell_fall message]]
} -result {error error 1}
test arcjudge-7.8 {a measured value that is not a number is an error, never a pass} -body {
    set st [put {} head A combinational $::M]
    dict set st head vals [list c Z A combinational cell_rise [ircap::arcfind::pkey {*}[lindex [points] 3]] positive_unate] failed
    set rc [catch {ircap::arcjudge::judge_arc [arc A combinational positive_unate $::M] $st} f]
    expr {$rc ? "raised" : [dict get $f tables cell_rise status]}
} -result raised
test arcjudge-7.9 {a Liberty table with a word among its values, read by arcfind::table_of: an error of that table} -body {
    set tpls [dict create t [dict create variable_1 input_net_transition variable_2 total_output_net_capacitance]]
    set d [dict create template t index_1 $::S index_2 $::L values [list {1e-11 2e-11 3e-11} {4e-11 x 6e-11} {7e-11 8e-11 9e-11}]]
    outcome cell_rise [ircap::arcfind::table_of $d $tpls test]
} -result {error error 0}

# ---------------------------------------------------------------- 8. worst, median, min and max, both orders
test arcjudge-8.1 {dist and worst: the largest |error|, signed, wherever it lies} -body {
    lmap {v r} {{1.02 0.95} {1 1} {0.95 1.02} {1 1} {1.05 0.98} {1 1} {0.98 1.05} {1 1} {21 19} {20 20} {19 21} {20 20}} {
        format "%.4f %+.4f" [ircap::arcjudge::dist $v $r] [ircap::arcjudge::worst $v $r]
    }
} -result {{0.0500 -0.0500} {0.0500 -0.0500} {0.0500 +0.0500} {0.0500 +0.0500} {0.0500 +0.0500} {0.0500 -0.0500}}
test arcjudge-8.2 {ratio: the median of library/ircap, in both orders} -body {
    list [ircap::arcjudge::ratio {1 4 2} {1 1 1}] [ircap::arcjudge::ratio {2 4 1} {1 1 1}] [ircap::arcjudge::ratio {4 1 2 8} {1 1 1 1}] \
        [ircap::arcjudge::ratio {3 1 2} {2 2 2}]
} -result {2.0 2.0 3.0 1.0}
# (whole numbers too: a line 100 -> 300 moves by 2/3, not by 0)
test arcjudge-8.3 {spread: ircap's largest relative move along an axis, the line rising or falling} -body {
    set E [entries]
    lmap m {{100 200 300 10 10 10 20 20 20} {300 200 100 10 10 10 20 20 20} {10 10 10 20 20 20 10 15 40}} {
        format %.4f [ircap::arcjudge::spread $E $m 3]
    }
} -result {0.6667 0.6667 0.7500}
test arcjudge-8.4 {a table's worst, median and place: errors of unequal size in both orders} -body {
    set x {0.01 -0.02 0.005 0.2 -0.3 0.015 -0.001 0.002 0.1}
    lmap xs [list $x [lreverse $x]] {
        set t [judge1 cell_rise [scaled [dict get $::M cell_rise] $xs]]
        # median |x| of the nine, computed here: the fifth of the sorted
        list [format %+.4f [dict get $t worst]] [format %.4f [dict get $t median]] [dict get $t at]
    }
} -result [list [list -0.3000 0.0150 [lindex [points] 4]] [list -0.3000 0.0150 [lindex [points] 4]]]
test arcjudge-8.5 {a table's worst at its first and at its last point} -body {
    lmap xs {{0.2 0.01 0 0 0 0 0 0 -0.1} {-0.1 0.01 0 0 0 0 0 0 0.2}} {
        set t [judge1 cell_fall [scaled [dict get $::M cell_fall] $xs]]
        list [format %+.4f [dict get $t worst]] [dict get $t at]
    }
} -result [list [list +0.2000 [lindex [points] 0]] [list +0.2000 [lindex [points] 8]]]
# The arc's causes, each at its best fit among the tables, best first:
# cell_rise holds ircap's cell_fall (a swap, off by r1), cell_fall
# ircap's plus a time (off by r2 at its first point); both table orders.
proc arc_causes {r1 r2 order {sense positive_unate}} {
    set d [expr {3 * 0.035 * [lindex [dict get $::M cell_fall] 0]}]
    set lf [lmap m [dict get $::M cell_fall] {expr {$m + $d}}]
    lset lf 0 [expr {[lindex $lf 0] + $r2 * [lindex [dict get $::M cell_fall] 0]}]
    set lib [dict create cell_rise [scaled [dict get $::M cell_fall] $r1] cell_fall $lf]
    set tabs {}
    foreach tn $order {dict set tabs $tn [dict get $lib $tn]}
    foreach tn {rise_transition fall_transition} {dict set tabs $tn [dict get $::M $tn]}
    dict get [ircap::arcjudge::judge_arc [arc A combinational $sense $tabs] [put {} head A combinational $::M]] causes
}
foreach {n r1 r2 order want} {
    6 0.01 0 {cell_rise cell_fall} {{time added} {rise/fall swap}}
    7 0.01 0 {cell_fall cell_rise} {{time added} {rise/fall swap}}
    8 0 0.01 {cell_rise cell_fall} {{rise/fall swap} {time added}}
    9 0 0.01 {cell_fall cell_rise} {{rise/fall swap} {time added}}
} {
    test arcjudge-8.$n "the arc's causes by fit: swap off by $r1, time added off by $r2, tables $order" -body {
        arc_causes $r1 $r2 $order
    } -result $want
}
test arcjudge-8.10 {a wrong timing_sense is named before every table's cause} -body {
    arc_causes 0 0.01 {cell_fall cell_rise} negative_unate
} -result {timing_sense {rise/fall swap} {time added}}
# One cause in two tables is listed once, at its best: cell_rise holds
# ircap's cell_fall off by r1, cell_fall ircap's cell_rise off by r2 (both
# swaps), rise_transition ircap's cell_rise 2 % over (a delay/transition
# swap).  The swap's best fit is the smaller of r1 and r2 whichever table
# holds it; a swap 20 % off is ranked after the value, the other fits it.
proc swap_twice {r1 r2 order} {
    set lib [dict create cell_rise [scaled [dict get $::M cell_fall] $r1] cell_fall [scaled [dict get $::M cell_rise] $r2]]
    set tabs {}
    foreach tn $order {dict set tabs $tn [dict get $lib $tn]}
    dict set tabs rise_transition [scaled [dict get $::M cell_rise] 0.02]
    dict set tabs fall_transition [dict get $::M fall_transition]
    dict get [ircap::arcjudge::judge_arc [arc A combinational positive_unate $tabs] [put {} head A combinational $::M]] causes
}
foreach {n r1 r2 order want} {
    11 0.01 0.03 {cell_rise cell_fall} {{rise/fall swap} {delay/transition swap}}
    12 0.03 0.01 {cell_rise cell_fall} {{rise/fall swap} {delay/transition swap}}
    13 0.01 0.03 {cell_fall cell_rise} {{rise/fall swap} {delay/transition swap}}
    14 0.03 0.01 {cell_fall cell_rise} {{rise/fall swap} {delay/transition swap}}
    15 0.01 0.2 {cell_rise cell_fall} {{rise/fall swap} {delay/transition swap} {value (no cause found)}}
    16 0.2 0.01 {cell_fall cell_rise} {{rise/fall swap} {delay/transition swap} {value (no cause found)}}
} {
    test arcjudge-8.$n "one cause in two tables at its best: swaps off by $r1 and $r2, tables $order" -body {
        swap_twice $r1 $r2 $order
    } -result $want
}

cleanupTests
