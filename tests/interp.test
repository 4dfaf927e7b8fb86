# interp.test -- the table lookups of the timing side off their grids, and
# every worst, min and max of the timing side on unequal inputs in both
# orders (issue 30, items 1 and 6).
#
# Lookups (interp-1.x to 4.x): the NLDM bilinear lookup, the receiver's
# 1-D lookup, the slope along the input transition, and the CCS vectors'
# interpolation (ccs::waveform, ccs::volt_time, ccs::ref_time), each at
# unequal fractions (0.3 on one axis, 0.8 on the other), in a middle and in
# the last interval of each axis, and beyond the table below the first and
# above the last index of each axis.  OpenSTA (liberty/TableModel.cc):
# TableAxis::findAxisIndex gives 0 at or below the first index, size-2 at
# or above the last, else the interval holding the value; Table1 and
# Table2::findValue then take dx = (x - x_lo) / (x_hi - x_lo) unclamped, so
# a point beyond the index is extrapolated linearly from the end interval;
# OutputWaveforms::voltageTime weights each of the four vectors' time at a
# voltage by the same bilinear weights.  The table is not a plane (an x*y
# and a square term, unequal index spacing), so a lookup that takes the
# wrong interval, swaps two corners or clamps in place of extrapolating
# lands elsewhere; the expected values are the bilinear formula written out
# below from the corners the point lies between, never the code under test.
#
# Worsts (interp-6.x): each min, max or worst over tables, states, senses,
# edges or intervals fed unequal values in both orders, the test naming
# which one it must be.
source [file join [file dirname [info script]] common.tcl]

set env(IRCAP_QUIET) 1
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]

# Got against expected to 1e-9 of the expected value (or of scale where it
# is near 0): the same formula summed in another order rounds at 1e-16;
# a swapped corner or a wrong interval moves the values by percent.
proc mismatches {pairs scale} {
    set bad {}
    foreach {label got want} $pairs {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * max(abs($want), $scale)} {
            lappend bad [list $label $got $want]
        }
    }
    return $bad
}

# ---------------------------------------------------------------- the table

# Index points unequally spaced (1, 2.5, 3.5; 1, 3.5); values
# f = 1 + 2x + 3y + 4xy + x^2 + y^2/2: no two corners of a cell equal, and
# no plane (a swap of two corners or a wrong interval changes the value).
set ::i1 {1.0 2.0 4.5 8.0}
set ::i2 {0.5 1.5 5.0}
proc f {x y} {expr {1 + 2*$x + 3*$y + 4*$x*$y + $x*$x + 0.5*$y*$y}}
set ::rows [lmap x $::i1 {lmap y $::i2 {f $x $y}}]

# The points: {name a u b w}, the point at x = i1[a] + u (i1[a+1] - i1[a])
# and y = i2[b] + w (i2[b+1] - i2[b]): a middle interval, the last interval
# of each axis and of both, and one beyond each end of each axis (u or w
# below 0 or above 1: extrapolated from the end interval).
set ::pts {
    middle      1  0.3   0  0.8
    last_both   2  0.8   1  0.3
    last_1      2  0.3   0  0.8
    last_2      1  0.8   1  0.3
    below_1     0 -0.4   0  0.3
    above_1     2  1.25  1  0.8
    below_2     1  0.3   0 -0.2
    above_2     0  0.8   1  1.5
}
proc at {axis k u} {
    expr {[lindex $axis $k] + $u * ([lindex $axis [expr {$k + 1}]] - [lindex $axis $k])}
}
# The bilinear formula: the four corners around the point, each weighted
# by the fractions of the other corner on both axes.
proc bilinear {rows a u b w} {
    set v00 [lindex $rows $a $b]
    set v01 [lindex $rows $a [expr {$b + 1}]]
    set v10 [lindex $rows [expr {$a + 1}] $b]
    set v11 [lindex $rows [expr {$a + 1}] [expr {$b + 1}]]
    expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}
}

test interp-1.1 {timing::lookup: bilinear at 0.3/0.8, in the last interval, extrapolated beyond each end of each axis} -body {
    set pairs {}
    foreach {name a u b w} $::pts {
        lappend pairs $name [ircap::timing::lookup $::i1 $::i2 $::rows [at $::i1 $a $u] [at $::i2 $b $w]] \
            [bilinear $::rows $a $u $b $w]
    }
    list [expr {[llength $pairs] / 3}] [mismatches $pairs 1.0]
} -result {8 {}}

