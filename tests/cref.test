# cref.test -- the 1.5 fF reference-capacitance study (issue 6, part 3):
# de-embedding equations on matrices the test builds from known fixture
# elements, and ngspice runs of ideal lumped and line fixtures.  The two
# orders of the fixture's elements: Fig. 1.15 of the thesis 'Contribution to
# on-wafer characterization of millimeterwave FD-SOI MOS transistors'
# (section 1.5.1 Short-Open De-embedding: series outer, shunt inner) and
# Fig. 1 b) of the paper 'Extending the Open-Short de-embedding frequency via
# metal-I on-wafer calibration approaches' (section II. LUMPED FIXTURE
# MODELLING: shunt outer, series inner).   tclsh tests/all.tcl -file cref.test
source [file join [file dirname [info script]] common.tcl]
set env(IRCAP_QUIET) 1
if {![namespace exists ircap::cref]} {
    source [file join $::repo lib ircap cref.tcl]
}

namespace eval cref_test {
    namespace path {::ircap::cmath}
    # largest |a - b| / |b| over the entries of two 2x2 matrices
    proc maxrel {a b} {
        set w 0.0
        foreach x $a y $b {set w [expr {max($w, [abs [sub $x $y]] / [abs $y])}]}
        return $w
    }
    proc diag {a b} {return [list $a [c 0] [c 0] $b]}
}

# (c) 2x2 cases built from known elements ----------------------------------------

test cref-c1 {deembed::open_short: exact on series-outer, shunt-inner (thesis Fig. 1.15)} -body {
    namespace eval cref_test {
        # device: a general two-port; fixture: series Zs at each port, shunt Yp
        set ydev [list [c 2e-3 1e-3] [c -1e-3 -5e-4] [c -1.2e-3 -4e-4] [c 3e-3 2e-3]]
        set zs [diag [c 3 40] [c 5 60]]
        set yp [diag [c 1e-5 2e-3] [c 2e-5 3e-3]]
        set ydut [z2y [add2 $zs [y2z [add2 $ydev $yp]]]]
        set yopen [z2y [add2 $zs [y2z $yp]]]
        set yshort [z2y $zs]
        expr {[maxrel [ircap::deembed::open_short $ydut $yopen $yshort] $ydev] < 1e-9}
    }
} -result 1

test cref-c2 {deembed::open_short: a case solved in closed form} -body {
    # Zs = 1 ohm each port, Yp = 1 S each port, Ydev = [[2 -1] [-1 2]] S.
    # Ydev + Yp = [[3 -1] [-1 3]]; its inverse [[3 1] [1 3]] / 8;
    # Zdut = [[11 1] [1 11]] / 8; Zopen = [[2 0] [0 2]]; Zshort = [[1 0] [0 1]].
    namespace eval cref_test {
        set zdut [list [c [expr {11/8.}]] [c [expr {1/8.}]] [c [expr {1/8.}]] [c [expr {11/8.}]]]
        set ydev [ircap::deembed::open_short [z2y $zdut] [z2y [diag [c 2] [c 2]]] [z2y [diag [c 1] [c 1]]]]
        lmap z $ydev {format %.12f [re $z]}
    }
} -result {2.000000000000 -1.000000000000 -1.000000000000 2.000000000000}

