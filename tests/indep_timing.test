# indep_timing.test -- one shipped cell's timing arc against an independent
# simulation: sky130_fd_sc_hd__mux2i_1, A0 -> Y with S = 0 and A1 = 0
# (Y = !A0, negative unate), corner tt, the kit's plain netlist.
#
# The reference is tests/cases/indep_mux2i_1.sp, a deck written the way a
# designer writes one: the kit's model library and cell netlist loaded as
# the kit ships them, its own ramps and loads, its own .meas lines (50 %
# delays, 20-80 % transitions).  Nothing in it comes from ircap's templates
# or code; the test fills its paths and points with `string map` and runs
# it through ircap's tool runner (a failed or sick run fails the test).
# ircap's values: timing::cell_job at the same points, run by
# ngspice::run_all and collected.  The points are three of the kit's own
# index points of this arc (input transition, load), read from the kit's
# Liberty at run time: (1, 1), (4, 4), (6, 6).  Both input edges:
# cell_rise, cell_fall, rise_transition, fall_transition.
#
# The bound lies between two measured figures (ngspice 45, this deck
# against ircap's job; test indep-1.1 prints both again on every run):
#   the gap, ircap against the deck: at most 3.3 % (point 1's
#     rise_transition, 71.8 ps against 74.2 ps; point 1's cell_rise
#     -0.55 %, point 2's rise_transition -0.35 %, every other value within
#     0.06 %).  At point 1 ircap's A0 starts falling 0.54 ns after its
#     rise ends, the deck's 15 ns after: a floating node of the cell leaks
#     in between and Y's rise puts more charge back (the deck's comment
#     above its .tran);
#   the quantities a fault would confuse, at each point: cell_rise /
#     cell_fall 1.64, 1.85, 1.94; rise_transition / fall_transition 3.30,
#     2.36, 2.10.  A swapped edge or sense is thus 39 % off or more, x2 and
#     x0.5 100 % and 50 %.
# The bound, 6 %, is a little under twice the largest gap (a difference
# between two deterministic runs, not noise) and a sixth of the nearest
# confusion.  It also tells apart what a looser bound lets through:
#   ircap's input ramps 0.8 times as long (about what reading the input
#     transition as 10-90 % gives): up to 9.9 % off (fall_transition at
#     point 3), 8.9 % on cell_fall (a copy of ircap with tran::full_ramp
#     changed; a 10 % bound passed it);
#   the other sensitising state, A1 = 1 (A0 still matters while S = 0):
#     at point 1 -21 % (cell_fall), +35 % (cell_rise), -13 %
#     (rise_transition) from A1 = 0 (a copy of the deck with A1 tied high).
source [file join [file dirname [info script]] common.tcl]
set env(IRCAP_QUIET) 1

namespace eval indep {
    variable cell sky130_fd_sc_hd__mux2i_1
    variable deck [file join $::repo tests cases indep_mux2i_1.sp]
    variable dir [ircap::build_dir tests indep_timing]
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # the kit's index positions {slew load} of the three points
    variable at {p1 {1 1} p2 {4 4} p3 {6 6}}
    # the side inputs the deck holds
    variable state {A1 0 S 0}
    # the deck's sense: A0's rising edge times Y's fall, its falling edge Y's rise
    variable deck_sense {rise fall fall rise}
    variable bound 0.06
}

# A result computed once for every test; a failure is kept and raised again.
proc indep::once {name script} {
    variable memo
    if {![info exists memo($name)]} {set memo($name) [list [catch {uplevel 1 $script} r] $r]}
    lassign $memo($name) code r
    if {$code} {error $r}
    return $r
}

