# indep_pincap.test -- the pin-capacitance entries ircap writes to Liberty
# (capacitance, rise_capacitance, fall_capacitance, rise_capacitance_range,
# fall_capacitance_range) against independent simulations, on one pin of a
# shipped cell (sky130_fd_sc_hd__mux2i_1/A0, the kit's plain netlist) and
# one pin of the project's I/O cells (ircap_io__tbuf_2/TE_B, its netlist in
# cells/), corner tt.
#
# (1) The range as written: rows of unequal state values, in both orders,
#     through receiver::tables, add_models and the Liberty writer; read
#     back, min first and max second.
# (2) The comparison.  ircap's entries: char_receiver (-points 2 -refine 0,
#     the plain netlist), its Liberty read back.  The references:
#     tests/cases/indep_pincap_mux2i_1.sp and indep_pincap_tbuf_2.sp, decks
#     written the way a designer writes one (the kit's model library and
#     netlists, or the cell's, as shipped; their own ramps, loads and
#     .meas lines; nothing from ircap's templates or code), filled with
#     ircap's grid points by `string map` and run through ircap's tool
#     runner (a failed or sick run fails).  Each deck drives the pin in
#     sixteen copies (starting low or high, two states of the other inputs,
#     two input transitions, two loads) and measures the charge over every
#     ramp; C = charge / 1.8 V, computed here.  What each entry is, as ircap
#     defines it (docs/RECEIVER.md, docs/TIMING.md), and so what is taken
#     of the deck:
#       rise_capacitance, fall_capacitance: the mean over the states of the
#         rising ramp and of the falling ramp that follows it, at the middle
#         of char_timing's index (with two points, the second transition and
#         load): the copies that start low;
#       capacitance: the mean of the two;
#       the ranges: the least and the largest C of the edge over every state,
#         transition and load, each edge from its settled state: the rising
#         ramps of the copies that start low, the falling ramps of those
#         that start high.
#
# The bound, 1 %, lies between two measured figures (ngspice 45, the decks
# against char_receiver; test indep_pincap-2.1 prints both on every run):
#   the gap, ircap against a deck: at most 0.09 % over the 14 entries
#     (mux2i_1/A0's rise_lo; every gap larger than 0.02 % is on a ramp of
#     10 ps, 16.7 ps long, where ircap's charge and the deck's trapezoids
#     over 0.5 ps steps differ).  The decks' own steps move their values
#     by at most 0.21 % (copies of the decks at 0.125 ps: 0.21 % on
#     mux2i_1's fastest second edge, 0.19 % on tbuf_2's; the 1.5 ns ramps
#     by under 0.01 %);
#   what a fault would confuse: mux2i_1/A0 rise / fall capacitance 1.19,
#     the lower ends of the rise and fall ranges 7.0 % apart (the upper
#     0.19 %), each range's max / min 1.28 (rise) and 1.36 (fall);
#     tbuf_2/TE_B the lower range ends 5.7 % apart, the upper 1.1 %, max /
#     min 1.11 (rise) and 1.19 (fall).  TE_B's rise and fall capacitance
#     are 0.06 % apart at the point char_timing measures them (1.5 ns): a
#     swap of those two changes nothing a comparison can see, and is caught
#     on mux2i_1.
# One per cent is ten times the gap and about five times the decks' own
# step error, and under a fifth of the nearest confusion the tests below
# plant (5.7 %); the upper ends of tbuf_2's ranges (1.1 % apart) are told
# apart by a margin of about 0.1 %, which test indep_pincap-3.2-io holds.
source [file join [file dirname [info script]] common.tcl]
set env(IRCAP_QUIET) 1

namespace eval ipc {
    variable dir [ircap::build_dir tests indep_pincap]
    # the entries compared, the ranges' ends by name
    variable entries {capacitance rise_capacitance fall_capacitance rise_lo rise_hi fall_lo fall_hi}
    variable bound 0.01
    # the pins, their decks, the states the decks hold (in ircap's words)
    # and the entries a rise/fall swap must fail (those whose rise and fall
    # differ by more than the bound: the figures above)
    variable cases {
        hd {cell sky130_fd_sc_hd__mux2i_1 pin A0 deck indep_pincap_mux2i_1.sp
            states {{A1=0 S=0} {A1=1 S=0}} swap {fall_capacitance fall_lo rise_capacitance rise_lo}}
        io {cell ircap_io__tbuf_2 pin TE_B deck indep_pincap_tbuf_2.sp
            states {A=0 A=1} swap {fall_hi fall_lo rise_hi rise_lo}}
    }
}

