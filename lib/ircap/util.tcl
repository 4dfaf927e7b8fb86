# util.tcl -- user-command declarations and help, the one argument parser,
# the one error style, atomic writes, and the small numeric helpers every
# method shares.  Units are in units.tcl.

namespace eval ircap {
    variable cmd_args   ;# synopsis of every user command, for help and errors
    array set cmd_args {}
    variable cmd_notes  ;# what `help` says under a synopsis, where a command has more to say
    array set cmd_notes {}
}

# Declare a user command once: its synopsis (for `help` and usage errors)
# and its export, as OpenSTA's define_cmd_args does; notes, where given,
# are printed by `help` under the synopsis.  ircap.tcl puts each declared
# command behind its boundary (guard_cmds) once every file is in.
proc ircap::define_cmd_args {cmd synopsis {notes ""}} {
    variable cmd_args
    variable cmd_notes
    set cmd_args($cmd) [string trim [regsub -all {\s+} $synopsis " "]]
    if {$notes ne ""} {set cmd_notes($cmd) [string trim [regsub -all {\s+} $notes " "]]}
    namespace eval ::ircap [list namespace export $cmd]
}

proc ircap::usage {cmd} {
    variable cmd_args
    if {[info exists cmd_args($cmd)]} {return "usage: $cmd $cmd_args($cmd)"}
    return "usage: $cmd"
}

ircap::define_cmd_args help {?pattern?}
# Print the user commands whose names match pattern, with their synopses
# (and, when one command matches, its notes).
proc ircap::help {args} {
    variable cmd_args
    check_argc help $args 0 1
    set pattern [expr {[llength $args] ? [lindex $args 0] : "*"}]
    set names [lsort [array names cmd_args $pattern]]
    if {![llength $names]} {fail help "no command matches '$pattern'"}
    variable cmd_notes
    foreach c $names {
        puts "$c $cmd_args($c)"
        # a list stays one line a command; one command named gets its notes
        if {[llength $names] == 1 && [info exists cmd_notes($c)]} {puts "    $cmd_notes($c)"}
    }
}

# Raise an ircap error.  who is the user command, or the internal layer
# (deck, netlist, cell, ...) that found the fault; the message starts with
# it, and the errorcode {IRCAP who message} keeps the bare message for the
# boundary of the command the user typed to re-tag.
proc ircap::fail {who msg} {
    return -code error -errorcode [list IRCAP $who $msg] "$who: $msg"
}

# Put every declared user command behind its boundary: the body is renamed
# to ircap::<cmd>_body and ircap::<cmd> calls it through `boundary`.
proc ircap::guard_cmds {} {
    variable cmd_args
    foreach cmd [array names cmd_args] {
        if {[info commands ::ircap::${cmd}_body] ne ""} continue
        rename ::ircap::$cmd ::ircap::${cmd}_body
        proc ::ircap::$cmd {args} "tailcall ::ircap::boundary [list $cmd] {*}\$args"
    }
}

# Run a user command; an error from any layer below it leaves with a
# message that starts with the command the user typed (so that
# `char_pincap -corners tf` does not answer in the words of set_corner or
# deck).  The errorcode becomes {IRCAP cmd message origin}.
proc ircap::boundary {cmd args} {
    try {
        return [::ircap::${cmd}_body {*}$args]
    } on error {msg opts} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "IRCAP" && [llength $ec] >= 3} {
            if {[lindex $ec 1] eq $cmd} {return -options $opts $msg}
            set raw [lindex $ec 2]
            set origin [lrange $ec 1 1]
        } else {
            # not raised by ircap::fail: a Tcl error, kept as it read
            set raw $msg
            set origin [list $ec]
        }
        dict set opts -errorcode [list IRCAP $cmd $raw {*}$origin]
        return -options $opts "$cmd: $raw"
    }
}

