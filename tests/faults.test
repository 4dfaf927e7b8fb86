# faults.test -- no number from a sick run (issue 13): faults planted in
# ideal-element netlists (tests/cases/fault_*.sp, models_ideal.lib), broken
# models, a killed ngspice and one that prints NaN (tests/cases/fake_ngspice).
# Each case asserts the cause is named with the pin, and that no row of the
# CSV carries a value for the refused pin.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch faults]
set cases [file join $::repo tests cases]
set env(IRCAP_QUIET) 1
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
file delete -force [file join $tmp build]

proc fcell {name {pins {{A input} {Y output A}}} {file ""}} {
    if {$file eq ""} {set file $name}
    define_cell -name $name -netlist [file join $::cases $file.sp] -subckt $file -pins $pins \
        -pg_pins {{VPWR primary_power} {VGND primary_ground}}
}
foreach n {fault_good fault_singular fault_vloop fault_shorted fault_zero_ohm fault_negative
        fault_huge fault_extra_port fault_no_output} {fcell $n}
fcell fault_nopin {{A input} {B input} {Y output A&B}}

# char_pincap on the healthy cell and a faulty one, ideal models; returns
# {rc result-or-message csv}.  The healthy cell makes the run a result
# (rows written), not an error of the whole command.
proc run_fault {cell args} {
    set csv [file join $::tmp $cell.csv]
    file delete -force $csv
    set_kit sky130A -models [file join $::cases models_ideal.lib]
    # fault_good beside the faulty cell, once (char_pincap refuses a cell named twice)
    set rc [catch {char_pincap -cells [lsort -unique [list fault_good $cell]] -netlists plain -slew 1e-10 -load 1e-14 \
        -jobs 2 -csv $csv {*}$args} res]
    set_kit sky130A
    return [list $rc $res $csv]
}

# The row of cell/pin in a result list.
proc row_of {rows cell pin} {
    foreach r $rows {
        if {[dict get $r cell] eq $cell && [dict get $r pin] eq $pin} {return $r}
    }
    return {}
}

# What the CSV holds for cell/pin: {status values} where values are the
# capacitance columns that are not empty.
proc csv_of {csv cell pin} {
    set r [row_of [ircap::results::read $csv] $cell $pin]
    if {$r eq ""} {return "no row"}
    set vals {}
    foreach k {rise_capacitance fall_capacitance rise_ramp fall_ramp rise_settle fall_settle cgg} {
        if {[dict exists $r $k] && [dict get $r $k] ne ""} {lappend vals $k}
    }
    return [list [dict get $r status] $vals]
}

# --- sick runs: ngspice printed values, or a cause, and no value is kept
test faults-1.1 {singular matrix with .meas values printed: refused, node and pin named} -constraints ngspice -body {
    lassign [run_fault fault_singular] rc rows csv
    set r [row_of $rows fault_singular A]
    list $rc [dict get $r status] [string match {pin A: ngspice: singular matrix at node xf1.n1; gmin stepping failed; source stepping failed*} [dict get $r message]] \
        [csv_of $csv fault_singular A] [lindex [csv_of $csv fault_good A] 0]
} -result {0 error 1 {error {}} ok}

