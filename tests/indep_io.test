# indep_io.test -- the project's tri-state driver against an independent
# simulation: ircap_io__tbuf_4's NLDM tables (A -> Z combinational, TE_B -> Z
# three_state_enable and three_state_disable, cell_rise, cell_fall,
# rise_transition, fall_transition) and its max_capacitance, corner tt, the
# cell's own netlist (cells/).  The receiver's C1 and C2: indep_io2.test;
# what both use (a Liberty read as text, the deck runner): indep_io.tcl.
#
# The reference is tests/cases/indep_io_tbuf_4.sp, a deck written the way a
# designer writes one: its own ramps, loads, bleeders and pull resistors,
# the drive R it measures itself, its own .meas lines, one point a run.
# Nothing in it comes from ircap's templates or code; the test fills its
# paths and point with `string map` and runs it through ircap's tool runner
# (a failed or sick run fails the test).  Its thresholds are the header's
# of the cells' Liberty (indep_io-1.2 holds that).  The tri-state
# convention is the project's stated one (its timing document,
# "Measurement"): the disable timed 50 % to 50 % on the output released
# against a pull of 10 x R_drive to the opposite rail, the enable from a
# bleeder of 100 x R_drive; the deck measures R_drive (k / ln 4 from its own
# 20 ps, 5 fF and 50 fF runs) and sets its resistors from it.
# ircap's values are what it writes: char_timing -slew_points 3
# -load_points 3 on the plain netlist, its Liberty read as text.  The points
# are the diagonal of that 3 x 3 index, a small, a middle and a large one:
# (10 ps, 0.5 fF), (383 ps, 44.7 fF), (1.5 ns, 3.99 pF, max_capacitance).
#
# The bounds lie between measured figures (ngspice 45; indep_io-1.1 prints
# them again on every run):
#   the gap, ircap against the deck: at most 0.36 % (point 3's disable
#     cell_rise); every value of A -> Z and of the enable within 0.14 %.
#     The disable follows its pull resistor, which ircap writes with three
#     digits: 10.5 kohm for the deck's 10.47 kohm (+0.27 %, A = 0: the
#     disable's cell_rise and rise_transition +0.20 to +0.36 %), 36.1 kohm
#     for 36.13 kohm (-0.09 %, A = 1: cell_fall and fall_transition -0.08
#     to -0.11 %).  Halving every step of the deck moves no value by more
#     than 0.04 % (copies of the deck; not reproduced by a committed
#     command);
#   the quantities a fault would confuse, from the deck: A -> Z's cell_rise
#     / cell_fall at point 2, 0.957 (a swapped edge 4.5 % off); A -> Z's
#     rise / fall_transition at point 1, 0.938 (6.6 %); every other pair of
#     edges 15 % apart or more (the enable's cell_rise / cell_fall at point
#     2, 1.186); the enable's and the disable's values 20 % apart or more
#     (cell_rise at point 2, 0.795).
#   So bound = 1 %: under three times the largest gap, under a fourth of
#   the nearest confusion.
#   max_capacitance: the load at which the slower output edge reaches the
#     limit, 20 ns for a driver with a three_state output.  The deck's
#     slower A -> Z edge (rising) at it: 20.04 ns, +0.22 %; cmax_bound = 1 %.
#     A max_capacitance x2 puts that edge near 40 ns; the faster edge's
#     load (min for max) near 69 ns.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] indep_io.tcl]
set env(IRCAP_QUIET) 1

namespace eval indep_io {
    variable drv ircap_io__tbuf_4
    variable drv_deck [file join $::repo tests cases indep_io_tbuf_4.sp]
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # each arc: timing_type {related_pin timing_sense the deck's name prefix};
    # TE_B falling drives Z (negative_unate), rising releases it (positive_unate)
    variable arcs {combinational {A positive_unate ar} three_state_enable {TE_B negative_unate en}
        three_state_disable {TE_B positive_unate dis}}
    variable tags {p1 p2 p3}
    variable bound 0.01
    # the transition limit of a driver with a three_state output, which
    # max_capacitance is the load of (the timing document, "Index values")
    variable tlim 20e-9
    variable cmax_bound 0.01
}

