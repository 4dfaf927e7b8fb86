# drivewave.test -- a cell's tables under a linear ramp and under the
# kit driving cell's edge (lib/ircap/drivewave.tcl): the ramp is the very
# run char_timing makes, the shaped input's transition is the point's slew,
# the shape is a monotonic 0..1 edge, and bad input fails before anything runs.
source [file join [file dirname [info script]] common.tcl]

set ::cell sky130_fd_sc_hd__a2bb2o_1
ircap::shipped::define [list $::cell]
# two points of different slew and load
set ::pts {{20e-12 2e-15} {0.5e-9 40e-15}}

# The runs, once a file: ramp and cell shape through drivewave, and
# char_timing's own cell_job at the same points on the same probe's drive.
proc runs {} {
    if {[info exists ::runs]} {return $::runs}
    set r [ircap::drivewave::measure $::cell tt plain $::pts ramp 2]
    set s [ircap::drivewave::measure $::cell tt plain $::pts cell 2]
    set drive [dict get [ircap::arcfind::drive_of [dict create tt [list $::cell]] plain 2] tt $::cell]
    set k 0
    set j [ircap::timing::cell_job $::cell tt plain $drive [lmap p $::pts {list [incr k] {*}$p}] drivewave-test]
    set j [lindex [ircap::ngspice::run_all [list $j] -jobs 2 -label drivewave-test] 0]
    # each state's own samples (raw), as drivewave's: one a fixture
    lassign [ircap::timing::collect $j 1] cs - errs
    if {[llength $errs]} {ircap::fail test "cell_job failed: [dict get [lindex $errs 0] message]"}
    set ::runs [list $r $s $cs]
    return $::runs
}
proc key {x} {list [dict get $x fixture] [dict get $x table] [format %.6g [dict get $x slew]] [format %.6g [dict get $x load]]}

test drivewave-1.1 {ramp: every value equals char_timing's cell_job at the same points within 0.5 %} -constraints ngspice -body {
    lassign [runs] r - cs
    set ref {}
    foreach x $cs {dict set ref [key $x] [dict get $x value]}
    set worst 0.0
    set missing {}
    foreach x $r {
        if {![dict exists $ref [key $x]]} {lappend missing [key $x]; continue}
        set worst [expr {max($worst, abs([dict get $x value] / [dict get $ref [key $x]] - 1))}]
    }
    puts "drivewave ramp against cell_job: worst |gap| [format %.5f [expr {100 * $worst}]] % over [llength $r] values"
    # every fixture x 4 tables x 2 points, each matched
    list [llength $r] [llength $cs] $missing [expr {$worst < 0.005}]
} -result [list 32 32 {} 1]

test drivewave-1.2 {cell shape: every point's input transition, measured in the deck, within 1 % of its slew} -constraints ngspice -body {
    lassign [runs] - s
    set bad {}
    foreach x $s {
        if {abs([dict get $x input_transition] / [dict get $x slew] - 1) > 0.01} {lappend bad [key $x]}
    }
    list [llength $s] [lsort -unique [lmap x $s {format %.6g [dict get $x slew]}]] $bad
} -result {32 {2e-11 5e-10} {}}

test drivewave-1.3 {cell shape: the driver's edge reached the deck (a delay moves by more than 1 % from the ramp's)} -constraints ngspice -body {
    lassign [runs] r s
    set most 0.0
    foreach a $r b $s {
        if {[key $a] ne [key $b]} {return "samples out of order: [key $a] [key $b]"}
        if {[string match cell_* [dict get $a table]]} {
            set most [expr {max($most, abs([dict get $b value] / [dict get $a value] - 1))}]
        }
    }
    puts "drivewave cell against ramp: largest delay change [format %.2f [expr {100 * $most}]] %"
    expr {$most > 0.01}
} -result 1

test drivewave-1.4 {samples carry each fixture's state, pin and output} -constraints ngspice -body {
    lassign [runs] - s
    set fx [lmap f [ircap::timing::fixtures $::cell f] {expr {[dict get $f kind] eq "comb" ? $f : [continue]}}]
    set want [lsort [lmap f $fx {list [dict get $f id] [dict get $f pin] [dict get $f out] [dict get $f state]}]]
    set got [lsort -unique [lmap x $s {list [dict get $x fixture] [dict get $x pin] [dict get $x out] [dict get $x state]}]]
    expr {$got eq $want ? "ok" : "got $got want $want"}
} -result ok

test drivewave-2.1 {the shaped waveform: monotonic, 0..1, its slew thresholds 1 apart and its input threshold at 0} -constraints ngspice -body {
    set out {}
    foreach e {rise fall} {
        set w [ircap::drivewave::shape tt plain $e]
        set ok [expr {[llength $w] > 40}]
        foreach a [lrange $w 0 end-1] b [lrange $w 1 end] {
            if {[lindex $b 0] <= [lindex $a 0] || [lindex $b 1] <= [lindex $a 1]} {set ok 0}
        }
        # the thresholds of sky130's header as fractions of the edge's swing
        set at {}
        foreach p $w {dict set at [format %.6g [lindex $p 1]] [lindex $p 0]}
        lappend out $e $ok [lindex $w 0 1] [lindex $w end 1] \
            [format %.6f [expr {[dict get $at 0.8] - [dict get $at 0.2]}]] [format %.6f [dict get $at 0.5]]
    }
    set out
} -result {rise 1 0.0 1.0 1.000000 0.000000 fall 1 0.0 1.0 1.000000 0.000000}

# ---------------------------------------------------------------- bad input