# A result computed once for every test; a failure is kept and raised again.
proc ipc::once {name script} {
    variable memo
    if {![info exists memo($name)]} {set memo($name) [list [catch {uplevel 1 $script} r] $r]}
    lassign $memo($name) code r
    if {$code} {error $r}
    return $r
}

# ---------------------------------------------------------------- (1) the range as written

# Grid rows of one pin (inv/A of tests/cases/lib_units_ff.lib) in two
# states at two input transitions, one load: C of each edge, in fF.
#   rise: s1 2.0 3.0, s2 1.5 2.6  -> min 1.5 (s2), max 3.0 (s1)
#   fall: s1 3.5 2.8, s2 4.0 3.1  -> min 2.8 (s1), max 4.0 (s2)
# The least rise and the least fall lie in different states, and so do
# each edge's min and max: a swapped edge or a swapped end changes the text.
proc ipc::range_rows {} {
    set out {}
    foreach {st s r f} {s1 1e-11 2.0 3.5 s1 1e-10 3.0 2.8 s2 1e-11 1.5 4.0 s2 1e-10 2.6 3.1} {
        lappend out [dict create method grid corner tt cell inv pin A status ok state $st slew $s load 1e-15 \
            rise_ramp [expr {$r * 1e-15}] fall_ramp [expr {$f * 1e-15}] \
            rise_c1 0.6e-15 rise_c2 0.7e-15 fall_c1 0.8e-15 fall_c2 0.9e-15]
    }
    return $out
}

# The rows through receiver::tables and add_models into a copy of the
# library, written and read back: {text {rise {lo hi} fall {lo hi}}} (SI).
proc ipc::written_range {rows file} {
    set src [ircap::liberty::read [file join $::repo tests cases lib_units_ff.lib]]
    set h [ircap::liberty::create units_ff_ranges $src]
    ircap::liberty::set_cell $h inv [ircap::liberty::cell $src inv]
    ircap::receiver::add_models $h [ircap::receiver::tables $rows] tt {}
    ircap::liberty::write $file $h
    set p [ircap::liberty::pin [ircap::liberty::read $file] inv A]
    list [string range [ircap::read_file $file] 0 end] \
        [dict create rise [dict get $p rise_capacitance_range] fall [dict get $p fall_capacitance_range]]
}

proc ipc::fF {pair} {lmap x $pair {format %.6g [expr {$x * 1e15}]}}

test indep_pincap-1.1 {the ranges as written: min first, max second, over every state and transition, rows in either order} -body {
    file mkdir $ipc::dir
    set out {}
    foreach order {as_listed reversed} {
        set rows [ipc::range_rows]
        if {$order eq "reversed"} {set rows [lreverse $rows]}
        lassign [ipc::written_range $rows [file join $ipc::dir range_$order.lib]] text back
        lappend out $order [regexp -all -line {^\s*rise_capacitance_range\(1\.5, 3\.0\);$} $text] \
            [regexp -all -line {^\s*fall_capacitance_range\(2\.8, 4\.0\);$} $text] \
            [ipc::fF [dict get $back rise]] [ipc::fF [dict get $back fall]]
    }
    set out
} -result {as_listed 1 1 {1.5 3} {2.8 4} reversed 1 1 {1.5 3} {2.8 4}}

test indep_pincap-1.2 {the range's tables: each edge's min and max, from the state that holds it} -body {
    set t [dict get [ircap::receiver::tables [ipc::range_rows]] {tt inv A}]
    set r [dict get [ircap::receiver::tables [lreverse [ipc::range_rows]]] {tt inv A}]
    list [ipc::fF [dict get $t range rise]] [ipc::fF [dict get $t range fall]] \
        [ipc::fF [dict get $r range rise]] [ipc::fF [dict get $r range fall]]
} -result {{1.5 3} {2.8 4} {1.5 3} {2.8 4}}

# ---------------------------------------------------------------- (2) against the decks

