# models.tcl -- the model subset of a deck: from a kit's corner section,
# the parameters it sets and only the devices the deck instantiates.
#
# Why: ngspice spends most of a standard-cell run parsing the whole corner
# section (every device family of the kit), of which a cell uses two or
# three devices (docs/SPEED.md; bench/speed.tcl measures it).
#
# How: the section is walked once per kit, file and section, following
# .include and .lib nesting, into an ordered list of top-level statements:
#   device  a .subckt ... .ends block or a .model card (with its '+' lines)
#           that defines a name; a binned card NAME.N also defines NAME
#   global  everything else that is not a comment (.param, .option, ...)
# Each device records the other device names its text mentions, so a
# subckt brings the models it instantiates.  The index is cached under
# build/models, keyed by the model set, every visited file's size and
# mtime (two model sets never share an index or a subset file).
#
# A deck's subset is its instantiated devices (X subckts, M/D/Q/J models,
# R/C/L model names) closed under those mentions, written in the section's
# own order to one file under build/models.  A device the index cannot
# place is an error naming it: the subset is never silently incomplete.
# Of the globals, every statement that is not a .param is kept, and the
# .param statements that define a name the kept text mentions (the kept
# devices as written, the deck and its netlists, the kept globals), closed
# under the mentions of the .param statements kept: sky130A's binned set
# holds a 3,019-line .param block of metal-capacitance values no
# transistor card names, which alone took ngspice 1.6 s a process to read
# (docs/SPEED.md).  A section with .if blocks among its globals keeps them
# all (which names a branch defines is not known until ngspice runs it).
#
# Binned cards (NAME.N with lmin/lmax/wmin/wmax inside a subckt) no
# instance size selects are dropped, and an instance size no card covers
# is an error naming the device, W and L.  Sizes reach a device through
# the wrapper subckts that instantiate it (sky130's special_nfet_01v8
# passes its l, w and nf to nfet_01v8): models_bins.tcl.

namespace eval ircap::models {
    variable index   ;# key "file section" -> index dict, in memory
    array set index {}
    # bump when the cached index's shape or its reading changes (3: a scale
    # that does not parse is an error, no longer 1; 5: the .param names,
    # the names a subckt's included files mention)
    variable format 5
}

# --- reading the kit's section

# Logical lines of a text: {text raw}, text with '+' continuation lines
# joined, raw the original lines kept for writing back.
proc ircap::models::logical_lines {text} {
    set out {}
    set cur ""
    set raw {}
    set held {}   ;# comment and blank lines that may sit inside a card
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$)} $line]} {
            lappend held $line
            continue
        }
        if {[regexp {^\s*\+} $line] && $raw ne {}} {
            # ngspice lets comment lines sit between a card's '+' lines
            append cur " [string range [string trimleft $line] 1 end]"
            lappend raw {*}$held $line
            set held {}
            continue
        }
        if {$raw ne {}} {lappend out [list $cur [join $raw \n]]}
        set held {}
        set cur $line
        set raw [list $line]
    }
    if {$raw ne {}} {lappend out [list $cur [join $raw \n]]}
    return $out
}

# A path named by an .include/.lib card: relative to the including file's
# folder, else along the search path (ngspice's sourcepath).
proc ircap::models::resolve {name from search} {
    set name [string trim $name "\"'"]
    set name [string map [list \$PDK_ROOT [ircap::kit::pdk_root]] $name]
    if {[file pathtype $name] eq "absolute"} {
        if {[file exists $name]} {return [file normalize $name]}
    } else {
        foreach d [list [file dirname $from] {*}$search] {
            set p [file join $d $name]
            if {[file exists $p]} {return [file normalize $p]}
        }
    }
    ircap::fail kit "$from: cannot include '$name': no such file"
}