# ircap's written tbuf_4: {groups {type {related_pin R sense S tables {name table}}}
# cmax C}; a timing group is known by its timing_type, one of each.
proc indep_io::written_driver {text} {
    variable drv
    set u [units $text]
    set cell [body $text "cell\\s*\\(\\s*\"$drv\"\\s*\\)\\s*\\\{" "cell $drv"]
    set z [body $cell {pin\s*\(\s*"Z"\s*\)\s*\{} "pin Z"]
    set groups {}
    foreach t [bodies $z {timing\s*\(\s*\)\s*\{}] {
        set type [attr $t timing_type]
        if {[dict exists $groups $type]} {error "two timing groups of $type"}
        set tabs {}
        foreach tn $::indep_io::tables {
            # a table not written is left out; one written garbled is an error
            if {![regexp "\\m$tn\\s*\\(" $t]} continue
            dict set tabs $tn [table $t $tn [list [dict get $u time] [dict get $u cap] [dict get $u time]]]
        }
        dict set groups $type [dict create related_pin [attr $t related_pin] sense [attr $t timing_sense] tables $tabs]
    }
    dict create groups $groups cmax [expr {[attr $z max_capacitance] * [dict get $u cap]}]
}

# The driver's points {tag slew load}: the diagonal of the written index
# (A -> Z's cell_rise), which must hold three of each.
proc indep_io::points_of {w} {
    set t [dict get $w groups combinational tables cell_rise]
    foreach k {index_1 index_2} {
        if {[llength [dict get $t $k]] != 3} {error "ircap's index has [llength [dict get $t $k]] values on $k, expected 3"}
    }
    lmap tag $::indep_io::tags s [dict get $t index_1] l [dict get $t index_2] {list $tag $s $l}
}

# ircap's values at the points: {values {{tag type table} v} senses {type s}
# pins {type related_pin} cmax C load3 L}; a table or point not written is
# left out (the verdict names it).
proc indep_io::got_driver {w} {
    set values {}
    set ix [dict get $w groups combinational tables cell_rise]
    dict for {type g} [dict get $w groups] {
        dict for {tn tb} [dict get $g tables] {
            # every table on the points' index, else its diagonal is elsewhere
            foreach k {index_1 index_2} {
                if {[llength [dict get $tb $k]] != 3 || [lsearch -exact [lmap a [dict get $tb $k] b [dict get $ix $k] {
                        expr {abs($a / $b - 1.0) < 1e-6}}] 0] >= 0} {
                    error "$type $tn: $k [dict get $tb $k] is not the points' [dict get $ix $k]"
                }
            }
            foreach tag $::indep_io::tags i {0 1 2} {
                set v [lindex [dict get $tb values] $i $i]
                if {$v ne ""} {dict set values [list $tag $type $tn] $v}
            }
        }
    }
    dict create values $values senses [dict map {k g} [dict get $w groups] {dict get $g sense}] \
        pins [dict map {k g} [dict get $w groups] {dict get $g related_pin}] \
        cmax [dict get $w cmax] load3 [lindex [points_of $w] 2 2]
}

# The driver deck's values at one point: {{tag type table} v}.
proc indep_io::drv_values {tag meas} {
    variable arcs; variable tables
    set out {}
    dict for {type a} $arcs {
        foreach tn $tables {
            set n [lindex $a 2]_$tn
            if {[dict exists $meas $n]} {dict set out [list $tag $type $tn] [dict get $meas $n]}
        }
    }
    return $out
}

# ---------------------------------------------------------------- the runs

proc indep_io::driver_lib {} {
    once driver_lib {
        ircap::iocells::define [list $::indep_io::drv]
        set r [char_timing -cells $::indep_io::drv -corners tt -netlist plain -slew_points 3 -load_points 3 \
            -jobs 2 -liberty_dir [file join $::indep_io::dir lib]]
        ircap::read_file [dict get $r libraries tt file]
    }
}
proc indep_io::written {} {once written {written_driver [driver_lib]}}
proc indep_io::points {} {once points {points_of [written]}}
proc indep_io::got {} {once got {got_driver [written]}}
proc indep_io::deck_runs {} {
    once deck_runs {
        set out {}
        foreach p [points] {
            lassign $p tag s l
            dict set out $tag [run_deck [deck_text $::indep_io::drv_deck [list @SLEW@ $s @LOAD@ $l]] drv_$tag]
        }
        set out
    }
}
proc indep_io::ref {} {
    once ref {
        set out {}
        dict for {tag m} [deck_runs] {set out [dict merge $out [drv_values $tag $m]]}
        set out
    }
}

# ---------------------------------------------------------------- the verdict

# What does not match the deck: a list of {item why}; empty when every value
# is within the bound of the deck's, every arc's sense and related pin are
# the deck's, and max_capacitance holds (cmax_verdict).
proc indep_io::verdict {ref got} {
    variable arcs; variable tables; variable tags; variable bound
    set out {}
    dict for {type a} $arcs {
        foreach tag $tags {
            foreach tb $tables {
                set k [list $tag $type $tb]
                if {![dict exists $ref $k]} {lappend out [list $k "the deck measured no value"]; continue}
                if {![dict exists $got values $k]} {lappend out [list $k "ircap wrote no value"]; continue}
                set r [dict get $ref $k]
                set g [dict get $got values $k]
                # written so that NaN or a value <= 0 fails
                if {!($r > 0) || !(abs($g / $r - 1.0) <= $bound)} {
                    lappend out [list $k [format "ircap %.4g s, deck %.4g s" $g $r]]
                }
            }
        }
        lassign $a pin sense
        foreach {what want} [list senses $sense pins $pin] {
            set have [expr {[dict exists $got $what $type] ? [dict get $got $what $type] : "none"}]
            if {$have ne $want} {lappend out [list [list $what $type] "ircap $have, the deck's $want"]}
        }
    }
    # the slower A -> Z edge at the largest point
    set tr [lmap tb {rise_transition fall_transition} {
        expr {[dict exists $ref [list p3 combinational $tb]] ? [dict get $ref [list p3 combinational $tb]] : [continue]}
    }]
    if {[llength $tr] != 2} {
        lappend out [list max_capacitance "the deck measured no A -> Z transition at point 3"]
    } else {
        lappend out {*}[cmax_verdict [tcl::mathfunc::max {*}$tr] [dict get $got cmax] [dict get $got load3]]
    }
    return $out
}

# max_capacitance: the index's last load, written as the output's
# max_capacitance, is where the slower output edge reaches the limit: the
# deck's slower 20-80 % time there (slower) within cmax_bound of tlim, and
# the written max_capacitance that load (to the writer's ten digits).
proc indep_io::cmax_verdict {slower cmax load} {
    variable tlim; variable cmax_bound
    set out {}
    if {!(abs($slower / $tlim - 1.0) <= $cmax_bound)} {
        lappend out [list max_capacitance [format "the deck's slower edge at %.4g F: %.4g s, the limit %.4g s" $load $slower $tlim]]
    }
    if {!(abs($cmax / $load - 1.0) <= 1e-6)} {
        lappend out [list max_capacitance [format "written %.4g F, the index's last load %.4g F" $cmax $load]]
    }
    return $out
}
proc indep_io::keys {types tbs {tags ""}} {
    if {$tags eq ""} {set tags $::indep_io::tags}
    lsort [concat {*}[lmap type $types {concat {*}[lmap tb $tbs {lmap tag $tags {list $tag $type $tb}}]}]]
}

# Planted faults: each a changed copy of ircap's values.
proc indep_io::scaled {got types tbs f} {
    dict for {k v} [dict get $got values] {
        if {[lindex $k 1] in $types && [lindex $k 2] in $tbs} {dict set got values $k [expr {$v * $f}]}
    }
    return $got
}
# The tables of each edge exchanged (rise for fall) in the arcs types, tbs
# the tables whose values move.
proc indep_io::swapped {got types tbs} {
    set v [dict get $got values]
    set other {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition fall_transition rise_transition}
    dict for {k x} $v {
        lassign $k tag type tb
        if {$type in $types && $tb in $tbs} {dict set got values $k [dict get $v [list $tag $type [dict get $other $tb]]]}
    }
    return $got
}
# The enable's and the disable's groups exchanged: tables, senses, pins.
proc indep_io::exchanged {got} {
    set v [dict get $got values]
    set other {three_state_enable three_state_disable three_state_disable three_state_enable}
    dict for {k x} $v {
        lassign $k tag type tb
        if {[dict exists $other $type]} {dict set got values $k [dict get $v [list $tag [dict get $other $type] $tb]]}
    }
    foreach what {senses pins} {
        set s [dict get $got $what]
        dict set got $what three_state_enable [dict get $s three_state_disable]
        dict set got $what three_state_disable [dict get $s three_state_enable]
    }
    return $got
}
# One value {tag type table} at ratio 1 + s to the deck's.
proc indep_io::at_ratio {got ref k s} {
    dict set got values $k [expr {[dict get $ref $k] * (1.0 + $s)}]
    return $got
}

# ---------------------------------------------------------------- the comparison

test indep_io-1.1 {ircap's written tbuf_4 tables match the independent deck within the bound at the three points, every arc and table, sense and related pin; max_capacitance holds} -body {
    set ref [indep_io::ref]
    set got [indep_io::got]
    # the figures the bound is set between
    foreach p [indep_io::points] {
        set tag [lindex $p 0]
        dict for {type a} $indep_io::arcs {
            set g [lmap tb $indep_io::tables {
                set k [list $tag $type $tb]
                expr {[dict exists $ref $k] && [dict exists $got values $k] ?
                      [format "%s %+.2f %%" $tb [expr {100.0 * ([dict get $got values $k] / [dict get $ref $k] - 1.0)}]] : "$tb -"}
            }]
            set r [lmap {x y} {cell_rise cell_fall rise_transition fall_transition} {
                expr {[dict exists $ref [list $tag $type $x]] && [dict exists $ref [list $tag $type $y]] ?
                      [format "%s/%s %.3f" $x $y [expr {[dict get $ref [list $tag $type $x]] / [dict get $ref [list $tag $type $y]]}]] : "-"}
            }]
            puts "indep_io: $tag [lrange $p 1 2] $type: gap ircap/deck: [join $g {, }]; deck: [join $r {, }]"
        }
        set en [lmap tb $indep_io::tables {
            format %.3f [expr {[dict get $ref [list $tag three_state_enable $tb]] / [dict get $ref [list $tag three_state_disable $tb]]}]
        }]
        puts "indep_io: $tag deck enable/disable $indep_io::tables: $en"
    }
    set m [dict get [indep_io::deck_runs] p3]
    puts [format "indep_io: max_capacitance %.4g F: the deck's A -> Z at it: rise %.4g s, fall %.4g s; drive R rise %.5g, fall %.5g ohm" \
        [dict get $got cmax] [dict get $m ar_rise_transition] [dict get $m ar_fall_transition] [dict get $m r_rise] [dict get $m r_fall]]
    indep_io::verdict $ref $got
} -result {}

test indep_io-1.2 {the decks' thresholds are the header's of the cells' Liberty} -body {
    indep_io::header_mismatch
} -result {}

test indep_io-1.3 {the points are the diagonal of ircap's written 3 x 3 index: a small, a middle and a large one} -body {
    lmap p [indep_io::points] {list [lindex $p 0] {*}[lmap x [lrange $p 1 2] {format %.3g $x}]}
} -result {{p1 1e-11 5e-16} {p2 3.83e-10 4.47e-14} {p3 1.5e-09 3.99e-12}}

test indep_io-1.4 {each of the deck's cells sits in its state before its edge} -body {
    set out {}
    dict for {tag m} [indep_io::deck_runs] {
        # A low, A high; enable: at its bleeder's rail; disable: driven, held by 10 x R from the far rail
        foreach {n lo hi} {ar_v0 0 0.05 af_v0 1.75 1.8 en1_v0 0 0.05 en0_v0 1.75 1.8 dis1_v0 1.5 1.8 dis0_v0 0 0.3} {
            if {![dict exists $m $n] || !([dict get $m $n] >= $lo - 1e-3 && [dict get $m $n] <= $hi + 1e-3)} {
                lappend out "$tag $n [expr {[dict exists $m $n] ? [dict get $m $n] : "none"}]"
            }
        }
    }
    set out
} -result {}

test indep_io-1.5 {ircap writes one group of each arc, with the deck's related pin and sense} -body {
    set got [indep_io::got]
    lsort -index 0 [lmap t [dict keys [dict get $got senses]] {list $t [dict get $got pins $t] [dict get $got senses $t]}]
} -result {{combinational A positive_unate} {three_state_disable TE_B positive_unate} {three_state_enable TE_B negative_unate}}

# ---------------------------------------------------------------- planted faults

foreach tb $indep_io::tables {
    foreach {n f} {2.1 2.0 2.2 0.5} {
        test indep_io-$n-$tb "ircap's $tb x$f fails on that table at every point of every arc only" -body {
            indep_io::items [indep_io::verdict [indep_io::ref] [indep_io::scaled [indep_io::got] [dict keys $indep_io::arcs] $tb $f]]
        } -result [indep_io::keys [dict keys $indep_io::arcs] $tb]
    }
}
foreach type [dict keys $indep_io::arcs] {
    test indep_io-2.3-$type "every table of $type x2 fails on that arc only" -body {
        indep_io::items [indep_io::verdict [indep_io::ref] [indep_io::scaled [indep_io::got] $type $indep_io::tables 2.0]]
    } -result [indep_io::keys $type $indep_io::tables]
}

test indep_io-3.1 {cell_rise and cell_fall swapped fails on every delay of every arc, no transition} -body {
    indep_io::items [indep_io::verdict [indep_io::ref] [indep_io::swapped [indep_io::got] [dict keys $indep_io::arcs] {cell_rise cell_fall}]]
} -result [indep_io::keys [dict keys $indep_io::arcs] {cell_rise cell_fall}]

test indep_io-3.2 {rise_transition and fall_transition swapped fails on every transition of every arc, no delay} -body {
    indep_io::items [indep_io::verdict [indep_io::ref] [indep_io::swapped [indep_io::got] [dict keys $indep_io::arcs] {rise_transition fall_transition}]]
} -result [indep_io::keys [dict keys $indep_io::arcs] {rise_transition fall_transition}]

test indep_io-3.3 {the disable's edges swapped (1 -> Z as cell_rise) fails on each of its tables, no other arc} -body {
    indep_io::items [indep_io::verdict [indep_io::ref] [indep_io::swapped [indep_io::got] three_state_disable $indep_io::tables]]
} -result [indep_io::keys three_state_disable $indep_io::tables]

test indep_io-3.4 {three_state_enable and three_state_disable exchanged fails on every value of both and on their senses} -body {
    indep_io::items [indep_io::verdict [indep_io::ref] [indep_io::exchanged [indep_io::got]]]
} -result [lsort [list {*}[indep_io::keys {three_state_enable three_state_disable} $indep_io::tables] \
    {senses three_state_disable} {senses three_state_enable}]]

test indep_io-3.5 {the enable's sense alone flipped (positive_unate), its values right, fails on that sense only} -body {
    set got [indep_io::got]
    dict set got senses three_state_enable positive_unate
    indep_io::items [indep_io::verdict [indep_io::ref] $got]
} -result {{senses three_state_enable}}

test indep_io-3.6 {the enable's related pin written as A fails on that pin only} -body {
    set got [indep_io::got]
    dict set got pins three_state_enable A
    indep_io::items [indep_io::verdict [indep_io::ref] $got]
} -result {{pins three_state_enable}}

# max_capacitance: the written value x2 and x0.5, and the deck's slower edge
# just inside and just past cmax_bound on each side (e = 0.1)
foreach {n f} {4.1 2.0 4.2 0.5} {
    test indep_io-$n "max_capacitance written x$f fails on max_capacitance only" -body {
        set got [indep_io::got]
        dict set got cmax [expr {[dict get $got cmax] * $f}]
        indep_io::items [indep_io::verdict [indep_io::ref] $got]
    } -result max_capacitance
}
foreach {n k want} {4.3 0.9 {} 4.4 1.1 max_capacitance} {
    foreach sg {1 -1} {
        test indep_io-$n-$sg "the slower edge at max_capacitance [expr {$sg > 0 ? "above" : "below"}] the limit by $k x cmax_bound" -body {
            set c [dict get [indep_io::got] cmax]
            indep_io::items [indep_io::cmax_verdict [expr {$indep_io::tlim * (1 + $sg * $k * $indep_io::cmax_bound)}] $c $c]
        } -result $want
    }
}
test indep_io-4.5 {max_capacitance judged by the slower of the deck's two edges at point 3, in either order: the slower at the limit passes, the faster at it (min for max) fails} -body {
    set got [indep_io::got]
    set t $indep_io::tlim
    lmap {r f} [list $t [expr {$t / 3}] [expr {$t / 3}] $t [expr {3 * $t}] $t $t [expr {3 * $t}]] {
        set ref [indep_io::ref]
        dict set ref {p3 combinational rise_transition} $r
        dict set ref {p3 combinational fall_transition} $f
        expr {"max_capacitance" in [indep_io::items [indep_io::verdict $ref $got]]}
    }
} -result {0 0 1 1}

test indep_io-4.6 {the written max_capacitance is the index's last load to the writer's digits: 0.9e-6 off passes, 1.1e-6 off fails, each side} -body {
    set c [dict get [indep_io::got] cmax]
    lmap e {0.9e-6 -0.9e-6 1.1e-6 -1.1e-6} {llength [indep_io::cmax_verdict $indep_io::tlim [expr {$c * (1 + $e)}] $c]}
} -result {0 0 1 1}

# ---------------------------------------------------------------- the bound, each side

# e = 0.1: one value just inside (0.9 x the bound) and just past (1.1 x),
# above and below the deck's, every other value at ircap's: each arc and
# table kind once, at a point that turns with them
set n 0
dict for {type -} $indep_io::arcs {
    foreach tb $indep_io::tables {
        set k [list [lindex $indep_io::tags [expr {[incr n] % 3}]] $type $tb]
        foreach {side sg} {above 1 below -1} {
            test indep_io-5.1-$type-$tb-$side "$k $side the deck by 0.9 x the bound passes" -body {
                indep_io::verdict [indep_io::ref] [indep_io::at_ratio [indep_io::got] [indep_io::ref] $k [expr {$sg * 0.9 * $indep_io::bound}]]
            } -result {}
            test indep_io-5.2-$type-$tb-$side "$k $side the deck by 1.1 x the bound fails on it only" -body {
                indep_io::items [indep_io::verdict [indep_io::ref] [indep_io::at_ratio [indep_io::got] [indep_io::ref] $k [expr {$sg * 1.1 * $indep_io::bound}]]]
            } -result [list $k]
        }
    }
}

# ---------------------------------------------------------------- removed or garbled input

test indep_io-6.1 {a table missing from ircap's Liberty fails on that table, it does not pass} -body {
    set text [indep_io::driver_lib]
    # the enable's cell_fall renamed: the group no longer holds it
    set at [string first three_state_enable $text]
    set i [string first "cell_fall (" $text $at]
    set bad "/* DELIBERATE TEST FAULT: the enable's cell_fall renamed */\n[string replace $text $i [expr {$i + 8}] {cell_gone}]"
    indep_io::items [indep_io::verdict [indep_io::ref] [indep_io::got_driver [indep_io::written_driver $bad]]]
} -result [indep_io::keys three_state_enable cell_fall]

test indep_io-6.2 {a word where a written number belongs is an error, never a value} -body {
    set text [indep_io::driver_lib]
    set i [string first {values("} $text]
    set bad "/* DELIBERATE TEST FAULT: a value garbled */\n[string replace $text [expr {$i + 8}] [expr {$i + 8}] x]"
    indep_io::written_driver $bad
} -returnCodes error -match glob -result {*is not a number}

test indep_io-6.3 {a library without its cell or its time unit is an error} -body {
    set text [indep_io::driver_lib]
    list [catch {indep_io::written_driver [string map [list $indep_io::drv other_cell] $text]} m1] $m1 \
        [catch {indep_io::written_driver [regsub {time_unit[^;]*;} $text {}]} m2] $m2
} -result {1 {0 groups of cell ircap_io__tbuf_4, expected one} 1 {no time_unit}}

test indep_io-6.4 {a point left out leaves a placeholder: an error, not a deck} -body {
    indep_io::deck_text $indep_io::drv_deck {@SLEW@ 1e-11}
} -returnCodes error -match glob -result {*placeholder @LOAD@ not filled}

test indep_io-6.5 {no deck file is an error} -body {
    indep_io::deck_text [file join $indep_io::dir no_such_deck.sp] {}
} -returnCodes error -match glob -result {*no_such_deck.sp*}

cleanupTests
