# ccs.test -- char_timing -ccs (issue 18): the sampling rule of the
# output_current vectors; the library written without them while
# lib/ircap/claims.tcl leaves them out, the study library with every one,
# both in OpenSTA (0 warnings), and the list as the switch; and one
# driver on one routed load (x4, the 1x pad route, 1 pF) in OpenSTA's
# ccs_ceff and in the ngspice playback against the transistor-level run.
# The full matrix (x2/x4/x8, routes 1x/5x, 1/10/30 pF) is
# scripts/report_ccs.tcl's (reports/ccs.txt).  The charge bound and the
# sampling rule on numbers alone, at each limit and with one planted
# item (ccs-3.x).
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch ccs]
set env(IRCAP_QUIET) 1
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]
set ::cells {ircap_io__rxhys_1 ircap_io__tbuf_4}
ircap::iocells::define $::cells

proc note {msg} {
    puts "ccs: $msg"
    set f [open [file join $::tmp results.txt] a]; puts $f $msg; close $f
}
file delete [file join $tmp results.txt]

# A small grid (3 transitions x 4 loads, pad loads to 40 pF) of the
# receiver and the x4 driver, with the CCS vectors.
proc result {} {
    if {![info exists ::result]} {
        set t0 [clock milliseconds]
        set ::result [char_timing -cells $::cells -corners tt -slew_points 3 -load_points 4 -ccs -pad_cmax 40p \
            -liberty_dir [file join $::tmp lib]]
        note [format "char_timing -ccs, rxhys_1 + tbuf_4, 3x4 points: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    return $::result
}
proc libfile {} {dict get [result] libraries tt file}
# The study library of the report's OpenSTA runs: char_timing's with the
# vectors it leaves out (lib/ircap/claims.tcl).
proc studyfile {} {
    if {![info exists ::study]} {
        set ::study [ircap::ccs::write_study [file join $::tmp study.lib] [dict get [result] libraries tt handle] \
            [dict get [result] arcs] tt]
    }
    return $::study
}
# The vector groups of a Liberty file, its vectors, the timing groups that
# say they were left out, and its output_current_template groups.
proc vectors_in {f} {
    set t [ircap::read_file $f]
    list [regexp -all {output_current_(?:rise|fall) \(\) \{} $t] [regexp -all {vector \("} $t] \
        [regexp -all -line {^\s*/\* output_current_rise/fall left out: not claimed: } $t] [regexp -all {output_current_template} $t]
}
# The vectors char_timing computed and the timing groups that have them.
proc vectors_of {arcs} {
    set n 0; set g 0
    foreach a $arcs {
        if {![dict exists $a output_current]} continue
        incr g
        dict for {dir vecs} [dict get $a output_current] {incr n [llength $vecs]}
    }
    list $g $n
}

# An edge as ngspice would print it: output v(t) of a first-order rise
# with time constant tau from ta, on a fine time axis, after a coupling bump
# (the output first dips, its current of the wrong sign) when bump is set.
proc synthetic {tau bump} {
    set t {}; set v {}
    for {set k 0} {$k <= 4000} {incr k} {
        set x [expr {$k * 10.0 * $tau / 4000}]
        set y [expr {$x < 0.2 * $tau ? 0.0 : 1.8 * (1 - exp(-($x - 0.2 * $tau) / $tau))}]
        if {$bump} {set y [expr {$y - 0.1 * exp(-pow(($x - 0.25 * $tau) / (0.05 * $tau), 2))}]}
        lappend t $x; lappend v $y
    }
    return [list $t $v]
}

# --- no tools needed
test ccs-1.1 {sampling rule: the charge under a vector matches C dv within the rule's 0.1 %, current of one sign} -body {
    lassign [synthetic 1e-9 0] t v
    set c 1e-12
    set i [ircap::ccs::load_current $t $v $c]
    set vec [ircap::ccs::edge_vector $t $v $i 0 [lindex $t end] 0 $c 1.8]
    set ts [dict get $vec times]
    set mono [expr {[lsort -real $ts] eq $ts && [llength [lsort -unique -real $ts]] == [llength $ts]}]
    set pos [expr {[tcl::mathfunc::min {*}[dict get $vec currents]] > 0}]
    list $mono $pos [expr {abs([dict get $vec charge] / [dict get $vec q_load] - 1) <= $ircap::ccs::tol_total}] \
        [expr {[dict get $vec swing] >= 1 - 2 * $ircap::ccs::eps - 1e-6}] [expr {[dict get $vec points] <= $ircap::ccs::max_points}]
} -result {1 1 1 1 1}

test ccs-1.2 {sampling rule: a coupling bump before the edge is left out of the window} -body {
    lassign [synthetic 1e-9 1] t v
    set c 1e-12
    set i [ircap::ccs::load_current $t $v $c]
    set vec [ircap::ccs::edge_vector $t $v $i 0 [lindex $t end] 0 $c 1.8]
    # the window starts after the bump's current of the wrong sign has ended
    list [expr {[lindex [dict get $vec times] 0] > 0.25e-9}] [expr {[tcl::mathfunc::min {*}[dict get $vec currents]] > 0}]
} -result {1 1}

test ccs-1.3 {an edge that does not switch is an error, not a vector} -body {
    set t {0 1e-9 2e-9 3e-9}; set v {0 0.1 0.1 0.1}
    ircap::ccs::edge_vector $t $v [ircap::ccs::load_current $t $v 1e-12] 0 3e-9 0 1e-12 1.8
} -returnCodes error -result {ccs: the output did not switch in the window (0.000 V -> 0.100 V)}

test ccs-1.4 {char_timing -pad_cmax must be a positive capacitance} -body {
    char_timing -cells ircap_io__tbuf_4 -pad_cmax -3p
} -returnCodes error -result {char_timing: -pad_cmax '-3p' is not a positive number}

test ccs-1.5 {the deck writes the output of the driven fixtures only (no disable arc)} -body {
    set fx [ircap::timing::fixtures ircap_io__tbuf_4 f]
    lassign [ircap::ccs::point_lines p7 $fx] pre post
    list [lmap f $fx {dict get $f kind}] [lindex [split $post \n] end]
} -result {{comb enable disable enable disable} {wrdata ccs_p7.txt v(f1_Z) v(f2_Z) v(f4_Z)}}

test ccs-1.6 {the pad's arrival and slew are read from both report_checks} -body {
    set log "Startpoint: in\n   0.01    0.500000    0.000000    0.000000 ^ in (in)\n              70.134872   21.483709   42.162521 ^ out (out)\n"
    append log "Startpoint: in\n   0.01    0.500000    0.000000    0.000000 v in (in)\n              48.871574   13.343681   18.867506 v out (out)\n"
    set out {}
    dict for {e d} [ircap::ccs::pad_numbers $log 1e-9] {
        lappend out $e [format %.6f [expr {[dict get $d delay] * 1e9}]] [format %.6f [expr {[dict get $d trans] * 1e9}]]
    }
    set out
} -result {rise 42.162521 70.134872 fall 18.867506 48.871574}

test ccs-1.7 {the pad's numbers name the driver pin (arrival, slew, gate delay) and the driver's input} -body {
    set log "Startpoint: in\n   0.01    0.500000    0.000000    0.000000 ^ in (in)\n               0.475329    0.008460    0.773787 ^ tb/A (ircap_io__tbuf_8)\n"
    append log "   1.161217    1.989008    1.353364    2.116273 ^ tb/Z (ircap_io__tbuf_8)\n               5.776348    1.763432    3.879705 ^ out (out)\n"
    set d [dict get [ircap::ccs::pad_numbers $log 1e-9] rise]
    lmap k {delay trans wire drv_delay drv_trans gate a_time a_slew} {format %.6f [expr {[dict get $d $k] * 1e9}]}
} -result {3.879705 5.776348 1.763432 2.116273 1.989008 1.353364 0.773787 0.475329}

test ccs-1.8 {pi model and Elmore delay: one resistor into one capacitor is its own pi} -body {
    set p [ircap::ccs::pi_elmore [dict create n 1 r 1000.0 caps {10e-15 0.0}] 1e-12]
    list [format %.6g [dict get $p near]] [format %.6g [dict get $p r]] [format %.6g [dict get $p far]] [format %.6g [dict get $p elmore]]
} -result {1e-14 1000 1e-12 1e-09}

test ccs-1.9 {the one-pole ramp response: e^(-t/tau) lags a long ramp by tau, 2^(-t/tau) starts at 31 % of its slope} -body {
    # slope 1 V/s, tau 1 s: at t = 20 tau the far end is t - tau; at t = 1e-6 tau its slope
    set e [ircap::ccs::pole_ramp 20.0 1.0 1.0 e]
    set s2 [expr {[ircap::ccs::pole_ramp 1e-6 1.0 1.0 2] / 1e-6}]
    set se [expr {[ircap::ccs::pole_ramp 1e-6 1.0 1.0 e] / 1e-6}]
    list [format %.6f $e] [format %.4f $s2] [format %.4f $se]
} -result {19.000000 0.3069 0.0000}

# --- the charge bound (1 %) and the sampling rule (eps 0.1 % of the swing at
# the window's ends, tol_total 0.1 % and tol_interval 0.05 % of the charge)
# on numbers, no tools: ccs::charge_error, charge_checks, edge_vector's
# window, refine, read_wave and collect on waveforms written here.  "Just
# inside" and "just past" are 5 % of the bound's own size.

test ccs-3.1 {charge bound: a vector 0.95 % off the load's charge passes (its error returned), 1.05 % off fails; above and below, rising and falling output} -body {
    set out {}
    foreach dir {rise fall} q {2e-12 -2e-12} {
        foreach side {above below} sign {1 -1} {
            foreach d {0.0095 0.0105} {
                set rc [catch {ircap::ccs::charge_error [expr {$q * (1 + $sign * $d)}] $q} r]
                lappend out "$dir $side $d: [expr {$rc ? $r : [format %+.4f%% [expr {100 * $r}]]}]"
            }
        }
    }
    join $out \n
} -result {rise above 0.0095: +0.9500%
rise above 0.0105: ccs: sampled charge +1.05 % from the load's
rise below 0.0095: -0.9500%
rise below 0.0105: ccs: sampled charge -1.05 % from the load's
fall above 0.0095: +0.9500%
fall above 0.0105: ccs: sampled charge +1.05 % from the load's
fall below 0.0095: -0.9500%
fall below 0.0105: ccs: sampled charge -1.05 % from the load's}

# Twelve vectors (three points, two fixtures, both output edges), charges
# 0.5 % off the load's in turn above and below, one planted {tag fixture
# dir d} d off.
proc citems {plant} {
    set items {}
    set n 0
    foreach tag {{0 0} {0 1} {1 0}} {
        foreach fx {f1 f2} {
            foreach dir {rise fall} q {2e-12 -2e-12} {
                set d [expr {$n % 2 ? -0.005 : 0.005}]
                if {[list $tag $fx $dir] eq [lrange $plant 0 2]} {set d [lindex $plant 3]}
                lappend items [dict create tag $tag fixture $fx dir $dir file ccs_p$n.txt want $d \
                    vec [dict create charge [expr {$q * (1 + $d)}] q_load $q]]
                incr n
            }
        }
    }
    return $items
}

test ccs-3.2 {charge bound over vectors: one planted 1.05 % off (above, below; rising, falling output) is the one error, the other eleven pass; 0.95 %: all twelve pass} -body {
    set out {}
    foreach plant {{{0 1} f2 rise 0.0105} {{1 0} f1 rise -0.0105} {{0 0} f2 fall 0.0105} {{0 1} f1 fall -0.0105}
        {{0 1} f2 rise 0.0095} {{1 0} f1 fall -0.0095}} {
        lassign [ircap::ccs::charge_checks [citems $plant]] passed errors
        set named [lmap e $errors {list [dict get $e tag] [dict get $e fixture] [dict get $e dir]}]
        # each passed keeps its own error
        set bad [lmap g $passed {expr {abs([dict get $g vec charge_error] - [dict get $g want]) < 1e-12 ? [continue] : $g}}]
        lappend out [llength $passed] $named [llength $bad]
    }
    set out
} -result {11 {{{0 1} f2 rise}} 0 11 {{{1 0} f1 rise}} 0 11 {{{0 0} f2 fall}} 0 11 {{{0 1} f1 fall}} 0 12 {} 0 12 {} 0}

test ccs-3.3 {charge bound: a charge that is not a number, a load's charge of 0 or no vector at all is an error, never a pass} -body {
    set out {}
    foreach {c q} {NaN 2e-12 abc 2e-12 {} 2e-12 2e-12 0 2e-12 Inf} {
        lappend out [catch {ircap::ccs::charge_error $c $q} msg] $msg
    }
    lappend out [catch {ircap::ccs::charge_checks {}} msg] $msg
    # an item whose charge is garbled is that item's error
    set items [citems {}]
    set it [lindex $items 3]
    dict set it vec charge x
    lset items 3 $it
    lassign [ircap::ccs::charge_checks $items] passed errors
    lappend out [llength $passed] [lmap e $errors {dict get $e message}]
    join $out \n
} -result {1
ccs: sampled charge 'NaN' is not a finite number
1
ccs: sampled charge 'abc' is not a finite number
1
ccs: sampled charge '' is not a finite number
1
ccs: the load's charge is 0: no edge to match
1
ccs: load's charge 'Inf' is not a finite number
1
ccs: charge check: no vector to check
11
{ccs: sampled charge 'x' is not a finite number (fall edge, ccs_p3.txt)}}

# An edge at the time points of the swing's fractions fr, 10 ps apart,
# rising 0 -> 1.8 V or falling: {t v}.
proc fr_edge {fr dir} {
    set t {}; set v {}
    set k 0
    foreach f $fr {
        lappend t [expr {$k * 10e-12}]
        lappend v [expr {$dir eq "rise" ? 1.8 * $f : 1.8 * (1 - $f)}]
        incr k
    }
    list $t $v
}

test ccs-3.4 {sampling rule, window: it starts at the last point that moved at most 0.1 % of the swing (0.095 %, not 0.105 %) and ends at the first within 0.1 % of the final level (99.905 %, not 99.895 %); rising and falling} -body {
    set fr {0 0.0005 0.00095 0.00105 0.01 0.05 0.2 0.5 0.8 0.95 0.99 0.99895 0.99905 0.9995 1.0}
    set out {}
    foreach dir {rise fall} {
        lassign [fr_edge $fr $dir] t v
        set c 1e-12
        set vec [ircap::ccs::edge_vector $t $v [ircap::ccs::load_current $t $v $c] 0 [lindex $t end] 0 $c 1.8]
        # the window's ends as fractions of the swing
        set ts [dict get $vec times]
        lappend out $dir [lindex $fr [expr {round([lindex $ts 0] / 10e-12)}]] [lindex $fr [expr {round([lindex $ts end] / 10e-12)}]]
    }
    set out
} -result {rise 0.00095 0.99905 fall 0.00095 0.99905}

# refine on a linear edge of seven time points (0 -> 1.8 V or back, 10 ps
# apart, C 1 pF), samples {0 2 4 6}, current I0 = C dv/dt at every point
# times (1 + d) at the points of `at` ({k d} ...), at is "all" for every
# point: the samples refine returns.
proc refine_on {dir at} {
    set c 1e-12
    set sg [expr {$dir eq "rise" ? 1.0 : -1.0}]
    set t {}; set v {}; set i {}
    for {set k 0} {$k <= 6} {incr k} {
        lappend t [expr {$k * 10e-12}]
        lappend v [expr {$dir eq "rise" ? 0.3 * $k : 1.8 - 0.3 * $k}]
        set d 0.0
        foreach {kk dd} $at {if {$kk eq "all" || $kk == $k} {set d $dd}}
        lappend i [expr {$sg * $c * 0.3 / 10e-12 * (1 + $d)}]
    }
    ircap::ccs::refine $t $v $i {0 2 4 6} $c
}

test ccs-3.5 {sampling rule, the sum: trapezoids 0.095 % off C dv in total (each interval 0.032 %) stop the refinement, 0.105 % refine; above and below, rising and falling} -body {
    # three equal intervals, each a third of the charge: d of the total, d/3 of it an interval
    set out {}
    foreach dir {rise fall} {
        foreach d {0.00095 -0.00095 0.00105 -0.00105} {lappend out "$dir $d: [refine_on $dir [list all $d]]"}
    }
    join $out \n
} -result {rise 0.00095: 0 2 4 6
rise -0.00095: 0 2 4 6
rise 0.00105: 0 1 2 3 4 5 6
rise -0.00105: 0 1 2 3 4 5 6
fall 0.00095: 0 2 4 6
fall -0.00095: 0 2 4 6
fall 0.00105: 0 1 2 3 4 5 6
fall -0.00105: 0 1 2 3 4 5 6}

test ccs-3.6 {sampling rule, an interval: one interval 0.0475 % of the charge off C dv (its neighbour 0.024 %) stops the refinement, 0.0525 % gets a sample in that interval and no other; first or last interval, above and below, rising and falling} -body {
    # the current at an end interval's two points (1 + d): that interval
    # d/3 of the charge off, its neighbour d/6, the total d/2
    set out {}
    foreach dir {rise fall} {
        foreach ends {{0 2} {4 6}} sign {1 -1} {
            foreach e {0.000475 0.000525} {
                set d [expr {$sign * 3 * $e}]
                lappend out "$dir [lindex {first last} [expr {[lindex $ends 0] / 4}]] [expr {$sign * $e}]: [refine_on $dir [list [lindex $ends 0] $d [lindex $ends 1] $d]]"
            }
        }
    }
    join $out \n
} -result {rise first 0.000475: 0 2 4 6
rise first 0.000525: 0 1 2 4 6
rise last -0.000475: 0 2 4 6
rise last -0.000525: 0 2 4 5 6
fall first 0.000475: 0 2 4 6
fall first 0.000525: 0 1 2 4 6
fall last -0.000475: 0 2 4 6
fall last -0.000525: 0 2 4 5 6}

test ccs-3.7 {a waveform file that is missing, empty, a header alone, a short row, a word or NaN is an error naming the file and line} -body {
    set d [file join $::tmp wave]
    file mkdir $d
    set out {}
    foreach {name text} {
        empty ""
        header "time v(f1_Z)\n"
        short "time v(f1_Z)\n0 0\n1e-12\n"
        word "time v(f1_Z)\n0 0\n1e-12 x\n"
        nan "time v(f1_Z)\n0 0\n1e-12 0.1\n2e-12 nan\n"
    } {
        set f [file join $d $name.txt]
        ircap::write_atomic $f $text
        lappend out [catch {ircap::ccs::read_wave $f} msg] [string map [list $d/ ""] $msg]
    }
    lappend out [catch {ircap::ccs::read_wave [file join $d none.txt]} msg] [string map [list $d/ ""] $msg]
    join $out \n
} -result {1
ccs: empty.txt: no waveform (0 line(s), 0 column name(s))
1
ccs: header.txt: no waveform (1 line(s), 2 column name(s))
1
ccs: short.txt line 3: a row of 1 columns, not 2
1
ccs: word.txt line 3: 'x' is not a finite number
1
ccs: nan.txt line 4: 'nan' is not a finite number
1
ccs: no waveform file 'none.txt' (the run did not reach this point)}

# A grid job of one combinational fixture at three points, its waveforms
# written here: the output rises after t1 and falls after t3 (time
# constant 0.4 ns, 5 ps steps); planted {name text} replaces a point's file.
proc wave_job {dir planted} {
    file mkdir $dir
    set pts {}
    foreach tag {{0 0} {0 1} {1 0}} name {p0 p1 p2} load {1e-12 2e-12 1e-12} {
        set pt [dict create name $name tag $tag slew 100e-12 load $load tr 100e-12 tf 100e-12 t1 0.1e-9 t3 5e-9 tstop 10e-9]
        lappend pts $pt
        set text "time v(f1_Z)\n"
        set v3 [expr {1.8 * (1 - exp(-(5e-9 - 0.15e-9) / 0.4e-9))}]
        for {set k 0} {$k <= 2000} {incr k} {
            set x [expr {$k * 5e-12}]
            if {$x <= 0.15e-9} {set y 0.0} elseif {$x <= 5.05e-9} {set y [expr {1.8 * (1 - exp(-($x - 0.15e-9) / 0.4e-9))}]} \
                else {set y [expr {$v3 * exp(-($x - 5.05e-9) / 0.4e-9)}]}
            append text [format "%.6e %.9e\n" $x $y]
        }
        if {[dict exists $planted $name]} {set text [dict get $planted $name]}
        ircap::write_atomic [file join $dir [ircap::ccs::wave_file $name]] $text
    }
    dict create dir $dir vdd 1.8 th {in_rise 0.5 in_fall 0.5} points $pts \
        fixtures {{id f1 out Z pin A kind comb v_start 0}}
}

test ccs-3.8 {collect: a point whose waveform is garbled or empty is that point's error, the others give their vectors (charges within 1 %)} -body {
    set out {}
    foreach planted [list {} [dict create p1 "time v(f1_Z)\n0 0\n5e-12 word\n"] [dict create p2 ""]] {
        lassign [ircap::ccs::collect [wave_job [file join $::tmp collect] $planted]] vecs errors
        set got {}
        set worst 0.0
        dict for {k byt} $vecs {
            lappend got [lindex $k end] [dict keys $byt]
            dict for {tag v} $byt {set worst [expr {max($worst, abs([dict get $v charge_error]))}]}
        }
        lappend out $got [lmap e $errors {dict get $e tag}] [expr {$worst <= $ircap::ccs::charge_bound}]
    }
    set out
} -result {{rise {{0 0} {0 1} {1 0}} fall {{0 0} {0 1} {1 0}}} {} 1 {rise {{0 0} {1 0}} fall {{0 0} {1 0}}} {{0 1}} 1 {rise {{0 0} {0 1}} fall {{0 0} {0 1}}} {{1 0}} 1}

# --- characterisation
test ccs-2.1 {every driven arc has a vector at every grid point, each edge; the disable arcs none} -constraints {pdk ngspice} -body {
    set out {}
    set qw 0.0
    foreach a [dict get [result] arcs] {
        set n1 [llength [dict get $a index_1]]; set n2 [llength [dict get $a index_2]]
        if {![dict exists $a output_current]} {
            lappend out [list [regsub {^ircap_io__} [dict get $a cell] ""] [dict get $a type] none]
            continue
        }
        set row [list [regsub {^ircap_io__} [dict get $a cell] ""] [dict get $a type]]
        dict for {dir vecs} [dict get $a output_current] {
            # one reference time a transition (OpenSTA keeps one a row)
            set refs {}
            foreach v $vecs {
                dict lappend refs [dict get $v slew] [format %.6g [dict get $v ref]]
                set qw [expr {max($qw, abs([dict get $v charge_error]))}]
            }
            set one [expr {[llength [lmap {s r} $refs {if {[llength [lsort -unique $r]] != 1} {set s} else continue}]] == 0}]
            lappend row $dir [expr {[llength $vecs] == $n1 * $n2}] $one
        }
        lappend out $row
    }
    note [format "worst |charge error| of the vectors: %.3f %%" [expr {100 * $qw}]]
    list $out [expr {$qw <= $ircap::ccs::charge_bound}]
} -result {{{rxhys_1 combinational rise 1 1 fall 1 1} {tbuf_4 combinational rise 1 1 fall 1 1} {tbuf_4 three_state_enable rise 1 1 fall 1 1} {tbuf_4 three_state_disable none}} 1}

test ccs-2.2 {the library char_timing -ccs writes holds no vector (a comment citing lib/ircap/claims.tcl where they would be); the study library holds every one; OpenSTA reads both with no warning} -constraints {pdk ngspice sta} -body {
    lassign [vectors_of [dict get [result] arcs]] ng nv
    set out {}
    foreach f [list [libfile] [studyfile]] {
        lassign [vectors_in $f] groups vectors left tpl
        set t [ircap::read_file $f]
        lassign [ircap::tools::sta_read $f [file join $::tmp sta]] log bad
        lappend out [expr {$groups == 2 * $ng && $vectors == $nv}] [expr {$left == $ng}] $tpl [regexp {voltage_map\("VDD"} $t] $bad
    }
    # the study library's first line says what it is, with the claim's line
    set first [lindex [split [ircap::read_file [studyfile]] \n] 0]
    list [expr {$ng > 0}] $out [string match "/\\* ircap: a study library for the report*not a model ircap claims*[ircap::ccs::why]*" $first]
} -result {1 {0 1 0 0 {} 1 0 1 1 {}} 1}

test ccs-2.6 {write_liberty of a library holding vectors leaves them out and says so once; the study library read back and written again keeps every vector and its template} -constraints {pdk ngspice} -setup {
    set q $::env(IRCAP_QUIET)
    set ::env(IRCAP_QUIET) 0
} -body {
    set h [read_liberty [studyfile]]
    set user [file join $::tmp user_again.lib]
    write_liberty $user -from $h
    set again [ircap::ccs::write_study [file join $::tmp again.lib] $h {} tt]
    # the groups as text, white space folded: the same numbers in the same order
    set groups {}
    foreach f [list [studyfile] $again] {
        set t [regsub -all {\s+} [ircap::read_file $f] " "]
        lappend groups [regexp -all -inline {output_current_(?:rise|fall) \(\) \{.*?\} \}} $t] \
            [regexp -all -inline {output_current_template \("[^"]*"\) \{[^\}]*\}} $t]
    }
    lassign $groups v1 t1 v2 t2
    lassign [vectors_of [dict get [result] arcs]] ng
    # the template the study library's header brings stays (a template, no vector)
    lassign [vectors_in $user] ug - uleft utpl
    list $ug [expr {$uleft == $ng}] $utpl [expr {[llength $v1] > 0}] [expr {$v1 eq $v2}] [expr {[llength $t1] == 1 && $t1 eq $t2}]
} -cleanup {
    set ::env(IRCAP_QUIET) $q
} -match glob -errorOutput "ircap: *user_again.lib: CCS driver vectors of * timing group(s) left out, not claimed: CCS driver vectors*docs/NOT_MET.md\n" \
    -result {0 1 1 1 1 1}

test ccs-2.7 {lib/ircap/claims.tcl is the switch: with its entry taken off the list char_timing's library holds every vector again} -constraints {pdk ngspice sta} -setup {
    set saved $ircap::claims::left_out
    set ircap::claims::left_out [lmap e $saved {expr {[lrange $e 0 1] eq {format ccs_output_current} ? [continue] : $e}}]
} -body {
    # what char_timing does after its runs, from the same arcs
    set r [result]
    set d [file join $::tmp claimed]
    file mkdir $d
    set libs [ircap::timing::write_libraries $::cells tt [dict get $r arcs] [dict get $r pincap] [dict get $r indices] $d]
    set f [dict get $libs tt file]
    lassign [vectors_of [dict get $r arcs]] ng nv
    lassign [vectors_in $f] groups vectors left tpl
    list [ircap::ccs::claimed] [expr {$groups == 2 * $ng && $vectors == $nv}] $left $tpl \
        [lindex [ircap::tools::sta_read $f [file join $::tmp sta]] 1]
} -cleanup {
    set ircap::claims::left_out $saved
} -result {1 1 0 1 {}}

test ccs-2.8 {with the entry back on the list the vectors are left out again} -body {
    list [ircap::ccs::claimed] [string match "not claimed: *" [ircap::ccs::why]]
} -result {0 1}

test ccs-2.3 {x4 on the 1x pad route and 1 pF: ccs_ceff within 5 % (delay) and 10 % (transition) of ngspice, playback within 10 %} -constraints {pdk ngspice sta} -body {
    set t0 [clock milliseconds]
    set path [ircap::iocells::path]
    set pj [ircap::ngspice::run [ircap::timing::path_job [result] $path ircap_io__tbuf_4 tt 1e-12 "" \
        [ircap::ccs::route $path 1 1e-12]]]
    set rows [ircap::ccs::compare [result] [studyfile] $pj [file join $::tmp path]]
    # the product's path check (path_check, bounds path_bounds), each term
    set pc [ircap::ccs::path_check $rows]
    set out {}
    foreach x $rows {
        set ref [dict get $x ref]
        set c [dict get $x sta ccs_ceff]
        set pb [dict get $x playback]
        note [format "x4 1x route 1 pF %s: ccs_ceff delay %+.2f %%, transition %+.2f %%; playback transition %+.2f %%" \
            [dict get $x edge] [expr {100 * ([dict get $c delay] / [dict get $ref delay] - 1)}] \
            [expr {100 * ([dict get $c trans] / [dict get $ref trans] - 1)}] [expr {100 * ([dict get $pb ccs trans] / [dict get $pb ref_trans] - 1)}]]
        lappend out [dict get $x edge] [expr {[dict get $c ccs] > 0}] [dict get $x bad]
    }
    note [format "path + OpenSTA + playback: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set ::rows23 $rows
    list $out [dict get $pc ok] [lmap t {delay transition playback} {llength [dict get $pc $t errors]}] [dict get $pc failed]
} -result {{rise 1 {} fall 1 {}} 1 {2 2 2} {}}

test ccs-2.4 {ccs_ceff's calculation redone with 2^(-t/tau) gives OpenSTA's pad delay and slew within 0.1 % (x4, 1x route, 1 pF)} -constraints {pdk ngspice sta} -body {
    # 0.1 %: OpenSTA prints 6 digits and keeps floats; the model is in doubles
    set out {}
    foreach x $::rows23 {
        set c [dict get $x sta ccs_ceff]
        set m [dict get $x model 2]
        set ed [expr {[dict get $m delay] / [dict get $c delay] - 1}]
        set et [expr {[dict get $m trans] / [dict get $c trans] - 1}]
        note [format "x4 1x route 1 pF %s: redone with 2^(-t/tau) %+.4f %% delay, %+.4f %% slew against OpenSTA" \
            [dict get $x edge] [expr {100 * $ed}] [expr {100 * $et}]]
        lappend out [dict get $x edge] [expr {abs($ed) <= 0.001}] [expr {abs($et) <= 0.001}]
    }
    set out
} -result {rise 1 1 fall 1 1}

test ccs-2.5 {minimal case: ngspice's far end is one pole's e^(-t/tau), OpenSTA ccs_ceff's is 2^(-t/tau), within 0.5 %} -constraints {ngspice sta} -body {
    # 0.5 %: the deck's step is T / 1000 and OpenSTA prints 6 digits
    set t0 [clock milliseconds]
    set rc [ircap::ccs::ramp_case [file join $::tmp ramp]]
    set out {}
    foreach x [dict get $rc rows] {
        set ok 1
        foreach k {slew delay} {
            if {abs([dict get $x ngspice $k] / [dict get $x e $k] - 1) > 0.005} {set ok 0}
            if {abs([dict get $x sta $k] / [dict get $x 2 $k] - 1) > 0.005} {set ok 0}
        }
        note [format "minimal case tau/T %g: ccs_ceff slew %+.2f %% against ngspice" [dict get $x ratio] \
            [expr {100 * ([dict get $x sta slew] / [dict get $x ngspice slew] - 1)}]]
        lappend out $ok
    }
    note [format "minimal case: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    list $out [dict get $rc bad] [expr {[dict get $rc ccs] > 0}]
} -result {{1 1 1 1} {} 1}

cleanupTests