test interp-1.2 {timing::lookup: every index point, the first and the last included, gives its table value} -body {
    set pairs {}
    foreach x $::i1 row $::rows {
        foreach y $::i2 v $row {lappend pairs "$x,$y" [ircap::timing::lookup $::i1 $::i2 $::rows $x $y] $v}
    }
    list [expr {[llength $pairs] / 3}] [mismatches $pairs 1.0]
} -result {12 {}}

test interp-1.3 {timing::lookup: the table is not a plane (the points' values differ from the plane through a cell's three corners)} -body {
    # a check that the table can tell a wrong corner: on a plane the fourth
    # corner is v01 + v10 - v00 and a swap would go unseen
    set off {}
    for {set a 0} {$a < 3} {incr a} {
        for {set b 0} {$b < 2} {incr b} {
            set v00 [lindex $::rows $a $b]; set v01 [lindex $::rows $a [expr {$b + 1}]]
            set v10 [lindex $::rows [expr {$a + 1}] $b]; set v11 [lindex $::rows [expr {$a + 1}] [expr {$b + 1}]]
            if {abs($v11 - ($v01 + $v10 - $v00)) < 1.0} {lappend off "$a,$b"}
            if {[llength [lsort -unique -real [list $v00 $v01 $v10 $v11]]] != 4} {lappend off "equal $a,$b"}
        }
    }
    set off
} -result {}

# ---------------------------------------------------------------- receiver 1-D

# g = 2 + x + x^2/2 on i1: not a line.
proc g {x} {expr {2 + $x + 0.5 * $x * $x}}

test interp-2.1 {receiver::lookup1: linear at 0.3 and 0.8, in the last interval, extrapolated below the first and above the last index} -body {
    set vals [lmap x $::i1 {g $x}]
    set pairs {}
    foreach {name a u} {middle 1 0.3 first 0 0.8 last 2 0.8 last_3 2 0.3 below 0 -0.4 above 2 1.25} {
        lappend pairs $name [ircap::receiver::lookup1 $::i1 $vals [at $::i1 $a $u]] \
            [expr {(1 - $u) * [lindex $vals $a] + $u * [lindex $vals [expr {$a + 1}]]}]
    }
    list [expr {[llength $pairs] / 3}] [mismatches $pairs 1.0]
} -result {6 {}}

test interp-2.2 {receiver::lookup1: each index point gives its value; a one-point axis gives its one value} -body {
    set vals [lmap x $::i1 {g $x}]
    set pairs {}
    foreach x $::i1 v $vals {lappend pairs $x [ircap::receiver::lookup1 $::i1 $vals $x] $v}
    lappend pairs one [ircap::receiver::lookup1 {2.0} {7.5} 3.0] 7.5
    list [expr {[llength $pairs] / 3}] [mismatches $pairs 1.0]
} -result {5 {}}

# ---------------------------------------------------------------- slope

test interp-3.1 {timing::lookup_slope: the secant of the interval holding x along index_1, interpolated in y at 0.3/0.8, last interval and beyond} -body {
    set pairs {}
    foreach {name a u b w} $::pts {
        set a1 [expr {$a + 1}]; set b1 [expr {$b + 1}]
        set d0 [expr {[lindex $::rows $a1 $b] - [lindex $::rows $a $b]}]
        set d1 [expr {[lindex $::rows $a1 $b1] - [lindex $::rows $a $b1]}]
        set want [expr {((1 - $w) * $d0 + $w * $d1) / ([lindex $::i1 $a1] - [lindex $::i1 $a])}]
        lappend pairs $name [ircap::timing::lookup_slope $::i1 $::i2 $::rows [at $::i1 $a $u] [at $::i2 $b $w]] $want
    }
    list [expr {[llength $pairs] / 3}] [mismatches $pairs 1.0]
} -result {8 {}}

# ---------------------------------------------------------------- CCS vectors