# With the whole section (set_kit -models full) no index is built, so a
# model file without the corner's section would reach ngspice, whose message
# differs from the subset's: the same check and error here, before the run.
# Each {file section} is read once a session.
proc ircap::models::check_sections {text info} {
    variable sections_seen
    set libs [lmap m [dict get $info models] {file normalize $m}]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} $line -> f sec]} continue
        set f [file normalize $f]
        if {$f ni $libs || [info exists sections_seen([list $f $sec])]} continue
        set found 0
        foreach l [logical_lines [ircap::read_file $f]] {
            if {[regexp -nocase {^\.lib\s+(\S+)\s*$} [string trim [lindex $l 0]] -> s2] && [string equal -nocase $s2 $sec]} {
                set found 1
                break
            }
        }
        if {!$found} {ircap::fail kit "$f: no section '.lib $sec'"}
        set sections_seen([list $f $sec]) 1
    }
}

# The lines of `section` in a .lib file (between `.lib section` and `.endl`).
proc ircap::models::section_lines {file section} {
    set out {}
    set in 0
    set found 0
    foreach l [logical_lines [ircap::read_file $file]] {
        set t [string trim [lindex $l 0]]
        if {!$in} {
            if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $t -> s] && [string equal -nocase $s $section]} {
                set in 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl\M} $t]} break
        lappend out $l
    }
    if {!$found} {ircap::fail kit "$file: no section '.lib $section'"}
    return $out
}

# Walk logical lines into statements; appends to the caller's `stmts` and
# records every visited file in `files`.
proc ircap::models::walk {lines from search stmts_var files_var section} {
    upvar 1 $stmts_var stmts
    upvar 1 $files_var files
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $lines $i] t raw
        set t [string trim $t]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $t]
        set card [string tolower [lindex $words 0]]
        switch -- $card {
            .include - .inc {
                set f [resolve [lindex $words 1] $from $search]
                dict set files $f [file_key $f]
                walk [logical_lines [ircap::read_file $f]] $f $search stmts files $section
            }
            .lib {
                if {[llength $words] >= 3} {
                    set f [resolve [lindex $words 1] $from $search]
                    dict set files $f [file_key $f]
                    walk [section_lines $f [lindex $words 2]] $f $search stmts files [lindex $words 2]
                } else {
                    # a section definition in a file included whole: not
                    # selected, so skipped to its .endl
                    while {$i + 1 < $n && ![regexp -nocase {^\s*\.endl\M} [lindex $lines [incr i] 0]]} {}
                }
            }
            .subckt {
                set name [string tolower [lindex $words 1]]
                set body [list $raw]
                set depth 1
                while {$depth > 0 && $i + 1 < $n} {
                    lassign [lindex $lines [incr i]] bt braw
                    lappend body $braw
                    if {[regexp -nocase {^\s*\.subckt\M} $bt]} {incr depth}
                    if {[regexp -nocase {^\s*\.ends\M} $bt]} {incr depth -1}
                }
                set body [join $body \n]
                lappend stmts [list device $name $body [body_includes $body $from $search files]]
            }
            .model {
                lappend stmts [list device [string tolower [lindex $words 1]] $raw]
            }
            .endl - .end {}
            default {
                # read here, where the file is known, so that a scale that
                # does not parse names its file and section
                scale_of $t $from $section
                lappend stmts [list global "" $raw]
            }
        }
    }
}

# The value of a statement's .option scale (SI), "" when it sets none.  A
# value that is not a positive finite SPICE number is an error naming the
# file, the section and the value: instance sizes are scaled by it before
# ngspice picks a bin, so a scale taken as 1 would keep the wrong bins.
proc ircap::models::scale_of {t from section} {
    if {![regexp -nocase {^\s*\.options?\M.*\mscale\s*=\s*(\S+)} $t -> v]} {return ""}
    # (units::user_value: "" for a word, 1.2.3, 1u0x, NaN or Inf)
    set x [ircap::units::user_value $v]
    if {$x eq "" || $x <= 0} {
        ircap::fail kit "$from, section '$section': .option scale '$v' is not a positive SPICE number (in '[string trim $t]')"
    }
    return $x
}

