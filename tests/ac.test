# ac.test -- the small-signal method: Y matrix, Cgg with its flatness check,
# Rin, coupling; and its agreement with the transient method, output held.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch ac]
set env(IRCAP_QUIET) 1
set cases [file join $::repo tests cases]
set ::tmp $tmp
proc near {a b rel} {expr {abs($a - $b) <= $rel * abs($b)}}

foreach {name file} {ircap_test__lin_rc ac_linear_rc.sp ircap_test__notflat ac_notflat.sp} {
    define_cell -name $name -kit sky130A -netlist [file join $cases $file] \
        -pins {{A input} {Y output A}} -pg_pins {{VGND primary_ground}}
}

test ac-1.1 {flat band search} {
    set f {1e6 1e7 1e8 1e9}
    list [lrange [ircap::ac::flat_band $f {2 2 2 2}] 0 2] [lindex [ircap::ac::flat_band $f {4 3 2 1}] 0]
} {{1 0 3} 0}

test ac-1.2 {linear R-C: Cgg and Rin within 0.5 %} -constraints ngspice -body {
    set r [lindex [char_pincap -cells ircap_test__lin_rc -method ac -bias low -netlists plain \
        -csv [file join $tmp lin.csv]] 0]
    list [dict get $r status] [near [dict get $r cgg] 2e-15 0.005] [near [dict get $r rin] 1e3 0.005] \
        [expr {abs([dict get $r coupling]) < 1e-18}] [expr {[dict get $r flat_fmax] / [dict get $r flat_fmin] >= 10}]
} -result {ok 1 1 1 1}

test ac-1.3 {a pin behind a large series resistor: the flatness error, not a number} -constraints ngspice -body {
    set r [lindex [char_pincap -cells ircap_test__notflat -method ac -bias low -netlists plain \
        -csv [file join $tmp notflat.csv]] 0]
    list [dict get $r status] [string match {*Cgg is not flat*runs from*to*} [dict get $r message]] \
        [expr {[dict exists $r cgg] && [dict get $r cgg] ne ""}]
} -result {error 1 0}

test ac-1.4 {Y matrix sign: the port admittance is the current into the cell} {
    # a source delivering current into a capacitor shows i(V) = -j w C
    set cols [dict create i(Vf1a_p) {{0 -1e-6}} i(Vf1a_o) {{0 0}} i(Vf1b_p) {{0 1e-7}} i(Vf1b_o) {{0 -1e-7}}]
    set y [lindex [ircap::ac::ymatrix $cols f1] 0]
    list [expr {[lindex $y 0 1] == 1e-6}] [expr {[lindex $y 1 1] == -1e-7}] [expr {[lindex $y 0 0] == 0}]
} {1 1 1}

test ac-1.5 {sweep refinement: only the interval with the step is split} {
    ircap::ac::split_points {0 1 2} {1 1 5}
} {1.5}

test ac-1.6 {refused biases: bridged only when narrow and not at a rail} {
    list [lrange [ircap::ac::refused_span {0 0.5 0.5002 1.8} {0.5001 m}] 0 0] \
        [string match {*no usable bias between it and the rail*} [lindex [ircap::ac::refused_span {0.5 1.8} {0 m}] 2]] \
        [string match {1 biases refused over 100 mV*} [lindex [ircap::ac::refused_span {0 0.5 0.6 1.8} {0.55 m}] 2]]
} {1 1 1}

# A pin whose leakage is comparable to omega C at the lowest frequency
# (SG13G2's ircap_sg13__rxhys_1/A: 51 pS against 60 pS at 1 kHz at
# 0.25 V) with an internal pole near f_dyn and the gate's own roll-off
# above 100 MHz: no band reaches f_dyn, and the series form
# C (1 + (G/omega C)^2) is 25 % high at 1 kHz at G = omega C / 2 (the
# old test, G above omega C, refused it); the parallel form's plateau
# reads the charge per volt.
proc leaky {ratio} {
    set pi 3.14159265358979
    set freqs {}
    set ys {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 10.0)}]
        set cp [expr {8e-15 / (1 + ($f / 3e9) ** 2) + 1.5e-15 / (1 + ($f / 1e7) ** 2)}]
        set g [expr {$ratio * 2 * $pi * 1e3 * 9.5e-15}]
        lappend freqs $f
        lappend ys [list [ircap::cmath::c $g [expr {2 * $pi * $f * $cp}]] [ircap::cmath::c 0] [ircap::cmath::c 0] [ircap::cmath::c 0]]
    }
    return [ircap::ac::analyse_sweep $freqs $ys]
}
test ac-1.7 {a leaky gate: the parallel form's plateau where the conductance moves the series form beyond the flatness bound} {
    lmap ratio {0.05 0.5 2} {
        set r [leaky $ratio]
        list [lindex $r 0] [lindex $r end] [expr {abs([lindex $r 1] / 9.5e-15 - 1) < 0.01}]
    }
} {{1 plateau 1} {1 plateau 1} {1 plateau 1}}