test drivewave-3.1 {a point with a negative slew fails before anything runs} -body {
    list [catch {ircap::drivewave::measure $::cell tt plain {{20e-12 2e-15} {-1e-11 5e-15}} cell 2} msg] $msg
} -result {1 {drivewave: point 2 slew '-1e-11' is not a positive number}}

test drivewave-3.2 {a cell that is not defined fails} -body {
    list [catch {ircap::drivewave::measure sky130_fd_sc_hd__nosuch_1 tt plain $::pts ramp 2} msg] $msg
} -result {1 {drivewave: no cell 'sky130_fd_sc_hd__nosuch_1' defined (ircap::shipped::define or define_cell -name sky130_fd_sc_hd__nosuch_1 ...)}}

test drivewave-3.3 {a point that is not {slew load}, a word for a load, an unknown shape, view or corner} -body {
    set out {}
    foreach args [list [list $::cell tt plain {{20e-12}} ramp] [list $::cell tt plain {{20e-12 big}} ramp] \
            [list $::cell tt plain $::pts square] [list $::cell tt layout $::pts ramp] [list $::cell xx plain $::pts ramp]] {
        catch {ircap::drivewave::measure {*}$args 2} msg
        lappend out $msg
    }
    join $out \n
} -match glob -result {drivewave: point 1 '20e-12' is not {slew load}
drivewave: point 1 load 'big' is not a positive number
drivewave: shape 'square' is not one of: ramp, cell
drivewave: view 'layout' is not one of: plain, extracted
*unknown corner 'xx'*}

test drivewave-3.4 {a bare 20 for a slew is 20 s, outside the sane range} -body {
    catch {ircap::drivewave::measure $::cell tt plain {{20 2e-15}} ramp 2} msg
    set msg
} -match glob -result {drivewave: point 1 slew '20' is 20 s, outside the sane range of an input transition*}

# ---------------------------------------------------------------- the 1 % gate

# A finished job made up around one fixture and one point: the input
# rises through 20/50/80 % at 0, t/2, t and falls back the same way; the
# output follows 100 ps later with a 50 ps transition.
proc made_job {tin} {
    set th [ircap::timing::thresholds [ircap::timing::header_of [ircap::cell::get $::cell]]]
    lassign [ircap::timing::levels $th] lv
    lassign [ircap::drivewave::in_levels $th] ilv
    set f [dict create id f1 cell $::cell kind comb pin B1 out X state {} v_start 0 vin 1.8 vout 1.8]
    set pt [dict create name p1 tag 1 slew 100e-12 load 5e-15 tr 1e-10 tf 1e-10 t1 1e-9 t3 5e-9 tstop 9e-9 tmax 1e-12]
    set v [dict create p1_f1_v0 0 p1_f1_v1 1.8 p1_f1_v2 0]
    foreach e {1 2} t0 {1e-9 5e-9} up {1 0} {
        foreach l $ilv k [lsearch -all $ilv *] {
            set frac [expr {$up ? ($l - 0.2) / 0.6 : (0.8 - $l) / 0.6}]
            dict set v p1_f1_i${e}_$k [expr {$t0 + $frac * $tin}]
        }
        foreach l $lv k [lsearch -all $lv *] {
            set frac [expr {$up ? ($l - 0.2) / 0.6 : (0.8 - $l) / 0.6}]
            dict set v p1_f1_a${e}_$k [expr {$t0 + 100e-12 + $frac * 50e-12}]
        }
    }
    dict create values $v errors {} th $th levels $lv fixtures [list $f] points [list $pt] log made.log
}

test drivewave-4.1 {an input transition 0.9 % off the slew passes, either side} -body {
    lmap tin {100.9e-12 99.1e-12} {
        lassign [ircap::drivewave::collect [made_job $tin]] s e
        list [llength $s] [llength $e]
    }
} -result {{4 0} {4 0}}

test drivewave-4.2 {an input transition 1.1 % off the slew fails the point, either side} -body {
    lmap tin {101.1e-12 98.9e-12} {
        lassign [ircap::drivewave::collect [made_job $tin]] s e
        list [llength $s] [llength $e] [lindex [split [dict get [lindex $e 0] message] (] 0]
    }
} -result {{0 1 {drivewave: the rise input's transition 1.011e-10 s is 1.10 % off the slew 1e-10 s }} {0 1 {drivewave: the rise input's transition 9.89e-11 s is -1.10 % off the slew 1e-10 s }}}

test drivewave-4.3 {the made job's delay is from the input's measured threshold crossing} -body {
    lassign [ircap::drivewave::collect [made_job 100e-12]] s
    lmap x $s {list [dict get $x table] [format %.4g [dict get $x value]]}
} -result {{cell_rise 7.5e-11} {rise_transition 5e-11} {cell_fall 7.5e-11} {fall_transition 5e-11}}

test drivewave-4.4 {the input's second window starts where the input is flat, before t3 (a t3 printed to 6 digits rounds past it)} -body {
    set job [made_job 100e-12]
    set pt [lindex [dict get $job points] 0]
    dict set pt t3 7.34730919e-09
    set waves [dict create rise {{-0.8333 0.0} {0.8333 1.0}} fall {{-0.8333 0.0} {0.8333 1.0}}]
    lassign [ircap::drivewave::point_text $pt [dict get $job fixtures] $waves [dict get $job th] [dict get $job levels] \
        [lindex [ircap::drivewave::in_levels [dict get $job th]] 0]] text
    set tds {}
    foreach l [split $text \n] {
        if {[regexp {^meas tran p1_f1_i2_\d+ .* td=(\S+)} $l -> td]} {lappend tds $td}
    }
    list [llength $tds] [expr {[tcl::mathfunc::max {*}$tds] < [dict get $pt t3]}]
} -result {3 1}

cleanupTests