# The names the files a subckt's body includes mention (SG13G2's MOS
# subckts include their model cards, whose parameters the section sets),
# to any depth; each file read is recorded in the caller's `files`.
proc ircap::models::body_includes {body from search files_var {seen {}}} {
    upvar 1 $files_var files
    set out {}
    foreach l [logical_lines $body] {
        set w [regexp -all -inline {\S+} [string trim [lindex $l 0]]]
        set card [string tolower [lindex $w 0]]
        if {$card ni {.include .inc .lib} || [llength $w] < 2 || ($card eq ".lib" && [llength $w] < 3)} continue
        set f [resolve [lindex $w 1] $from $search]
        if {[dict exists $seen $f]} continue
        dict set seen $f 1
        dict set files $f [file_key $f]
        if {$card eq ".lib"} {
            set t [join [lmap x [section_lines $f [lindex $w 2]] {lindex $x 1}] \n]
        } else {
            set t [ircap::read_file $f]
        }
        foreach x [words $t] {dict set out $x 1}
        foreach x [body_includes $t $f $search files $seen] {dict set out $x 1}
    }
    return [dict keys $out]
}

proc ircap::models::file_key {f} {
    return [list [file size $f] [file mtime $f]]
}

# Names a device's text mentions (candidates for other devices).
proc ircap::models::words {text} {
    set out {}
    foreach w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_.]*} $text] {
        dict set out [string tolower $w] 1
    }
    return [dict keys $out]
}

# Build the index of one section: {format files stmts defs deps scale}
# and the .param index (param_index)
#   stmts: {kind name text} a statement; a device adds the names the files
#          its text includes mention (body_includes)
#   defs: device name -> list of statement numbers that define it
#   deps: statement number -> device names its text (and its included
#         files) mention
proc ircap::models::build {file section search} {
    variable format
    set stmts {}
    set files [dict create [file normalize $file] [file_key $file]]
    walk [section_lines $file $section] $file $search stmts files $section
    set defs {}
    set k 0
    foreach s $stmts {
        lassign $s kind name
        if {$kind eq "device"} {
            dict lappend defs $name $k
            # a binned model card NAME.N answers to NAME
            if {[regexp {^(.+)\.[0-9]+$} $name -> base]} {dict lappend defs $base $k}
        }
        incr k
    }
    set deps {}
    set k 0
    foreach s $stmts {
        lassign $s kind name text inc
        if {$kind eq "device"} {
            set d {}
            foreach w [lsort -unique [concat [words $text] $inc]] {
                if {$w ne $name && [dict exists $defs $w]} {lappend d $w}
            }
            dict set deps $k $d
        }
        incr k
    }
    # the section's .option scale (walk refused one that does not parse):
    # instance sizes are scaled by it before ngspice picks a bin
    set scale 1.0
    foreach st $stmts {
        lassign $st kind name text
        if {$kind ne "global"} continue
        set s [scale_of [lindex [logical_lines $text] 0 0] $file $section]
        if {$s ne ""} {set scale $s}
    }
    return [dict merge [dict create format $format files $files stmts $stmts defs $defs deps $deps scale $scale] \
        [param_index $stmts]]
}

# The .param statements of a section's globals (param_index):
#   pdefs     parameter name -> statement numbers of the .param statements
#             that define it
#   pmentions statement number -> the parameter names it mentions (for
#             each .param statement that pdefs lists)
#   always    parameter names the globals always kept mention
#   prune     0 when the globals hold an .if block (every global is kept)
# A .param statement whose names cannot be read is always kept.
proc ircap::models::param_index {stmts} {
    set pdefs {}
    set prune 1
    set k 0
    foreach st $stmts {
        lassign $st kind name text
        if {$kind eq "global"} {
            set t [lindex [logical_lines $text] 0 0]
            if {[regexp -nocase {^\s*\.(if|elseif|else|endif)\M} $t]} {set prune 0}
            if {[regexp -nocase {^\s*\.param\M} $t]} {
                foreach n [param_names $t] {dict lappend pdefs $n $k}
            }
        }
        incr k
    }
    set pmentions {}
    set always {}
    set k 0
    foreach st $stmts {
        lassign $st kind name text
        if {$kind eq "global"} {
            set m [param_mentions $text $pdefs]
            if {[param_stmt $k $pdefs $text]} {
                dict set pmentions $k $m
            } else {
                foreach n $m {dict set always $n 1}
            }
        }
        incr k
    }
    return [dict create pdefs $pdefs pmentions $pmentions always [dict keys $always] prune $prune]
}