# The three points, {tag slew load} in s and F, from the kit's tt Liberty:
# the index of A0 -> Y's cell_rise at the positions of `at`.
proc indep::kit_points {} {
    variable cell; variable at
    set c [ircap::liberty::cell [ircap::kit::liberty sky130A tt] $cell]
    set tb ""
    foreach t [dict get $c pins Y timing] {
        if {[dict get $t related_pin] eq "A0"} {set tb [dict get $t tables cell_rise]}
    }
    if {$tb eq ""} {error "the kit's Liberty has no A0 -> Y arc for $cell"}
    lmap {tag ij} $at {
        lassign $ij i j
        list $tag [format %.6g [lindex [dict get $tb index_1] $i]] [format %.6g [lindex [dict get $tb index_2] $j]]
    }
}

# The deck file with its paths and points filled; a placeholder left is an error.
proc indep::deck_text {file pts} {
    set map [list @PDK_ROOT@ $::env(PDK_ROOT)]
    set n 0
    foreach p $pts {
        incr n
        lappend map @SLEW$n@ [lindex $p 1] @LOAD$n@ [lindex $p 2]
    }
    set text [string map $map [ircap::read_file $file]]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {error "$file: placeholder $left not filled"}
    return $text
}

# Run a deck text in its own folder with the kit's spinit as .spiceinit
# (as the kit's spinit asks); returns its .meas values {name value}.
# A run that fails, stops before ngspice's last line or is sick is an error.
proc indep::run_deck {text name} {
    variable dir
    return [run_indep_deck $dir $name $text {p[0-9]+_[a-z_]+}]
}

# The deck's values {{tag table} value} from its .meas values.
proc indep::deck_values {meas} {
    variable tables
    set out {}
    dict for {k v} $meas {
        if {[regexp {^(p[0-9]+)_(.+)$} $k -> tag tb] && $tb in $tables} {dict set out [list $tag $tb] $v}
    }
    return $out
}

proc indep::same_state {a b} {
    if {[dict size $a] != [dict size $b]} {return 0}
    dict for {k v} $b {if {![dict exists $a $k] || [dict get $a $k] != $v} {return 0}}
    return 1
}

# Whether a sample or sense record is A0 -> Y in the deck's state: by its
# own state when it carries one (every sensitising state measured), else
# by its fixture, the arc's one combinational fixture, whose state must
# be the deck's.  ids: {fixture state} of the job's A0 -> Y fixtures.
proc indep::mine {x ids} {
    variable state
    if {[dict get $x pin] ne "A0" || [dict get $x out] ne "Y" || [dict get $x type] ne "combinational"} {return 0}
    if {[dict exists $x state]} {return [same_state [dict get $x state] $state]}
    if {![dict exists $ids [dict get $x fixture]]} {return 0}
    set st [dict get $ids [dict get $x fixture]]
    if {![same_state $st $state]} {
        error "ircap measures A0 -> Y in the state [ircap::cell::state_text $st]; the deck holds [ircap::cell::state_text $state]"
    }
    return 1
}

# ircap's values of the arc: {values {{tag table} value} senses {{in out} ...}
# unate {sense ...}} (unate: a sample's own sense, where samples carry one).
proc indep::pick {samples senses fixtures} {
    set ids {}
    foreach f $fixtures {
        if {[dict get $f pin] eq "A0" && [dict get $f out] eq "Y" && [dict get $f kind] eq "comb"} {
            dict set ids [dict get $f id] [dict get $f state]
        }
    }
    set values {}
    set unate {}
    foreach s $samples {
        if {![mine $s $ids]} continue
        set k [list [dict get $s tag] [dict get $s table]]
        if {[dict exists $values $k]} {error "ircap has two values for $k"}
        dict set values $k [dict get $s value]
        if {[dict exists $s sense]} {lappend unate [dict get $s sense]}
    }
    set pairs [lmap s $senses {expr {[mine $s $ids] ? [list [dict get $s in_edge] [dict get $s out_edge]] : [continue]}}]
    return [dict create values $values senses $pairs unate $unate]
}