test faults-1.2 {a pin tied to a source: singular matrix at the source branch, named a shorted source} -constraints ngspice -body {
    lassign [run_fault fault_vloop] rc rows csv
    set m [dict get [row_of $rows fault_vloop A] message]
    # the loop is the fixture's source and the cell's V1: ngspice names
    # the branch of either, whichever its ordering meets first
    list $rc [string match {pin A: ngspice: singular matrix at node *#branch (voltage sources in a loop: a shorted voltage source)*timestep too small*} $m] \
        [csv_of $csv fault_vloop A]
} -result {0 1 {error {}}}

test faults-1.3 {a voltage source shorted on the pin: ngspice's shorted VSRC named} -constraints ngspice -body {
    lassign [run_fault fault_shorted] rc rows csv
    list $rc [dict get [row_of $rows fault_shorted A] message] [csv_of $csv fault_shorted A]
} -match glob -result {0 {pin A: ngspice: shorted voltage source v.xf1.v1 (log: *)} {error {}}}

test faults-1.4 {zero ohm to ground: ngspice prints hundreds of farads; refused as a short} -constraints ngspice -body {
    lassign [run_fault fault_zero_ohm] rc rows csv
    list $rc [dict get [row_of $rows fault_zero_ohm A] message] [csv_of $csv fault_zero_ohm A]
} -match glob -result {0 {pin A: ngspice: zero-ohm resistor r.xf1.r1 (ngspice set it to 1e-12 ohm: a short) (log: *)} {error {}}}

test faults-1.5 {zero ohm to ground, AC method: refused with the same cause} -constraints ngspice -body {
    lassign [run_fault fault_zero_ohm -method ac] rc rows csv
    list $rc [string match {pin A: ngspice: zero-ohm resistor r.xf1a.r1*} [dict get [row_of $rows fault_zero_ohm A] message]] \
        [csv_of $csv fault_zero_ohm A] [lindex [csv_of $csv fault_good A] 0]
} -result {0 1 {error {}} ok}

test faults-1.6 {the causes read from logs as ngspice prints them} -body {
    set recovered "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n\nNo. of Data Rows : 61\n"
    set failed "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nf1_rr = 1e-15\n"
    list [ircap::ngspice::sick_causes $recovered] [ircap::ngspice::sick_causes $failed] \
        [ircap::ngspice::sick_causes "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node \"x1.n3\"\nError: Transient op failed, timestep too small\n"]
} -result {{} {{gmin stepping failed} {source stepping failed}} {{timestep too small (time = 1.2e-09, timestep = 1e-21: trouble with node "x1.n3")}}}

# --- values no pin can have (the range: findings.tcl, with the tolerances)
# the planted capacitors are -2 fF and 5 nF: the charge meter reads them exactly
test faults-2.1 {a negative capacitance from a clean run is refused} -constraints ngspice -body {
    lassign [run_fault fault_negative] rc rows csv
    list $rc [dict get [row_of $rows fault_negative A] message] [csv_of $csv fault_negative A]
} -match glob -result {0 {pin A: negative capacitance -2fF (rising ramp) (log: *)} {error {}}}

test faults-2.2 {a capacitance above the sane range is refused, the range stated} -constraints ngspice -body {
    lassign [run_fault fault_huge] rc rows csv
    list $rc [dict get [row_of $rows fault_huge A] message] [csv_of $csv fault_huge A]
} -match glob -result {0 {pin A: capacitance 5nF (rising ramp) outside the sane range 1aF to 1nF for a pin (log: *)} {error {}}}

test faults-2.3 {NaN printed by ngspice is no value} -constraints ngspice -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $::cases fake_ngspice]:$path
    set ::env(IRCAP_FAKE) nan
    set r [catch {run_fault fault_good} out]
    set ::env(PATH) $path
    unset ::env(IRCAP_FAKE)
    lassign $out rc msg
    list $r $rc $msg
} -match glob -result {0 1 {char_pincap: every measurement failed; first: fault_good/A: pin A: ngspice printed a non-finite value 'nan' for f1_*}}

test faults-2.4 {a killed ngspice is reported as killed, not as a missing value} -constraints ngspice -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $::cases fake_ngspice]:$path
    set ::env(IRCAP_FAKE) killed
    set r [catch {run_fault fault_good} out]
    set ::env(PATH) $path
    unset ::env(IRCAP_FAKE)
    lassign $out rc msg csv
    list $r $rc $msg [file exists $csv]
} -match glob -result {0 1 {char_pincap: every measurement failed; first: fault_good/A: pin A: ngspice killed by SIGKILL (log: *)} 0}

