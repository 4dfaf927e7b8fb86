# deembed.test -- open-short de-embedding of the I/O cells' pin-access
# routing, and the residual-fixture finding when the open is left out.  A
# de-embedding without a dummy is asked for as a user without it would: the
# pin's files given, that dummy not among them (char_deembed has no switch
# that leaves one out).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] faults.tcl]
set tmp [scratch deembed]
set env(IRCAP_QUIET) 1
ircap::iocells::define ircap_io__tbuf_4

proc c {re im} {ircap::cmath::c $re $im}
test deembed-1.1 {open-short on a synthetic lumped fixture (series outside, shunt inside) is exact} {
    # device: Y = [j1 -j0.2; -j0.2 j0.5]; fixture on port 1: shunt y=j0.3 at the
    # device, series z=2 outside; the equations must return the device
    set ydev [list [c 0 1] [c 0 -0.2] [c 0 -0.2] [c 0 0.5]]
    set z0 [c 0 0]
    set yp [list [c 0 0.3] $z0 $z0 $z0]
    set zs [list [c 2 0] $z0 $z0 $z0]
    set ydut [ircap::cmath::z2y [ircap::cmath::add2 [ircap::cmath::y2z [ircap::cmath::add2 $ydev $yp]] $zs]]
    # dummies: open = the fixture alone (a one-port: port 2 has no fixture, so
    # its open/short matrices are built as ircap::deembed::collect does)
    set yopen1 [ircap::cmath::inv [ircap::cmath::add [ircap::cmath::inv [c 0 0.3]] [c 2 0]]]
    set Zs [list [c 2 0] $z0 $z0 $z0]
    set yd_s [ircap::cmath::z2y [ircap::cmath::sub2 [ircap::cmath::y2z $ydut] $Zs]]
    set yop [ircap::cmath::inv [ircap::cmath::sub [ircap::cmath::inv $yopen1] [c 2 0]]]
    set got [ircap::cmath::sub2 $yd_s [ircap::deembed::port1 $yop]]
    set err 0
    foreach g $got w $ydev {set err [expr {max($err, [ircap::cmath::abs [ircap::cmath::sub $g $w]])}]}
    expr {$err < 1e-12}
} 1

test deembed-2.1 {tbuf_4: de-embedded Cgg within 2 % of the cell alone, every input pin} -constraints ngspice -body {
    set rows [char_deembed -cells ircap_io__tbuf_4 -csv [file join $tmp d.csv]]
    set out {}
    foreach pin {A TE_B} {
        set v {}
        foreach r $rows {
            if {[dict get $r pin] eq $pin} {dict set v [dict get $r netlist] [dict get $r cgg]}
        }
        set e [expr {[dict get $v deembedded] / [dict get $v extracted] - 1}]
        puts [format "tbuf_4/%s: routed %s, de-embedded %s, cell alone %s, error %+.2f %%" $pin \
            [ircap::eng [dict get $v routed] F] [ircap::eng [dict get $v deembedded] F] [ircap::eng [dict get $v extracted] F] [expr {100*$e}]]
        lappend out [expr {abs($e) <= 0.02}]
    }
    set out
} -result {1 1}

# a pin's files as char_deembed options, one dummy left out
proc files_without {cell pin dummy} {
    set f [dict remove [ircap::deembed::iocell_files $cell $pin] $dummy]
    return [concat {*}[lmap {k v} $f {list -$k $v}]]
}

test deembed-3.1 {the open left out: a residual-fixture finding with its residue, not a value} -constraints ngspice -body {
    set rows [char_deembed -cells ircap_io__tbuf_4 -pins A {*}[files_without ircap_io__tbuf_4 A open] -csv [file join $tmp n.csv]]
    set r [lindex [lmap x $rows {expr {[dict get $x netlist] eq "short_only" ? $x : [continue]}}] 0]
    set cell [lindex [lmap x $rows {expr {[dict get $x netlist] eq "extracted" ? [dict get $x cgg] : [continue]}}] 0]
    puts "tbuf_4/A: [dict get $r message]"
    list [dict get $r status] [dict exists $r cgg] [expr {[dict get $r residue] > 0.05 * $cell}]
} -result {{residual fixture} 0 1}