# ircap's job at the points, run and collected.
proc indep::ircap_run {pts} {
    variable cell
    ircap::shipped::define $cell
    set drive [dict get [ircap::timing::drives [list $cell] tt plain 2] tt $cell]
    set job [ircap::timing::cell_job $cell tt plain $drive $pts indep]
    set j [lindex [ircap::ngspice::run_all [list $job] -jobs 2 -label indep] 0]
    if {[dict get $j status] ne "ok"} {error "ircap's run failed: [dict get $j message]"}
    # each state's own samples (raw), the deck's state picked below
    lassign [ircap::timing::collect $j 1] samples senses errors
    if {[llength $errors]} {error "ircap measured no value: [dict get [lindex $errors 0] message]"}
    return [pick $samples $senses [dict get $j fixtures]]
}

proc indep::points {} {once points {kit_points}}
proc indep::ref {} {once ref {deck_values [run_deck [deck_text $::indep::deck [points]] deck]}}
proc indep::got {} {once got {ircap_run [points]}}

# What does not match the deck: a list of {item why}, item {tag table} or
# "sense"; empty when every value is within the bound of the deck's and
# ircap's sense is the deck's.  ref: the deck's values.
proc indep::verdict {ref got} {
    variable at; variable tables; variable bound; variable deck_sense
    set out {}
    foreach tag [dict keys $at] {
        foreach tb $tables {
            set k [list $tag $tb]
            if {![dict exists $ref $k]} {lappend out [list $k "the deck measured no value"]; continue}
            if {![dict exists $got values $k]} {lappend out [list $k "ircap measured no value"]; continue}
            set r [dict get $ref $k]
            set g [dict get $got values $k]
            # written so that NaN or a value <= 0 fails
            if {!($r > 0) || !(abs($g / $r - 1.0) <= $bound)} {
                lappend out [list $k [format "ircap %.4g s, deck %.4g s" $g $r]]
            }
        }
    }
    set pairs [dict get $got senses]
    set bad [lmap p $pairs {expr {[dict exists $deck_sense [lindex $p 0]] && [dict get $deck_sense [lindex $p 0]] eq [lindex $p 1] ? [continue] : $p}}]
    if {[llength $pairs] != 2 * [dict size $at] || [llength $bad]} {
        lappend out [list sense "input -> output edges [lsort -unique $pairs], the deck's $deck_sense"]
    }
    foreach u [dict get $got unate] {
        if {$u ne "negative_unate"} {lappend out [list sense "a sample says $u"]; break}
    }
    return $out
}
proc indep::items {v} {lsort [lmap x $v {lindex $x 0}]}
proc indep::keys {tbs} {
    variable at
    lsort [concat {*}[lmap tb $tbs {lmap tag [dict keys $at] {list $tag $tb}}]]
}

# Planted faults: each a changed copy of ircap's values.
proc indep::scaled {got tb f} {
    dict for {k v} [dict get $got values] {
        if {[lindex $k 1] eq $tb} {dict set got values $k [expr {$v * $f}]}
    }
    return $got
}
proc indep::swapped {got a b} {
    set v [dict get $got values]
    dict for {k x} $v {
        set o [dict get {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition fall_transition rise_transition} [lindex $k 1]]
        if {[lindex $k 1] in [list $a $b]} {dict set got values $k [dict get $v [list [lindex $k 0] $o]]}
    }
    return $got
}
# The values of the other input edge: each output edge's delay and
# transition as the opposite input edge makes them, and the senses saying so.
proc indep::sense_swapped {got} {
    set got [swapped [swapped $got cell_rise cell_fall] rise_transition fall_transition]
    return [positive $got]
}
# The senses flipped: each output edge said to follow the same input edge.
proc indep::positive {got} {
    dict set got senses [lmap p [dict get $got senses] {
        list [dict get {rise fall fall rise} [lindex $p 0]] [lindex $p 1]
    }]
    return $got
}
# One table at ratio 1 + s to the deck's values at every point.
proc indep::at_ratio {got ref tb s} {
    dict for {k v} [dict get $got values] {
        if {[lindex $k 1] eq $tb} {dict set got values $k [expr {[dict get $ref $k] * (1.0 + $s)}]}
    }
    return $got
}

