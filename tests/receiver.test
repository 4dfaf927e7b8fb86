# receiver.test -- input capacitance over a grid and Liberty's CCS receiver
# models (issue 16) on one shipped cell (mux2i_1, inverting: a Miller part
# that moves with the load) and one I/O driver (tbuf_2, A and TE_B): the
# grid rows with their conditions, the library (ranges, and each receiver
# form where its own off-grid check meets 5 %, issue 16) read back by ircap
# and read by OpenSTA with no warning, a form that misses left out; and the
# timed path in OpenSTA with the receiver rxhys_1's CCS driver vectors
# (from a study library: the libraries written leave them out while
# lib/ircap/claims.tcl does) under ccs_ceff: what OpenSTA 3.1 takes of a
# receiver library (its capacitance range, no receiver table).
# The judges (the off-grid bound, the arc-form choice) also on numbers
# alone, at each limit and with one planted item (receiver-5.x, 6.x).
# 2 x 2 grids and 2 x 2 NLDM tables keep it short; the cells' own 7 x 7
# grids and the path against ngspice are in scripts/report_receiver.tcl.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] faults.tcl]

set tmp [scratch receiver]
set env(IRCAP_QUIET) 1
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]

# The grids: one interval of each cell's own 7 x 7 grid (a 2 x 2 grid
# spans one interval, so the off-grid point tests the interpolation the
# report's grids give): mux2i_1, the kit's index points 3-4 of the input
# transition and 4-5 of the load (the middle of its grid); tbuf_2, its
# char_timing index points 3-4 of the transition and 6-7 of the load
# (0.49-1.95 pF: the interval that holds the path's 1 pF pad load).
set ::cases {
    hd {cells sky130_fd_sc_hd__mux2i_1 grid {{53.1329p 122.474p} {5.8598f 13.3103f}}}
    io {cells ircap_io__tbuf_2 grid {{176p 383p} {0.492p 1.95p}}}
}
proc build {which} {
    if {![info exists ::built($which)]} {
        set d [dict get $::cases $which]
        if {$which eq "hd"} {ircap::shipped::define [dict get $d cells]} else {ircap::iocells::define [dict get $d cells]}
        set t0 [clock milliseconds]
        # a fresh CSV: rows of an earlier grid would be merged into it
        file delete [file join $::tmp grid_$which.csv]
        # io with its CCS driver models too (the path tests, 3.x)
        set ccs [expr {$which eq "io" ? "-ccs" : ""}]
        set ::built($which) [char_receiver -cells [dict get $d cells] -netlist plain -points 2 -grid [dict get $d grid] {*}$ccs \
            -liberty [file join $::tmp rcv_$which.lib] -csv [file join $::tmp grid_$which.csv]]
        puts [format "receiver: char_receiver %s: %.1f s" $which [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    return $::built($which)
}

test receiver-1.1 {-grid takes index or {slews loads}} -body {
    ircap::shipped::define sky130_fd_sc_hd__mux2i_1
    char_pincap -cells sky130_fd_sc_hd__mux2i_1 -grid {{10p 20p}} -csv [file join $::tmp bad.csv]
} -returnCodes error -result {char_pincap: -grid '{10p 20p}' is neither 'index' nor {slews loads}}

test receiver-1.2 {-grid is a transient with the outputs loaded} -body {
    char_pincap -cells sky130_fd_sc_hd__mux2i_1 -method ac -grid index -csv [file join $::tmp bad.csv]
} -returnCodes error -result {char_pincap: -grid needs -method tran, not 'ac'}

test receiver-1.3 {a grid value that is not a quantity names it} -body {
    char_pincap -cells sky130_fd_sc_hd__mux2i_1 -grid {{10p x} {1f 2f}} -csv [file join $::tmp bad.csv]
} -returnCodes error -result {char_pincap: -grid -slews 'x' is not a positive number}

# --- the off-grid bound (5 %) and the arc-form choice (2 %) on numbers, no
# tools: receiver::offgrid_error and point_rows (offgrid's rows),
# form_checks, beyond (refine's transitions to refine), choose (add_models'
# forms), left_out_pins and arc_difference_at; every expected number is
# computed here by formula.  "Just inside" and "just past" are 5 % of the
# bound's own size: 4.75 % and 5.25 %, 1.9 % and 2.1 %.

# A pin's tables, 3 transitions x 3 loads: each row of C1 and C2 has the
# mean P (by edge, quantity and transition) and its loads at P (1 + d)
# (the load index i mod 3) and P (1 - d/2), so the arc-based values stand
# d and d/2 from the pin-based one (the row mean); plant {edge q i j d2}
# puts row i's P (1 + d2) at load j instead.
set ::psl {100e-12 200e-12 400e-12}
set ::pld {1e-15 4e-15 16e-15}
proc ptab {d {plant {}}} {
    set t [dict create slews $::psl loads $::pld states s0]
    foreach edge {rise fall} p0 {1.0e-15 0.9e-15} {
        foreach q {c1 c2} k {1.0 1.2} {
            set rows {}
            for {set i 0} {$i < 3} {incr i} {
                set p [expr {$p0 * $k * (1 + 0.2 * $i)}]
                set at [expr {$i % 3}]; set dd $d
                if {[lrange $plant 0 2] eq [list $edge $q $i]} {lassign [lrange $plant 3 4] at dd}
                set row {}
                for {set j 0} {$j < 3} {incr j} {lappend row [expr {$j == $at ? $p * (1 + $dd) : $p * (1 - $dd / 2)}]}
                lappend rows $row
            }
            dict set t $edge $q $rows
        }
        dict set t $edge c [lmap r1 [dict get $t $edge c1] r2 [dict get $t $edge c2] {lmap a $r1 b $r2 {expr {($a + $b) / 2}}}]
    }
    return $t
}

# The off-grid rows of pin X/pin at two transitions (each edge, C, C1, C2
# and form: 24 rows), every error e0 but the planted ones ({form edge q
# slew e} each): the model made from the direct value by formula so that
# (model - direct) / base is the error wanted, base direct for C and the
# larger of |direct| and C for C1 and C2 (C1 above C: its own base; C2
# near zero: C's).
set ::omid {150e-12 300e-12}
proc orows {pin e0 plants} {
    set out {}
    set c 2e-15
    foreach s $::omid {
        foreach edge {rise fall} {
            foreach q {c c1 c2} x [list $c 2.4e-15 0.1e-15] base [list $c 2.4e-15 $c] {
                foreach form {arc pin} {
                    set e $e0
                    foreach p $plants {if {[lrange $p 0 3] eq [list $form $edge $q $s]} {set e [lindex $p 4]}}
                    set m [expr {$x + $e * $base}]
                    lappend out [dict merge [dict create cell X pin $pin edge $edge q $q form $form slew $s load 2e-15 \
                        model $m direct $x] [ircap::receiver::offgrid_error $q $m $x $c]]
                }
            }
        }
    }
    return $out
}

# The verdict over pins A, B and S, the rest at 1 %, pin `where` with the
# planted rows, every pin's tables differing by 3 % (so its arc-based form
# is written where it meets): {pin-based left out} {both left out}
# {arc-based not written} {transitions refine makes grid points} {rows judged}.
proc rverdict {where plants} {
    set off {}
    foreach pn {A B S} {lappend off {*}[orows $pn 0.01 [expr {$pn eq $where ? $plants : {}}]]}
    set checks [ircap::receiver::form_checks $off]
    set what {}
    foreach pn {A B S} {dict set what X $pn [ircap::receiver::choose [ptab 0.03] [dict get $checks X $pn]]}
    set left [ircap::receiver::left_out_pins $what]
    set noarc [lmap pn {A B S} {expr {[dict get $what X $pn arc] ? [continue] : "X/$pn"}}]
    list [dict keys [dict get $left pin]] [dict keys [dict get $left both]] $noarc [ircap::receiver::beyond $off] [llength $off]
}

# Every kind (form, edge, C/C1/C2, side) planted in turn, at a pin and a
# transition that move from case to case: the cases whose verdict is not
# what `want` (a script of form, pin, slew) says, and the count of cases.
proc rcases {size want} {
    set bad {}
    set n 0
    foreach form {pin arc} {
        foreach edge {rise fall} {
            foreach q {c c1 c2} {
                foreach side {1 -1} {
                    set pn [lindex {A B S} [expr {$n % 3}]]
                    set s [lindex $::omid [expr {$n % 2}]]
                    set got [rverdict $pn [list [list $form $edge $q $s [expr {$side * $size}]]]]
                    set exp [apply [list {form pn s} $want] $form $pn $s]
                    if {$got ne $exp} {lappend bad [list $form $edge $q $side $got]}
                    incr n
                }
            }
        }
    }
    list $n $bad
}

test receiver-5.1 {off-grid error: C against the direct value, C1 and C2 against the larger of |direct| and C} -body {
    set out {}
    # C 4.75 % above; C2 near zero, 5.25 % of C below; C1 of -3 fF (|C1| > C) 4.75 % of |C1| below
    foreach q {c c2 c1} m [list 1.0475e-15 [expr {0.1e-15 - 0.0525 * 2e-15}] [expr {-3e-15 - 0.0475 * 3e-15}]] \
        x {1e-15 0.1e-15 -3e-15} c {1e-15 2e-15 2e-15} {
        set r [ircap::receiver::offgrid_error $q $m $x $c]
        lappend out $q [format %.6g [dict get $r base]] [format %.6f [dict get $r error]] [format %.4f [dict get $r rel]]
    }
    set out
} -result {c 1e-15 0.047500 0.0475 c2 2e-15 -0.052500 -1.0500 c1 3e-15 -0.047500 0.0475}

test receiver-5.2 {off-grid bound: a row of any kind 4.75 % off (above or below, C, C1, C2, rise, fall, either form) among rows at 1 %: every form written, no transition refined} -body {
    rcases 0.0475 {list {} {} {} {} 72}
} -result {24 {}}

test receiver-5.3 {off-grid bound: one pin-based row of any kind 5.25 % off: that pin alone loses its pin-based form (the arc-based one stands in); nothing refined} -body {
    rcases 0.0525 {expr {$form eq "pin" ? [list X/$pn {} {} {} 72] : [list {} {} X/$pn $s 72]}}
} -result {24 {}}

test receiver-5.4 {off-grid bound: both forms of one pin 5.25 % off (above, below): that pin alone has neither form, its transition alone refined} -body {
    set out {}
    foreach side {1 -1} pn {B S} s $::omid edge {rise fall} q {c1 c2} {
        lappend out [rverdict $pn [list [list pin $edge c $s [expr {$side * 0.0525}]] [list arc $edge $q $s [expr {$side * 0.0525}]]]]
    }
    set out
} -result {{{} X/B X/B 150e-12 72} {{} X/S X/S 300e-12 72}}

test receiver-5.5 {form_checks: the worst |error| of each form over a pin's rows, in either order} -body {
    set out {}
    foreach order {{0.01 -0.03} {-0.03 0.01}} {
        set rows {}
        foreach e $order {
            lappend rows [dict create cell X pin A form pin error $e] [dict create cell X pin A form arc error [expr {-$e / 3}]]
        }
        lappend out [ircap::receiver::form_checks $rows]
    }
    set out
} -result {{X {A {pin 0.03 arc 0.01}}} {X {A {pin 0.03 arc 0.01}}}}

test receiver-5.6 {offgrid's rows at a point: the state mean of each edge's C, C1, C2 against both forms' model (a bilinear table: exact in both), 12 rows} -body {
    # C(s, l) = a + b s + g l + h s l, C1 = 0.4 C, C2 = 0.6 C; rise, fall 10 % lower
    set sl {100e-12 300e-12}; set ld {1e-15 5e-15}
    set f {apply {{s l k} {expr {$k * (2e-15 + 1e-6 * $s + 0.1 * $l + 2e3 * $s * $l)}}}}
    set t [dict create slews $sl loads $ld states {s0 s1}]
    foreach edge {rise fall} k {1.0 0.9} {
        foreach q {c c1 c2} w {1.0 0.4 0.6} {
            dict set t $edge $q [lmap s $sl {lmap l $ld {{*}$f $s $l [expr {$k * $w}]}}]
        }
    }
    # the direct runs: two states 2 % apart about 1.03 x the model
    set s 200e-12; set l 3e-15
    set rs {}
    foreach d {-0.01 0.01} {
        set r {}
        foreach edge {rise fall} k {1.0 0.9} {
            foreach q {c c1 c2} w {1.0 0.4 0.6} {
                dict set r [ircap::receiver::column $edge $q] [expr {1.03 * (1 + $d) * [{*}$f $s $l [expr {$k * $w}]]}]
            }
        }
        lappend rs $r
    }
    set rows [ircap::receiver::point_rows $t tt X A $s $l $rs]
    set worst 0.0
    set keys {}
    foreach o $rows {
        lassign [list [dict get $o edge] [dict get $o q] [dict get $o form]] edge q form
        set k [expr {$edge eq "rise" ? 1.0 : 0.9}]
        set w [dict get {c 1.0 c1 0.4 c2 0.6} $q]
        set x [expr {1.03 * [{*}$f $s $l [expr {$k * $w}]]}]
        # pin-based: the mean over the loads, linear in the transition
        set lm [expr {$form eq "arc" ? $l : ([lindex $ld 0] + [lindex $ld 1]) / 2.0}]
        set m [{*}$f $s $lm [expr {$k * $w}]]
        set base [expr {$q eq "c" ? $x : max(abs($x), 1.03 * [{*}$f $s $l $k])}]
        set worst [expr {max($worst, abs([dict get $o error] - ($m - $x) / $base))}]
        lappend keys "$edge $q $form"
    }
    list [llength $rows] [llength [lsort -unique $keys]] [expr {$worst < 1e-12}]
} -result {12 12 1}

test receiver-5.7 {garbled or missing input to the off-grid judges is an error, never a pass or a zero} -body {
    set row [dict create cell X pin A form arc slew 1e-10 error NaN]
    set out {}
    foreach cmd [list \
        {ircap::receiver::offgrid_error c abc 1e-15 1e-15} \
        {ircap::receiver::offgrid_error c2 1e-15 NaN 1e-15} \
        {ircap::receiver::offgrid_error c1 1e-15 {} 1e-15} \
        {ircap::receiver::offgrid_error c 1e-15 0 1e-15} \
        {ircap::receiver::offgrid_error c2 1e-15 0 0} \
        {ircap::receiver::offgrid_error ramp 1e-15 1e-15 1e-15} \
        [list ircap::receiver::form_checks [list $row]] \
        [list ircap::receiver::beyond [list [dict set row error 0.0x]]] \
        {ircap::receiver::point_rows {} tt X A 1e-10 1e-15 {}} \
        [list ircap::receiver::choose [ptab 0.01] {pin +0.01x arc 0.01}] \
        [list ircap::receiver::choose [ptab 0.01] {pin 0.01 arc NaN}]] {
        lappend out [catch $cmd msg] $msg
    }
    # no check: neither form written, the errors empty (not 0)
    set f [ircap::receiver::choose [ptab 0.01] {}]
    lappend out [list [dict get $f pin] [dict get $f arc] [dict get $f pin_error] [dict get $f arc_error]]
    join $out \n
} -result {1
receiver: off-grid c: model 'abc' is not a finite number
1
receiver: off-grid c2: direct 'NaN' is not a finite number
1
receiver: off-grid c1: direct '' is not a finite number
1
receiver: off-grid c: the base is 0 (direct 0, C 1e-15)
1
receiver: off-grid c2: the base is 0 (direct 0, C 0)
1
receiver: off-grid error: no quantity 'ramp' (c, c1, c2)
1
receiver: off-grid row of X/A (arc-based): error 'NaN' is not a finite number
1
receiver: off-grid row of X/A at 100ps: error '0.0x' is not a finite number
1
receiver: off-grid point of X/A: no direct run
1
receiver: the pin-based off-grid check '+0.01x' is not a finite number
1
receiver: the arc-based off-grid check 'NaN' is not a finite number
0 0 {} {}}

test receiver-6.1 {arc-form choice: one arc-based point 1.9 % from the pin-based leaves the arc-based form out, 2.1 % writes it; above and below, rise and fall, C1 and C2; the point named} -body {
    set out {}
    set n 0
    foreach edge {rise fall} {
        foreach q {c1 c2} {
            foreach side {1 -1} name {above below} {
                lappend out $edge/$q/$name
                foreach d {0.019 0.021} {
                    # the rest of the tables 1.5 % off: within the bound
                    set t [ptab 0.015 [list $edge $q 1 2 [expr {$side * $d}]]]
                    set f [ircap::receiver::choose $t {pin 0.01 arc 0.01}]
                    set at [ircap::receiver::arc_difference_at $t]
                    lappend out [dict get $f arc] [expr {[lrange $at 1 end] eq [list $edge $q 200e-12 16e-15]}]
                    incr n
                }
            }
        }
    }
    list $n $out
} -result {16 {rise/c1/above 0 1 1 1 rise/c1/below 0 1 1 1 rise/c2/above 0 1 1 1 rise/c2/below 0 1 1 1 fall/c1/above 0 1 1 1 fall/c1/below 0 1 1 1 fall/c2/above 0 1 1 1 fall/c2/below 0 1 1 1}}

test receiver-6.2 {arc-form choice: one pin of three with a point 2.1 % off (the others 1.5 %) gets the arc-based form alone, each edge, C1, C2 and side; at 1.9 % none} -body {
    set out {}
    set n 0
    foreach edge {rise fall} {
        foreach q {c1 c2} {
            foreach side {1 -1} {
                set pn [lindex {A B S} [expr {$n % 3}]]
                foreach d {0.019 0.021} {
                    set arcs {}
                    foreach p {A B S} {
                        set plant [expr {$p eq $pn ? [list $edge $q [expr {$n % 3}] [expr {($n + 1) % 3}] [expr {$side * $d}]] : {}}]
                        if {[dict get [ircap::receiver::choose [ptab 0.015 $plant] {pin 0.01 arc 0.01}] arc]} {lappend arcs $p}
                    }
                    lappend out [expr {$arcs eq ($d > 0.02 ? $pn : "")}]
                }
                incr n
            }
        }
    }
    list $n [lsort -unique $out]
} -result {8 1}

test receiver-6.3 {arc-form choice: the arc-based form stands in where the pin-based one misses (5.25 %), not where it meets (4.75 %); neither where the arc-based misses} -body {
    set out {}
    foreach d {0.015 0.03} {
        foreach c {{pin 0.0475 arc 0.01} {pin 0.0525 arc 0.01} {pin 0.01 arc 0.0475} {pin 0.01 arc 0.0525} {pin 0.0525 arc 0.0525}} {
            set f [ircap::receiver::choose [ptab $d] $c]
            lappend out [dict get $f pin][dict get $f arc]
        }
    }
    set out
} -result {10 01 10 10 00 11 01 11 10 00}

test receiver-6.4 {arc difference: a point 2.1 % off at any transition and load, above or below, is the one named, its value by formula} -body {
    set bad {}
    set n 0
    foreach edge {rise fall} {
        foreach q {c1 c2} {
            foreach side {1 -1} {
                for {set i 0} {$i < 3} {incr i} {
                    for {set j 0} {$j < 3} {incr j} {
                        set at [ircap::receiver::arc_difference_at [ptab 0.015 [list $edge $q $i $j [expr {$side * 0.021}]]]]
                        set want [list $edge $q [lindex $::psl $i] [lindex $::pld $j]]
                        if {[lrange $at 1 end] ne $want || abs([lindex $at 0] - 0.021) > 1e-12} {lappend bad [list $want $at]}
                        incr n
                    }
                }
            }
        }
    }
    list $n $bad
} -result {72 {}}

test receiver-6.6 {arc difference: a row whose pin-based value is negative (C2 through zero) is judged on |pin-based|: 1.9 % leaves the arc-based form out, 2.1 % writes it} -body {
    set out {}
    foreach d {0.019 0.021} {
        set t [ptab 0.015]
        # rise C2's middle row at P = -0.5 fF: (1 + d) P at the last load, (1 - d/2) P at the others
        set p -0.5e-15
        dict set t rise c2 [lreplace [dict get $t rise c2] 1 1 [list [expr {$p * (1 - $d / 2)}] [expr {$p * (1 - $d / 2)}] [expr {$p * (1 + $d)}]]]
        set at [ircap::receiver::arc_difference_at $t]
        lappend out [format %.4f [lindex $at 0]] [lrange $at 1 end] [dict get [ircap::receiver::choose $t {pin 0.01 arc 0.01}] arc]
    }
    set out
} -result {0.0190 {rise c2 200e-12 16e-15} 0 0.0210 {rise c2 200e-12 16e-15} 1}

test receiver-6.5 {arc difference: an empty table, a word, NaN or a pin-based value of 0 is an error, never a difference of 0} -body {
    set variants {}
    foreach {edge q rows} {rise c1 {{} {} {}} rise c1 {} fall c2 word rise c2 {{0 0 0} {1e-15 1e-15 1e-15} {2e-15 2e-15 2e-15}} fall c1 nan} {
        set t [ptab 0.01]
        if {$rows eq "word" || $rows eq "nan"} {
            set r [dict get $t $edge $q]
            lset r 1 1 [dict get {word x nan NaN} $rows]
            set rows $r
        }
        dict set t $edge $q $rows
        lappend variants $t
    }
    # no transition at all
    lappend variants [dict create slews {} loads $::pld rise {c {} c1 {} c2 {}} fall {c {} c1 {} c2 {}}]
    set out {}
    foreach t $variants {
        lappend out [catch {ircap::receiver::arc_difference $t} msg] $msg
    }
    lappend out [catch {ircap::receiver::choose [lindex $variants end-1] {pin 0.01 arc 0.01}} msg] $msg
    join $out \n
} -result {1
receiver: arc difference: rise c1 at 100ps: 0 value(s) for 3 loads
1
receiver: arc difference: rise c1 at 100ps: 0 value(s) for 3 loads
1
receiver: arc difference: fall c2 'x' at 200ps, 4fF is not a finite number
1
receiver: arc difference: the pin-based rise c2 at 100ps is 0
1
receiver: arc difference: fall c1 'NaN' at 200ps, 4fF is not a finite number
1
receiver: arc difference: no rise c1 value in the tables
1
receiver: arc difference: fall c1 'NaN' at 200ps, 4fF is not a finite number}

test receiver-2.1 {grid rows: every pin, state, transition and load, with the conditions and C, C1, C2 of both edges} -constraints {pdk ngspice} -body {
    set out {}
    foreach which {hd io} {
        set rows [dict get [build $which] rows]
        set bad [lmap r $rows {expr {[dict get $r status] eq "ok" ? [continue] : [dict get $r message]}}]
        set conds [lsort -unique [lmap r $rows {list [dict get $r pin] [dict get $r state] [dict get $r slew] [dict get $r load]}]]
        set cols [lmap r $rows {llength [lmap c {rise_ramp fall_ramp rise_c1 rise_c2 fall_c1 fall_c2} {dict get $r $c}]}]
        lappend out $which [llength $bad] [expr {[llength $conds] == [llength $rows]}] [lsort -unique $cols] \
            [lsort -unique [lmap r $rows {dict get $r method}]]
    }
    # the CSV holds the same rows, conditions on each
    set csv [ircap::results::read [file join $::tmp grid_io.csv]]
    lappend out [llength $csv] [expr {[llength $csv] == [llength [dict get [build io] rows]]}]
    set out
} -match glob -result {hd 0 1 6 grid io 0 1 6 grid * 1}

# The forms each pin's own off-grid check allows (the rule of
# receiver::add_models, from the off-grid rows): {cell {pin {pin 0|1 arc 0|1}}}.
proc allowed {r} {
    set out {}
    set bound $ircap::receiver::offgrid_bound
    dict for {cell pins} [ircap::receiver::form_checks [dict get $r offgrid]] {
        dict for {pn e} $pins {
            set pin [expr {[dict get $e pin] <= $bound}]
            set diff [dict get $r forms $cell $pn difference]
            dict set out $cell $pn [dict create pin $pin \
                arc [expr {[dict get $e arc] <= $bound && ($diff > $ircap::receiver::arc_tol || !$pin)}]]
        }
    }
    return $out
}
# What a library file holds of a pin's receiver model: {pin 0|1 arc 0|1 ok 0|1},
# ok: the pin-based tables read back as written and the arc-based ones in
# every timing group of the pin or in none.
proc holds {h cell pin t} {
    set lc [ircap::liberty::cell $h $cell]
    set p [dict get $lc pins $pin]
    set ok 1
    set hp [dict exists $p receiver]
    if {$hp} {
        foreach e {rise fall} {
            foreach q {c1 c2} i {1 2} {
                set back [lindex [dict get $p receiver receiver_capacitance${i}_$e values] 0]
                foreach a $back b [ircap::receiver::pin_based $t $e $q] {if {abs($a / $b - 1) > 1e-6} {set ok 0}}
            }
        }
    }
    set ha {}
    dict for {on op} [dict get $lc pins] {
        foreach tm [dict get $op timing] {
            if {[dict get $tm related_pin] eq $pin} {lappend ha [dict exists $tm tables receiver_capacitance2_fall]}
        }
    }
    if {[llength [lsort -unique $ha]] > 1} {set ok 0}
    return [dict create pin $hp arc [expr {[lindex $ha 0] eq "1"}] ok $ok]
}

test receiver-2.2 {the library: ranges span the grid; each receiver form written where its own off-grid check meets 5 %, read back as written} -constraints {pdk ngspice} -body {
    set out {}
    foreach which {hd io} {
        set r [build $which]
        set h [ircap::liberty::read [dict get $r file]]
        set want [allowed $r]
        dict for {k t} [dict get $r tables] {
            lassign $k corner cell pin
            set p [dict get [ircap::liberty::cell $h $cell] pins $pin]
            set ok 1
            foreach e {rise fall} {
                lassign [dict get $p ${e}_capacitance_range] lo hi
                lassign [dict get $t range $e] tlo thi
                if {abs($lo / $tlo - 1) > 1e-6 || abs($hi / $thi - 1) > 1e-6} {set ok 0}
                if {$lo > $hi} {set ok 0}
            }
            set got [holds $h $cell $pin $t]
            set f [dict get $r forms $cell $pin]
            foreach form {pin arc} {
                if {[dict get $got $form] != [dict get $want $cell $pin $form] || [dict get $f $form] != [dict get $got $form]} {set ok 0}
            }
            lappend out $pin [expr {$ok && [dict get $got ok]}]
        }
    }
    set out
} -result {A0 1 A1 1 S 1 A 1 TE_B 1}

test receiver-2.6 {a pin whose pin-based form misses gets no pin-based group (arc-based only), one whose both miss gets neither, in the library written} -constraints {pdk ngspice sta} -body {
    # the sample's own checks with mux2i_1/A0's pin-based errors and both
    # forms' of A1 made 20 %: the library of a run where they missed
    set r [build hd]
    set off [lmap o [dict get $r offgrid] {
        set miss [expr {([dict get $o pin] eq "A0" && [dict get $o form] eq "pin") || [dict get $o pin] eq "A1"}]
        if {$miss} {dict set o error 0.2}
        set o
    }]
    set h [ircap::liberty::read [dict get $r file]]
    set forms [ircap::receiver::add_models $h [dict get $r tables] tt [ircap::receiver::form_checks $off]]
    set f [file join $::tmp missed_hd.lib]
    ircap::liberty::write $f $h -name missed_hd
    set back [ircap::liberty::read $f]
    set out {}
    dict for {k t} [dict get $r tables] {
        lassign $k - cell pin
        set got [holds $back $cell $pin $t]
        if {$pin eq "S"} {
            # untouched: as the sample's own library
            set was [dict get $r forms $cell $pin]
            lappend out $pin [expr {[dict get $got pin] == [dict get $was pin] && [dict get $got arc] == [dict get $was arc]}]
            continue
        }
        lappend out $pin [dict get $got pin] [dict get $got arc] [dict get $forms $cell $pin pin] [dict get $forms $cell $pin arc]
    }
    set left [ircap::receiver::left_out_pins $forms]
    list $out [dict keys [dict get $left pin]] [dict keys [dict get $left both]] \
        [llength [lindex [ircap::tools::sta_read $f $::tmp] 1]]
} -result {{A0 0 1 0 1 A1 0 0 0 0 S 1} sky130_fd_sc_hd__mux2i_1/A0 sky130_fd_sc_hd__mux2i_1/A1 0}

test receiver-2.3 {OpenSTA reads both libraries with no warning and no error} -constraints {pdk ngspice sta} -body {
    set out {}
    foreach which {hd io} {
        lassign [ircap::tools::sta_read [dict get [build $which] file] $::tmp] log bad
        lappend out $which [llength $bad]
    }
    set out
} -result {hd 0 io 0}

test receiver-2.3b {Yosys maps a small design with each receiver library (a register bank into the I/O driver, a mux) beside the kit's} -constraints {pdk ngspice yosys} -body {
    set hd [kitlib tt_025C_1v80]
    set out {}
    foreach which {hd io} inst {
        "sky130_fd_sc_hd__mux2i_1 m (.A0(q), .A1(d), .S(en_n), .Y(z));"
        "ircap_io__tbuf_2 drv (.A(q), .TE_B(en_n), .Z(z));"
    } cell {sky130_fd_sc_hd__mux2i_1 ircap_io__tbuf_2} {
        set lib [dict get [build $which] file]
        set v [file join $::tmp rcv_$which.v]
        ircap::write_atomic $v "module top(input clk, input d, input en_n, output z);\n  reg q; always @(posedge clk) q <= d;\n  $inst\nendmodule\n"
        set rc [catch {ircap::tools::run yosys [list -p "read_liberty -lib $lib; read_verilog $v; synth -top top; dfflibmap -liberty $hd; abc -liberty $hd; stat"] \
            -log [file join $::tmp yosys_rcv_$which.log] -done "End of script." -env {TMPDIR /tmp}} ylog]
        lappend out $which $rc [regexp $cell $ylog] [regexp -nocase {\mERROR} $ylog]
    }
    set out
} -result {hd 0 1 0 io 0 1 0}

test receiver-2.4 {OpenSTA reads the arc-based receiver groups: one of the wrong axes is warned about} -constraints {pdk ngspice sta} -body {
    set f [plant_receiver_axis [dict get [build hd] file] [file join $::tmp planted.lib]]
    lassign [ircap::tools::sta_read $f $::tmp] log bad
    list [llength $bad] [string match "*unsupported model axis*" $bad]
} -result {1 1}

test receiver-2.5 {off the grid: the forms written within 5 % of direct transistor-level runs (issue 16); every pin judged, 12 rows a point} -constraints {pdk ngspice} -body {
    set out {}
    foreach which {hd io} {
        set r [build $which]
        set worst 0.0
        set n 0
        set per {}
        foreach o [dict get $r offgrid] {
            dict incr per [dict get $o cell]/[dict get $o pin]
            if {![dict get $r forms [dict get $o cell] [dict get $o pin] [dict get $o form]]} continue
            set worst [expr {max($worst, abs([dict get $o error]))}]
            incr n
        }
        # each pin of the tables has whole points (each edge, C, C1, C2, both
        # forms); the values judged are the written forms' half of each
        set pins [lsort [lmap k [dict keys [dict get $r tables]] {string cat [lindex $k 1] / [lindex $k 2]}]]
        set whole [expr {$pins eq [lsort [dict keys $per]]}]
        set want 0
        dict for {p c} $per {
            if {$c == 0 || $c % 12} {set whole 0}
            lassign [split $p /] cell pin
            incr want [expr {$c / 2 * ([dict get $r forms $cell $pin pin] + [dict get $r forms $cell $pin arc])}]
        }
        set left [ircap::receiver::left_out_pins [dict get $r forms]]
        puts [format "receiver: %s off-grid worst %.2f %% over %d values written (%s); pin-based left out: %s; both: %s" $which \
            [expr {100 * $worst}] $n $per [dict get $left pin] [dict keys [dict get $left both]]]
        lappend out $which [expr {$worst <= $ircap::receiver::offgrid_bound}] [expr {$n > 0 && $n == $want}] $whole
    }
    set out
} -result {hd 1 1 1 io 1 1 1}

# --- the path (issue 16's figure; reports/receiver_models.txt): the
# receiver rxhys_1 with its CCS driver vectors (char_timing -ccs, 2 x 2
# points), the routed wire, tbuf_2 of the io case (its char_timing library,
# and its receiver library), in OpenSTA with the report's input transition
# and pad load.  The path's wire is taken between rxhys_1 and tbuf_4
# (ircap::iocells::path), so both are defined.
proc rx_lib {} {
    if {![info exists ::built(rx)]} {
        ircap::iocells::define {ircap_io__rxhys_1 ircap_io__tbuf_4}
        set t0 [clock milliseconds]
        set r [char_timing -cells ircap_io__rxhys_1 -corners tt -netlist plain -slew_points 2 -load_points 2 -ccs \
            -liberty_dir [file join $::tmp rx]]
        # the study library that holds the vectors (the one char_timing
        # writes leaves them out), under a name of its own: OpenSTA warns
        # about a second library of a name it holds
        set ::built(rx) [ircap::ccs::write_study [file join $::tmp rx_ccs.lib] [dict get $r libraries tt handle] \
            [dict get $r arcs] tt rx_ccs]
        puts [format "receiver: char_timing -ccs rxhys_1, 2 x 2 points: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    return $::built(rx)
}
proc path_sta {tag lib delay calc} {
    set r [ircap::receiver::sta_paths [list [rx_lib] $lib] [ircap::iocells::path] ircap_io__tbuf_2 [file join $::tmp sta $tag] \
        $delay $calc $ircap::timing::path_slew $ircap::timing::path_load]
    return [dict get $r ircap_io__tbuf_2]
}
# the largest difference of the arrivals at the driver input of two runs
proc moved {a b} {
    expr {max(abs([dict get $a rise a] - [dict get $b rise a]), abs([dict get $a fall a] - [dict get $b fall a]))}
}

# The vector groups of a Liberty file and the timing groups that say they
# were left out: {groups N vectors N left N}.
proc vectors_in {f} {
    set t [ircap::read_file $f]
    dict create groups [regexp -all {output_current_(?:rise|fall) \(\) \{} $t] vectors [regexp -all {vector \("} $t] \
        left [regexp -all -line {^\s*/\* output_current_rise/fall left out: not claimed: } $t]
}
# The vectors char_timing computed, timing groups with any, of a corner.
proc vectors_of {arcs corner} {
    set n 0; set g 0
    foreach a $arcs {
        if {[dict get $a corner] ne $corner || ![dict exists $a output_current]} continue
        incr g
        dict for {dir vecs} [dict get $a output_current] {incr n [llength $vecs]}
    }
    list $g $n
}

test receiver-3.1 {char_receiver -ccs: no CCS vector in its library or char_timing's (a comment where they would be), every one in the study library; the receiver groups in its own only; OpenSTA reads all three with no warning} -constraints {pdk ngspice sta} -body {
    set r [build io]
    lassign [vectors_of [dict get $r timing arcs] tt] ng nv
    set study [ircap::ccs::write_study [file join $::tmp study_io.lib] [dict get $r handle] [dict get $r timing arcs] tt study_io]
    set out {}
    foreach f [list [dict get $r file] [dict get $r timing libraries tt file] $study] {
        set v [vectors_in $f]
        set text [ircap::read_file $f]
        lappend out [expr {[dict get $v groups] == 2 * $ng && [dict get $v vectors] == $nv}] \
            [expr {[dict get $v left] == $ng}] [regexp {output_current_template} $text] \
            [regexp {receiver_capacitance1_rise} $text] [llength [lindex [ircap::tools::sta_read $f $::tmp] 1]]
    }
    set first [lindex [split [ircap::read_file $study] \n] 0]
    lappend out [string match "/\\* ircap: a study library for the report*not a model ircap claims*[ircap::ccs::why]*" $first]
    list [expr {$ng > 0}] $out
} -result {1 {0 1 0 1 0 0 1 0 0 0 1 0 1 1 0 1}}

test receiver-3.2 {on the path ccs_ceff times rxhys_1 from its vectors; receiver tables x10 move no arrival (OpenSTA 3.1 uses none)} -constraints {pdk ngspice sta} -body {
    set r [build io]
    set h [dict get $r handle]
    set scaled [dict map {k t} [dict get $r tables] {
        foreach e {rise fall} {foreach q {c c1 c2} {dict set t $e $q [lmap row [dict get $t $e $q] {lmap x $row {expr {10 * $x}}}]}}
        set t
    }]
    set checks [ircap::receiver::form_checks [dict get $r offgrid]]
    ircap::receiver::add_models $h $scaled tt $checks
    set x10 [file join $::tmp x10_io.lib]
    ircap::liberty::write $x10 $h -name x10_io
    ircap::receiver::add_models $h [dict get $r tables] tt $checks
    set out {}
    foreach calc {dmp_ceff_elmore ccs_ceff} {
        set a [path_sta rcv [dict get $r file] max $calc]
        set b [path_sta x10 $x10 max $calc]
        lappend out $calc [dict get $a ccs] [expr {[moved $a $b] < 0.05e-12}] [llength [dict get $a bad]] [llength [dict get $b bad]]
    }
    set out
} -result {dmp_ceff_elmore {} 1 0 0 ccs_ceff ircap_io__rxhys_1 1 0 0}

test receiver-3.3 {OpenSTA takes the capacitance range of the receiver library: without it the path times as with char_timing's library} -constraints {pdk ngspice sta} -body {
    set r [build io]
    set nr [ircap::receiver::write_variant [dict get $r handle] [file join $::tmp norange_io.lib] norange_io \
        [ircap::receiver::no_range_cells [dict get $r handle] ircap_io__tbuf_2]]
    set nldm [path_sta nldm [dict get $r timing libraries tt file] max ccs_ceff]
    set rmax [path_sta rcv [dict get $r file] max ccs_ceff]
    set rmin [path_sta rcv [dict get $r file] min ccs_ceff]
    set out [list [expr {[moved [path_sta norange $nr max ccs_ceff] $nldm] < 0.05e-12}]]
    # with it: the range's max on max paths, its min on min paths
    foreach e {rise fall} {lappend out [expr {[dict get $rmin $e a] < [dict get $rmax $e a]}]}
    set out
} -result {1 1 1}

test receiver-4.1 {report_dcalc in processes of its own: ccs_ceff's crash on the kit's buf_1 pair recorded (not raised), dmp_ceff_elmore's delay read} -constraints sta -body {
    set d [file join $::tmp dcalc]
    file mkdir $d
    set pair [file join $d dcalc_pair.v]
    ircap::write_atomic $pair [ircap::deck::fill [ircap::deck::template dcalc_pair.v] \
        [dict create MODULE dcalc_pair CELL sky130_fd_sc_hd__buf_1 IN A OUT X]]
    set design [dict create title "kit pair" libs [list [ircap::kit::liberty_file sky130A tt]] verilog $pair \
        module dcalc_pair annotate "" from u2/A to u2/X]
    set r [ircap::receiver::dcalc_runs $design {ccs_ceff dmp_ceff_elmore} $d dcalc_pair]
    list [dict get $r ccs_ceff crashed] [string match "child killed*" [dict get $r ccs_ceff line]] \
        [dict get $r dmp_ceff_elmore crashed] [regexp {^Delay = 0\.0[0-9]+$} [dict get $r dmp_ceff_elmore line]]
} -result {1 1 0 1}

cleanupTests
