# results.tcl -- results are data: one CSV with a header line, shared by
# every method, under build/results/.  Values are SI (F, s, ohm, Hz).
# A row whose run failed has status "error", its message, and no values.

namespace eval ircap::results {
    variable columns {cell pin kit corner netlist method state rank sense_kind output_mode
        slew load window rise_capacitance fall_capacitance rise_ramp fall_ramp rise_c1 rise_c2 fall_c1 fall_c2
        rise_settle fall_settle cgg rin flat_fmin flat_fmax flat_spread coupling
        fixture_shunt fixture_series residue bias bias_points plateau_points refused_points bridged sweep_resid jump
        liberty status message}
    # the columns that hold a number (SI) or nothing: a row whose value there
    # does not read as a finite number is refused with its file and line
    variable numeric {slew load rise_capacitance fall_capacitance rise_ramp fall_ramp rise_c1 rise_c2 fall_c1 fall_c2
        rise_settle fall_settle cgg rin flat_fmin flat_fmax flat_spread coupling fixture_shunt fixture_series residue
        bias_points plateau_points refused_points bridged sweep_resid jump}
    # the fields that make a row unique: a later run replaces an earlier one
    variable key {cell pin kit corner netlist method state output_mode slew load bias}
}

proc ircap::results::default_file {} {
    return [ircap::build_dir results pincap.csv]
}

