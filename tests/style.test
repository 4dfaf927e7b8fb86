# style.test -- the rules of docs/DEVELOPING.md that a reader relies on,
# held by a test so that they stay true: no file in lib/ircap over 700
# lines, no proc over 80 lines unless a one-line "# long: reason" comment
# stands just above it, no bare `error`, no project cell named outside
# iocells.tcl (sky130) and iocells_sg13.tcl, and `help` lists every user command with its synopsis.
# The repository's text rules: a reference document is cited by its title
# and section, never by a number or its file name (the names are read from
# the documents' INDEX.md; without it the test fails), and no file says a
# person did what the project's code or its runs did.
source [file join [file dirname [info script]] common.tcl]

set ::libdir [file join $::repo lib ircap]
set ::libfiles [lsort [glob -directory $::libdir *.tcl]]

proc lines_of {file} {split [ircap::read_file $file] \n}

# Procs of a file longer than n lines without a "# long:" reason above
# them: {file proc length}.
proc long_procs {file n} {
    set out {}
    set lines [lines_of $file]
    set start -1
    set i 0
    foreach l $lines {
        incr i
        if {$start < 0 && [regexp {^proc (\S+)} $l -> name]} {
            set start $i
            set buf ""
            set reason [regexp {^# long: \S} [lindex $lines [expr {$i - 2}]]]
        }
        if {$start >= 0} {
            append buf $l\n
            if {[info complete $buf]} {
                set len [expr {$i - $start + 1}]
                if {$len > $n && !$reason} {lappend out [list [file tail $file] $name $len]}
                set start -1
            }
        }
    }
    return $out
}

test style-1.1 {no file in lib/ircap over 700 lines} {
    set out {}
    foreach f $::libfiles {
        set n [llength [lines_of $f]]
        if {$n > 700} {lappend out [list [file tail $f] $n]}
    }
    set out
} {}

test style-1.2 {no proc over 80 lines without a one-line reason above it} {
    set out {}
    foreach f $::libfiles {lappend out {*}[long_procs $f 80]}
    set out
} {}

test style-1.3 {the proc-length check sees a long proc, and its reason} {
    set f [file join [scratch style] long.tcl]
    set body [string repeat "    set x 1\n" 90]
    ircap::write_atomic $f "proc a {} {\n$body}\n# long: one table, read top to bottom\nproc b {} {\n$body}\n"
    long_procs $f 80
} {{long.tcl a 92}}

test style-1.4 {no bare error: every error goes through ircap::fail} {
    set out {}
    foreach f $::libfiles {
        set i 0
        foreach l [lines_of $f] {
            incr i
            if {[regexp {(^|[\[\{]\s*)error\s} [string trimleft $l]]} {lappend out "[file tail $f]:$i"}
        }
    }
    set out
} {}

test style-1.5 {the library names no project cell: they are in iocells.tcl and iocells_sg13.tcl} {
    set out {}
    foreach f $::libfiles {
        if {[file tail $f] in {iocells.tcl iocells_sg13.tcl}} continue
        if {[regexp {ircap_(io|sg13)__} [ircap::read_file $f]]} {lappend out [file tail $f]}
    }
    set out
} {}


test style-2.1 {every exported command is declared, and every declared one exported} {
    list [lsort [namespace eval ::ircap {namespace export}]] [lsort [array names ::ircap::cmd_args]]
} [list [lsort [array names ::ircap::cmd_args]] [lsort [namespace eval ::ircap {namespace export}]]]

test style-2.2 {bin/ircap run of a script calling help lists every user command with its synopsis} {
    set s [file join [scratch style] help.tcl]
    ircap::write_atomic $s "help\n"
    set out [exec [info nameofexecutable] [file join $::repo bin ircap] run $s]
    set want [lmap c [lsort [array names ::ircap::cmd_args]] {string cat $c " " $::ircap::cmd_args($c)}]
    set got [split [string trim $out] \n]
    list [expr {$got eq $want}] [llength $got] \
        [expr {[lsearch -glob $got {char_timing -cells list *}] >= 0}]
} [list 1 [array size ::ircap::cmd_args] 1]

test style-2.3 {help with a pattern, and one that matches nothing} -body {
    set ch [open |[list [info nameofexecutable] << "lappend auto_path [file join $::repo lib]; package require ircap; ircap::help char_*"]]
    set out [read $ch]; close $ch
    # one line a char_* command, however many there are
    list [expr {[llength [split [string trim $out] \n]] == [llength [lsearch -all -not [info commands ::ircap::char_*] *_body]]}] [catch {help no_such_*} msg] $msg
} -result {1 1 {help: no command matches 'no_such_*'}}

# --- the repository's text: reference documents and who did the work

# The files of folders under the repository (every file, recursively).
proc tree_files {root dirs} {
    set out {}
    set todo [lmap d $dirs {file join $root $d}]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        foreach f [lsort [glob -nocomplain -directory $d *]] {
            if {[file isdirectory $f]} {lappend todo $f} elseif {[file isfile $f]} {lappend out $f}
        }
    }
    return $out
}

# Each match of a regexp in a file's text: {file:line match}, the text
# searched whole (a phrase may break across lines).  A regexp with a
# capture group reports the group (the first), one without it the match.
proc text_hits {file text re} {
    set n [lindex [regexp -about -- $re] 0]
    set out {}
    set ms [regexp -all -indices -inline -- $re $text]
    for {set i 0} {$i < [llength $ms]} {incr i [expr {$n + 1}]} {
        lassign [lindex $ms [expr {$n > 0 ? $i + 1 : $i}]] a b
        set line [expr {[regexp -all \n [string range $text 0 $a]] + 1}]
        lappend out [list $file:$line [regsub -all {\s+} [string range $text $a $b] " "]]
    }
    return $out
}

# The reference documents' INDEX.md: its path (IRCAP_REFS_INDEX overrides,
# for a copy of the checkout that has no ../shared beside it), and
# {titles files} read from it.  A missing or empty index is an error, so a
# test that reads it fails.
proc refs_index_path {} {
    if {[info exists ::env(IRCAP_REFS_INDEX)]} {return $::env(IRCAP_REFS_INDEX)}
    return [file normalize [file join $::repo .. shared refs INDEX.md]]
}
proc refs_index {{path ""}} {
    if {$path eq ""} {set path [refs_index_path]}
    if {![file isfile $path]} {error "the reference documents' index '$path' does not exist"}
    set titles {}
    set files {}
    foreach l [split [ircap::read_file $path] \n] {
        if {[regexp {^## (.+\S)\s*$} $l -> t]} {lappend titles $t}
        if {[regexp {^File: (\S+)} $l -> f]} {lappend files $f}
    }
    if {![llength $files] || [llength $titles] != [llength $files]} {
        error "'$path' lists [llength $titles] titles and [llength $files] files: not the index of the reference documents"
    }
    return [list $titles $files]
}

# Citations of a reference document by number or by file name in a text:
# {file:line match}.  A number: a path into the documents' folder (its
# name and a slash, or the folder's path), a file name that starts with three digits and an
# underscore, a word such as thesis, paper or document before three digits
# that start with a zero, or the numbers zero to four written with three
# digits and standing alone (not inside a number such as 0.004 or 1000).
# A file name: any name INDEX.md lists, with or without its extension (the
# name without it is what is looked for, so that a name counts once).
proc ref_number_res {} {
    return [list \
        {\mrefs/} \
        {\mshared/refs\M} \
        {(?i)\m0[0-9][0-9]_[a-z]} \
        {(?i)\m(?:thesis|paper|document|doc|reference|ref)s?\.?\s+0[0-9][0-9]\M} \
        {(?:^|[^0-9A-Za-z.,+_/-])(00[0-4])(?=$|[^0-9.A-Za-z_])}]
}
proc ref_citations {file text files} {
    set out {}
    foreach re [ref_number_res] {lappend out {*}[text_hits $file $text $re]}
    foreach f $files {lappend out {*}[text_hits $file $text "***=[file rootname $f]"]}
    return [lsort -unique $out]
}

# A short form (thesis or paper, with the article) before the file has
# given a reference document's full title: {file text}.  Comment marks at
# the start of lines (#, *, //) and line breaks are read as spaces, so a
# title may break across comment lines; a title right after the short form
# gives it.
proc flat_text {text} {
    regsub -all -line {^\s*(#+|\*+|//|/\*)\s?} $text "" t
    return [regsub -all {\s+} $t " "]
}
proc short_before_title {file text titles} {
    set flat [string tolower [flat_text $text]]
    if {![regexp -indices {\mthe (?:thesis|paper)\M} $flat m]} {return {}}
    lassign $m a b
    foreach t $titles {
        set p [string first [string tolower $t] $flat]
        if {$p >= 0 && $p <= $b + 4} {return {}}
    }
    return [list [list $file [string range $flat $a [expr {$b + 30}]]]]
}

# The phrases that say a person did what the project's code or its runs
# did (a Liberty of estimates is "written as a designer's estimates"; a
# check in closed form is "solved in closed form"), and a reason that
# cites a run no committed command reproduces without saying so.
proc person_res {} {
    # between words: spaces, line breaks and the comment marks of a new line
    set _ {[\s#*/]+}
    return [list \
        "(?i)\\mhand(?:-|$_)?(?:made|written|estimates?|formula|library|typed|picked|tuned|drawn)\\M" \
        "(?i)\\mdesigner${_}hand\\M" \
        "(?i)\\mas${_}a${_}designer${_}wrote\\M" \
        "(?i)\\m(?:worked|measured|solved|computed|calculated|derived|written|made|given|typed|picked|chosen|tuned|checked|estimated|filled|drawn|counted|fitted|read)(?:${_}out|${_}off)?${_}by${_}hand\\M" \
        {(?i)\mexploratory\M}]
}
proc person_phrases {file text} {
    set out {}
    foreach re [person_res] {lappend out {*}[text_hits $file $text $re]}
    return $out
}

# Every file of the given folders through a check: {hit ...}.
proc scan_tree {dirs check args} {
    set out {}
    foreach f [tree_files $::repo $dirs] {
        set rel [string range $f [string length $::repo/] end]
        lappend out {*}[$check $rel [ircap::read_file $f] {*}$args]
    }
    return $out
}

# Planted cases are built from pieces so that this file holds no citation
# by number and no phrase of the kind it looks for.
test style-3.1 {the reference documents' index is read: every document has a title and a file} -body {
    lassign [refs_index] titles files
    list [expr {[llength $titles] > 0}] [expr {[llength $titles] == [llength $files]}]
} -result {1 1}

test style-3.2 {without the index the check fails: it never passes or skips} -body {
    list [catch {refs_index [file join [scratch style] no_such_INDEX.md]} m] [string match {*does not exist*} $m]
} -result {1 1}

test style-3.3 {no file in lib, scripts, tests, templates, docs or reports cites a reference document by number or file name} -body {
    lassign [refs_index] titles files
    scan_tree {lib scripts tests templates docs reports} ref_citations $files
} -result {}

test style-3.4 {the citation check catches a number and a file name, and passes a citation by title and section} -body {
    lassign [refs_index] titles files
    set num "de-embedded as in thesis [string cat 0 0 0], and (0[string cat 0 4] Fig. 1 b)); see [string cat ref s/] for both, in [string cat ../shared/ re fs]"
    set name "the lumped model of [lindex $files 0], and of [file rootname [lindex $files 1]]"
    set paper [string cat "the pa" per]
    set clean "$paper '[lindex $titles 3]', section II. LUMPED FIXTURE MODELLING, Fig. 1 b); 0.004 pF, 1000 points, 1e-004 s"
    list [lmap h [ref_citations num.tcl $num $files] {lindex $h 1}] \
        [llength [ref_citations name.tcl $name $files]] \
        [ref_citations clean.tcl $clean $files] [short_before_title clean.tcl $clean $titles]
} -result [list [list [string cat 0 0 0] [string cat 0 0 4] [string cat ref s/] [string cat shared/ re fs] "thesis [string cat 0 0 0]"] 2 {} {}]

test style-3.5 {a short form of a document's name comes after the file has given its full title} -body {
    lassign [refs_index] titles files
    scan_tree {lib scripts tests templates docs reports} short_before_title $titles
} -result {}

test style-3.6 {the short-form check catches a short form before any title, and passes one after it, across comment lines} -body {
    lassign [refs_index] titles files
    set t [lindex $titles 3]
    set n [string first " " $t [expr {[string length $t] / 2}]]
    set paper [string cat "the pa" per]
    set thesis [string cat "the the" sis]
    set bad "# as $paper shows (section II)\n# $paper '$t'\n"
    set good "# as $thesis\n# '[string range $t 0 [expr {$n - 1}]]\n# [string range $t [expr {$n + 1}] end]' shows\n# and $paper says"
    list [llength [short_before_title bad.tcl $bad $titles]] [short_before_title good.tcl $good $titles]
} -result {1 {}}

test style-4.1 {no file in lib, scripts, tests, templates, docs or cells says a person did what the code or its runs did} -body {
    scan_tree {lib scripts tests templates docs cells} person_phrases
} -result {}

test style-4.2 {the wording check catches each kind of phrase, across a line break, and passes the honest wording} -body {
    set bad [join [list "[string cat ha nd]-made cells" "[string cat ha nd] estimate: gate area" \
        "As a\n# designer [string cat wr ote] it" "a case worked by\n[string cat ha nd]" \
        "measured by [string cat ha nd]" "[string cat explor atory] run"] "\n"]
    set good "written as a designer's estimates, before any run; solved in closed form; (not reproduced by a committed command); ircap's handle"
    list [llength [person_phrases bad.tcl $bad]] [person_phrases good.tcl $good]
} -result {6 {}}

cleanupTests
