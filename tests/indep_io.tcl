# indep_io.tcl -- sourced by indep_io.test and indep_io2.test: what both
# use to compare ircap's written Liberty with an independent deck.  A
# Liberty file read as text here (its groups by matched braces, a table's
# index and values in SI by the units of the file's own header), so that
# ircap's reader and writer are not both under test at once; the decks in
# tests/cases filled and run through ircap's tool runner.

namespace eval indep_io {
    variable dir [ircap::build_dir tests indep_io]
    # the header the decks are written for (the cells' Liberty's: header_mismatch)
    variable header {input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1}
    file mkdir $dir
}

# A result computed once for every test; a failure is kept and raised again.
proc indep_io::once {name script} {
    variable memo
    if {![info exists memo($name)]} {set memo($name) [list [catch {uplevel 1 $script} r] $r]}
    lassign $memo($name) code r
    if {$code} {error $r}
    return $r
}

# The items a verdict ({item why} ...) names, each once.
proc indep_io::items {v} {lsort -unique [lmap x $v {lindex $x 0}]}

# ---------------------------------------------------------------- Liberty text

# The bodies of the groups whose head matches re (re ends at the group's
# opening brace), braces matched; an unbalanced group is an error.
proc indep_io::bodies {text re} {
    set out {}
    foreach m [regexp -all -indices -inline -- $re $text] {
        set i [lindex $m 1]
        set depth 0
        for {set k $i} {$k < [string length $text]} {incr k} {
            switch -- [string index $text $k] {
                "\{" {incr depth}
                "\}" {if {[incr depth -1] == 0} break}
            }
        }
        if {$depth} {error "a group '$re' has no closing brace"}
        lappend out [string range $text [expr {$i + 1}] [expr {$k - 1}]]
    }
    return $out
}
proc indep_io::body {text re what} {
    set b [bodies $text $re]
    if {[llength $b] != 1} {error "[llength $b] groups of $what, expected one"}
    return [lindex $b 0]
}
# A simple attribute's value (quotes removed); missing is an error.
proc indep_io::attr {text name} {
    if {![regexp "(?:^|\[\\s;\{\])$name\\s*:\\s*\"?(\[^\";\]+)\"?\\s*;" $text -> v]} {error "no attribute $name"}
    return [string trim $v]
}
# A number with a unit ("1ns", "pf") -> its SI scale.
proc indep_io::scale_of {num unit} {
    set p {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set u [string tolower $unit]
    if {![regexp {^([munpf]?)(s|f)$} $u -> pre base] || ![string is double -strict $num]} {
        error "unit '$num $unit' not understood"
    }
    return [expr {$num * [dict get $p $pre]}]
}
# The library's units: {time s cap F}, from its header.
proc indep_io::units {text} {
    if {![regexp {time_unit\s*:\s*"([0-9.]+)([a-zA-Z]+)"} $text -> n u]} {error "no time_unit"}
    set t [scale_of $n $u]
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?([a-zA-Z]+)"?\s*\)} $text -> n u]} {
        error "no capacitive_load_unit"
    }
    return [dict create time $t cap [scale_of $n $u]]
}
# The numbers of a quoted list "a, b, c", each finite, times scale.
proc indep_io::numbers {s scale what} {
    lmap x [split $s ,] {
        set x [string trim $x]
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$} $x]} {error "$what: '$x' is not a number"}
        expr {$x * $scale}
    }
}
# A table of a group: {index_1 L index_2 L values {row ...}} in SI (index_2
# only where written); scales {time cap value}; missing is an error.
proc indep_io::table {text name scales} {
    set b [body $text "\\m$name\\s*\\(\[^)\]*\\)\\s*\\\{" "table $name"]
    lassign $scales ts cs vs
    set out {}
    foreach i {1 2} s [list $ts $cs] {
        if {[regexp "index_$i\\s*\\(\\s*\"(\[^\"\]*)\"" $b -> l]} {dict set out index_$i [numbers $l $s "$name index_$i"]}
    }
    if {![regexp {values\s*\(([^)]*)\)} $b -> v]} {error "table $name has no values"}
    dict set out values [lmap {- r} [regexp -all -inline {"([^"]*)"} $v] {numbers $r $vs "$name values"}]
    return $out
}

# ---------------------------------------------------------------- the decks

# A deck's text with its placeholders filled; one left is an error.
proc indep_io::deck_text {file map} {
    set map [list @PDK_ROOT@ $::env(PDK_ROOT) @CELLS@ [file join $::repo cells] {*}$map]
    set text [string map $map [ircap::read_file $file]]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {error "$file: placeholder $left not filled"}
    return $text
}

# Run a deck text in its own folder with the kit's spinit as .spiceinit (one
# ngspice thread added); returns its values {name value} ("name = value"
# lines).  Each deck's .control ends by printing "indep_io deck finished":
# a run that fails, stops before that line or is sick is an error.
proc indep_io::run_deck {text name} {
    variable dir
    return [run_indep_deck $dir $name $text {[a-z][a-z0-9_]*} "indep_io deck finished"]
}

# The header thresholds of the cells' Liberty that are not those the decks
# are written for: {"name value" ...}, empty when every one is.
proc indep_io::header_mismatch {} {
    variable header
    set text [ircap::read_file [ircap::iocells::liberty]]
    lmap {k v} $header {expr {[attr $text $k] == $v ? [continue] : "$k [attr $text $k]"}}
}
