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

cleanupTests