# ---------------------------------------------------------------- the comparison

test indep-1.1 {ircap's A0 -> Y of mux2i_1 matches the independent deck within the bound, every point and table, and its sense} -body {
    set ref [indep::ref]
    set got [indep::got]
    # the figures the bound is set between
    foreach tag [dict keys $indep::at] {
        set g [lmap tb $indep::tables {
            format "%s %+.2f %%" $tb [expr {100.0 * ([dict get $got values [list $tag $tb]] / [dict get $ref [list $tag $tb]] - 1.0)}]
        }]
        set r [format "cell_rise/cell_fall %.3f rise/fall_transition %.3f" \
            [expr {[dict get $ref [list $tag cell_rise]] / [dict get $ref [list $tag cell_fall]]}] \
            [expr {[dict get $ref [list $tag rise_transition]] / [dict get $ref [list $tag fall_transition]]}]]
        puts "indep: $tag [lrange [lsearch -inline -exact -index 0 [indep::points] $tag] 1 2]: gap ircap/deck: [join $g {, }]; deck: $r"
    }
    indep::verdict $ref $got
} -result {}

test indep-1.2 {ircap measures the deck's state and finds A0 -> Y negative unate, both edges at every point} -body {
    set got [indep::got]
    list [ircap::timing::sense_of combinational [lmap p [dict get $got senses] {dict create in_edge [lindex $p 0] out_edge [lindex $p 1]}]] \
        [llength [dict get $got senses]] [lsort [dict keys [dict get $got values]]]
} -result [list negative_unate 6 [indep::keys $indep::tables]]

test indep-1.3 {the points are the kit's index points (1,1) (4,4) (6,6) of A0 -> Y} -body {
    indep::points
} -result {{p1 2.30506e-11 1.13573e-15} {p2 2.82311e-10 1.33103e-14} {p3 1.5e-09 6.86745e-14}}

test indep-1.4 {samples that carry their state: the deck's state A1=0 S=0 is taken, A1=1 left, whatever the fixture} -body {
    set s {cell sky130_fd_sc_hd__mux2i_1 out Y pin A0 type combinational table cell_rise tag p1}
    set samples [list [dict merge $s {fixture f2 state {A1 1 S 0} sense negative_unate value 2.0}] \
        [dict merge $s {fixture f1 state {S 0 A1 0} sense negative_unate value 1.0}] \
        [dict merge $s {pin A1 fixture f3 state {A0 0 S 1} sense negative_unate value 3.0}]]
    set senses [list {fixture f2 state {A1 1 S 0} out Y pin A0 type combinational in_edge rise out_edge rise} \
        {fixture f1 state {A1 0 S 0} out Y pin A0 type combinational in_edge rise out_edge fall}]
    indep::pick $samples $senses {}
} -result {values {{p1 cell_rise} 1.0} senses {{rise fall}} unate negative_unate}

test indep-1.5 {samples without a state: a fixture of A0 -> Y in another state than the deck's is an error} -body {
    set fx {{id f1 kind comb pin A0 out Y state {A1 1 S 0}}}
    indep::pick {{fixture f1 cell c out Y pin A0 type combinational table cell_rise tag p1 value 1.0}} {} $fx
} -returnCodes error -result {ircap measures A0 -> Y in the state A1=1 S=0; the deck holds A1=0 S=0}

# ---------------------------------------------------------------- planted faults

foreach tb $indep::tables {
    foreach {n f} {2.1 2.0 2.2 0.5} {
        test indep-$n-$tb "ircap's $tb x$f fails the comparison, on that table's three points only" -body {
            indep::items [indep::verdict [indep::ref] [indep::scaled [indep::got] $tb $f]]
        } -result [indep::keys $tb]
    }
}