# --- the flatness bound at its limit: flat_bound 1 % over min_decades 1,
# reaching f_dyn 10 MHz.  A sweep of one decade, 1 MHz to 10 MHz at 10
# points a decade (11 points), flat at 2 fF but for point 5: its deviation
# d makes the band's spread (max - min) / mean exactly s, computed in the
# test by formula: above, mean = 2 fF (1 + d/11), so d = s / (1 - s/11);
# below, mean = 2 fF (1 - d/11), so d = s / (1 + s/11).  s is the bound
# 1 % moved by e = 5 % either way; the band is the whole decade or none.
proc decade {} {lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {1e6 * 10 ** ($k / 10.0)}}}
proc planted {n k s side {base 2e-15}} {
    set d [expr {$side eq "above" ? $s / (1 - $s / $n) : $s / (1 + $s / $n)}]
    set v [lrepeat $n $base]
    lset v $k [expr {$side eq "above" ? $base * (1 + $d) : $base * (1 - $d)}]
    return $v
}
foreach {id side} {1 above 2 below} {
    test ac-3.$id "flatness: a point $side the rest, the decade's spread 0.95 % of the 1 % bound, is flat; 1.05 %, not" -body {
        set out {}
        foreach s {0.0095 0.0105} {
            lassign [ircap::ac::flat_band [decade] [planted 11 5 $s $side]] ok i j spread dec
            # the spread the band reports is the one computed here
            lappend out $ok [expr {$ok ? [list $i $j [expr {abs($spread / $s - 1) < 1e-9}]] : "-"}]
        }
        set out
    } -result {1 {0 10 1} 0 -}
}

test ac-3.3 {flatness: a flat band of 1.05 decades is a reading, of 0.95 decades not (min_decades 1)} -body {
    lmap dec {1.05 0.95} {
        lindex [ircap::ac::flat_band [list [expr {1e7 / 10 ** $dec}] 1e7] {2e-15 2e-15}] 0
    }
} -result {1 0}

test ac-3.4 {flatness: a flat band ending 5 % above f_dyn is a reading, one ending 5 % below it is not} -body {
    lmap top {1.05e7 0.95e7} {
        lindex [ircap::ac::flat_band [list 1e5 1e6 $top] {2e-15 2e-15 2e-15}] 0
    }
} -result {1 0}

# One point of a four-decade sweep (1e5 to 1e9 Hz, 41 points) planted just
# past the bound: the band starts right after it (index 4) and no other
# point is left out; just inside, the band is the whole sweep.  For the
# planted point's deviation over the 41-point band, d as above with n = 41;
# any band holding it and one more point has a spread above 1 % too.
foreach {id side} {5 above 6 below} {
    test ac-3.$id "flatness: one point $side the rest just past the bound among 41 is the one point left out of the band" -body {
        set f [lmap k [lsearch -all [lrepeat 41 x] x] {expr {1e5 * 10 ** ($k / 10.0)}}]
        lmap s {0.0095 0.0105} {lrange [ircap::ac::flat_band $f [planted 41 3 $s $side]] 0 2}
    } -result {{1 0 40} {1 4 40}}
}

test ac-3.7 {flatness: no frequency, or fewer values than frequencies, is an error (never "not flat" of nothing)} -body {
    list [catch {ircap::ac::flat_band {} {}} m1] $m1 [catch {ircap::ac::flat_band {1e6 1e7} {2e-15}} m2] $m2
} -match glob -result {1 {ac: flat_band: 0 frequencies and 0 values*} 1 {ac: flat_band: 2 frequencies and 1 values*}}

test ac-3.8 {flatness: NaN or a word among the values, or a word for a frequency, is an error naming it} -body {
    set v [lrepeat 11 2e-15]
    lmap bad {NaN abc} {
        set w $v; lset w 4 $bad
        set f [decade]; lset f 2 $bad
        list [catch {ircap::ac::flat_band [decade] $w} m] $m [catch {ircap::ac::flat_band $f $v} m2] $m2
    }
} -match glob -result {{1 {ac: flat_band: value 'NaN' at *Hz is not a number} 1 {ac: flat_band: frequency 'NaN' is not a positive number}} {1 {ac: flat_band: value 'abc' at *Hz is not a number} 1 {ac: flat_band: frequency 'abc' is not a positive number}}}