test cref-c3 {open_then_short: exact on shunt-outer, series-inner (the paper's Fig. 1 b)), also for a series-only DUT} -body {
    namespace eval cref_test {
        set yp [diag [c 1e-5 2e-3] [c 2e-5 3e-3]]
        set zs [diag [c 3 40] [c 5 60]]
        set out {}
        # a general device, and a series capacitor (no path to ground: Ydev singular)
        set yc [c 0 [expr {2*acos(-1)*1e11*1.5e-15}]]
        foreach ydev [list [list [c 2e-3 1e-3] [c -1e-3 -5e-4] [c -1.2e-3 -4e-4] [c 3e-3 2e-3]] \
                          [list $yc [sub [c 0] $yc] [sub [c 0] $yc] $yc]] {
            # Ydut = Yp + Y of (series Zs, then the device); built through ABCD-free
            # algebra: node voltages of the inner plane solved in closed form
            #   I = Zs^-1 (V - Vi),  Zs^-1 (V - Vi) = Ydev Vi  =>  Vi = (Zs^-1 + Ydev)^-1 Zs^-1 V
            set gs [y2z $zs]
            set t [ircap::cref::mul2 [inv2 [add2 $gs $ydev]] $gs]
            set ydut [add2 $yp [ircap::cref::mul2 $gs [sub2 [diag [c 1] [c 1]] $t]]]
            set yopen $yp
            set yshort [add2 $yp $gs]
            lappend out [expr {[maxrel [ircap::cref::open_then_short $ydut $yopen $yshort] $ydev] < 1e-9}]
        }
        set out
    }
} -result {1 1}

# ngspice runs ----------------------------------------------------------------

set ::cref_dir [scratch cref]
set ::cref_sims {}
proc cref_sims {} {
    if {[llength $::cref_sims] == 0} {
        set fx [list [ircap::cref::lumped lumped_ps 50e-15 5 20e-12 ps] \
                     [ircap::cref::lumped lumped_sp 50e-15 5 20e-12 sp] \
                     [ircap::cref::padline 20e-6] [ircap::cref::padline 50e-6] [ircap::cref::padline 80e-6]]
        foreach s [ircap::cref::simulate $fx $::cref_dir {1e9 1e12 40} cref_test] {
            dict set ::cref_sims [dict get $s id] $s
        }
    }
    return $::cref_sims
}
proc cref_err {id reading method} {
    return [ircap::cref::errors [dict get [cref_sims] $id] $reading $method]
}

test cref-a1 {(a) ideal lumped shunt-then-series fixture: open-short recovers C_Ref within 0.5 % at every frequency} -constraints ngspice -body {
    set w 0.0
    foreach r {sh ser} {set w [expr {max($w, [ircap::maxabs [cref_err lumped_ps $r os]])}]}
    expr {$w < 0.005 ? "ok" : "max error $w"}
} -result ok

test cref-a2 {(a) ideal lumped series-then-shunt fixture: deembed::open_short within 0.5 % at every frequency} -constraints ngspice -body {
    set w 0.0
    foreach r {sh ser} {set w [expr {max($w, [ircap::maxabs [cref_err lumped_sp $r so]])}]}
    expr {$w < 0.005 ? "ok" : "max error $w"}
} -result ok

test cref-a3 {(a) the simulated Y of the dummies: open Y11 is the pad C at 1 GHz, short Y11 the series R-L} -constraints ngspice -body {
    set s [dict get [cref_sims] lumped_ps]
    set w [expr {2*acos(-1)*1e9}]
    lassign [lindex [dict get $s Y op] 0] y11
    set cop [expr {[ircap::cmath::im $y11] / $w}]
    set ysc [ircap::cmath::sub [lindex [dict get $s Y sc] 0 0] $y11]
    set zs [ircap::cmath::inv $ysc]
    list [format %.4g [expr {$cop * 1e15}]] [format %.4g [ircap::cmath::re $zs]] [format %.4g [expr {[ircap::cmath::im $zs] / $w * 1e12}]]
} -result {50 5 20}

test cref-b1 {(b) line fixture: the open-short error grows with frequency (up to 200 GHz)} -constraints ngspice -body {
    set bad {}
    foreach id {pad20 pad50 pad80} {
        set s [dict get [cref_sims] $id]
        set prev -1
        foreach f [dict get $s freq] e [cref_err $id sh os] {
            if {$f > 200e9} break
            if {abs($e) <= $prev} {lappend bad "$id at $f"; break}
            set prev [expr {abs($e)}]
        }
    }
    set bad
} -result {}

test cref-b2 {(b) line fixture: at 150 GHz the error grows with pad size} -constraints ngspice -body {
    set es [lmap id {pad20 pad50 pad80} {
        expr {abs([ircap::cref::at [dict get [cref_sims] $id freq] [cref_err $id sh os] 150e9])}
    }]
    expr {[lindex $es 0] < [lindex $es 1] && [lindex $es 1] < [lindex $es 2] ? "ok" : $es}
} -result ok

test cref-b3 {(b) the 10 % crossing of the smallest pad lies above that of the largest} -constraints ngspice -body {
    set c20 [ircap::cref::crossing [dict get [cref_sims] pad20 freq] [cref_err pad20 sh os]]
    set c80 [ircap::cref::crossing [dict get [cref_sims] pad80 freq] [cref_err pad80 sh os]]
    expr {$c20 ne "" && $c80 ne "" && $c20 > $c80 ? "ok" : "c20 $c20 c80 $c80"}
} -result ok

test cref-b4 {(b) LTRA agrees with the closed-form line} -constraints ngspice -body {
    set w 0.0
    foreach id {pad20 pad80} {set w [expr {max($w, [ircap::cref::line_check [dict get [cref_sims] $id]])}]}
    expr {$w < 1e-6 ? "ok" : $w}
} -result ok

cleanupTests
