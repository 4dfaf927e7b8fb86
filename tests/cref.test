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

# The sweep {1e9 1e12 40}: 3 decades at 40 points a decade, both ends in.
set ::cref_n [expr {round(40 * log10(1e12 / 1e9)) + 1}]

test cref-a1 {(a) ideal lumped shunt-then-series fixture: open-short recovers C_Ref within 0.5 % at every frequency (121 points, each reading)} -constraints ngspice -body {
    set s [dict get [cref_sims] lumped_ps]
    lmap r {sh ser} {
        set v [ircap::cref::worst "lumped_ps $r os" [dict get $s freq] [cref_err lumped_ps $r os] 0.005]
        list [expr {[dict get $v n] == $::cref_n}] [dict get $v past]
    }
} -result {{1 {}} {1 {}}}

test cref-a2 {(a) ideal lumped series-then-shunt fixture: deembed::open_short within 0.5 % at every frequency (121 points, each reading)} -constraints ngspice -body {
    set s [dict get [cref_sims] lumped_sp]
    lmap r {sh ser} {
        set v [ircap::cref::worst "lumped_sp $r so" [dict get $s freq] [cref_err lumped_sp $r so] 0.005]
        list [expr {[dict get $v n] == $::cref_n}] [dict get $v past]
    }
} -result {{1 {}} {1 {}}}

test cref-a3 {(a) the simulated Y of the dummies: open Y11 is the pad C at 1 GHz, short Y11 the series R-L} -constraints ngspice -body {
    set s [dict get [cref_sims] lumped_ps]
    set w [expr {2*acos(-1)*1e9}]
    lassign [lindex [dict get $s Y op] 0] y11
    set cop [expr {[ircap::cmath::im $y11] / $w}]
    set ysc [ircap::cmath::sub [lindex [dict get $s Y sc] 0 0] $y11]
    set zs [ircap::cmath::inv $ysc]
    list [format %.4g [expr {$cop * 1e15}]] [format %.4g [ircap::cmath::re $zs]] [format %.4g [expr {[ircap::cmath::im $zs] / $w * 1e12}]]
} -result {50 5 20}

# Up to 200 GHz: 1e9 * 10^(k/40) for k = 0 .. floor(40 log10(200)), 93 points.
test cref-b1 {(b) line fixture: the open-short error grows with frequency (up to 200 GHz, 93 points each)} -constraints ngspice -body {
    set n200 [expr {int(floor(40 * log10(200e9 / 1e9))) + 1}]
    lmap id {pad20 pad50 pad80} {
        set v [ircap::cref::growth "$id sh os" [dict get [cref_sims] $id freq] [cref_err $id sh os] 200e9]
        list $id [expr {[dict get $v n] == $n200}] [dict get $v falls]
    }
} -result {{pad20 1 {}} {pad50 1 {}} {pad80 1 {}}}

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

test cref-b4 {(b) LTRA agrees with the closed-form line (121 points each)} -constraints ngspice -body {
    lmap id {pad20 pad80} {
        set s [dict get [cref_sims] $id]
        set w [ircap::cref::line_check $s]
        list $id [expr {[llength [dict get $s freq]] == $::cref_n}] [expr {$w < 1e-6 ? "ok" : $w}]
    }
} -result {{pad20 1 ok} {pad80 1 ok}}

# (d) the checks on numbers: at their limits, one point planted, empty
# and garbled data --------------------------------------------------------------

# A sweep of 9 points, 1 to 9 GHz; unequal errors within the bound 0.5 %,
# one point planted at the bound moved by e = 5 % (0.475 %, 0.525 %), of
# either sign, at the first or the last point.
proc cref_curve {where e} {
    set errs {0.001 -0.002 0.0015 -0.003 0.0025 -0.001 0.002 -0.0005 0.003}
    lset errs [expr {$where eq "first" ? 0 : 8}] $e
    return $errs
}
set ::f9 {1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9 9e9}
test cref-d1 {worst: one point 0.525 % off (either sign, first or last) is the one past 0.5 % and the worst; 0.475 % passes as the worst} -body {
    set out {}
    foreach where {first last} {
        foreach sign {1 -1} {
            foreach e {0.00475 0.00525} {
                set v [ircap::cref::worst test $::f9 [cref_curve $where [expr {$sign * $e}]] 0.005]
                lappend out [list [dict get $v n] [dict get $v at] [format %.5f [dict get $v worst]] [dict get $v past]]
            }
        }
    }
    set out
} -result {{9 1e9 0.00475 {}} {9 1e9 0.00525 1e9} {9 1e9 0.00475 {}} {9 1e9 0.00525 1e9} {9 9e9 0.00475 {}} {9 9e9 0.00525 9e9} {9 9e9 0.00475 {}} {9 9e9 0.00525 9e9}}

