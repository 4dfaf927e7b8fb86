# faults.tcl -- planted faults: a copy of an input (a library, a netlist, a
# deck) with one known error that the checks must find.  Used by the tests
# (timing, receiver, findings, findings_sg13, deembed) and by the reports
# that show a check finding a fault (scripts/report_timing.tcl,
# report_receiver.tcl, report_deembed.tcl, report_iocells_sg13.tcl); not
# part of the library, which has no switch that plants a fault.  Every
# faulted file begins with a comment line "DELIBERATE TEST FAULT (who):
# what it plants" (fault_header).

# The first line of a faulted file: a comment in the file's own syntax (by
# its extension: Liberty .lib, SPICE .sp/.spice, Tcl .tcl/.test) saying that it is a
# deliberate test fault, who planted it and what.
proc fault_header {file who what} {
    switch -glob -- [file tail $file] {
        *.lib {return "/* DELIBERATE TEST FAULT ($who): $what */\n"}
        *.sp - *.spice {return "* DELIBERATE TEST FAULT ($who): $what\n"}
        *.tcl - *.test {return "# DELIBERATE TEST FAULT ($who): $what\n"}
        default {error "fault_header: no comment syntax known for '$file'"}
    }
}

# Write a faulted file: its header, then the text.  Returns the file.
proc write_fault {file who what text} {
    ircap::write_atomic $file "[fault_header $file $who $what]$text"
    return $file
}

# Put the header above a faulted file another writer made (liberty::write).
proc mark_fault {file who what} {
    return [write_fault $file $who $what [ircap::read_file $file]]
}

# A copy of a library with one arc's timing_sense replaced (the planted
# fault of the sense check).  Returns the written file.
proc plant_sense {libfile out cell pin related type sense} {
    set h [ircap::liberty::read $libfile]
    set c [ircap::liberty::cell $h $cell]
    set tg {}
    foreach t [dict get $c pins $pin timing] {
        if {[dict get $t related_pin] eq $related && [dict get $t timing_type] eq $type} {
            dict set t timing_sense $sense
        }
        lappend tg $t
    }
    dict set c pins $pin timing $tg
    foreach cn [ircap::liberty::cells $h] {ircap::liberty::cell $h $cn}
    ircap::liberty::set_cell $h $cell $c
    ircap::liberty::write $out $h
    return [mark_fault $out "tests/faults.tcl plant_sense" \
        "a copy of [file tail $libfile] with $cell $related->$pin $type's timing_sense written $sense"]
}

# A copy of a receiver-model library whose first arc-based receiver table
# names a template of the wrong axes (related_pin_transition): OpenSTA
# warns "unsupported model axis" only if it reads the group (issue 16).
# A template that does not exist at all is no good plant: OpenSTA 3.1
# warns, then crashes.  Returns the written file.
proc plant_receiver_axis {libfile out} {
    set text [ircap::read_file $libfile]
    set tpl "    lu_table_template (\"ircap_bad_axis\") \{\n        variable_1 : \"related_pin_transition\";\n"
    append tpl "        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1.0, 2.0\");\n        index_2(\"1.0, 2.0\");\n    \}\n"
    set i [string first "    cell (" $text]
    set text [string range $text 0 [expr {$i - 1}]]$tpl[string range $text $i end]
    if {![regsub {(receiver_capacitance2_fall \(")ircap_rcv_[0-9]+x[0-9]+} $text {\1ircap_bad_axis} text]} {
        error "plant_receiver_axis: $libfile has no arc-based receiver table"
    }
    return [write_fault $out "tests/faults.tcl plant_receiver_axis" \
        "a copy of [file tail $libfile] whose first arc-based receiver_capacitance2_fall names ircap_bad_axis, a template on related_pin_transition" $text]
}

# A copy of a pin's dut deck (its RC extraction) whose route is k times as
# resistive as drawn (a long or narrow route; its capacitance as drawn, so
# the open still fits): the first resistor of the dut's chain from the pad
# grows by (k - 1) times the route's resistance (ircap::access::route_ohm).
# The case where leaving out the short is a finding of its own.
# dut: {file subckt port}, cell: {file subckt pin}.  Returns the file.
proc plant_resistive_route {dut cell k out} {
    set route [lindex [ircap::access::route_ohm $dut $cell] 0]
    lassign $dut file sub port
    set what ""
    set lines {}
    foreach l [split [ircap::read_file $file] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {$what eq "" && [string match -nocase r* [lindex $w 0]] && $port in [lrange $w 1 2]} {
            set r [format %.6g [expr {[ircap::spice_number [lindex $w 3]] + ($k - 1) * $route}]]
            set what [format "a copy of %s whose route is %g times as resistive as drawn: %s (at %s) %s -> %s ohm, %g x the route's %.4g ohm added; capacitances as drawn" \
                [file tail $file] $k [lindex $w 0] $port [lindex $w 3] $r [expr {$k - 1}] $route]
            set l [join [list {*}[lrange $w 0 2] $r]]
        }
        lappend lines $l
    }
    if {$what eq ""} {error "plant_resistive_route: $file has no resistor on $port"}
    return [write_fault $out "tests/faults.tcl plant_resistive_route" $what [join $lines \n]]
}

# A copy of a file with a unified diff applied by GNU patch (Debian's
# package `patch`), exactly (no fuzz, not reversed); the patch's own first
# lines say what it plants, and its hunks put the fault's header on the
# copy.  A patch that does not apply is an error naming it.  Returns out.
proc apply_patch {from patch out} {
    set log [file rootname $out].patch.log
    ircap::tools::run patch [list --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- \
        -o [file normalize $out] -i [file normalize $patch] [file normalize $from]] \
        -log $log -done "patching file" -outputs [list [file normalize $out]] \
        -task "a deliberate test fault from [ircap::relpath $patch]"
    return $out
}