# the series step (issue 14): the short carries the route's resistance
ircap::iocells::define {ircap_io__rxhys_1 ircap_io__tbuf_2}
proc rows_of {rows} {
    set v {}
    foreach r $rows {dict set v [dict get $r pin] [dict get $r netlist] $r}
    return $v
}

test deembed-4.1 {the short's resistance: the dut's chain less the cell's, above zero, and the short deck is R only} -body {
    set f [ircap::deembed::iocell_files ircap_io__rxhys_1 A]
    lassign [ircap::access::route_ohm [list [dict get $f dut] ircap_io__rxhys_1__A_dut A_PAD] \
        [list [dict get $f cell_rc] ircap_io__rxhys_1__A_cell A]] route rd rc
    puts [format "rxhys_1/A: dut chain %.2f ohm, cell chain %.2f ohm, route %.2f ohm" $rd $rc $route]
    set t [ircap::read_file [dict get $f short]]
    list [expr {$route > 1}] [regexp -line {^R1 A_PAD VGND } $t] [regexp -line {^C} $t]
} -result {1 1 0}

test deembed-4.2 {rxhys_1 and tbuf_2: Zshort non-zero, de-embedded Cgg within 2 % of the cell alone and Rin within 10 % of its own, every pin} -constraints ngspice -body {
    set out {}
    foreach cell {ircap_io__rxhys_1 ircap_io__tbuf_2} {
        dict for {pin v} [rows_of [char_deembed -cells $cell -csv [file join $tmp s.csv]]] {
            set d [dict get $v deembedded]
            set ec [expr {[dict get $d cgg] / [dict get $v extracted cgg] - 1}]
            set er [expr {[dict get $d rin] / [dict get $v cell_rc rin] - 1}]
            puts [format "%s/%s: Zshort %.2f ohm; Cgg %s against %s (%+.2f %%); Rin %.1f against %.1f ohm (%+.1f %%), routed %.1f" $cell $pin \
                [dict get $d fixture_series] [ircap::eng [dict get $d cgg] F] [ircap::eng [dict get $v extracted cgg] F] [expr {100*$ec}] \
                [dict get $d rin] [dict get $v cell_rc rin] [expr {100*$er}] [dict get $v routed rin]]
            lappend out [expr {[dict get $d fixture_series] > 1 && abs($ec) <= 0.02 && abs($er) <= 0.10}]
        }
    }
    set out
} -result {1 1 1}

test deembed-4.3 {the short left out: the drawn route stays below the tolerance, a route 25 times as resistive is a finding of its own} -constraints ngspice -body {
    set n [dict get [rows_of [char_deembed -cells ircap_io__tbuf_2 -pins A {*}[files_without ircap_io__tbuf_2 A short] \
        -csv [file join $tmp ns.csv]]] A open_only]
    set f [ircap::deembed::iocell_files ircap_io__tbuf_2 A]
    set dut [plant_resistive_route [list [dict get $f dut] ircap_io__tbuf_2__A_dut A_PAD] \
        [list [dict get $f cell_rc] ircap_io__tbuf_2__A_cell A] 25 [file join $tmp long ircap_io__tbuf_2__A_dut.rc.spice]]
    set l [dict get [rows_of [char_deembed -cells ircap_io__tbuf_2 -pins A -dut $dut -open [dict get $f open] \
        -cell_rc [dict get $f cell_rc] -csv [file join $tmp ns.csv]]] A open_only]
    puts "tbuf_2/A drawn: [dict get $n status], residue [format %.1f [dict get $n residue]] ohm; route x25: [dict get $l message]"
    list [dict get $n status] [dict get $l status] [dict exists $l cgg]
} -result {ok {residual series resistance} 1}