# parse_key_args cmd argsVar keysVar keys ?flagsVar flags? ?-defaults dict?
#     ?-required keys?
# OpenSTA's shape: keyword arguments with values go to keysVar(-key), flags
# to flagsVar(-flag) = 1|0; what is left (positional) is put back in argsVar.
# -defaults fills keys not given; a -required key not given is an error.
# An unknown -key is an error that names the command and the key.
proc ircap::parse_key_args {cmd args_var keys_var keys args} {
    upvar 1 $args_var argv
    upvar 1 $keys_var kv
    set flags_var ""
    set flags {}
    if {[llength $args] % 2 == 0 && [llength $args] && [string index [lindex $args 0] 0] ne "-"} {
        set args [lassign $args flags_var flags]
    }
    set opt [dict merge {-defaults {} -required {}} $args]
    if {[dict size $opt] != 2} {fail parse_key_args "unknown option in '$args'"}
    if {$flags_var ne ""} {
        upvar 1 $flags_var fv
        foreach f $flags {set fv($f) 0}
    }
    set rest {}
    set n [llength $argv]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $argv $i]
        if {$a in $keys} {
            if {$i + 1 >= $n} {fail $cmd "$a missing value. [usage $cmd]"}
            set kv($a) [lindex $argv [incr i]]
        } elseif {$a in $flags} {
            set fv($a) 1
        } elseif {[string match -* $a] && ![string is double -strict $a]} {
            fail $cmd "unknown option '$a'. [usage $cmd]"
        } else {
            lappend rest $a
        }
    }
    set argv $rest
    dict for {k v} [dict get $opt -defaults] {
        if {![info exists kv($k)]} {set kv($k) $v}
    }
    foreach k [dict get $opt -required] {
        if {![info exists kv($k)]} {fail $cmd "$k missing. [usage $cmd]"}
    }
}

proc ircap::check_argc {cmd argv min {max ""}} {
    set n [llength $argv]
    if {$max eq ""} {set max $min}
    if {$n < $min || ($max >= 0 && $n > $max)} {
        fail $cmd "wrong number of arguments. [usage $cmd]"
    }
}

# A positive quantity, as a number in SI or with a SPICE scale suffix and
# unit (1p, 20ps, 1pF, 1e-12); returns the SI value.  With a kind
# (units::ranges: transition, capacitance) the value must also lie in the
# sane range of that kind: a bare 20 is 20 s, not 20 ps.
proc ircap::check_positive {cmd key value {kind ""}} {
    # (NaN, Inf and 1e999 are no value: units::user_value gives "")
    set v [units::user_value $value]
    if {$v eq "" || $v <= 0} {
        fail $cmd "$key '$value' is not a positive number"
    }
    if {$kind ne ""} {
        set why [units::outside $kind $v $value]
        if {$why ne ""} {fail $cmd "$key '$value' is $why"}
    }
    return $v
}

# A quantity option of a user command: positive and in the sane range of
# its kind (units.tcl); returns SI.
proc ircap::check_quantity {cmd key value kind} {
    return [check_positive $cmd $key $value $kind]
}

# An integer, of at least min when min is given.
proc ircap::check_integer {cmd key value {min ""}} {
    if {![string is integer -strict $value] || ($min ne "" && $value < $min)} {
        fail $cmd "$key '$value' is not [expr {$min eq "" ? "an integer" : $min == 1 ? "a positive integer" : "an integer of at least $min"}]"
    }
    return $value
}

proc ircap::check_oneof {cmd key value choices} {
    if {$value ni $choices} {
        fail $cmd "$key '$value' is not one of: [join $choices {, }]"
    }
    return $value
}

# Write a file atomically: the text goes to a temporary file beside the
# target and is renamed over it only when complete, so a failure never
# leaves a half-written result.  A failure is an error of cmd that names
# the file.
proc ircap::write_atomic {path text {cmd write}} {
    if {[file isdirectory $path]} {fail $cmd "cannot write '$path': it is a directory"}
    if {[catch {file mkdir [file dirname $path]} err]} {fail $cmd "cannot write '$path': $err"}
    set tmp "$path.tmp[pid]"
    if {[catch {open $tmp w} f]} {fail $cmd "cannot write '$path': $f"}
    if {[catch {puts -nonewline $f $text; close $f} err]} {
        catch {close $f}
        file delete -force $tmp
        fail $cmd "cannot write '$path': $err"
    }
    if {[catch {file rename -force $tmp $path} err]} {
        file delete -force $tmp
        fail $cmd "cannot write '$path': $err"
    }
    return $path
}

proc ircap::read_file {path} {
    set f [open $path r]
    fconfigure $f -translation auto
    set t [read $f]
    close $f
    return $t
}

# Repository root and build folder; IRCAP_BUILD overrides the latter.
proc ircap::root {} {
    variable root
    return $root
}
proc ircap::build_dir {args} {
    if {[info exists ::env(IRCAP_BUILD)]} {
        set b $::env(IRCAP_BUILD)
    } else {
        set b [file join [root] build]
    }
    return [file join $b {*}$args]
}