# Is statement k a .param statement that defines a name (one pdefs lists)?
proc ircap::models::param_stmt {k pdefs text} {
    if {![regexp -nocase {^\s*\.param\M} $text]} {return 0}
    foreach n [param_names [lindex [logical_lines $text] 0 0]] {
        if {$k in [dict get $pdefs $n]} {return 1}
    }
    return 0
}

# The names a .param statement (its logical text) defines: each word just
# before an '=' outside braces, quotes and parentheses (which hold values).
# Reading too many names only keeps a statement more often.
proc ircap::models::param_names {t} {
    regsub -nocase {^\s*\.param\M} $t "" t
    foreach re {{\{[^{}]*\}} {\([^()]*\)}} {
        while {[regsub -all $re $t " " t]} {}
    }
    regsub -all {'[^']*'|"[^"]*"} $t " " t
    set out {}
    foreach {- n} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_.]*)\s*=(?!=)} $t] {
        dict set out [string tolower $n] 1
    }
    return [dict keys $out]
}

# The parameter names (keys of pdefs) a text mentions.
proc ircap::models::param_mentions {text pdefs} {
    set out {}
    foreach w [words $text] {
        if {[dict exists $pdefs $w]} {lappend out $w}
    }
    return $out
}

# The .param statements to keep: those defining a name in `mentioned`,
# closed under their own mentions; a dict statement number -> 1.
proc ircap::models::param_closure {ix mentioned} {
    set pdefs [dict get $ix pdefs]
    set pm [dict get $ix pmentions]
    set keep {}
    set seen {}
    set todo [concat $mentioned [dict get $ix always]]
    while {[llength $todo]} {
        set n [lindex $todo end]
        set todo [lrange $todo 0 end-1]
        if {[dict exists $seen $n] || ![dict exists $pdefs $n]} continue
        dict set seen $n 1
        foreach k [dict get $pdefs $n] {
            if {[dict exists $keep $k]} continue
            dict set keep $k 1
            lappend todo {*}[dict get $pm $k]
        }
    }
    return $keep
}

# The index of a section, from memory, the cache file, or built anew.
proc ircap::models::get_index {file section search {set ""}} {
    variable index
    variable format
    set file [file normalize $file]
    set key [list $set $file $section]
    if {[info exists index($key)] && [fresh $index($key)]} {return $index($key)}
    set cache [cache_file $file $section $set]
    if {[file exists $cache]} {
        if {![catch {ircap::read_file $cache} text] && [dict exists $text format]
            && [dict get $text format] == $format && [fresh $text]} {
            set index($key) $text
            return $text
        }
    }
    ircap::progress "models: indexing [ircap::relpath $file] section $section (once; cached under [ircap::relpath [file dirname $cache]])"
    set ix [build $file $section $search]
    ircap::write_atomic $cache $ix
    set index($key) $ix
    return $ix
}

# Every file the index read is unchanged.
proc ircap::models::fresh {ix} {
    dict for {f k} [dict get $ix files] {
        if {![file exists $f] || [file_key $f] ne $k} {return 0}
    }
    return 1
}

# A cache file's name: the model set (when known), the library, the
# section and a tag of the library's path.
proc ircap::models::cache_file {file section {set ""} {ext index}} {
    set tag [format %08x [zlib crc32 $file]]
    return [ircap::build_dir models [set_prefix $set][file rootname [file tail $file]]-$section-$tag.$ext]
}
proc ircap::models::set_prefix {set} {expr {$set eq "" ? "" : "$set-"}}

# --- what a deck instantiates