proc ircap::results::csv_field {v} {
    if {[regexp {[",\n]} $v]} {return "\"[string map {\" \"\"} $v]\""}
    return $v
}

proc ircap::results::csv_split {line} {
    set out {}
    set cur ""
    set inq 0
    set n [string length $line]
    for {set i 0} {$i < $n} {incr i} {
        set ch [string index $line $i]
        if {$inq} {
            if {$ch eq "\""} {
                if {[string index $line [expr {$i+1}]] eq "\""} {append cur \"; incr i} else {set inq 0}
            } else {append cur $ch}
        } elseif {$ch eq "\""} {
            set inq 1
        } elseif {$ch eq ","} {
            lappend out $cur; set cur ""
        } else {append cur $ch}
    }
    lappend out $cur
    return $out
}

# Read a results CSV: a list of row dicts, each with its line (`line`,
# not a column).  Every row must parse: as many fields as the header, a
# status, and a number or nothing in each numeric column; anything else is
# an error naming the file and the line, never a row kept and read back
# later.  A quoted field may hold a newline (a message), so the text is
# split into records here, not into lines.
proc ircap::results::read {file {cmd results}} {
    variable numeric
    if {![file exists $file]} {return {}}
    set recs [records [ircap::read_file $file] $file $cmd]
    if {![llength $recs]} {return {}}
    set hdr [lindex $recs 0 1]
    check_header $cmd $file $hdr
    set rows {}
    foreach rec [lrange $recs 1 end] {
        lassign $rec line fields
        if {[llength $fields] != [llength $hdr]} {
            ircap::fail $cmd "$file line $line: [llength $fields] fields where the header has [llength $hdr]: not a row of this CSV"
        }
        set r {}
        foreach h $hdr v $fields {dict set r $h $v}
        if {[dict get $r status] eq ""} {ircap::fail $cmd "$file line $line: no status"}
        foreach c $numeric {
            if {[dict exists $r $c] && [dict get $r $c] ne "" && ![ircap::is_finite [dict get $r $c]]} {
                ircap::fail $cmd "$file line $line: $c '[dict get $r $c]' is not a number"
            }
        }
        dict set r line $line
        lappend rows $r
    }
    return $rows
}

# The records of a CSV text: {line fields} each, line the 1-based line the
# record starts on.  A quoted field may run over lines (an even count of
# quotes closes a record); a quote left open at the end is an error.
proc ircap::results::records {text file cmd} {
    set out {}
    set buf ""
    set open 0
    set n 0
    foreach l [split $text \n] {
        incr n
        set l [string trimright $l \r]
        if {$open} {append buf \n$l} else {set buf $l; set start $n}
        set open [expr {[regexp -all {"} $buf] % 2}]
        if {$open} continue
        # a blank line (the newline that ends the file) is no record
        if {$buf eq ""} continue
        lappend out [list $start [expr {[string first \" $buf] < 0 ? [split $buf ,] : [csv_split $buf]}]]
    }
    if {$open} {ircap::fail $cmd "$file line $start: a quoted field is not closed"}
    return $out
}

proc ircap::results::row_key {r} {
    variable key
    return [lmap k $key {expr {[dict exists $r $k] ? [dict get $r $k] : ""}}]
}

# A header is ircap's when it names the key and status columns and no
# column ircap does not write (an older ircap wrote fewer columns).  A file
# with another header is never merged into: its rows would be lost.
proc ircap::results::check_header {cmd file hdr} {
    variable columns
    variable key
    set foreign [lmap h $hdr {expr {$h in $columns ? [continue] : $h}}]
    set lacking [lmap k [concat $key status] {expr {$k in $hdr ? [continue] : $k}}]
    if {[llength $foreign] || [llength $lacking]} {
        set why [expr {[llength $foreign] ? "column '[lindex $foreign 0]' is not ircap's" : "no '[lindex $lacking 0]' column"}]
        ircap::fail $cmd "'$file' is not an ircap results CSV ($why); give another -csv or move it away"
    }
}

# Before anything runs: the CSV can be written, and merged into if it exists.
proc ircap::results::check_target {cmd file} {
    if {$file eq ""} {set file [default_file]}
    ircap::check_output $cmd -csv $file
    if {[file exists $file] && [file size $file] > 0} {
        set f [open $file r]
        set first [gets $f]
        close $f
        check_header $cmd $file [csv_split $first]
    }
    return $file
}

# The Liberty file a defined cell took its pins and functions from
# (normalized), "" for a cell defined without one: the provenance an
# audit checks before it reads a row from a file (qa_compare -liberty -csv).
proc ircap::results::liberty_of {cell} {
    if {![info exists ::ircap::cell::cells($cell)]} {return ""}
    set lf [dict get $::ircap::cell::cells($cell) liberty]
    return [expr {$lf eq "" ? "" : [file normalize $lf]}]
}

# Merge rows into the CSV file (same key: the new row wins); atomic.
# An earlier ok row replaced by an error row is counted in `replaced`, so
# the command's summary can say so.
namespace eval ircap::results {variable replaced 0}
proc ircap::results::write {rows {file ""} {cmd results}} {
    variable columns
    variable replaced
    if {$file eq ""} {set file [default_file]}
    set all {}
    foreach r [read $file $cmd] {dict set all [row_key $r] $r}
    set replaced 0
    foreach r $rows {
        if {![dict exists $r liberty] || [dict get $r liberty] eq ""} {dict set r liberty [liberty_of [dict get $r cell]]}
        set k [row_key $r]
        if {[dict exists $all $k] && [dict get $all $k status] eq "ok" && [dict get $r status] ne "ok"} {
            incr replaced
        }
        dict set all $k $r
    }
    set out [join $columns ,]\n
    # Sorted by key, so the file does not depend on which worker finished first.
    foreach k [lsort -dictionary [dict keys $all]] {
        set r [dict get $all $k]
        append out [join [lmap c $columns {csv_field [expr {[dict exists $r $c] ? [dict get $r $c] : ""}]}] ,]\n
    }
    ircap::write_atomic $file $out $cmd
    return $file
}

# ---------------------------------------------------------------- summary

# The last characterisation's outcome: {cmd C ok N failed M first CAUSE
# line SUMMARY}; and the tally over every command of this process (a
# script), {failed N commands {{cmd failed first} ...}}, for `bin/ircap
# run`'s exit status: a later command that succeeds never hides an
# earlier one's failed rows.
namespace eval ircap::results {
    variable last {}
    variable tally {failed 0 commands {}}
}

# Count a command's rows; with failures print one line on stderr (whatever
# IRCAP_QUIET says): N ok, M failed, the first cause, and earlier ok rows of
# the CSV that error rows replaced.  A row that is a finding (a residual
# fixture) is neither.
proc ircap::results::summarize {cmd rows {file ""}} {
    variable replaced
    set ok [llength [lsearch -all -exact [lmap r $rows {dict get $r status}] ok]]
    set failed 0
    set first ""
    foreach r $rows {
        if {[dict get $r status] ne "error"} continue
        incr failed
        if {$first eq ""} {
            set where [join [lmap k {corner netlist state} {expr {[dict exists $r $k] && [dict get $r $k] ne "" ? [dict get $r $k] : [continue]}}] " "]
            set first "[dict get $r cell]/[dict get $r pin] ($where): [dict get $r message]"
        }
    }
    set line ""
    if {$failed} {
        set line "$cmd: $ok ok, $failed failed; first: $first"
        if {$file ne "" && $replaced} {
            append line "; $replaced earlier ok row[expr {$replaced > 1 ? "s" : ""}] of $file replaced by error rows"
        }
        puts stderr $line
        flush stderr
    }
    note $cmd $ok $failed $first $line
}

proc ircap::results::note {cmd ok failed first {line ""}} {
    variable last
    variable tally
    set last [dict create cmd $cmd ok $ok failed $failed first $first line $line]
    if {$failed > 0} {
        dict incr tally failed $failed
        dict lappend tally commands [list $cmd $failed $first]
    }
}

# Run a script's body whose failure is the point of it (the kit I/O
# report's run of a kit as shipped, which must fail): the failed rows it
# notes stay out of the tally, and its outcome {code result} comes back
# for the caller to judge; a body that succeeds is the caller's error.
proc ircap::results::expected_failure {body} {
    variable tally
    set saved $tally
    set code [catch {uplevel 1 $body} res]
    set tally $saved
    return [list $code $res]
}