proc ircap::median {values} {
    set v [lsort -real $values]
    set n [llength $v]
    if {$n == 0} {return ""}
    if {$n % 2} {return [lindex $v [expr {$n / 2}]]}
    return [expr {([lindex $v [expr {$n/2 - 1}]] + [lindex $v [expr {$n/2}]]) / 2.0}]
}

# The largest |value|; of nothing, no value ("", as median): a worst of
# zero would read as a pass on nothing, and arithmetic on "" fails loudly.
proc ircap::maxabs {values} {
    if {![llength $values]} {return ""}
    set m 0.0
    foreach x $values {if {abs($x) > $m} {set m [expr {abs($x)}]}}
    return $m
}

# Relative error of a measured value against a reference.
proc ircap::relerr {measured reference} {
    return [expr {($measured - $reference) / double($reference)}]
}

# Line number (1-based) of a character offset in a text.
proc ircap::line_of {text offset} {
    return [expr {[regexp -all \n [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# Progress line for long runs, on stderr so reports on stdout stay clean.
proc ircap::progress {msg} {
    if {[info exists ::env(IRCAP_QUIET)] && $::env(IRCAP_QUIET)} {return}
    puts stderr "ircap: $msg"
    flush stderr
}

# A path as reports show it: relative to the repository, or under $PDK_ROOT.
proc ircap::relpath {path} {
    set p [file normalize $path]
    set r [root]
    if {[string first $r/ $p] == 0} {return [string range $p [string length $r/] end]}
    if {[info exists ::env(PDK_ROOT)] && [string first $::env(PDK_ROOT)/ $p] == 0} {
        return "\$PDK_ROOT/[string range $p [string length $::env(PDK_ROOT)/] end]"
    }
    return $path
}

# ---------------------------------------------------------------- trust
# (issue 13: bad input and faults)

# A warning, OpenSTA style ("Warning: FILE line N, ..."): printed on stderr
# whatever IRCAP_QUIET says, and kept in ircap::warnings for callers and tests.
namespace eval ircap {variable warnings {}}
proc ircap::warn {msg} {
    variable warnings
    lappend warnings $msg
    puts stderr "Warning: $msg"
    flush stderr
}

# A number Tcl reads that is neither NaN nor infinite (Tcl's `string is
# double` takes NaN, Inf and 1e999).
proc ircap::is_finite {v} {
    if {![string is double -strict $v]} {return 0}
    if {[catch {expr {abs(double($v)) <= 1.7976931348623157e308}} ok]} {return 0}
    return $ok
}

# An output file, checked before anything runs: not a directory, its folder
# exists or can be made, and a file can be created there.  The check is a
# real probe file: permission bits say nothing when running as root.
proc ircap::check_output {cmd key path} {
    if {$path eq ""} {fail $cmd "$key is empty: give a file name"}
    if {[file isdirectory $path]} {fail $cmd "$key '$path' is a directory, not a file"}
    check_output_dir $cmd $key [file dirname $path] $path
    if {[file exists $path] && ![file writable $path]} {fail $cmd "$key '$path' is not writable"}
    return $path
}

# An output folder: exists or can be made, and a file can be created in it.
proc ircap::check_output_dir {cmd key dir {target ""}} {
    if {$target eq ""} {set target $dir}
    if {[file exists $dir] && ![file isdirectory $dir]} {
        fail $cmd "$key '$target': '$dir' is a file, not a directory"
    }
    if {[catch {file mkdir $dir} err]} {fail $cmd "$key '$target': cannot make the directory '$dir': $err"}
    set probe [file join $dir .ircap_probe[pid]]
    if {[catch {open $probe w} f]} {fail $cmd "$key '$target': cannot write in '$dir': $f"}
    close $f
    file delete $probe
    return $dir
}

# -jobs and other counts: a positive integer, checked by the user command.
# A list option that must name at least one thing (-cells, -corners).
proc ircap::check_nonempty {cmd key value} {
    if {![llength $value]} {fail $cmd "$key is empty: give at least one. [usage $cmd]"}
    return $value
}

# A list option naming an item twice: each item is a run folder of its own,
# and two runs of one folder at once overwrite each other's files.
proc ircap::check_unique {cmd key value} {
    set seen {}
    foreach v $value {
        if {[dict exists $seen $v]} {fail $cmd "$key names '$v' twice: give each once"}
        dict set seen $v 1
    }
    return $value
}