# The planted copy of 4.3 says so in its first line, and what it plants.
test deembed-4.4 {the route made 25 times as resistive is a copy whose first line says it is a deliberate test fault, and what it plants} -body {
    set f [ircap::deembed::iocell_files ircap_io__tbuf_2 A]
    set dut [plant_resistive_route [list [dict get $f dut] ircap_io__tbuf_2__A_dut A_PAD] \
        [list [dict get $f cell_rc] ircap_io__tbuf_2__A_cell A] 25 [file join $tmp long4 ircap_io__tbuf_2__A_dut.rc.spice]]
    set first [lindex [split [ircap::read_file $dut] \n] 0]
    puts $first
    # below the header, one line changed: the first resistor at the pad
    set was [split [ircap::read_file [dict get $f dut]] \n]
    set now [lrange [split [ircap::read_file $dut] \n] 1 end]
    set changed [lmap a $was b $now {expr {$a eq $b ? [continue] : [list $a $b]}}]
    list [string match "\\* DELIBERATE TEST FAULT (tests/faults.tcl plant_resistive_route): a copy of ircap_io__tbuf_2__A_dut.rc.spice whose route is 25 times as resistive*" $first] \
        [llength $was] [llength $now] [llength $changed] [regexp {^R\S* A_PAD } [lindex $changed 0 1]]
} -match glob -result {1 * * 1 1}

# No switch plants a fault: the dummies are files the user gives or not.
test deembed-5.1 {char_deembed -no_open and -no_short are unknown options: an error naming the command and the key} -body {
    set out {}
    foreach key {-no_open -no_short} {
        set rc [catch {char_deembed -cells ircap_io__tbuf_4 -pins A $key} msg opts]
        lappend out $rc [lrange [dict get $opts -errorcode] 0 1] [string match "char_deembed: unknown option '$key'*" $msg]
    }
    set out
} -result {1 {IRCAP char_deembed} 1 1 {IRCAP char_deembed} 1}

test deembed-5.2 {a dummy given without the dut it belongs to, a dut with neither dummy, and one pin's dut for two pins are refused} -body {
    set f [ircap::deembed::iocell_files ircap_io__tbuf_4 A]
    set out {}
    foreach args [list [list -open [dict get $f open]] [list -short [dict get $f short]] \
        [list -dut [dict get $f dut] -cell_rc [dict get $f cell_rc]]] {
        set rc [catch {char_deembed -cells ircap_io__tbuf_4 -pins A {*}$args} msg]
        puts $msg
        lappend out $rc [regexp {^char_deembed: (-open is a file of the dut's fixture: give it with -dut|-short is a file of the dut's fixture: give it with -dut|-dut without -open or -short: nothing to de-embed)} $msg]
    }
    # one pin's dut handed for both of tbuf_4's inputs (no -pins)
    set rc [catch {char_deembed -cells ircap_io__tbuf_4 -dut [dict get $f dut] -open [dict get $f open]} msg]
    puts $msg
    lappend out $rc [string match "char_deembed: -dut is one pin's fixture, given for 2 pins (ircap_io__tbuf_4/A, ircap_io__tbuf_4/TE_B)*" $msg]
} -result {1 1 1 1 1 1 1 1}