# --- the refused span at its limit: exclude_max 10 mV.  One refused bias
# between usable ones w apart, w the bound moved by e = 5 % either way.
test ac-4.1 {refused span: a bridge of 9.5 mV is taken, one of 10.5 mV refuses the pin} -body {
    lmap w {0.0095 0.0105} {
        lassign [ircap::ac::refused_span [list 0 0.9 [expr {0.9 + $w}] 1.8] [list [expr {0.9 + $w / 2}] m]] ok width msg
        list $ok [expr {abs($width / $w - 1) < 1e-9}]
    }
} -result {{1 1} {0 1}}

test ac-4.2 {refused span: two bridges summing to 9.5 mV are taken; to 10.5 mV the pin is refused, the message naming both} -body {
    lmap w {0.0095 0.0105} {
        set b [expr {1.0 + $w - 0.004}]
        lassign [ircap::ac::refused_span [list 0 0.5 0.504 1.0 $b 1.8] [list 0.502 m1 [expr {(1.0 + $b) / 2}] m2]] ok width msg
        list $ok [expr {abs($width / $w - 1) < 1e-9}] [regexp {bridged 0.5-0.504 V, 1.0-1.0\d+ V; first at bias 0.502 V: m1} $msg]
    }
} -result {{1 1 0} {0 1 1}}

test ac-4.3 {refused span: among refused biases that could be bridged, one at a rail (top or bottom, first or last) is the one named} -body {
    set out {}
    foreach {good refused} {
        {0 0.5 0.5002 1.7} {0.5001 m 1.8 rail}
        {0 0.5 0.5002 1.7} {1.8 rail 0.5001 m}
        {0.1 0.5 0.5002 1.8} {0 rail 0.5001 m}
        {0.1 0.5 0.5002 1.8} {0.5001 m 0 rail}} {
        lassign [ircap::ac::refused_span $good $refused] ok width msg
        set rail [lindex [lmap {b m} $refused {expr {$m eq "rail" ? $b : [continue]}}] 0]
        lappend out $ok [expr {[string first "at bias $rail V, with no usable bias" $msg] == 0}] [string match *0.5001* $msg]
    }
    set out
} -result {0 1 0 0 1 0 0 1 0 0 1 0}

test ac-4.4 {refused span: no bias at all is an error; a bias that is NaN or a word is an error naming it} -body {
    list [catch {ircap::ac::refused_span {} {}} m] $m \
        [catch {ircap::ac::refused_span {0 abc 1.8} {0.9 m}} m1] $m1 \
        [catch {ircap::ac::refused_span {0 0.9 1.8} {NaN m}} m2] $m2
} -result {1 {ac: refused_span: no bias, usable or refused: expected the biases of a sweep} 1 {ac: refused_span: bias 'abc' is not a number} 1 {ac: refused_span: bias 'NaN' is not a number}}

# --- an AC data file as ngspice writes it (frequency, then re im of each
# vector): empty, or garbled, is an error naming the file and line
set vec4 {i(Vf1a_p) i(Vf1a_o) i(Vf1b_p) i(Vf1b_o)}
proc acfile {name text} {
    set f [file join $::tmp $name]
    set ch [open $f w]; puts -nonewline $ch $text; close $ch
    return $f
}
test ac-5.1 {AC data: one good line reads back; a file with no data line is an error naming the file} -body {
    set good [acfile good.txt " 1.0e3 1 2 3 4 5 6 7 8\n"]
    lassign [ircap::ac::read_data $good $vec4] freqs cols
    set e1 [acfile empty.txt ""]
    set e2 [acfile blank.txt "\n  \n"]
    list $freqs [dict get $cols i(Vf1b_o)] [catch {ircap::ac::read_data $e1 $vec4} m1] $m1 [catch {ircap::ac::read_data $e2 $vec4} m2] [string match "ac: *blank.txt: no data line*" $m2]
} -match glob -result {1.0e3 {{7 8}} 1 {ac: *empty.txt: no data line (expected one line a frequency, 9 columns)} 1 1}