# --- the run limit: a count of points that ngspice itself applies
# (IRCAP_RUN_POINTS puts `stop after N` in the deck), never seconds
proc with_env {pairs script} {
    set saved [ircap::tools::push_env $pairs]
    try {uplevel 1 $script} finally {ircap::tools::pop_env $saved}
}
test faults-2.5 {a run stopped at IRCAP_RUN_POINTS is an error saying so and how far it got, never a value (a creeping stand-in)} -constraints ngspice -body {
    with_env [list PATH [file join $::cases fake_ngspice]:$::env(PATH) IRCAP_FAKE creep IRCAP_RUN_POINTS 1000] {
        set r [catch {run_fault fault_good} out]
    }
    lassign $out rc msg csv
    list $r $rc $msg [file exists $csv]
} -match glob -result {0 1 {char_pincap: every measurement failed; first: fault_good/A: pin A: ngspice stopped at the run limit of 1000 points of an analysis (IRCAP_RUN_POINTS), at t = 2.06898e-09 s of the transient*} 0}

# The real ngspice: the run has P points (its log's "No. of Data Rows");
# a limit of P stops it at its last point (ngspice 45 stops when the count
# reaches the limit), P + 1 lets it end, with the values of a run without
# a limit, and the deck carries the limit in both.
proc points_of {} {
    set log [glob [file join $::env(IRCAP_BUILD) runs * * plain tran-* fault_good ngspice.log]]
    regexp {No\. of Data Rows : (\d+)} [ircap::read_file [lindex $log 0]] -> p
    return $p
}
proc deck_stop {} {
    set d [lindex [glob [file join $::env(IRCAP_BUILD) runs * * plain tran-* fault_good fault_good.sp]] 0]
    regexp -inline -line {^stop after \d+$} [ircap::read_file $d]
}
test faults-2.6 {IRCAP_RUN_POINTS on a real run: P points stop it, P + 1 do not and change no value} -constraints ngspice -body {
    lassign [run_fault fault_good] rc0 rows0
    set p [points_of]
    set v0 [dict get [row_of $rows0 fault_good A] rise_capacitance]
    set free [deck_stop]
    with_env [list IRCAP_RUN_POINTS [expr {$p + 1}]] {lassign [run_fault fault_good] rc1 rows1}
    set in1 [deck_stop]
    with_env [list IRCAP_RUN_POINTS $p] {lassign [run_fault fault_good] rc2 msg2 csv2}
    list [expr {$p > 10}] $rc0 $free $rc1 [dict get [row_of $rows1 fault_good A] status] \
        [expr {[dict get [row_of $rows1 fault_good A] rise_capacitance] == $v0}] [expr {$in1 eq "{stop after [expr {$p + 1}]}"}] \
        $rc2 [string match "*ngspice stopped at the run limit of $p points of an analysis (IRCAP_RUN_POINTS)*" $msg2] [file exists $csv2]
} -result {1 0 {} 0 ok 1 1 1 1 0}

