# libparse.tcl -- Liberty syntax: tokens, the parser that builds the parse
# tree (liberty.tcl describes its nodes), comments blanked for the quick
# index, and parse errors as file:line.  What the tree means (units, cells,
# pins) is liberty.tcl's.

namespace eval ircap::liberty {
    # One token: quoted string, /* */ or // comment, backslash continuation,
    # word (may hold '/' but not start a comment), punctuation, or any other
    # character (reported as unexpected).
    variable tokre {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\[ \t]*\r?\n|(?:[^\s(){};:,"\\/]|/(?![*/]))+|[(){};:,]|\S}
}

# ---------------------------------------------------------------- tokens

# Tokens as strings, comments and continuations dropped.
proc ircap::liberty::tokens {text} {
    variable tokre
    return [lsearch -all -inline -not -regexp [regexp -all -inline $tokre $text] {^(/[*/]|\\[ \t]*\r?\n)}]
}

# Character offset of token number k of text (error path only).
proc ircap::liberty::token_offset {text k} {
    variable tokre
    set i -1
    foreach pair [regexp -all -inline -indices $tokre $text] {
        lassign $pair s e
        set t [string range $text $s $e]
        if {[regexp {^(/[*/]|\\[ \t]*\r?\n)} $t]} continue
        if {[incr i] == $k} {return $s}
    }
    return [string length $text]
}

# ---------------------------------------------------------------- parser

# Parse statements from token k until a closing brace (or the end when
# allow_eof).  Returns {children k} with k past the closing brace.  Errors
# are raised as {PARSE tok message} and turned into file:line by the caller.
proc ircap::liberty::parse_body {toks k allow_eof} {
    set n [llength $toks]
    set stack {}
    set children {}
    while 1 {
        if {$k >= $n} {
            if {$allow_eof && [llength $stack] == 0} {return [list $children $k]}
            # the header: the library group is still open where the cells begin
            if {$allow_eof == 2 && [llength $stack] == 1} {
                lassign [lindex $stack 0] gtype gnames gtok parent
                return [list [list {*}$parent [list G $gtype $gnames $children $gtok]] $k]
            }
            perr $k "unbalanced braces: end of input inside a group, expected '\}'"
        }
        set t [lindex $toks $k]
        if {$t eq "\}"} {
            incr k
            if {[llength $stack] == 0} {
                if {$allow_eof} {perr [expr {$k - 1}] "unbalanced braces: unexpected '\}'"}
                return [list $children $k]
            }
            set top [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            lassign $top gtype gnames gtok parent
            set node [list G $gtype $gnames $children $gtok]
            set children $parent
            lappend children $node
            # an optional ';' after a group's closing brace
            if {[lindex $toks $k] eq ";"} {incr k}
            continue
        }
        if {$t eq ";"} {incr k; continue}
        if {[string index $t 0] in {( ) \{ : , \"} || ![regexp {^[A-Za-z_]} $t]} {
            perr $k "expected an attribute or group name, found '$t'"
        }
        set name $t
        set start $k
        set nt [lindex $toks [incr k]]
        if {$nt eq ":"} {
            lassign [parse_value $toks [incr k] $name $start] v k
            lappend children [list S $name $v $start]
        } elseif {$nt eq "("} {
            lassign [parse_args $toks [incr k] $name $start] argv k
            if {[lindex $toks $k] eq "\{"} {
                incr k
                lappend stack [list $name [lmap a $argv {unquote $a}] $start $children]
                set children {}
            } else {
                if {[lindex $toks $k] eq ";"} {incr k}
                lappend children [list C $name $argv $start]
            }
        } else {
            if {$nt eq ""} {perr $start "expected ':' or '(' after '$name', found end of input"}
            perr $k "expected ':' or '(' after '$name', found '$nt'"
        }
    }
}

# A simple attribute's value: tokens from k until ';'.  Returns {value k}
# with k past the ';'.
proc ircap::liberty::parse_value {toks k name start} {
    set n [llength $toks]
    set v {}
    while {$k < $n} {
        set x [lindex $toks $k]
        if {$x eq ";"} {incr k; break}
        if {$x in {\} \{}} {
            if {[llength $v] == 0} {perr $k "expected a value for '$name', found '$x'"}
            break
        }
        # a missing ";" before a group: a name, a parenthesised list and an open brace follow the value
        if {[llength $v] && [lindex $toks [expr {$k + 1}]] eq "(" && [group_follows $toks [expr {$k + 1}]]} {
            perr [expr {$k - 1}] "missing ';' after '$name : [join $v " "]' (before the group '$x (')"
        }
        lappend v $x
        incr k
        # a missing ';' before a new attribute on the next statement
        if {[lindex $toks [expr {$k + 1}]] eq ":" && [lindex $toks $k] ne ";"} break
    }
    if {[llength $v] == 0} {perr $start "expected a value for '$name'"}
    return [list [join $v " "] $k]
}

# A group's or complex attribute's arguments: tokens from k (past the
# '(') to the ')'.  Returns {argv k} with k past the ')'.
proc ircap::liberty::parse_args {toks k name start} {
    set n [llength $toks]
    set argv {}
    set cur {}
    while 1 {
        if {$k >= $n} {perr $start "unbalanced parentheses after '$name', expected ')'"}
        set x [lindex $toks $k]
        incr k
        if {$x eq ")"} {
            if {[llength $cur]} {lappend argv [join $cur " "]}
            return [list $argv $k]
        } elseif {$x eq ","} {
            lappend argv [join $cur " "]
            set cur {}
        } elseif {$x in {( \{ \} ;}} {
            perr [expr {$k - 1}] "expected ')' to close '$name (', found '$x'"
        } else {
            lappend cur $x
        }
    }
}

# Does the '(' at token k close with ')' and then open a group's brace?
proc ircap::liberty::group_follows {toks k} {
    set n [llength $toks]
    for {incr k} {$k < $n} {incr k} {
        set x [lindex $toks $k]
        if {$x eq ")"} {return [expr {[lindex $toks [expr {$k + 1}]] eq "\{"}]}
        if {$x in {( \{ \} ;}} {return 0}
    }
    return 0
}

# Offset of the brace that closes the first group of text (comments
# blanked: the library group), or -1 when the braces of the whole text do
# not balance or a '}' comes first (the caller then parses it to say
# where).  One pass over the braces: 0.14 s on a kit library, what the two
# counts it replaced cost.
proc ircap::liberty::library_end {plain} {
    set depth 0
    set end -1
    foreach pair [regexp -all -inline -indices {[{}]} $plain] {
        set i [lindex $pair 0]
        if {[string index $plain $i] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0 && $end < 0} {
            set end $i
        } elseif {$depth < 0} {
            return -1
        }
    }
    return [expr {$depth == 0 ? $end : -1}]
}

proc ircap::liberty::perr {tok msg} {
    return -code error -errorcode [list IRCAP PARSE $tok] $msg
}

proc ircap::liberty::unquote {s} {
    if {[string index $s 0] eq "\"" && [string index $s end] eq "\""} {
        set s [string range $s 1 end-1]
        # backslash-newline continuations inside long strings
        regsub -all {\\[ \t]*\r?\n[ \t]*} $s "" s
    }
    return $s
}

# Parse text (a fragment of file starting at offset base); on a syntax
# error report file:line:  message.
proc ircap::liberty::parse_text {file text base toksVar allow_eof} {
    upvar 1 $toksVar toks
    set toks [tokens $text]
    if {[catch {parse_body $toks 0 $allow_eof} res opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "IRCAP" && [lindex $ec 1] eq "PARSE"} {
            set off [token_offset $text [lindex $ec 2]]
            set full [fulltext $file]
            set line [ircap::line_of $full [expr {$base + $off}]]
            ircap::fail read_liberty "$file:$line: $res"
        }
        return -options $opts $res
    }
    return $res
}

proc ircap::liberty::fulltext {file} {
    variable L
    foreach k [array names L *,file] {
        if {$L($k) eq $file} {return $L([string map {,file ,text} $k])}
    }
    return ""
}

# ---------------------------------------------------------------- comments

# The text with every comment replaced by blanks (newlines kept), so
# offsets and line numbers are unchanged.  A quick scan finds the comments;
# only if one of them may start inside a quoted string is the text scanned
# with strings and comments together (slower: 0.2 s on a kit library).
proc ircap::liberty::blank_comments {text} {
    set re {/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*}
    set found [regexp -all -inline -indices $re $text]
    if {![llength $found]} {return $text}
    set from 0
    foreach pair $found {
        set seg [string range $text $from [expr {[lindex $pair 0] - 1}]]
        if {([regexp -all {"} $seg] - [regexp -all {\\"} $seg]) % 2} {
            set sre {"(?:[^"\\]|\\.)*"}
            set found {}
            foreach p [regexp -all -inline -indices "$sre|$re" $text] {
                if {[string index $text [lindex $p 0]] ne "\""} {lappend found $p}
            }
            break
        }
        set from [expr {[lindex $pair 1] + 1}]
    }
    set out ""
    set from 0
    foreach pair $found {
        lassign $pair s e
        append out [string range $text $from [expr {$s - 1}]]
        append out [regsub -all {[^\n]} [string range $text $s $e] " "]
        set from [expr {$e + 1}]
    }
    append out [string range $text $from end]
    return $out
}