test cref-d2 {worst, unequal in both orders: the larger |error| is the worst whatever its place and sign} -body {
    lmap errs {{0.001 -0.003} {-0.003 0.001}} {
        set v [ircap::cref::worst test {1e9 2e9} $errs 0.005]
        list [dict get $v at] [dict get $v worst]
    }
} -result {{2e9 0.003} {1e9 0.003}}

test cref-d3 {growth: one point 0.1 % below, or equal to, the one before is the one named; 0.1 % above grows; points past fmax are not judged} -body {
    set base {0.01 -0.02 0.03 -0.04 0.05 -0.06 0.07 -0.08 0.09}
    set out {}
    foreach k {3 8} {
        foreach r {0.999 1.0 1.001} {
            set e $base
            lset e $k [expr {-[lindex $base [expr {$k - 1}]] * $r}]
            set v [ircap::cref::growth test $::f9 $e 9e9]
            lappend out [dict get $v n] [dict get $v falls]
        }
    }
    set v [ircap::cref::growth test $::f9 [lreplace $base end end 0.0] 8.5e9]
    lappend out [dict get $v n] [dict get $v falls]
} -result {9 4e9 9 4e9 9 {} 9 9e9 9 9e9 9 {} 8 {}}

test cref-d4 {the checks on nothing: no point, one point for growth, or a curve shorter than its sweep is an error} -body {
    list [catch {ircap::cref::worst lumped_ps {} {} 0.005} m1] $m1 \
        [catch {ircap::cref::growth pad20 {} {} 200e9} m2] $m2 \
        [catch {ircap::cref::growth pad20 {1e9 3e11} {0.01 0.02} 200e9} m3] $m3 \
        [catch {ircap::cref::worst lumped_ps {1e9 2e9} {0.001} 0.005} m4] $m4
} -result {1 {cref: lumped_ps: no frequency to judge} 1 {cref: pad20: 0 frequencies at or below 200GHz: growth needs two} 1 {cref: pad20: 1 frequencies at or below 200GHz: growth needs two} 1 {cref: lumped_ps: 1 values for 2 frequencies}}

test cref-d5 {the checks on garbled values: NaN or a word is an error naming it} -body {
    set out {}
    foreach bad {NaN abc} {
        lappend out [catch {ircap::cref::worst t $::f9 [cref_curve last $bad] 0.005} m] [string match "cref: t: value '$bad' at 9*Hz is not a finite number" $m]
        lappend out [catch {ircap::cref::growth t $::f9 [cref_curve last $bad] 9e9} m] [string match "cref: t: value '$bad' at 9*Hz is not a finite number" $m]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

# A y.data as cref_ac.sp has ngspice write it (wr_vecnames: the scale, then
# each vector twice, re and im): a header and no row, a row with NaN or a
# word, a short row.
set ::cref_vecs [concat {*}[lmap s {ser sh op sc} {concat {*}[lmap ij {11 12 21 22} {list ${s}_$ij ${s}_$ij}]}]]
proc ydata {name rows} {
    set f [file join $::cref_dir $name.data]
    set ch [open $f w]
    puts $ch " frequency [join $::cref_vecs { }]"
    foreach r $rows {puts $ch " [join $r { }]"}
    close $ch
    return $f
}
proc yrow {f} {concat $f [lrepeat 32 1e-4]}
test cref-d6 {y.data: a header and no row is an error naming the file; so is a fixture with no frequency for errors and line_check} -body {
    set f [ydata header_only {}]
    set sim [dict create id lumped_ps freq {} Y {ser {} sh {} op {} sc {}} fixture [ircap::cref::lumped lumped_ps 50e-15 5 20e-12 ps]]
    list [catch {ircap::cref::read_data $f} m] [string match "cref: *header_only.data: a header and no data row*" $m] \
        [catch {ircap::cref::errors $sim sh os} m2] $m2 [catch {ircap::cref::line_check $sim} m3] $m3 \
        [dict get [ircap::cref::read_data [ydata one [list [yrow 1e9]]]] freq]
} -result {1 1 1 {cref: fixture 'lumped_ps': no frequency to judge} 1 {cref: fixture 'lumped_ps': no frequency to judge} 1e9}

test cref-d7 {y.data: NaN or a word for a number, or a short row, is an error naming the file and line} -body {
    set out {}
    foreach {name bad} {nan NaN word abc} {
        set r [yrow 2e9]; lset r 7 $bad
        set f [ydata $name [list [yrow 1e9] $r]]
        lappend out [catch {ircap::cref::read_data $f} m] [string match "cref: *$name.data:3: '$bad' is not a finite number" $m]
    }
    set f [ydata short [list [lrange [yrow 1e9] 0 end-1]]]
    lappend out [catch {ircap::cref::read_data $f} m] [string match "cref: *short.data:2: expected 33 columns as the header names, found 32" $m]
} -result {1 1 1 1 1 1}

cleanupTests