test ac-5.2 {AC data: NaN, a word for a number, or a word for the frequency is an error naming the file and line} -body {
    lmap {name line} {nan {1.0e3 1 2 NaN 4 5 6 7 8} word {1.0e3 1 2 3 x 5 6 7 8} freq {abc 1 2 3 4 5 6 7 8}} {
        set f [acfile $name.txt " 1.0e2 1 2 3 4 5 6 7 8\n $line\n"]
        list [catch {ircap::ac::read_data $f $vec4} m] [regexp "^ac: .*$name.txt:2: '(NaN|x|abc)' is not a finite number$" $m]
    }
} -result {{1 1} {1 1} {1 1}}

# --- agreement with the transient method, output held (ebufn_2, tt, extracted)
ircap::shipped::define sky130_fd_sc_hd__ebufn_2
# AC and held-transient rows paired by pin and state: {{item value
# reference} ...} for agree::against; a row without its partner, or two
# rows of one pin and state, is an error (never a pair left out).
proc held_pairs {ac th} {
    set h {}
    foreach r $th {
        set k [list [dict get $r pin] [dict get $r state]]
        if {[dict exists $h $k]} {error "two held rows of $k"}
        dict set h $k [expr {([dict get $r rise_settle] + [dict get $r fall_settle]) / 2}]
    }
    set out {}
    foreach r $ac {
        set k [list [dict get $r pin] [dict get $r state]]
        if {![dict exists $h $k]} {error "AC row $k has no held row"}
        lappend out [list $k [dict get $r cgg] [dict get $h $k]]
        dict unset h $k
    }
    if {[dict size $h]} {error "held rows without an AC row: [dict keys $h]"}
    return $out
}
# ebufn_2: A with TE_B=0, TE_B with A=0 and A=1 (the states that sensitise
# each pin, reports/ac_miller.txt): three items judged.
test ac-2.1 {AC over the swing against transient with the output held: within 5 %, each of the 3 pin states} -constraints ngspice -body {
    set csv [file join $tmp ebufn.csv]
    set ac [char_pincap -cells sky130_fd_sc_hd__ebufn_2 -method ac -bias sweep -csv $csv]
    set th [char_pincap -cells sky130_fd_sc_hd__ebufn_2 -output held -csv $csv]
    set pairs [held_pairs $ac $th]
    set v [ircap::agree::against "ebufn_2 AC against transient held" $pairs]
    puts "ebufn_2 worst AC against transient held [format %.2f [expr {100 * [dict get $v worst]}]] % ([dict get $v item]) over [dict get $v n] pin states"
    list [dict get $v n] [lsort [lmap p $pairs {lindex $p 0}]] [dict get $v past]
} -result {3 {{A TE_B=0} {TE_B A=0} {TE_B A=1}} {}}

test ac-2.3 {the AC-against-held check: no rows is an error, a held row without its AC row too} -body {
    list [catch {ircap::agree::against "ebufn_2 AC against transient held" [held_pairs {} {}]} m] $m \
        [catch {held_pairs {} [list [dict create pin A state TE_B=0 rise_settle 2e-15 fall_settle 2e-15]]} m2] $m2
} -result {1 {agree: ebufn_2 AC against transient held: no item to judge} 1 {held rows without an AC row: {A TE_B=0}}}

# a2bb2o_1/A1_N: a 4-5 fF Cgg peak a few mV wide at 0.78 V; 49 even
# biases put the swept value 8 % above the transient's charge.
ircap::shipped::define sky130_fd_sc_hd__a2bb2o_1
test ac-2.2 {a narrow Cgg peak (a2bb2o_1/A1_N): refined sweep within 5 % of transient held} -constraints ngspice -body {
    set csv [file join $tmp a2bb2o.csv]
    set ac [lindex [char_pincap -cells sky130_fd_sc_hd__a2bb2o_1 -pins A1_N -states chosen -method ac -bias sweep -csv $csv] 0]
    set th [lindex [char_pincap -cells sky130_fd_sc_hd__a2bb2o_1 -pins A1_N -states chosen -output held -csv $csv] 0]
    set q [expr {([dict get $th rise_settle] + [dict get $th fall_settle]) / 2}]
    set e [expr {abs([dict get $ac cgg] / $q - 1)}]
    puts "a2bb2o_1/A1_N |AC - transient held| = [format %.2f [expr {100 * $e}]] % over [dict get $ac bias_points] biases"
    list [dict get $ac status] [expr {$e <= 0.05}] [expr {[dict get $ac bias_points] > 49}]
} -result {ok 1 1}

cleanupTests