# ircap's run: char_receiver on the pin's cell, its Liberty read back.
# Returns {values {entry SI} points {slews loads} tran {slew load} states S}.
proc ipc::ircap_run {which} {
    variable cases; variable dir
    set c [dict get $cases $which]
    set cell [dict get $c cell]
    if {$which eq "hd"} {ircap::shipped::define $cell} else {ircap::iocells::define $cell}
    set lib [file join $dir ircap_$which.lib]
    file delete -force [file join $dir grid_$which.csv]
    set r [char_receiver -cells $cell -netlist plain -corner tt -points 2 -refine 0 \
        -liberty $lib -csv [file join $dir grid_$which.csv]]
    set pin [dict get $c pin]
    set t [dict get $r tables [list tt $cell $pin]]
    set ix [dict get $r timing indices tt $cell]
    set p [ircap::liberty::pin [ircap::liberty::read $lib] $cell $pin]
    set v {}
    foreach a {capacitance rise_capacitance fall_capacitance} {
        if {[dict exists $p $a]} {dict set v $a [dict get $p $a]}
    }
    foreach e {rise fall} {
        if {[dict exists $p ${e}_capacitance_range]} {
            lassign [dict get $p ${e}_capacitance_range] lo hi
            dict set v ${e}_lo $lo
            dict set v ${e}_hi $hi
        }
    }
    # char_timing's input capacitance: the middle of its index
    set i1 [dict get $ix index_1]; set i2 [dict get $ix index_2]
    return [dict create values $v points [list [dict get $t slews] [dict get $t loads]] \
        index [list $i1 $i2] tran [list [lindex $i1 [expr {[llength $i1] / 2}]] [lindex $i2 [expr {[llength $i2] / 2}]]] \
        states [dict get $t states]]
}

# The deck file with its paths and points filled; a placeholder left is an error.
proc ipc::deck_text {file points} {
    lassign $points slews loads
    set map [list @PDK_ROOT@ $::env(PDK_ROOT) @CELLS@ [file join $::repo cells]]
    foreach s $slews n {1 2} {if {$s ne ""} {lappend map @SLEW$n@ [format %.6g $s]}}
    foreach l $loads n {1 2} {if {$l ne ""} {lappend map @LOAD$n@ [format %.6g $l]}}
    set text [string map $map [ircap::read_file $file]]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {error "$file: placeholder $left not filled"}
    return $text
}

# Run a deck text in its own folder with the kit's spinit as .spiceinit;
# one thread (the deck's .control and OMP_NUM_THREADS), .meas to ten
# digits.  Returns its charges {name coulombs}.  A run that fails, stops
# before ngspice's last line or is sick is an error.
proc ipc::run_deck {text name} {
    variable dir
    return [run_indep_deck $dir $name $text {q_[rf]_[ud](?:lo|hi)[12][12]} "Total elapsed time" {NGSPICE_MEAS_PRECISION 9}]
}

# The deck's entries from its charges: {entry F}; an entry any of whose
# charges is missing is absent (the verdict fails it).  C = -q / 1.8 V on
# a rising ramp (the source drives charge in), q / 1.8 V on a falling one.
proc ipc::deck_values {q} {
    set c {}
    dict for {k v} $q {
        regexp {^q_([rf])_} $k -> e
        dict set c [string range $k 2 end] [expr {($e eq "r" ? -$v : $v) / 1.8}]
    }
    set need [list apply {{c keys} {
        foreach k $keys {if {![dict exists $c $k]} {return 0}}
        return 1
    }} $c]
    set out {}
    set tr {r_ulo22 r_uhi22}; set tf {f_ulo22 f_uhi22}
    if {[{*}$need $tr]} {dict set out rise_capacitance [expr {([dict get $c r_ulo22] + [dict get $c r_uhi22]) / 2.0}]}
    if {[{*}$need $tf]} {dict set out fall_capacitance [expr {([dict get $c f_ulo22] + [dict get $c f_uhi22]) / 2.0}]}
    if {[{*}$need [concat $tr $tf]]} {
        dict set out capacitance [expr {([dict get $out rise_capacitance] + [dict get $out fall_capacitance]) / 2.0}]
    }
    foreach e {r f} ud {u d} name {rise fall} {
        set keys {}
        foreach st {lo hi} {foreach s {1 2} {foreach l {1 2} {lappend keys ${e}_$ud$st$s$l}}}
        if {![{*}$need $keys]} continue
        set vs [lmap k $keys {dict get $c $k}]
        dict set out ${name}_lo [tcl::mathfunc::min {*}$vs]
        dict set out ${name}_hi [tcl::mathfunc::max {*}$vs]
    }
    return $out
}

proc ipc::got {which} {once got$which {ircap_run $which}}
proc ipc::ref {which} {
    once ref$which {
        set c [dict get $::ipc::cases $which]
        deck_values [run_deck [deck_text [file join $::repo tests cases [dict get $c deck]] [dict get [got $which] points]] deck_$which]
    }
}