test faults-2.7 {the run limit garbled, zero, or in seconds (IRCAP_RUN_LIMIT), and IRCAP_THREADS: refused, never ignored} -constraints ngspice -body {
    set out {}
    foreach pair {{IRCAP_RUN_POINTS abc} {IRCAP_RUN_POINTS 0} {IRCAP_RUN_POINTS -5} {IRCAP_RUN_LIMIT 60} {IRCAP_THREADS 2}} {
        with_env $pair {lassign [run_fault fault_good] rc msg}
        lappend out $rc [regexp -- "^char_pincap: .*[lindex $pair 0] '[lindex $pair 1]'" $msg]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

# --- pins and ports
test faults-3.1 {a Liberty pin that is not a port of the netlist: an error row, not 0 F} -constraints ngspice -body {
    lassign [run_fault fault_nopin] rc rows csv
    list $rc [dict get [row_of $rows fault_nopin B] message] [csv_of $csv fault_nopin B] [lindex [csv_of $csv fault_nopin A] 0]
} -result {0 {pin 'B' of the cell is not a port of .subckt fault_nopin of tests/cases/fault_nopin.sp (ports: A, Y, VPWR, VGND)} {error {}} ok}

test faults-3.2 {an output missing from the netlist: every pin of the cell refused} -constraints ngspice -body {
    lassign [run_fault fault_no_output] rc rows csv
    list $rc [dict get [row_of $rows fault_no_output A] message] [csv_of $csv fault_no_output A]
} -result {0 {output pin 'Y' of the cell is not a port of .subckt fault_no_output of tests/cases/fault_no_output.sp (ports: A, VPWR, VGND): its load cannot be connected} {error {}}}

test faults-3.3 {a netlist port that is neither a pin nor a pg_pin: refused before anything runs} -body {
    lassign [run_fault fault_extra_port] rc msg csv
    list $rc $msg [file exists $csv]
} -result {1 {char_pincap: cell 'fault_extra_port': port 'C' of the netlist is neither a pin nor a power pin of the cell} 0}

# --- models
test faults-4.1 {a model file without the corner's section: the file and section named, no CSV} -constraints ngspice -body {
    set csv [file join $tmp nosection.csv]
    file delete -force $csv
    set_kit sky130A -models [file join $cases models_nosection.lib]
    set rc [catch {char_pincap -cells fault_good -netlists plain -slew 1e-10 -load 1e-14 -csv $csv} msg]
    set_kit sky130A
    list $rc $msg [file exists $csv]
} -match glob -result {1 {char_pincap: every measurement failed; first: fault_good/A: pin A: *models_nosection.lib: no section '.lib tt'*} 0}

# --- the summary, the CSV's earlier rows, and bin/ircap's exit status
test faults-5.1 {a later error row replacing an earlier ok row is said in the summary} -constraints ngspice -body {
    set csv [file join $tmp replace2.csv]
    file delete -force $csv
    set_kit sky130A -models [file join $cases models_ideal.lib]
    fcell fault_swap {{A input} {Y output A}} fault_good
    char_pincap -cells fault_swap -netlists plain -slew 1e-10 -load 1e-14 -csv $csv
    set before [csv_of $csv fault_swap A]
    fcell fault_swap {{A input} {Y output A}} fault_zero_ohm
    char_pincap -cells {fault_good fault_swap} -netlists plain -slew 1e-10 -load 1e-14 -csv $csv
    set_kit sky130A
    set line [dict get $ircap::results::last line]
    list [lindex $before 0] [string match "char_pincap: 1 ok, 1 failed; first: fault_swap/A (tt plain -): pin A: ngspice: zero-ohm resistor*; 1 earlier ok row of $csv replaced by error rows" $line] \
        [csv_of $csv fault_swap A]
} -result {ok 1 {error {}}}

# a script for bin/ircap run: one healthy and one faulty cell
proc ircap_script {cells} {
    set s [file join $::tmp run_[join $cells _].tcl]
    set f [open $s w]
    puts $f "set_kit sky130A -models [list [file join $::cases models_ideal.lib]]"
    foreach c $cells {
        puts $f "define_cell -name $c -netlist [list [file join $::cases $c.sp]] -pins {{A input} {Y output A}} -pg_pins {{VPWR primary_power} {VGND primary_ground}}"
    }
    puts $f "char_pincap -cells [list $cells] -netlists plain -slew 1e-10 -load 1e-14 -jobs 2 -csv [list [file join $::tmp script.csv]]"
    close $f
    return $s
}
proc ircap_run {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::repo bin ircap] run {*}$args 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    return [list $code $out]
}

test faults-5.2 {bin/ircap run exits 3 after failed rows, with the summary; -allow_failures accepts them} -constraints ngspice -body {
    set s [ircap_script {fault_good fault_shorted}]
    lassign [ircap_run $s] code out
    lassign [ircap_run -allow_failures $s] code2 out2
    lassign [ircap_run [ircap_script fault_good]] code3
    list $code [string match "*char_pincap: 1 ok, 1 failed; first: fault_shorted/A (tt plain -): pin A: ngspice: shorted voltage source v.xf1.v1*exit status 3*" $out] $code2 $code3
} -result {3 1 0 0}

if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
cleanupTests