# One vector at every (transition a, load b) of a 4 x 3 grid: a current
# that rises from 0 to 2I over the first quarter of T, holds, and falls
# back to 0 over the last quarter, I = C vdd / (1.5 T) so that its charge
# is C vdd.  Its voltage, the charge over C, is then vdd/6 at the end of
# the first quarter (2I T/8 / C), 5 vdd/6 at three quarters (+ 2I T/2 / C)
# and vdd at the end: the time at a voltage is piecewise linear in three
# pieces of unequal slope, the current at a voltage a ramp, a flat, a
# ramp.  Start t0, length T and reference time: not planes over the grid.
set ::vdd 1.8
set ::s1 {1e-11 2e-11 4.5e-11 8e-11}
set ::c2 {0.5e-15 1.5e-15 5e-15}
proc v_t0 {a b} {expr {1e-11 * (1 + 0.3*$a + 0.2*$b + 0.1*$a*$b + 0.05*$a*$a)}}
proc v_T {a b} {expr {2e-11 * (1 + 0.5*$a + 0.8*$b + 0.3*$a*$b + 0.1*$b*$b)}}
proc v_ref {a} {expr {5e-12 * (1 + $a + 0.4*$a*$a)}}
proc v_I {a b} {expr {[lindex $::c2 $b] * $::vdd / (1.5 * [v_T $a $b])}}
proc ccs_arc {cell corner vdd {tscale 1.0}} {
    set oc {}
    foreach dir {rise fall} sgn {1 -1} {
        set vecs {}
        for {set a 0} {$a < [llength $::s1]} {incr a} {
            for {set b 0} {$b < [llength $::c2]} {incr b} {
                set t0 [expr {$tscale * [v_t0 $a $b]}]; set T [expr {$tscale * [v_T $a $b]}]
                set i2 [expr {$sgn * 2 * [lindex $::c2 $b] * $vdd / (1.5 * $T)}]
                lappend vecs [dict create slew [lindex $::s1 $a] load [lindex $::c2 $b] ref [v_ref $a] \
                    times [list $t0 [expr {$t0 + $T / 4}] [expr {$t0 + 3 * $T / 4}] [expr {$t0 + $T}]] \
                    currents [list 0.0 $i2 $i2 0.0]]
            }
        }
        dict set oc $dir $vecs
    }
    dict create cell $cell pin A out Z corner $corner index_1 $::s1 index_2 $::c2 output_current $oc
}
# A vector's time and current at voltage v, by the three pieces above.
proc corner_time {a b v} {
    set t0 [v_t0 $a $b]; set T [v_T $a $b]
    set v1 [expr {$::vdd / 6.0}]; set v2 [expr {5.0 * $::vdd / 6.0}]
    if {$v <= $v1} {return [expr {$t0 + $v / $v1 * $T / 4}]}
    if {$v <= $v2} {return [expr {$t0 + $T / 4 + ($v - $v1) / ($v2 - $v1) * $T / 2}]}
    return [expr {$t0 + 3 * $T / 4 + ($v - $v2) / ($::vdd - $v2) * $T / 4}]
}
proc corner_current {a b v} {
    set i2 [expr {2 * [v_I $a $b]}]
    set v1 [expr {$::vdd / 6.0}]; set v2 [expr {5.0 * $::vdd / 6.0}]
    if {$v <= $v1} {return [expr {$i2 * $v / $v1}]}
    if {$v <= $v2} {return $i2}
    return [expr {$i2 * ($::vdd - $v) / ($::vdd - $v2)}]
}
# The bilinear formula over the four vectors around (a, b) of a quantity q
# (corner_time or corner_current) at voltage v.
proc ccs_bilinear {q a u b w v} {
    set a1 [expr {$a + 1}]; set b1 [expr {$b + 1}]
    expr {(1 - $u) * (1 - $w) * [$q $a $b $v] + (1 - $u) * $w * [$q $a $b1 $v] \
        + $u * (1 - $w) * [$q $a1 $b $v] + $u * $w * [$q $a1 $b1 $v]}
}

test interp-4.1 {ccs::volt_time: each vector's time at a voltage in each of its three pieces, bilinear at 0.3/0.8, last interval and beyond} -body {
    set arc [ccs_arc interp_41 tt $::vdd]
    set pairs {}
    foreach dir {rise fall} {
        foreach {name a u b w} $::pts {
            foreach fv {0.07 0.5 0.9} {
                set v [expr {$fv * $::vdd}]
                lappend pairs "$dir $name $fv" [ircap::ccs::volt_time $arc $dir [at $::s1 $a $u] [at $::c2 $b $w] $v $::vdd] \
                    [ccs_bilinear corner_time $a $u $b $w $v]
            }
        }
    }
    list [expr {[llength $pairs] / 3}] [mismatches $pairs 1e-12]
} -result {48 {}}