# What does not match the deck: {entry why} each; empty when every entry
# is within the bound.  got: ircap's entries {entry F}.
proc ipc::verdict {ref got} {
    variable entries; variable bound
    set out {}
    foreach k $entries {
        if {![dict exists $ref $k]} {lappend out [list $k "the deck measured no value"]; continue}
        if {![dict exists $got $k]} {lappend out [list $k "ircap wrote no value"]; continue}
        set r [dict get $ref $k]
        set g [dict get $got $k]
        # written so that NaN or a value <= 0 fails
        if {!($r > 0) || !(abs($g / $r - 1.0) <= $bound)} {
            lappend out [list $k [format "ircap %.5g fF, deck %.5g fF" [expr {$g * 1e15}] [expr {$r * 1e15}]]]
        }
    }
    return $out
}
proc ipc::items {v} {lsort [lmap x $v {lindex $x 0}]}
proc ipc::values {which} {dict get [got $which] values}

# Planted faults: each a changed copy of ircap's entries.
proc ipc::scaled {v k f} {dict set v $k [expr {[dict get $v $k] * $f}]}
proc ipc::swapped_edges {v} {
    set out $v
    foreach {a b} {rise_capacitance fall_capacitance rise_lo fall_lo rise_hi fall_hi} {
        dict set out $a [dict get $v $b]
        dict set out $b [dict get $v $a]
    }
    return $out
}
proc ipc::swapped_ends {v e} {
    return [dict replace $v ${e}_lo [dict get $v ${e}_hi] ${e}_hi [dict get $v ${e}_lo]]
}

foreach which {hd io} {
    set c [dict get $ipc::cases $which]
    set cp "[regsub {^sky130_fd_sc_hd__|^ircap_io__} [dict get $c cell] {}]/[dict get $c pin]"

    test indep_pincap-2.1-$which "$cp: every entry ircap writes is within the bound of the independent deck" -constraints ngspice -body {
        set ref [ipc::ref $which]
        set got [ipc::values $which]
        foreach k $ipc::entries {
            if {[dict exists $ref $k] && [dict exists $got $k]} {
                puts [format "indep_pincap: %-10s %-17s ircap %.5f fF  deck %.5f fF  gap %+.3f %%" $cp $k \
                    [expr {[dict get $got $k] * 1e15}] [expr {[dict get $ref $k] * 1e15}] \
                    [expr {100.0 * ([dict get $got $k] / [dict get $ref $k] - 1.0)}]]
            }
        }
        # the confusions the bound must tell apart
        puts [format "indep_pincap: %-10s deck rise/fall %.4f, range lo ends %.4f, hi ends %.4f, max/min rise %.4f fall %.4f" $cp \
            [expr {[dict get $ref rise_capacitance] / [dict get $ref fall_capacitance]}] \
            [expr {[dict get $ref rise_lo] / [dict get $ref fall_lo]}] [expr {[dict get $ref rise_hi] / [dict get $ref fall_hi]}] \
            [expr {[dict get $ref rise_hi] / [dict get $ref rise_lo]}] [expr {[dict get $ref fall_hi] / [dict get $ref fall_lo]}]]
        ipc::verdict $ref $got
    } -result {}

    test indep_pincap-2.2-$which "$cp: ircap's grid is char_timing's index, its input capacitance at the index's middle, its states the deck's" -constraints ngspice -body {
        set g [ipc::got $which]
        lassign [dict get $g points] s l
        list [expr {[dict get $g points] eq [dict get $g index]}] [llength $s] [llength $l] \
            [expr {[dict get $g tran] eq [list [lindex $s 1] [lindex $l 1]]}] [dict get $g states]
    } -result [list 1 2 2 1 [dict get $c states]]

    foreach k $ipc::entries {
        foreach f {2.0 0.5} {
            test indep_pincap-3.1-$which-$k-x$f "$cp: ircap's $k x$f fails on $k only" -constraints ngspice -body {
                ipc::items [ipc::verdict [ipc::ref $which] [ipc::scaled [ipc::values $which] $k $f]]
            } -result $k
        }
        foreach {side s} {above 1 below -1} {
            test indep_pincap-4.1-$which-$k-$side "$cp: $k $side the deck by 0.9 x the bound passes" -constraints ngspice -body {
                set got [ipc::values $which]
                dict set got $k [expr {[dict get [ipc::ref $which] $k] * (1.0 + $s * 0.9 * $ipc::bound)}]
                ipc::verdict [ipc::ref $which] $got
            } -result {}
            test indep_pincap-4.2-$which-$k-$side "$cp: $k $side the deck by 1.1 x the bound fails on $k only" -constraints ngspice -body {
                set got [ipc::values $which]
                dict set got $k [expr {[dict get [ipc::ref $which] $k] * (1.0 + $s * 1.1 * $ipc::bound)}]
                ipc::items [ipc::verdict [ipc::ref $which] $got]
            } -result $k
        }
    }

    test indep_pincap-3.2-$which "$cp: rise and fall swapped (values and ranges) fails where they differ by more than the bound" -constraints ngspice -body {
        ipc::items [ipc::verdict [ipc::ref $which] [ipc::swapped_edges [ipc::values $which]]]
    } -result [dict get $c swap]

    foreach e {rise fall} {
        test indep_pincap-3.3-$which-$e "$cp: the $e range's min and max swapped fails on both its ends, nothing else" -constraints ngspice -body {
            ipc::items [ipc::verdict [ipc::ref $which] [ipc::swapped_ends [ipc::values $which] $e]]
        } -result [list ${e}_hi ${e}_lo]
        test indep_pincap-3.4-$which-$e "$cp: the $e range's min written for its max fails on the max; its max for its min on the min" -constraints ngspice -body {
            set v [ipc::values $which]
            list [ipc::items [ipc::verdict [ipc::ref $which] [dict replace $v ${e}_hi [dict get $v ${e}_lo]]]] \
                [ipc::items [ipc::verdict [ipc::ref $which] [dict replace $v ${e}_lo [dict get $v ${e}_hi]]]]
        } -result [list ${e}_hi ${e}_lo]
    }

    test indep_pincap-3.5-$which "$cp: an entry missing from ircap's Liberty fails, it does not pass" -constraints ngspice -body {
        set v [dict remove [ipc::values $which] fall_hi capacitance]
        ipc::verdict [ipc::ref $which] $v
    } -result {{capacitance {ircap wrote no value}} {fall_hi {ircap wrote no value}}}
}

