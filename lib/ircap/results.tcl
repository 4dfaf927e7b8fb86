# results.tcl -- results are data: one CSV with a header line, shared by
# every method, under build/results/.  Values are SI (F, s, ohm, Hz).
# A row whose run failed has status "error", its message, and no values.

namespace eval ircap::results {
    variable columns {cell pin kit corner netlist method state rank sense_kind output_mode
        slew load window rise_capacitance fall_capacitance rise_ramp fall_ramp
        rise_settle fall_settle cgg rin flat_fmin flat_fmax flat_spread coupling
        fixture_shunt fixture_series residue bias bias_points plateau_points refused_points bridged sweep_resid status message}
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

proc ircap::results::read {file} {
    if {![file exists $file]} {return {}}
    set lines [split [string trimright [ircap::read_file $file] \n] \n]
    set hdr [csv_split [lindex $lines 0]]
    set rows {}
    foreach l [lrange $lines 1 end] {
        if {$l eq ""} continue
        set r {}
        foreach h $hdr v [csv_split $l] {dict set r $h $v}
        lappend rows $r
    }
    return $rows
}

proc ircap::results::row_key {r} {
    variable key
    return [lmap k $key {expr {[dict exists $r $k] ? [dict get $r $k] : ""}}]
}

# Merge rows into the CSV file (same key: the new row wins); atomic.
proc ircap::results::write {rows {file ""}} {
    variable columns
    if {$file eq ""} {set file [default_file]}
    set all {}
    foreach r [read $file] {dict set all [row_key $r] $r}
    foreach r $rows {dict set all [row_key $r] $r}
    set out [join $columns ,]\n
    # Sorted by key, so the file does not depend on which worker finished first.
    foreach k [lsort -dictionary [dict keys $all]] {
        set r [dict get $all $k]
        append out [join [lmap c $columns {csv_field [expr {[dict exists $r $c] ? [dict get $r $c] : ""}]}] ,]\n
    }
    ircap::write_atomic $file $out
    return $file
}