test interp-4.2 {ccs::waveform: time and current at each voltage step bilinear over the four vectors at 0.3/0.8, last interval and beyond; its reference time linear in the transition} -body {
    set arc [ccs_arc interp_42 tt $::vdd]
    set volts {}; set times {}; set currents {}
    set steps $ircap::ccs::steps
    foreach {name a u b w} $::pts {
        set wf [ircap::ccs::waveform $arc rise [at $::s1 $a $u] [at $::c2 $b $w] $::vdd]
        if {[llength [dict get $wf volts]] != $steps + 1} {return "$name: [llength [dict get $wf volts]] voltage steps"}
        foreach m [list 0 7 50 90 $steps] {
            set v [expr {$m * $::vdd / $steps}]
            lappend volts "$name v$m" [lindex [dict get $wf volts] $m] $v
            lappend times "$name t$m" [lindex [dict get $wf times] $m] [ccs_bilinear corner_time $a $u $b $w $v]
            lappend currents "$name i$m" [lindex [dict get $wf currents] $m] [ccs_bilinear corner_current $a $u $b $w $v]
        }
        lappend times "$name ref" [dict get $wf ref] [expr {(1 - $u) * [v_ref $a] + $u * [v_ref [expr {$a + 1}]]}]
    }
    # scales: volts of 1 V, times of 1e-11 s, currents of 1e-5 A (0 at the ends)
    list [expr {[llength $volts] / 3}] [expr {[llength $times] / 3}] [expr {[llength $currents] / 3}] \
        [mismatches $volts 1.0] [mismatches $times 1e-12] [mismatches $currents 1e-6]
} -result {40 48 40 {} {} {}}

test interp-4.3 {ccs::ref_time: the reference time linear in the transition at 0.3 and 0.8, in the last interval, below and above the index} -body {
    set arc [ccs_arc interp_43 tt $::vdd]
    set pairs {}
    foreach {name a u} {middle 1 0.3 last 2 0.8 below 0 -0.4 above 2 1.25} {
        lappend pairs $name [ircap::ccs::ref_time $arc rise [at $::s1 $a $u]] \
            [expr {(1 - $u) * [v_ref $a] + $u * [v_ref [expr {$a + 1}]]}]
    }
    list [expr {[llength $pairs] / 3}] [mismatches $pairs 1e-12]
} -result {4 {}}

test interp-4.4 {ccs::volt_time: two arcs of one cell (two corners, supplies and vectors) each read their own vectors} -body {
    # the second arc's vectors twice as long at 1.6 V: a voltage cached from
    # the first (1.8 V) would put its time elsewhere
    set tt [ccs_arc interp_44 tt 1.8]
    set ss [ccs_arc interp_44 ss 1.6 2.0]
    set s [at $::s1 1 0.3]; set c [at $::c2 0 0.8]
    set t1 [ircap::ccs::volt_time $tt rise $s $c 0.9 1.8]
    set t2 [ircap::ccs::volt_time $ss rise $s $c 0.9 1.6]
    # ss at 1.6 V: 0.9 V lies in the middle piece (1.6/6 to 5 x 1.6/6)
    set want2 0.0
    foreach {da db wt} [list 0 0 [expr {0.7 * 0.2}] 0 1 [expr {0.7 * 0.8}] 1 0 [expr {0.3 * 0.2}] 1 1 [expr {0.3 * 0.8}]] {
        set T [expr {2.0 * [v_T [expr {1 + $da}] $db]}]; set t0 [expr {2.0 * [v_t0 [expr {1 + $da}] $db]}]
        set v1 [expr {1.6 / 6}]; set v2 [expr {5 * 1.6 / 6}]
        set want2 [expr {$want2 + $wt * ($t0 + $T / 4 + (0.9 - $v1) / ($v2 - $v1) * $T / 2)}]
    }
    mismatches [list tt $t1 [ccs_bilinear corner_time 1 0.3 0 0.8 0.9] ss $t2 $want2] 1e-12
} -result {}

# ---------------------------------------------------------------- worsts

test interp-6.1 {timing::side_value and side_reduce: worst is the larger of two states in either order, first the first, mean between} -body {
    set out {}
    foreach vals {{1e-10 3e-10} {3e-10 1e-10}} {
        lappend out [ircap::timing::side_value worst $vals] [ircap::timing::side_value first $vals] \
            [ircap::timing::side_value mean $vals]
        set ss [lmap v $vals st {s1 s2} {
            dict create cell c out Z pin A type combinational sense positive_unate table cell_rise tag {0 0} \
                value $v state $st fixture f_$st
        }]
        set r [lindex [ircap::timing::side_reduce $ss worst] 0]
        lappend out [dict get $r value] [dict get $r states]
    }
    set out
} -result {3e-10 1e-10 2e-10 3e-10 {s1 s2} 3e-10 3e-10 2e-10 3e-10 {s1 s2}}

# An off-grid row of offgrid.tcl's check: the fields its worsts read.
proc ogrow {table judged {slew 1e-10}} {
    dict create cell c corner tt out Z pin A type combinational sense positive_unate table $table \
        judged $judged slew $slew
}