test indep-3.1 {cell_rise and cell_fall swapped fails on every delay, no transition} -body {
    indep::items [indep::verdict [indep::ref] [indep::swapped [indep::got] cell_rise cell_fall]]
} -result [indep::keys {cell_rise cell_fall}]

test indep-3.2 {rise_transition and fall_transition swapped fails on every transition, no delay} -body {
    indep::items [indep::verdict [indep::ref] [indep::swapped [indep::got] rise_transition fall_transition]]
} -result [indep::keys {rise_transition fall_transition}]

test indep-3.3 {the sense swapped (each output edge as the other input edge makes it) fails every value and the sense} -body {
    indep::items [indep::verdict [indep::ref] [indep::sense_swapped [indep::got]]]
} -result [lsort [list {*}[indep::keys $indep::tables] sense]]

test indep-3.4 {the sense alone swapped (positive unate), the values right, fails on the sense} -body {
    indep::items [indep::verdict [indep::ref] [indep::positive [indep::got]]]
} -result sense

# ---------------------------------------------------------------- the bound, each side

# e = 0.1: just inside at 0.9 x the bound, just past at 1.1 x, one table
# at a time with the others at ircap's values
foreach tb $indep::tables {
    foreach {side sg} {above 1 below -1} {
        test indep-4.1-$tb-$side "$tb [expr {$sg > 0 ? "above" : "below"}] the deck by 0.9 x the bound passes" -body {
            indep::verdict [indep::ref] [indep::at_ratio [indep::got] [indep::ref] $tb [expr {$sg * 0.9 * $indep::bound}]]
        } -result {}
        test indep-4.2-$tb-$side "$tb [expr {$sg > 0 ? "above" : "below"}] the deck by 1.1 x the bound fails on that table only" -body {
            indep::items [indep::verdict [indep::ref] [indep::at_ratio [indep::got] [indep::ref] $tb [expr {$sg * 1.1 * $indep::bound}]]]
        } -result [indep::keys $tb]
    }
}

# ---------------------------------------------------------------- removed or garbled deck

test indep-5.1 {a .meas removed from the deck fails the comparison on that value, it does not pass} -body {
    set lines [split [indep::deck_text $indep::deck [indep::points]] \n]
    set kept [lsearch -all -inline -not -glob $lines {.meas tran p2_rise_transition *}]
    if {[llength $kept] != [llength $lines] - 1} {error "the deck has no single .meas of p2_rise_transition"}
    set text "* DELIBERATE TEST FAULT: the .meas of p2_rise_transition removed\n[join $kept \n]"
    set v [indep::verdict [indep::deck_values [indep::run_deck $text garbled_meas]] [indep::got]]
    list [indep::items $v] [lindex $v 0 1]
} -result {{{p2 rise_transition}} {the deck measured no value}}

test indep-5.2 {a deck whose cell netlist is not included is a failed run, an error} -body {
    set lines [split [indep::deck_text $indep::deck [indep::points]] \n]
    set kept [lsearch -all -inline -not -glob $lines {.include *sky130_fd_sc_hd.spice*}]
    if {[llength $kept] != [llength $lines] - 1} {error "the deck has no single .include of the cell netlists"}
    indep::run_deck "* DELIBERATE TEST FAULT: the kit's cell netlists not included\n[join $kept \n]" garbled_include
} -returnCodes error -match glob -result {*exited with status 1*unknown subckt*}

test indep-5.3 {a point left out leaves a placeholder: an error, not a deck} -body {
    indep::deck_text $indep::deck [lrange [indep::points] 0 1]
} -returnCodes error -match glob -result {*placeholder @SLEW3@ not filled}

test indep-5.4 {no deck file is an error} -body {
    indep::deck_text [file join $indep::dir no_such_deck.sp] [indep::points]
} -returnCodes error -match glob -result {*no_such_deck.sp*}

cleanupTests