# Devices a deck instantiates and the names it defines itself, from its
# text and every file it includes that exists (netlists beside the deck):
# {devices sizes words}, sizes a dict device -> list of {l w nf} as the
# instance lines give them ("?" for a device with an instance whose size
# is not a plain number: its bins are all kept), words every name the
# texts mention (a deck may use a kit parameter).
proc ircap::models::scan {text dir} {
    set mentioned {}
    set used {}
    set sizes {}
    set defined {}
    set seen {}
    set queue [list $text]
    while {[llength $queue]} {
        set t [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach w [words $t] {dict set mentioned $w 1}
        set control 0
        foreach l [logical_lines $t] {
            set line [string trim [lindex $l 0]]
            # a .control block holds commands, not elements
            if {[regexp -nocase {^\.control\M} $line]} {set control 1; continue}
            if {[regexp -nocase {^\.endc\M} $line]} {set control 0; continue}
            if {$control} continue
            regsub -all {\s*=\s*} $line = line
            set w [regexp -all -inline {\S+} $line]
            set c [string tolower [string index $line 0]]
            if {[regexp -nocase {^\.(include|inc)$} [lindex $w 0]]} {
                set f [string trim [lindex $w 1] "\"'"]
                if {[file pathtype $f] ne "absolute"} {set f [file join $dir $f]}
                if {[file exists $f] && ![dict exists $seen $f]} {
                    dict set seen $f 1
                    lappend queue [ircap::read_file $f]
                }
                continue
            }
            if {[regexp -nocase {^\.(subckt|model)$} [lindex $w 0]]} {
                dict set defined [string tolower [lindex $w 1]] 1
                continue
            }
            set pos [lsearch -all -inline -not -glob [lrange $w 1 end] *=*]
            switch -- $c {
                x - m - d - q - j {set name [lindex $pos end]}
                r - c - l {set name [lindex $pos 2]}
                default {continue}
            }
            if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} continue
            set name [string tolower $name]
            dict set used $name 1
            if {$c in {x m}} {dict lappend sizes $name [instance_size $w]}
        }
    }
    set out {}
    foreach n [dict keys $used] {
        if {![dict exists $defined $n]} {lappend out $n}
    }
    return [list [lsort $out] $sizes [dict keys $mentioned]]
}

proc ircap::models::instantiated {text dir} {
    return [lindex [scan $text $dir] 0]
}

# --- the subset

# Statement numbers a set of devices needs, closed under mentions.
# Unplaced devices are returned in `missing_var`.
proc ircap::models::closure {ix devices missing_var} {
    upvar 1 $missing_var missing
    set missing {}
    set defs [dict get $ix defs]
    set deps [dict get $ix deps]
    set need {}
    set todo $devices
    set done {}
    while {[llength $todo]} {
        set d [lindex $todo 0]
        set todo [lrange $todo 1 end]
        if {[dict exists $done $d]} continue
        dict set done $d 1
        if {![dict exists $defs $d]} {lappend missing $d; continue}
        foreach k [dict get $defs $d] {
            dict set need $k 1
            lappend todo {*}[dict get $deps $k]
        }
    }
    return [lsort -integer [dict keys $need]]
}