test interp-6.2 {timing::table_worst: each table's row of largest |judged|, sign kept, rows in either order} -body {
    set rows [list [ogrow cell_rise 0.02 1e-10] [ogrow cell_rise -0.03 2e-10] [ogrow cell_rise 0.01 3e-10] \
        [ogrow rise_transition -0.01 1e-10] [ogrow rise_transition 0.04 2e-10]]
    set out {}
    foreach rs [list $rows [lreverse $rows]] {
        set w [ircap::timing::table_worst $rs]
        foreach tn {cell_rise rise_transition} {
            set r [dict get $w [list c tt Z A combinational positive_unate $tn]]
            lappend out $tn [dict get $r judged] [dict get $r slew]
        }
    }
    set out
} -result {cell_rise -0.03 2e-10 rise_transition 0.04 2e-10 cell_rise -0.03 2e-10 rise_transition 0.04 2e-10}

test interp-6.3 {timing::leave_out: a table whose larger |judged| misses 5 % leaves with its edge's other table, in either order; one whose larger stays within stays} -body {
    set out {}
    set miss [list [ogrow cell_rise 0.04] [ogrow cell_rise -0.06] [ogrow rise_transition 0.01] [ogrow rise_transition 0.02]]
    set keep [list [ogrow cell_fall 0.01] [ogrow cell_fall -0.045] [ogrow fall_transition 0.03] [ogrow fall_transition 0.0]]
    foreach rs [list [concat $miss $keep] [lreverse [concat $miss $keep]]] {
        lappend out [lsort -index 0 [lmap l [ircap::timing::leave_out $rs] {list [dict get $l table] [dict get $l worst] [dict get $l by]}]]
    }
    set out
} -result {{{cell_rise -0.06 cell_rise} {rise_transition 0.02 cell_rise}} {{cell_rise -0.06 cell_rise} {rise_transition 0.02 cell_rise}}}

test interp-6.4 {timing::bend: the larger of the two neighbours' predicted errors, sign kept, either side} -body {
    # on 0 1 2 3, interval 1: second divided differences 0.5 and 1.5, h = 1
    set axis {0.0 1.0 2.0 3.0}
    list [ircap::timing::bend $axis {0.0 0.0 1.0 5.0} 1] [ircap::timing::bend $axis {5.0 1.0 0.0 0.0} 1] \
        [ircap::timing::bend $axis {0.0 0.0 -1.0 -5.0} 1] [ircap::timing::bend $axis {-5.0 -1.0 0.0 0.0} 1]
} -result {0.375 0.375 -0.375 -0.375}

test interp-6.5 {timing::split_axes: the axis whose predicted error is the larger, alone, and the other one transposed} -body {
    # along index_1 x^2 (error 0.25 at an interval middle), along index_2
    # 0.1 y + 0.01 y^2 (0.0025): below half the larger, so not split
    set ax {0.0 1.0 2.0 3.0}
    set rows [lmap x $ax {lmap y $ax {expr {$x * $x + 0.1 * $y + 0.01 * $y * $y}}}]
    set tr [lmap y $ax {lmap x $ax {expr {$x * $x + 0.1 * $y + 0.01 * $y * $y}}}]
    set a [dict create index_1 $ax index_2 $ax tables [dict create cell_rise $rows]]
    set b [dict create index_1 $ax index_2 $ax tables [dict create cell_rise $tr]]
    list [ircap::timing::split_axes $a cell_rise 1.5 1.5] [ircap::timing::split_axes $b cell_rise 1.5 1.5]
} -result {1 2}

test interp-6.6 {arcjudge::worst and dist: the signed error of largest magnitude and the largest |error|, either order} -body {
    set out {}
    foreach vals {{1.02 0.97 1.01} {1.01 0.97 1.02}} {
        lappend out [format %.4f [ircap::arcjudge::worst $vals {1.0 1.0 1.0}]] [format %.4f [ircap::arcjudge::dist $vals {1.0 1.0 1.0}]]
    }
    set out
} -result {-0.0300 0.0300 -0.0300 0.0300}

test interp-6.7 {arcjudge::spread: the largest (max - min) / max over the lines along an axis, values in either order} -body {
    # along the input transition: one line 1.0 -> 1.5 (1/3), the other 2.0 -> 2.2 (1/11)
    set E {{0 0 1e-10 1e-15 x} {1 0 2e-10 1e-15 x} {0 1 1e-10 2e-15 x} {1 1 2e-10 2e-15 x}}
    list [format %.4f [ircap::arcjudge::spread $E {1.0 1.5 2.0 2.2} 2]] [format %.4f [ircap::arcjudge::spread $E {1.5 1.0 2.2 2.0} 2]] \
        [format %.4f [ircap::arcjudge::spread $E {2.0 2.2 1.0 1.5} 2]]
} -result {0.3333 0.3333 0.3333}