# ---------------------------------------------------------------- removed or garbled deck

test indep_pincap-5.1 {a .meas removed from the deck fails the entries made of it, it does not pass} -constraints ngspice -body {
    set f [file join $::repo tests cases indep_pincap_mux2i_1.sp]
    set lines [split [ipc::deck_text $f [dict get [ipc::got hd] points]] \n]
    set kept [lsearch -all -inline -not -glob $lines {.meas tran q_r_uhi22 *}]
    if {[llength $kept] != [llength $lines] - 1} {error "the deck has no single .meas of q_r_uhi22"}
    set text "* DELIBERATE TEST FAULT: the .meas of q_r_uhi22 (A0 rising, A1 = 1, transition 2, load 2) removed\n[join $kept \n]"
    set v [ipc::verdict [ipc::deck_values [ipc::run_deck $text garbled_meas]] [ipc::values hd]]
    list [ipc::items $v] [lsort -unique [lmap x $v {lindex $x 1}]]
} -result {{capacitance rise_capacitance rise_hi rise_lo} {{the deck measured no value}}}

test indep_pincap-5.2 {a charge the deck could not measure (a window beyond the run) is no value, not zero} -body {
    set q {}
    foreach ud {u d} {foreach st {lo hi} {foreach s {1 2} {foreach l {1 2} {
        dict set q q_r_$ud$st$s$l -3.6e-15
        dict set q q_f_$ud$st$s$l 3.0e-15
    }}}}
    set q [dict remove $q q_f_dlo12]
    ipc::items [ipc::verdict [ipc::deck_values $q] [dict create capacitance 1.833e-15 rise_capacitance 2e-15 \
        fall_capacitance 1.667e-15 rise_lo 2e-15 rise_hi 2e-15 fall_lo 1.667e-15 fall_hi 1.667e-15]]
} -result {fall_hi fall_lo}

test indep_pincap-5.3 {a point left out leaves a placeholder: an error, not a deck} -body {
    ipc::deck_text [file join $::repo tests cases indep_pincap_tbuf_2.sp] {{1e-11 1.5e-9} {5e-16}}
} -returnCodes error -match glob -result {*placeholder @LOAD2@ not filled}

test indep_pincap-5.4 {no deck file is an error} -body {
    ipc::deck_text [file join $ipc::dir no_such_deck.sp] {{1e-11 1.5e-9} {5e-16 1e-14}}
} -returnCodes error -match glob -result {*no_such_deck.sp*}

cleanupTests