test deembed-5.3 {without a dummy ircap says what that de-embedding can and cannot remove; with both it says nothing} -body {
    set f [ircap::deembed::iocell_files ircap_io__tbuf_4 A]
    set noopen [ircap::deembed::missing_note [dict remove $f open]]
    set noshort [ircap::deembed::missing_note [dict remove $f short]]
    puts "$noopen\n$noshort"
    list [regexp {^no -open: .*removes the series impedance.*not the pad's and route's shunt capacitance, which stays in the value} $noopen] \
        [regexp {^no -short: .*removes the pad's and route's shunt capacitance, not the route's series resistance and inductance, which stay in Rin} $noshort] \
        [ircap::deembed::missing_note $f]
} -result {1 1 {}}

test deembed-5.4 {a de-embedding without its open: char_deembed says so once, in a progress line, before its runs} -constraints ngspice -body {
    rename ircap::progress ::saved_progress
    proc ircap::progress {msg} {lappend ::said $msg}
    set ::said {}
    set rc [catch {char_deembed -cells ircap_io__tbuf_4 -pins A {*}[files_without ircap_io__tbuf_4 A open] -csv [file join $tmp p.csv]} msg]
    rename ircap::progress {}
    rename ::saved_progress ircap::progress
    if {$rc} {error $msg}
    set notes [lsearch -all -inline -glob $::said "char_deembed: no -*"]
    puts [join $notes \n]
    list [llength $notes] [string match "char_deembed: no -open: *shunt capacitance, which stays in the value*" [lindex $notes 0]] \
        [expr {[lsearch -glob $::said "char_deembed: no -*"] < [lsearch -glob $::said "char_deembed 1/*"]}]
} -result {1 1 1}

# --- the residual checks on numbers (issue 29): a pin's rows and analyses
# as collect hands them to residual and residual_r.  The cell alone's Cgg
# and Rin are ircap's own figures of five I/O pins (reports/deembed.txt,
# columns "alone").  The bounds are typed here as the rule states them (5 %
# of the pin's Cgg, 10 % of the cell's Rin), never read from the code, so
# that a bound moved in the code fails these tests.  e = 0.05: a residue is
# tried at b(1-e) and b(1+e) of its bound, above and below the cell alone.
set pins5 {
    ircap_io__rxhys_1 A    8.133e-15 1409.5
    ircap_io__tbuf_2  A    3.561e-15 916.8
    ircap_io__tbuf_2  TE_B 7.901e-15 360.6
    ircap_io__tbuf_4  A    3.760e-15 997.7
    ircap_io__tbuf_4  TE_B 10.830e-15 442.7
}
set share 0.05
set share_r 0.10
set e 0.05
# ac::analyse's list of a flat band: ok cgg rin coupling fmin fmax spread message how
proc an {cgg rin} {list 1 $cgg $rin 0.0 1e3 1e8 0.001 "" band}
proc an_failed {msg} {list 0 "" "" "" "" "" "" $msg none}
# One pin's rows and analyses {rows res}: netlist -> {cgg rin} in pairs;
# a pair "failed" stands for an analysis that found no flat band.
proc pin_case {cell pin pairs} {
    set rows {}
    set res {}
    foreach {nl v} $pairs {
        set a [expr {$v eq "failed" ? [an_failed "Cgg is not flat"] : [an {*}$v]}]
        dict set res $nl $a
        set r [dict merge [dict create cell $cell pin $pin netlist $nl] [ircap::deembed::analysis_fields $a]]
        if {[lindex $a 0]} {dict set r rin [lindex $a 2]}
        lappend rows $r
    }
    list $rows $res
}
# The short-only case of a pin (no open dummy): the cell alone at {c r},
# the routed and series-only results at cgg so.
proc so_case {cell pin c r so} {
    pin_case $cell $pin [list extracted [list $c $r] routed [list $so $r] short_only [list $so $r]]
}
# The open-only case (no short dummy): the cell alone with its pin net's
# resistance at {c r}; the C-only extraction's Rin 20 % above it, so that
# a check against the wrong reference reads another residue.
proc oo_case {cell pin c r oo} {
    pin_case $cell $pin [list extracted [list $c [expr {$r * (1 + 2 * $::share_r)}]] cell_rc [list $c $r] \
        routed [list $c $oo] open_only [list $c $oo]]
}
# A row of rows by netlist.
proc row_of {rows nl} {lindex $rows [lsearch -exact [lmap r $rows {dict get $r netlist}] $nl]}

foreach {sign word} {1 above -1 below} {
    foreach {side f ok} [list in [expr {1 - $e}] 1 out [expr {1 + $e}] 0] {
        test deembed-6.$word-$side "residual: a series-only Cgg [expr {100 * $share * $f}] % $word the cell alone's is [expr {$ok ? "a value" : "a residual-fixture finding, its value dropped"}]" -body {
            lassign [lrange $pins5 0 3] cell pin c r
            set so [expr {$c * (1 + $sign * $f * $share)}]
            set r [row_of [ircap::deembed::residual {*}[so_case $cell $pin $c $r $so]] short_only]
            set msg [expr {[dict exists $r message] ? [dict get $r message] : ""}]
            list [dict get $r status] [dict exists $r cgg] [expr {abs([dict get $r residue] / ($so - $c) - 1) < 1e-9}] \
                [string match [expr {$sign > 0 ? "no open dummy: the series-only result keeps the fixture's shunt capacitance, * over the cell alone (8.133fF), 5.2% of the pin, above the 5% tolerance" \
                    : "no open dummy: the series-only result is * below the cell alone (8.133fF), -5.2% of the pin, beyond the 5% tolerance: a fixture adds capacitance, so this is no value of the pin"}] $msg]
        } -result [expr {$ok ? {ok 1 1 0} : {{residual fixture} 0 1 1}}]

        test deembed-7.$word-$side "residual_r: an open-only Rin [expr {100 * $share_r * $f}] % $word the cell's own (with its pin net's resistance) is [expr {$ok ? "passed" : "a residual-series-resistance finding"}]" -body {
            lassign [lrange $pins5 4 7] cell pin c r
            set oo [expr {$r * (1 + $sign * $f * $share_r)}]
            set x [row_of [ircap::deembed::residual_r {*}[oo_case $cell $pin $c $r $oo]] open_only]
            list [dict get $x status] [dict exists $x cgg] [expr {abs([dict get $x residue] / ($oo - $r) - 1) < 1e-9}] \
                [string match [format "no short dummy: Rin %.1f ohm against the cell alone's 916.8 ohm, %+.1f ohm (%s" $oo [expr {$oo - $r}] \
                    [expr {$sign > 0 ? "10.5% of Rin, above the 10% tolerance): the routing's resistance is left in" \
                    : "-10.5% of Rin, beyond the 10% tolerance): a route left in adds resistance, so this is no Rin of the pin"}]] \
                [expr {[dict exists $x message] ? [dict get $x message] : ""}]]
        } -result [expr {$ok ? {ok 1 1 0} : {{residual series resistance} 1 1 1}}]
    }
}

# Every pin just inside the bound, the residues alternating in sign; one
# pin just past it: that pin's judged row alone is a finding.
foreach {sign word} {1 above -1 below} {
    test deembed-6.5-$word {residual over five pins: one planted [expr {100 * $share * (1 + $e)}] % $word its cell alone, the rest [expr {100 * $share * (1 - $e)}] % either way: that pin's series-only row alone is a finding} -body {
        set n 0
        set bad {}
        set k 0
        foreach {cell pin c r} $pins5 {
            set f [expr {$cell eq "ircap_io__tbuf_2" && $pin eq "TE_B" ? $sign * (1 + $e) : ($k % 2 ? -1 : 1) * (1 - $e)}]
            set rows [ircap::deembed::residual {*}[so_case $cell $pin $c $r [expr {$c * (1 + $f * $share)}]]]
            foreach x $rows {
                incr n
                if {[dict get $x status] ne "ok" || ![dict exists $x cgg]} {lappend bad [list [dict get $x cell] [dict get $x pin] [dict get $x netlist] [dict get $x status]]}
            }
            incr k
        }
        list $n $bad
    } -result {15 {{ircap_io__tbuf_2 TE_B short_only {residual fixture}}}}

    test deembed-7.5-$word {residual_r over five pins: one planted [expr {100 * $share_r * (1 + $e)}] % $word its cell's Rin, the rest [expr {100 * $share_r * (1 - $e)}] % either way: that pin's open-only row alone is a finding} -body {
        set n 0
        set bad {}
        set k 0
        foreach {cell pin c r} $pins5 {
            set f [expr {$cell eq "ircap_io__tbuf_4" && $pin eq "A" ? $sign * (1 + $e) : ($k % 2 ? -1 : 1) * (1 - $e)}]
            set rows [ircap::deembed::residual_r {*}[oo_case $cell $pin $c $r [expr {$r * (1 + $f * $share_r)}]]]
            foreach x $rows {
                incr n
                if {[dict get $x status] ne "ok"} {lappend bad [list [dict get $x cell] [dict get $x pin] [dict get $x netlist] [dict get $x status]]}
            }
            incr k
        }
        list $n $bad
    } -result {20 {{ircap_io__tbuf_4 A open_only {residual series resistance}}}}
}

test deembed-7.6 {residual_r: without the RC extraction of the cell alone its C-only one is the reference} -body {
    lassign [lrange $pins5 4 7] cell pin c r
    set out {}
    foreach f [list [expr {1 - $e}] [expr {1 + $e}]] {
        set oo [expr {$r * (1 + $f * $share_r)}]
        lassign [pin_case $cell $pin [list extracted [list $c $r] routed [list $c $oo] open_only [list $c $oo]]] rows res
        lappend out [dict get [row_of [ircap::deembed::residual_r $rows $res] open_only] status]
    }
    set out
} -result {ok {residual series resistance}}

test deembed-6.7 {residual: a cell alone or series-only Cgg that is NaN, a word, empty, zero or not measured cannot be judged: an error row without a value; no rows at all fail} -body {
    lassign [lrange $pins5 0 3] cell pin c r
    set so [expr {$c * (1 + 0.5 * $share)}]
    set out {}
    foreach {nl v} [list extracted NaN extracted abc extracted {} extracted 0.0 extracted [expr {-$c}] extracted failed \
            short_only NaN short_only abc short_only {}] {
        lassign [so_case $cell $pin $c $r $so] rows res
        if {$v eq "failed"} {
            dict set res $nl [an_failed "Cgg is not flat"]
        } else {
            dict set res $nl [lreplace [dict get $res $nl] 1 1 $v]
        }
        set x [row_of [ircap::deembed::residual $rows $res] short_only]
        lappend out [list [dict get $x status] [dict exists $x cgg] [string match "no open dummy: the residual fixture cannot be judged: *" [dict get $x message]]]
    }
    lassign [so_case $cell $pin $c $r $so] rows res
    lappend out [list [dict get [row_of [ircap::deembed::residual $rows [dict remove $res extracted]] short_only] status]]
    lappend out [catch {ircap::deembed::residual {} {}}] [catch {ircap::deembed::residual [lrange $rows 0 1] $res}]
} -result [concat [lrepeat 9 {error 0 1}] error 1 1]

test deembed-7.7 {residual_r: a Rin that is NaN, a word, empty, zero or missing, or a cell alone in error, cannot be judged: an error row without a value; no rows at all fail} -body {
    lassign [lrange $pins5 4 7] cell pin c r
    set oo [expr {$r * (1 + 0.5 * $share_r)}]
    set out {}
    foreach {nl v} {cell_rc NaN cell_rc abc cell_rc {} cell_rc 0.0 cell_rc missing cell_rc failed open_only NaN open_only abc open_only missing} {
        lassign [oo_case $cell $pin $c $r $oo] rows res
        set k [lsearch -exact [lmap x $rows {dict get $x netlist}] $nl]
        switch -- $v {
            missing {lset rows $k [dict remove [lindex $rows $k] rin]}
            failed {lset rows $k [dict merge [lindex $rows $k] {status error message {Cgg is not flat}}]}
            default {lset rows $k [dict replace [lindex $rows $k] rin $v]}
        }
        set x [row_of [ircap::deembed::residual_r $rows $res] open_only]
        lappend out [list [dict get $x status] [dict exists $x rin] [dict exists $x cgg] \
            [string match "no short dummy: the residual series resistance cannot be judged: *" [dict get $x message]]]
    }
    lappend out [catch {ircap::deembed::residual_r {} {}}]
} -result [concat [lrepeat 9 {error 0 0 1}] 1]

# --- collect from the data ngspice writes: the rows of a pin are judged
# where they are made.  A fixture here is a series R and C on port 1 (Cgg
# C and Rin R exactly, by formula) and the same on port 2; the open, when
# there is one, draws no current.
proc ac_line {f fixtures} {
    set w [expr {2 * 3.14159265358979 * $f}]
    set out [list [format %.10e $f]]
    foreach fx $fixtures {
        if {$fx eq "open"} {lappend out 0.0 0.0; continue}
        lassign $fx r c
        # y = 1 / (R + 1/(j w C)) = (R + j/(w C)) / (R^2 + 1/(w C)^2); the
        # source's current is -y on the driven side, nothing across
        set d [expr {$r * $r + 1.0 / ($w * $c) ** 2}]
        set y [list [expr {$r / $d}] [expr {1.0 / ($w * $c) / $d}]]
        set neg [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]]
        lappend out {*}$neg 0.0 0.0 0.0 0.0 {*}$neg
    }
    join [lmap x $out {format %.10e $x}] " "
}
# A finished de-embedding job: the cell alone f1 at {r c}, the dut f2 at
# {r c}, the open f3 (dummy "open") or an ideal short (dummy "short").
proc de_job {dir dummy cell dut {lines ""}} {
    file delete -force $dir
    file mkdir $dir
    set vectors {}
    foreach id {f1 f2} {foreach x {a_p a_o b_p b_o} {lappend vectors "i(V$id$x)"}}
    set meta {cell f1 dut f2}
    set fx [list $cell $dut]
    if {$dummy eq "open"} {
        lappend vectors "i(Vf3a_p)"
        dict set meta open f3
        lappend fx open
    } else {
        dict set meta short_ideal 1
    }
    if {$lines eq ""} {
        for {set k 0} {$k <= 60} {incr k} {lappend lines [ac_line [expr {1e3 * 10 ** ($k / 10.0)}] $fx]}
    }
    if {$lines ne "none"} {
        set ch [open [file join $dir ac_0.txt] w]
        # ngspice's wrdata writes no header (no wr_vecnames in the AC
        # decks): a line of names is what a garbled file holds
        set head [expr {"header" in $lines ? "frequency [join $vectors]\n" : ""}]
        puts $ch "$head[join [lmap l $lines {expr {$l eq "header" ? [continue] : $l}}] \n]"
        close $ch
    }
    dict create status ok meta $meta dir $dir biases {0} vectors $vectors cell ircap_io__tbuf_2 pin A \
        kit sky130A corner tt state "TE_B=0" opts {-bias low} log run.log message ""
}

test deembed-8.1 {collect: without the open, a dut [expr {100 * $share * (1 - $e)}] % above the cell alone gives its value, [expr {100 * $share * (1 + $e)}] % a residual-fixture finding} -body {
    lassign [lrange $pins5 4 7] cell pin c r
    set out {}
    foreach f [list [expr {1 - $e}] [expr {1 + $e}]] {
        set rows [ircap::deembed::collect [de_job [file join $tmp de8] short [list $r $c] [list $r [expr {$c * (1 + $f * $share)}]]]]
        set x [row_of $rows short_only]
        lappend out [llength $rows] [dict get $x status] [dict exists $x cgg] \
            [expr {abs([dict get [row_of $rows extracted] cgg] / $c - 1) < 1e-6}]
    }
    set out
} -result {3 ok 1 1 3 {residual fixture} 0 1}

test deembed-8.2 {collect: without the short, a dut Rin [expr {100 * $share_r * (1 - $e)}] % below the cell alone's passes, [expr {100 * $share_r * (1 + $e)}] % a residual-series-resistance finding} -body {
    lassign [lrange $pins5 4 7] cell pin c r
    set out {}
    foreach f [list [expr {1 - $e}] [expr {1 + $e}]] {
        set rows [ircap::deembed::collect [de_job [file join $tmp de8] open [list $r $c] [list [expr {$r * (1 - $f * $share_r)}] $c]]]
        set x [row_of $rows open_only]
        lappend out [llength $rows] [dict get $x status] [expr {abs([dict get [row_of $rows extracted] rin] / $r - 1) < 1e-6}]
    }
    set out
} -result {3 ok 1 3 {residual series resistance} 1}

test deembed-8.3 {collect: no data file, one without a frequency point, a word or NaN for a number: one error row, never a value} -body {
    lassign [lrange $pins5 4 7] cell pin c r
    set good [ac_line 1e3 [list [list $r $c] [list $r $c]]]
    set out {}
    foreach lines [list none header [list [regsub {^(\S+ \S+) \S+} $good {\1 abc}]] [list [regsub {^(\S+ \S+) \S+} $good {\1 nan}]]] {
        set rows [ircap::deembed::collect [de_job [file join $tmp de8] short [list $r $c] [list $r $c] $lines]]
        lappend out [llength $rows] [dict get [lindex $rows 0] status] [dict exists [lindex $rows 0] cgg]
    }
    set out
} -result {1 error 0 1 error 0 1 error 0 1 error 0}

cleanupTests