test interp-6.8 {arcjudge::added: the spread (max - min) of library - ircap and the smallest |ircap| bound a time added, either order} -body {
    set M {100e-12 200e-12 300e-12}
    set out {}
    # +50 ps with a 3 ps spread (within 3.5 % of the smallest, 100 ps): time added
    foreach ds {{50 52 49} {49 52 50}} {
        set vals [lmap m $M d $ds {expr {$m + $d * 1e-12}}]
        lappend out [lindex [ircap::arcjudge::added cell_rise $vals $M 0.035] 0 0]
    }
    # a 5 ps spread: beyond 3.5 ps (but within 3.5 % of the largest, 300 ps)
    foreach ds {{50 55 50} {55 50 50}} {
        set vals [lmap m $M d $ds {expr {$m + $d * 1e-12}}]
        lappend out [llength [ircap::arcjudge::added cell_rise $vals $M 0.035]]
    }
    set out
} -result {{time added} {time added} 0 0}

test interp-6.9 {arcjudge::trend: library - ircap moving along the loads (max - min beyond the tolerance) is a load trend, not a time added, either order} -body {
    set E {{0 0 1e-10 1e-15 x} {0 1 1e-10 1e-14 x}}
    list [ircap::arcjudge::trend $E {110e-12 300e-12} {100e-12 200e-12} 0.035] \
        [ircap::arcjudge::trend [lreverse $E] {300e-12 110e-12} {200e-12 100e-12} 0.035]
} -result {load:x1000 load:x1000}

# A store of arcfind's measurements under condition head: vals {key value}.
proc store_of {vals {senses {}}} {
    dict create head [dict create senses_of $senses vals $vals errs {}]
}

test interp-6.10 {arcfind::value: a non-unate arc's value at a point is the larger of its two senses', either way round} -body {
    set a [dict create cell c out Z pin S type combinational sense non_unate]
    set pk [ircap::arcfind::pkey 1e-10 2e-15]
    set sn [dict create [list c Z S combinational] {negative_unate positive_unate}]
    set out {}
    foreach {n p} {1e-10 2e-10 2e-10 1e-10} {
        set st [store_of [dict create [list c Z S combinational cell_rise $pk negative_unate] $n \
            [list c Z S combinational cell_rise $pk positive_unate] $p] $sn]
        lappend out [lindex [ircap::arcfind::value $st head $a cell_rise 1e-10 2e-15] 0]
    }
    set out
} -result {2e-10 2e-10}

test interp-6.11 {arcjudge::judge_table: its worst is the signed error of largest magnitude and at names that point, entries in either order} -body {
    set a [dict create cell c out Z pin A type combinational sense positive_unate]
    set E {{0 0 1e-10 1e-15 1.02e-10} {0 1 1e-10 4e-15 0.97e-10} {1 0 3e-10 1e-15 1.01e-10}}
    set vals {}
    foreach e $E {dict set vals [list c Z A combinational cell_rise [ircap::arcfind::pkey {*}[lrange $e 2 3]] ""] 1e-10}
    set out {}
    foreach es [list $E [lreverse $E]] {
        set f [ircap::arcjudge::judge_table $a cell_rise [dict create entries $es shape 2d write {}] [store_of $vals]]
        lappend out [format %.4f [dict get $f worst]] [dict get $f at] [dict get $f wrong]
    }
    set out
} -result {-0.0300 {1e-10 4e-15} 0 -0.0300 {1e-10 4e-15} 0}

test interp-6.12 {arcreport::text: each kind's histogram line names the signed error of largest magnitude, errors in either order} -body {
    set out {}
    foreach errs {{0.02 -0.03 0.01} {0.01 -0.03 0.02}} {
        set t [dict create status ok message "" errs $errs causes {} worst -0.03 median 0.02 wrong 0]
        set f [dict create cell c out Z pin A type combinational status ok sense_wrong 0 lib_sense positive_unate \
            meas_sense positive_unate tables [dict create cell_rise $t]]
        regexp {histogram of cell_rise[^\n]*worst ([^)]*)\)} [ircap::arcreport::text [list $f]] -> w
        lappend out $w
    }
    set out
} -result {{-3.0 %} {-3.0 %}}

