# audit.test -- no verdict without a measurement (issue 25): qa_compare
# -liberty judges a pin only on rows measured for it (measured in the call,
# handed with -rows, or read from a -csv whose rows name the audited
# library); a pin with no ok measurement is a finding that counts as
# failed, in the report, the corrected Liberty and `bin/ircap run`'s exit
# status.  Cells: the ideal-element netlists of tests/cases (fault_good:
# 2 fF on A; fault_shorted: every run fails) with the Liberty written for
# them, tests/fixtures/audit_ideal.lib and models_ideal.lib, so every run is short.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch audit]
set cases [file join $::repo tests cases]
set fixlib [file join $::repo tests fixtures audit_ideal.lib]
set env(IRCAP_QUIET) 1
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
file delete -force [file join $tmp build]

proc ideal {} {set_kit sky130A -models [file join $::cases models_ideal.lib]}
proc define {lib {cells {fault_good fault_shorted}}} {
    foreach c $cells {define_cell -name $c -liberty $lib -netlist [file join $::cases $c.sp]}
}
# A copy of the fixture library in the scratch folder with text replaced;
# its first line says it is a deliberate test fault.
proc plant {name map} {
    set t [ircap::read_file $::fixlib]
    set n [string map $map $t]
    if {$n eq $t} {error "plant: nothing changed"}
    set f [file join $::tmp $name]
    ircap::write_atomic $f "/* DELIBERATE TEST FAULT (tests/audit.test): [join $map { -> }] */\n$n"
    return $f
}
proc pin_of {res cell pin} {
    foreach f $res {if {[dict get $f cell] eq $cell && [dict exists $f pin] && [dict get $f pin] eq $pin} {return $f}}
    error "no finding for $cell/$pin"
}
# bin/ircap run on a script text: {exit-status output}
proc ircap_run {text} {
    set s [file join $::tmp script[incr ::nscript].tcl]
    ircap::write_atomic $s $text
    set rc [catch {exec [info nameofexecutable] [file join $::repo bin ircap] run $s 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    return [list $code $out]
}
set ::nscript 0
# a script's first lines: the ideal kit and the two cells of lib
proc script_head {lib} {
    return "set_kit sky130A -models [list [file join $::cases models_ideal.lib]]\nforeach c {fault_good fault_shorted} {define_cell -name \$c -liberty [list $lib] -netlist \[file join [list $::cases] \$c.sp\]}\n"
}

ideal
define $fixlib

# --- the audit with no rows, with all rows failed, with rows of another library

test audit-1.1 {-rows {}: no pin is ok, each is "not measured" with where the rows came from} -constraints ngspice -body {
    set res [qa_compare -liberty $fixlib -rows {} -corner tt -netlist plain -cells {fault_good fault_shorted}]
    list [lsort -unique [lmap f $res {dict get $f wrong}]] [lsort -unique [lmap f $res {dict get $f measured}]] \
        [string match "not measured: no row of fault_good/A at tt * in the rows handed to it (-rows)" [dict get [pin_of $res fault_good A] cause]]
} -result {1 0 1}

test audit-1.2 {no rows given: the audit measures, judges the healthy pin ok and names the failed run's cause} -constraints ngspice -body {
    set res [qa_compare -liberty $fixlib -corner tt -netlist plain -cells {fault_good fault_shorted} -jobs 2]
    set g [pin_of $res fault_good A]
    set s [pin_of $res fault_shorted A]
    list [dict get $g wrong] [dict get $g measured] [dict get $s wrong] [dict get $s measured] \
        [string match "not measured: pin A: ngspice: shorted voltage source*" [dict get $s cause]] \
        [file exists [ircap::build_dir results audit_audit_ideal.csv]]
} -result {0 1 1 0 1 1}

test audit-1.3 {all rows failed: the findings report says NOT MEASURED and counts it failed; no "ok"} -constraints ngspice -body {
    qa_compare -liberty $fixlib -corner tt -netlist plain -cells fault_shorted -jobs 1
    set f [file join $::tmp all_failed.txt]
    write_findings $f
    set t [ircap::read_file $f]
    list [regexp {fault_shorted\s+A\s.*\| NOT MEASURED} $t] [regexp {\| ok\n} $t] \
        [regexp {summary: 1 pins, 0 findings; not measured or not audited \(failed\) 1} $t]
} -result {1 0 1}

test audit-1.4 {bin/ircap run: an audit with a pin it could not measure exits 3 and names the cause} -constraints ngspice -body {
    lassign [ircap_run "[script_head $fixlib]qa_compare -liberty [list $fixlib] -corner tt -netlist plain -cells {fault_good fault_shorted} -jobs 2\n"] code out
    list $code [string match "*qa_compare: 1 pins or tables of * not measured or not audited; first: fault_shorted/A: not measured: pin A: ngspice: shorted voltage source*exit status 3*" $out]
} -result {3 1}

test audit-1.5 {bin/ircap run: an audit whose every pin is measured exits 0} -constraints ngspice -body {
    lassign [ircap_run "[script_head $fixlib]qa_compare -liberty [list $fixlib] -corner tt -netlist plain -cells fault_good -jobs 1\n"] code out
    set code
} -result 0

test audit-1.6 {-csv whose rows were measured for another library: an error naming the line and both libraries} -constraints ngspice -body {
    set csv [file join $::tmp other.csv]
    file delete -force $csv
    char_pincap -cells fault_good -netlists plain -jobs 1 -csv $csv
    set copy [plant copy.lib {0.002 0.006}]
    list [catch {qa_compare -liberty $copy -csv $csv -corner tt -netlist plain -cells fault_good} msg] $msg
} -match glob -result {1 {qa_compare: -csv '*other.csv' line 2: the row of fault_good/A at tt was measured for 'tests/fixtures/audit_ideal.lib', not for the audited '*copy.lib': measure again*}}

test audit-1.7 {-csv of the same library is read, and its rows judged} -constraints ngspice -body {
    set res [qa_compare -liberty $fixlib -csv [file join $::tmp other.csv] -corner tt -netlist plain -cells fault_good]
    list [dict get [pin_of $res fault_good A] measured] [dict get [pin_of $res fault_good A] wrong]
} -result {1 0}

test audit-1.8 {-csv written before ircap named the library (no liberty column): refused, not read} -constraints ngspice -body {
    set t [ircap::read_file [file join $::tmp other.csv]]
    set lines [split [string trimright $t \n] \n]
    set hdr [split [lindex $lines 0] ,]
    set k [lsearch -exact $hdr liberty]
    set out {}
    foreach l $lines {lappend out [join [lreplace [ircap::results::csv_split $l] $k $k] ,]}
    # (a CSV has no comment line: the copy's name says it is a deliberate test fault)
    set old [file join $::tmp deliberate_test_fault_no_liberty_column.csv]
    ircap::write_atomic $old [join $out \n]\n
    list [catch {qa_compare -liberty $fixlib -csv $old -corner tt -netlist plain -cells fault_good} msg] $msg
} -match glob -result {1 {*line 2: the row of fault_good/A at tt names no library (written before ircap recorded one)*}}

test audit-1.9 {a stale CSV in build/results that matches a planted x3 pin is never read: the x3 pin is found} -constraints ngspice -body {
    # the stale file holds fault_good/A at 6 fF, as the faulted library says
    set stale [ircap::results::default_file]
    file mkdir [file dirname $stale]
    set rows [char_pincap -cells fault_good -netlists plain -jobs 1 -csv [file join $::tmp stale_src.csv]]
    set fake [lmap r $rows {dict merge $r [dict create rise_capacitance 6e-15 fall_capacitance 6e-15]}]
    file delete -force $stale
    ircap::results::write $fake $stale
    set x3 [plant x3.lib {0.002 0.006}]
    define $x3 fault_good
    set res [qa_compare -liberty $x3 -corner tt -netlist plain -cells fault_good -jobs 1]
    define $fixlib fault_good
    set f [pin_of $res fault_good A]
    list [dict get $f wrong] [dict get $f cause] [format %.2f [dict get $f err_rise]] [format %.0f [expr {[dict get $f rise] * 1e18}]]
} -result {1 {device change} 2.00 2000}

test audit-1.10 {-reference without -rows or -csv: an error, no results file read} -body {
    list [catch {qa_compare -reference kit} msg] $msg
} -result {1 {qa_compare: -reference: give the rows to compare, -rows ROWS (what char_pincap returned) or -csv FILE}}

test audit-1.11 {-rows and -csv together: an error} -body {
    list [catch {qa_compare -liberty $fixlib -rows {} -csv x.csv} msg] $msg
} -result {1 {qa_compare: -rows and -csv both given: the rows come from one of them}}

test audit-1.12 {help says where the audit's measurements come from} -body {
    set ch [open |[list [info nameofexecutable] << "lappend auto_path [list [file join $::repo lib]]; package require ircap; ircap::help qa_compare"] r]
    set t [read $ch]
    close $ch
    list [regexp {with neither -rows nor -csv it measures every cell of the library} $t] [regexp {not measured: cause} $t]
} -result {1 1}

# --- pins the audit cannot judge

test audit-2.1 {a pin with an unknown direction: listed "not audited", counted with the failed} -constraints ngspice -body {
    set res [qa_compare -liberty $fixlib -rows {} -corner tt -netlist plain -cells audit_nodir]
    set f [file join $::tmp nodir.txt]
    write_findings $f
    set b [pin_of $res audit_nodir B]
    list [dict get $b measured] [dict get $b cause] [regexp {not measured or not audited \(failed\) 2} [ircap::read_file $f]]
} -result {0 {not audited: direction 'sideways' is not one of input, output, inout, internal} 1}

test audit-2.2 {a cell of the library that is not defined: its pins are "not measured", with the define_cell to give} -constraints ngspice -body {
    set res [qa_compare -liberty $fixlib -corner tt -netlist plain -cells audit_nodir]
    string match "not measured: cell 'audit_nodir' is not defined*define_cell -name audit_nodir*" [dict get [pin_of $res audit_nodir A] cause]
} -result 1

test audit-2.3 {an input pin the library gives no capacitance: a finding, not a Tcl error} -constraints ngspice -body {
    set lib [plant nocap.lib [list "      capacitance : 0.002;\n      rise_capacitance : 0.002;\n      fall_capacitance : 0.002;\n" ""]]
    set f [pin_of [qa_compare -liberty $lib -rows [ircap::results::read [file join $::tmp other.csv]] -corner tt -netlist plain -cells fault_good] fault_good A]
    list [dict get $f wrong] [dict get $f measured] [dict get $f cause]
} -result {1 1 {no capacitance in the library}}

# --- the corrected Liberty never claims a pin it did not measure

test audit-3.1 {corrected Liberty: the unmeasured pin left as written and marked, the first line counts what was measured} -constraints ngspice -body {
    set x3 [plant x3b.lib {0.002 0.006}]
    set res [qa_compare -liberty $x3 -corner tt -netlist plain -cells {fault_good fault_shorted} -jobs 2]
    set out [file join $::tmp x3b.corrected.lib]
    write_liberty -corrected $out
    set t [ircap::read_file $out]
    set h [ircap::liberty::read $out]
    list [regexp {^/\* ircap audit \(qa_compare -liberty\): 1 of 2 pins measured and judged, 1 corrected; 1 pins or timing tables not measured or not audited} [lindex [split $t \n] 0]] \
        [regexp {pin \(A\) \{\n\s*/\* ircap: not checked, left as written: not measured: pin A: ngspice: shorted voltage source} $t] \
        [format %.4g [expr {[dict get [ircap::liberty::pin $h fault_shorted A] capacitance] * 1e15}]] \
        [format %.4g [expr {[dict get [ircap::liberty::pin $h fault_good A] rise_capacitance] * 1e15}]]
} -result {1 1 6 2}

# An arc finding as arcjudge gives it, for fault_good A->Y (the fixture's
# one timing group): status, and its cell_rise table's status and message.
proc arc_found {status tstatus {tmsg ""}} {
    set t [dict create status $tstatus message $tmsg wrong 0 entries {} measured {} errs {} worst "" median "" at "" causes {}]
    dict create cell fault_good out Y pin A type combinational group 1 lib_sense positive_unate \
        meas_sense "(not measured)" sense_wrong 0 wrong 0 causes {} status $status \
        tables [expr {$status eq "ok" || $status eq "error" ? [dict create cell_rise $t] : {}}]
}
test audit-3.2 {corrected Liberty: an arc ircap did not time is marked "not checked" in its timing group, and counted} -body {
    set t [ircap::findings::corrected_text $fixlib {} [list [arc_found "not measured: cell 'x' is not defined" ok]]]
    list [regexp {timing \(\) \{\n\s*/\* ircap: not checked, left as written: not measured: cell 'x' is not defined \*/} $t] \
        [regexp {^/\* ircap audit[^\n]*0 of 0 pins measured and judged, 0 corrected; 1 pins or timing tables not measured} $t] \
        [ircap::qa::failures {} [list [arc_found "not measured: cell 'x' is not defined" ok]]]
} -result {1 1 {1 {fault_good A->Y combinational: not measured: cell 'x' is not defined}}}

test audit-3.3 {corrected Liberty: a table whose runs failed is left as written, marked, and counted; its neighbours are not} -body {
    set found [list [arc_found error error "p1: ngspice: singular matrix"]]
    set t [ircap::findings::corrected_text $fixlib {} $found]
    list [regexp {/\* ircap: not checked, left as written: not measured: p1: ngspice: singular matrix \*/ cell_rise \(d2x4\)} $t] \
        [regexp -all {ircap: not checked, left as written} $t] [ircap::qa::failures {} $found]
} -result {1 1 {1 {fault_good A->Y combinational cell_rise: not measured: p1: ngspice: singular matrix}}}

# --- a script's exit status counts every failed row, not the last command's

test audit-4.1 {a script whose first characterisation has failed rows and a later one succeeds exits 3} -constraints ngspice -body {
    set csv [file join $::tmp script.csv]
    lassign [ircap_run "[script_head $fixlib]char_pincap -cells {fault_good fault_shorted} -netlists plain -jobs 2 -csv [list $csv]\nchar_pincap -cells fault_good -netlists plain -jobs 1 -csv [list $csv]\n"] code out
    list $code [string match "*ircap: 1 failed rows in 1 command (char_pincap 1); first: fault_shorted/A*exit status 3*" $out]
} -result {3 1}

# --- a -csv that does not parse: the file and the line, never its junk kept

# A garbled copy of other.csv: a CSV has no comment line (its first line is
# the header), so the copy's name says that it is a deliberate test fault.
proc garbled {name edit} {
    set t [ircap::read_file [file join $::tmp other.csv]]
    set lines [split [string trimright $t \n] \n]
    set f [file join $::tmp deliberate_test_fault_$name]
    ircap::write_atomic $f [join [{*}$edit $lines] \n]\n
    return $f
}
test audit-5.1 {a -csv row with a word where a capacitance belongs: file and line} -constraints ngspice -body {
    set hdr [split [lindex [split [ircap::read_file [file join $::tmp other.csv]] \n] 0] ,]
    set k [lsearch -exact $hdr rise_capacitance]
    set f [garbled junk.csv [list apply {{k lines} {
        set r [ircap::results::csv_split [lindex $lines 1]]
        lset lines 1 [join [lreplace $r $k $k junk] ,]
        return $lines
    }} $k]]
    list [catch {qa_compare -liberty $fixlib -csv $f -corner tt -netlist plain -cells fault_good} msg] $msg
} -match glob -result {1 {qa_compare: *junk.csv line 2: rise_capacitance 'junk' is not a number}}

test audit-5.2 {a -csv row cut short: file and line} -constraints ngspice -body {
    set f [garbled short.csv {apply {{lines} {lappend lines "fault_good,A,sky130A"}}}]
    list [catch {ircap::results::read $f qa_compare} msg] $msg
} -match glob -result {1 {qa_compare: *short.csv line 3: 3 fields where the header has * not a row of this CSV}}

test audit-5.3 {a -csv with a quote left open: file and line} -constraints ngspice -body {
    set f [garbled quote.csv {apply {{lines} {lappend lines "fault_good,\"A"}}}]
    list [catch {ircap::results::read $f qa_compare} msg] $msg
} -match glob -result {1 {qa_compare: *quote.csv line 3: a quoted field is not closed}}

test audit-5.5 {a -csv row of the audited library measured on another kit: refused with its line} -constraints ngspice -body {
    set f [garbled otherkit.csv {apply {{lines} {lset lines 1 [string map {,sky130A, ,ihp-sg13g2,} [lindex $lines 1]]; return $lines}}}]
    list [catch {qa_compare -liberty $fixlib -csv $f -corner tt -netlist plain -cells fault_good} msg] $msg
} -match glob -result {1 {qa_compare: -csv '*otherkit.csv' line 2: the row of fault_good/A was measured on kit 'ihp-sg13g2', the cell is defined on 'sky130A'}}

test audit-5.4 {a message with a newline and quotes round-trips through the CSV} -body {
    set f [file join $::tmp nl.csv]
    file delete -force $f
    ircap::results::write [list [dict create cell c pin A kit k corner tt netlist plain method tran state "" output_mode switching \
        slew "" load "" bias "" status error message "two\nlines, \"quoted\""]] $f
    dict get [lindex [ircap::results::read $f] 0] message
} -result "two\nlines, \"quoted\""

set_kit sky130A
if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
cleanupTests
