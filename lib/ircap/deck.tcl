# deck.tcl -- fill deck templates.
#
# A template is a file in templates/ that an engineer can read and run by
# hand once its placeholders are filled.  A placeholder is @NAME@ (capitals,
# digits, underscore); every placeholder must be given a value, so a deck
# is never written half-filled.

namespace eval ircap::deck {
    variable cache
    array set cache {}
}

proc ircap::deck::template {name} {
    variable cache
    if {![info exists cache($name)]} {
        set p [file join [ircap::root] templates $name]
        if {![file exists $p]} {ircap::fail deck "no template '$name' in templates/"}
        set cache($name) [ircap::read_file $p]
    }
    return $cache($name)
}

# Placeholders a template uses, sorted.
proc ircap::deck::placeholders {text} {
    set names {}
    foreach {- n} [regexp -all -inline {@([A-Z][A-Z0-9_]*)@} $text] {lappend names $n}
    return [lsort -unique $names]
}

proc ircap::deck::fill {text values} {
    set missing {}
    set map {}
    foreach n [placeholders $text] {
        if {![dict exists $values $n]} {lappend missing $n; continue}
        lappend map @$n@ [dict get $values $n]
    }
    if {[llength $missing]} {
        ircap::fail deck "template placeholders without a value: [join $missing {, }]"
    }
    return [string map $map $text]
}

# Fill a named template once per row of values and join the blocks.
proc ircap::deck::fill_each {name rows} {
    set t [template $name]
    return [join [lmap r $rows {fill $t $r}] \n]
}