test interp-6.13 {kitarcs::items: an edge's item is the larger median of its delay and transition tables, either table first} -body {
    set rise [dict create status ok message "" errs {0.01 0.01 0.01} worst 0.01]
    set rtr [dict create status ok message "" errs {0.03 -0.03} worst 0.03]
    set fall [dict create status ok message "" errs {0.02 0.02} worst 0.02]
    set ftr [dict create status ok message "" errs {0.005} worst 0.005]
    set out {}
    foreach tabs [list [dict create cell_rise $rise rise_transition $rtr cell_fall $fall fall_transition $ftr] \
            [dict create fall_transition $ftr cell_fall $fall rise_transition $rtr cell_rise $rise]] {
        set f [dict create cell c out Z pin A type combinational lib_sense positive_unate tables $tabs]
        lappend out [lsort -index 1 [lmap i [ircap::kitarcs::items kit [list $f] tt extracted] {list [lindex $i 1 end] [lindex $i 2]}]]
    }
    set out
} -result {{{fall 0.02} {rise 0.03}} {{fall 0.02} {rise 0.03}}}

# Grid rows of receiver.tcl (one state, slew and load each): C over the
# ramp, C1 and C2 of each edge.
proc rrow {state slew load rc fc} {
    dict create method grid corner tt cell c pin A status ok state $state slew $slew load $load \
        rise_ramp $rc rise_c1 $rc rise_c2 $rc fall_ramp $fc fall_c1 $fc fall_c2 $fc
}

test interp-6.14 {receiver::pin_tables: the capacitance range of each edge is {smallest largest} over states and grid, either state holding either end} -body {
    # state a holds rise's smallest (0.9 fF) and fall's largest (2.4 fF),
    # state b the others; then the states swapped
    set out {}
    foreach {sa sb} {a b b a} {
        set rs [list [rrow $sa 1e-10 1e-15 0.9e-15 2.0e-15] [rrow $sa 1e-10 5e-15 1.2e-15 2.4e-15] \
            [rrow $sa 3e-10 1e-15 1.1e-15 2.1e-15] [rrow $sa 3e-10 5e-15 1.3e-15 2.2e-15] \
            [rrow $sb 1e-10 1e-15 1.0e-15 1.9e-15] [rrow $sb 1e-10 5e-15 1.4e-15 2.3e-15] \
            [rrow $sb 3e-10 1e-15 1.05e-15 1.8e-15] [rrow $sb 3e-10 5e-15 1.25e-15 2.0e-15]]
        set t [ircap::receiver::pin_tables $rs]
        lappend out [dict get $t range rise] [dict get $t range fall]
    }
    set out
} -result {{9e-16 1.4e-15} {1.8e-15 2.4e-15} {9e-16 1.4e-15} {1.8e-15 2.4e-15}}

test interp-6.15 {receiver::spread: each edge's largest (max - min) / min over the loads, and the transition where it is, rows in either order} -body {
    set t [dict create slews {1e-10 3e-10} \
        rise [dict create c {{1.0 1.5} {1.0 1.1}}] fall [dict create c {{2.0 2.1} {2.0 3.0}}] \
        range [dict create rise {1.0 1.5} fall {2.0 3.0}]]
    set u [dict create slews {3e-10 1e-10} \
        rise [dict create c {{1.0 1.1} {1.5 1.0}}] fall [dict create c {{3.0 2.0} {2.1 2.0}}] \
        range [dict create rise {1.0 1.5} fall {2.0 3.0}]]
    lmap s [list [ircap::receiver::spread $t] [ircap::receiver::spread $u]] {
        lmap e {rise fall} {list $e [format %.3f [dict get $s $e spread]] [dict get $s $e at_slew] [format %.3f [dict get $s $e grid]]}
    }
} -result {{{rise 0.500 1e-10 0.400} {fall 0.500 3e-10 0.400}} {{rise 0.500 1e-10 0.400} {fall 0.500 3e-10 0.400}}}

test interp-6.16 {receiver::arc_difference_at and form_checks: the largest |arc - pin| / |pin| and the largest |error| of each form, either order} -body {
    # rise c1's row 1.0 1.2 (pin-based 1.1: 9.09 %), fall c2's 2.0 2.6 (2.3: 13.04 %)
    set flat {{1.0 1.0} {1.0 1.0}}
    set t [dict create slews {1e-10 3e-10} loads {1e-15 5e-15} \
        rise [dict create c1 {{1.0 1.2} {1.0 1.0}} c2 $flat] fall [dict create c1 $flat c2 {{1.0 1.0} {2.0 2.6}}]]
    set u [dict create slews {1e-10 3e-10} loads {1e-15 5e-15} \
        rise [dict create c1 $flat c2 {{2.6 2.0} {1.0 1.0}}] fall [dict create c1 {{1.0 1.0} {1.2 1.0}} c2 $flat]]
    set out {}
    foreach x [list $t $u] {
        lassign [ircap::receiver::arc_difference_at $x] w e q s l
        lappend out [format %.4f $w] $e $q $s $l
    }
    set off [list [dict create cell c pin A form arc error 0.02] [dict create cell c pin A form arc error -0.04] \
        [dict create cell c pin A form pin error -0.01] [dict create cell c pin A form pin error 0.03]]
    foreach o [list $off [lreverse $off]] {lappend out [ircap::receiver::form_checks $o]}
    set out
} -result {0.1304 fall c2 3e-10 5e-15 0.1304 rise c2 1e-10 1e-15 {c {A {arc 0.04 pin 0.03}}} {c {A {pin 0.03 arc 0.04}}}}