# Write (once) the subset file of a section for the statements `need`
# (numbers from its index); its path.  sizes: device -> instance sizes
# (wrappers' included: sizes_through), via: device -> the wrappers its
# sizes came through, mentioned: the names the deck and its netlists
# mention; all: the whole section (every .param statement kept).
proc ircap::models::subset_file {file section ix need devices sizes info {via {}} {mentioned {}} {all 0}} {
    set patch [ircap::kitfix::patches_models $info]
    set set [expr {[dict exists $info model_set] ? [dict get $info model_set] : ""}]
    set pdefs [dict get $ix pdefs]
    set deckp [lsort [lmap w $mentioned {expr {[dict exists $pdefs $w] ? $w : [continue]}}]]
    set tag [format %08x [zlib crc32 "[dict get $ix files] $need [lsort -stride 2 $sizes] $patch $deckp $all"]]
    set out [ircap::build_dir models [set_prefix $set][file rootname [file tail $file]]-$section-$tag.spice]
    if {[file exists $out]} {return $out}
    # the devices as written: their bins pruned, the kit's repairs made
    set stmts [dict get $ix stmts]
    set dev {}
    set incm {}
    foreach k $need {
        lassign [lindex $stmts $k] kind name body inc
        if {$kind ne "device"} continue
        lappend incm {*}$inc
        set sz [expr {[dict exists $sizes $name] ? [dict get $sizes $name] : "?"}]
        set vw [expr {[dict exists $via $name] ? [dict get $via $name] : {}}]
        dict set dev $k [ircap::kitfix::patch [prune_bins $body $sz [dict get $ix scale] $vw] $info]
    }
    # the .param statements the kept text names, closed under theirs
    set pm [dict get $ix pmentions]
    set pruning [expr {!$all && [dict get $ix prune]}]
    if {$pruning} {
        set m [concat $deckp [lmap w $incm {expr {[dict exists $pdefs $w] ? $w : [continue]}}]]
        dict for {k t} $dev {lappend m {*}[param_mentions $t $pdefs]}
        set keepp [param_closure $ix $m]
    }
    set text ""
    set np 0
    set kept 0
    set k 0
    foreach st $stmts {
        lassign $st kind name body
        if {$kind eq "global"} {
            if {[dict exists $pm $k]} {
                incr np
                if {$pruning && ![dict exists $keepp $k]} {incr k; continue}
                incr kept
            }
            append text $body \n
        } elseif {[dict exists $dev $k]} {
            append text [dict get $dev $k] \n
        }
        incr k
    }
    set head "* ircap model subset of .lib \"[ircap::relpath $file]\" $section"
    if {$set ne ""} {append head " (model set $set)"}
    append head "\n* for devices: [join $devices {, }]\n"
    append head "* written from the kit's own files by ircap (lib/ircap/models.tcl): the\n"
    append head "* devices used; $kept of the section's $np .param statements (those the kept\n"
    append head "* text and the deck name, closed under their own mentions); every statement\n"
    append head "* that is neither a device nor a .param\n"
    ircap::write_atomic $out $head$text
    return $out
}

# Rewrite a deck's `.lib "FILE" SECTION` lines (those of the corner's model
# files) into the subsets the deck needs; other lines are untouched.  A
# device that is neither defined in the deck nor in any of those sections
# is an error naming it.  all: every statement of each section is kept (the
# whole section, as -models full, written out so that a library's kit
# repairs apply to it: kitfix.tcl).
proc ircap::models::subset_deck {text dir info {all 0}} {
    set libs [lmap m [dict get $info models] {file normalize $m}]
    set search [expr {[dict exists $info sourcepath] ? [dict get $info sourcepath] : {}}]
    set set [expr {[dict exists $info model_set] ? [dict get $info model_set] : ""}]
    lassign [scan $text $dir] devices sizes mentioned
    set lines [split $text \n]
    set found {}
    set placed {}
    set i 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} $line -> f sec]
            && [file normalize $f] in $libs} {
            set ix [get_index $f $sec $search $set]
            set need [closure $ix $devices missing]
            if {$all} {
                set need {}
                for {set k 0} {$k < [llength [dict get $ix stmts]]} {incr k} {lappend need $k}
            }
            foreach d $devices {if {$d ni $missing} {dict set placed $d 1}}
            lappend found $i $f $sec $ix $need
        }
        incr i
    }
    if {![llength $found]} {return $text}
    set unplaced [lmap d $devices {expr {[dict exists $placed $d] ? [continue] : $d}}]
    if {[llength $unplaced] && !$all} {
        set where [join [lmap {i f sec ix need} $found {string cat [ircap::relpath $f] " " $sec}] ", "]
        ircap::fail kit "device[expr {[llength $unplaced] > 1 ? "s" : ""}] [join $unplaced {, }] not defined in the deck nor in the kit's .lib $where (set_kit -models full loads the whole section)"
    }
    foreach {i f sec ix need} $found {
        lassign [sizes_through $ix $need $sizes] sz via
        set sub [subset_file $f $sec $ix $need $devices $sz $info $via $mentioned $all]
        lset lines $i [join [list "* [lindex $lines $i]" \
            "* (ircap: only the devices this deck uses; set_kit -models full for the whole section)" \
            ".include \"$sub\""] \n]
    }
    return [join $lines \n]
}