test interp-6.17 {timing::path_times: the slowest pad edge over drivers and edges sets the gap, the receiver's fastest edge the step, either order} -body {
    set drv [dict create \
        tb1 {rise {t0 100e-12 k 2e3} fall {t0 120e-12 k 1e3}} \
        tb2 {rise {t0 90e-12 k 3e3} fall {t0 80e-12 k 4e3}} \
        rx {rise {t0 30e-12 k 5e3} fall {t0 20e-12 k 8e3}}]
    set load 1e-12; set cw 10e-15
    # slowest: tb2 fall 80 ps + 4 ns; fastest rx: rise 30 + 50 ps (fall 20 + 80 ps)
    set tslow [expr {80e-12 + 4e3 * $load}]
    set gap [expr {max(1e-9, 2e-9) + 2e-9 + 4 * $tslow}]
    set t3 [expr {0.1e-9 + 1e-9 + $gap}]
    set want [list 0.1e-9 $t3 [expr {$t3 + 2e-9 + $gap}] [expr {30e-12 + 5e3 * $cw}]]
    set out {}
    foreach ds {{tb1 tb2} {tb2 tb1}} {
        set got [ircap::timing::path_times $drv rx $ds $load $cw 1e-9 2e-9]
        lappend out [mismatches [concat {*}[lmap l {t1 t3 tstop tfast} g $got w $want {list $l $g $w}]] 1e-12]
    }
    # the receiver's edges the other way round: its fall the faster
    dict set drv rx {rise {t0 20e-12 k 8e3} fall {t0 30e-12 k 5e3}}
    lappend out [format %.4g [lindex [ircap::timing::path_times $drv rx {tb1 tb2} $load $cw 1e-9 2e-9] 3]]
} -result {{} {} 8e-11}

test interp-6.18 {timing::indices: the last load is where the slower output edge reaches the transition limit (the smaller C), either edge the slower} -constraints pdk -body {
    set c [lindex [ircap::iocells::define ircap_io__rxhys_1] 0]
    set out {}
    foreach d {{rise {k 5e3 t0 20e-12} fall {k 8e3 t0 30e-12}} {rise {k 8e3 t0 30e-12} fall {k 5e3 t0 20e-12}}} {
        set ix [ircap::timing::indices $c $d 3 3]
        set tlim [dict get $ix tlim]
        set want [format %.3g [expr {min(($tlim - 20e-12) / 5e3, ($tlim - 30e-12) / 8e3)}]]
        lappend out [expr {[dict get $ix cmax] == $want && [lindex [dict get $ix index_2] end] == $want}] $want
    }
    set out
} -result {1 1.84e-13 1 1.84e-13}

test interp-6.19 {ccs::refine: the next time point goes into the interval whose charge is furthest off, either side} -body {
    # unit steps, C 1: a current peak of 0.001 at sample 2 and of 0.5 at
    # sample 6, linear on each side (a trapezoid over 0..4 misses 0.002 of
    # charge, over 4..8 1.0); the voltage its exact integral.  Once the far
    # one is split, the near one is within the tolerances (0.05 % of the
    # charge a step, 0.1 % the sum).
    set t {0 1 2 3 4 5 6 7 8}
    set out {}
    foreach i {{1 1.0005 1.001 1.0005 1 1.25 1.5 1.25 1} {1 1.25 1.5 1.25 1 1.0005 1.001 1.0005 1}} {
        set v {0.0}
        foreach i1 [lrange $i 0 end-1] i2 [lrange $i 1 end] {lappend v [expr {[lindex $v end] + 0.5 * ($i1 + $i2)}]}
        lappend out [ircap::ccs::refine $t $v $i {0 4 8} 1.0]
    }
    set out
} -result {{0 4 6 8} {0 2 4 8}}

cleanupTests
