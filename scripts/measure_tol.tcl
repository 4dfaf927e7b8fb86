# measure_tol.tcl -- the figures the audit's tolerances (lib/ircap/findings.tcl
# `tol`) cite, read from the committed reports, so that no reason holds a
# typed figure:
#   value, asymmetry: ircap's transient method against each kit's own tables
#     on the shipped cells' extracted netlists (reports/tran_kit_agreement.txt
#     for sky130_fd_sc_hd, reports/ihp_sg13g2.txt for sg13g2_stdcell), worst
#     and where at every corner; the kit's library is taken as correct, so
#     at the corner the audits run (read from the scripts that call
#     qa_compare -liberty) a tolerance below these figures calls kit pins
#     wrong;
#   delay, transition: reports/arc_tolerance.txt's run-to-run variants and
#     off-grid interpolation, and their sum.
# A line the figures need that is missing, a failed row, or a report whose
# summary disagrees with its rows is an error: no figure from half a report.
#
# usage: bin/ircap run scripts/measure_tol.tcl ?-reports DIR?
#   prints every figure, the phrase each reason must hold (`cites`), and
#   each figure against its tolerance.  tests/findings.test sources this
#   file with ::ircap_no_main set and compares the reasons with `cites`.
if {[info commands ::ircap::fail] eq ""} {
    lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
    package require ircap
}

namespace eval ircap::tolfig {
    variable command {bin/ircap run scripts/measure_tol.tcl}
    # each kit's agreement report and the library of its shipped cells
    variable kits {
        {tran_kit_agreement.txt sky130_fd_sc_hd}
        {ihp_sg13g2.txt sg13g2_stdcell}
    }
    variable corners {tt ss ff}
}

proc ircap::tolfig::text {dir name} {
    set f [file join $dir $name]
    if {![file exists $f]} {ircap::fail measure_tol "no report '[ircap::relpath $f]'"}
    return [ircap::read_file $f]
}

# The first match of re in a report (its groups), or an error naming the
# report and the line it lacks.
proc ircap::tolfig::need {t re name what} {
    set m [regexp -inline -line -- $re $t]
    if {![llength $m]} {ircap::fail measure_tol "$name has no line $what"}
    return [lrange $m 1 end]
}

# The corners of every audit the scripts run (qa_compare -liberty ...
# -corner c), sorted unique: the corners a tolerance must not call a kit
# pin wrong at.
proc ircap::tolfig::audit_corners {{sdir ""}} {
    if {$sdir eq ""} {set sdir [file join [ircap::root] scripts]}
    set out {}
    foreach f [lsort [glob -nocomplain -directory $sdir *.tcl]] {
        foreach line [split [ircap::read_file $f] \n] {
            if {![regexp {^\s*(?:set \S+ \[)?qa_compare -liberty } $line]} continue
            if {![regexp {\s-corner\s+(\w+)} $line -> c]} {
                ircap::fail measure_tol "[file tail $f]: qa_compare -liberty without -corner: $line"
            }
            lappend out $c
        }
    }
    if {![llength $out]} {ircap::fail measure_tol "no qa_compare -liberty in $sdir"}
    return [lsort -unique $out]
}

# The rows of a kit agreement report (qa::report_text's table): dicts
# cell pin corner netlist rise fall ref_rise ref_fall err_rise err_fall
# (fF and %); a failed row is an error.
proc ircap::tolfig::kit_rows {t name} {
    set rows {}
    foreach line [split $t \n] {
        if {[regexp {^(\S+)\s+(\S+)\s+(\w+)\s+(plain|extracted)\s+ERROR} $line -> c p k v]} {
            ircap::fail measure_tol "$name: $c/$p $k $v failed: no figure from a failed row"
        }
        set re {^(\S+)\s+(\S+)\s+(\w+)\s+(plain|extracted)\s+.*?\s([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([+-][0-9.]+)%\s+([+-][0-9.]+)%$}
        if {![regexp $re $line -> c p k v r f rr rf er ef]} continue
        lappend rows [dict create cell $c pin $p corner $k netlist $v rise $r fall $f ref_rise $rr ref_fall $rf \
            err_rise $er err_fall $ef]
    }
    return $rows
}

# One kit's figures over its extracted rows, per corner: dict corner ->
# {value {pct where} asymmetry {pct where} n pins}.  Every corner must hold
# the same pins, and its summary line (pins x edges, failed 0, worst) must
# agree with the rows: a row left out of the report is missing, not absent.
proc ircap::tolfig::kit_figures {dir name} {
    variable corners
    set t [text $dir $name]
    set name [ircap::relpath [file join $dir $name]]
    set rows [kit_rows $t $name]
    set out {}
    set pins0 ""
    foreach k $corners {
        set ext [lmap r $rows {expr {[dict get $r corner] eq $k && [dict get $r netlist] eq "extracted" ? $r : [continue]}}]
        lassign [need $t "^summary $k\\s+extracted\\s+tran\\s+pins x edges\\s+(\\d+)\\s+median \\|error\\|\\s+(\[0-9.\]+)%\\s+worst\\s+(\[0-9.\]+)%\\s+failed (\\d+)" \
            $name "'summary $k extracted ...'"] n - worst failed
        if {$failed != 0} {ircap::fail measure_tol "$name: $failed failed rows at $k extracted"}
        if {$n != 2 * [llength $ext]} {
            ircap::fail measure_tol "$name: $k extracted has [llength $ext] rows, its summary counts $n pins x edges: a row is missing"
        }
        set pins [lsort [lmap r $ext {format %s/%s [dict get $r cell] [dict get $r pin]}]]
        if {$pins0 eq ""} {set pins0 $pins} elseif {$pins ne $pins0} {
            ircap::fail measure_tol "$name: the extracted pins at $k differ from those at [lindex $corners 0]"
        }
        set v {0 "" -1}
        set a {-1 ""}
        foreach r $ext {
            set where [dict get $r cell]/[dict get $r pin]
            foreach e {rise fall} {
                # ranked on the values, cited as the report prints the error
                set x [expr {abs([dict get $r $e] / [dict get $r ref_$e] - 1)}]
                if {$x > [lindex $v 2]} {set v [list [expr {abs([dict get $r err_$e])}] "$where $e" $x]}
            }
            set d [expr {100 * abs([ircap::findings::asym [dict get $r rise] [dict get $r fall]] \
                - [ircap::findings::asym [dict get $r ref_rise] [dict get $r ref_fall]])}]
            if {$d > [lindex $a 0]} {set a [list $d $where]}
        }
        if {abs([lindex $v 0] - $worst) > 0.051} {
            ircap::fail measure_tol "$name: worst of the $k extracted rows [lindex $v 0] %, its summary $worst %"
        }
        dict set out $k [dict create value [lrange $v 0 1] asymmetry $a n $n pins [llength $pins]]
    }
    return $out
}

# The table tolerances' components (reports/arc_tolerance.txt): dict
# delay|transition -> {variants {label pct ...} run pct offgrid pct sum pct
# tables NxN}; the report's run-to-run worst and sum must agree with them.
proc ircap::tolfig::arc_figures {dir} {
    set name arc_tolerance.txt
    set t [text $dir $name]
    set name [ircap::relpath [file join $dir $name]]
    set num {([0-9.]+)%\s+([0-9.]+)%}
    set out {}
    foreach lab {{another deck} {half the time step}} {
        lassign [need $t "^$lab\\M.*?\\s$num" $name "'$lab ...'"] d tr
        dict set out delay variants $lab $d
        dict set out transition variants $lab $tr
    }
    foreach {key lab} {run {run-to-run, worst} offgrid {off-grid interpolation, worst} sum {sum}} {
        lassign [need $t "^$lab\\s+$num" $name "'$lab ...'"] d tr
        dict set out delay $key $d
        dict set out transition $key $tr
    }
    lassign [need $t {^off-grid interpolation, worst.*\((?:[^,]*), (\d+x\d+) tables} $name "'off-grid interpolation, worst ... NxN tables'"] nn
    foreach kind {delay transition} {
        set f [dict get $out $kind]
        set run [tcl::mathfunc::max {*}[dict values [dict get $f variants]]]
        if {abs($run - [dict get $f run]) > 0.0015 || abs([dict get $f run] + [dict get $f offgrid] - [dict get $f sum]) > 0.0015} {
            ircap::fail measure_tol "$name: $kind run-to-run worst or sum disagrees with its components"
        }
        dict set out $kind tables $nn
    }
    return $out
}

# Every figure: dict value|asymmetry -> {library {corner {pct where}}},
# delay/transition (arc_figures), audit (corners).
proc ircap::tolfig::figures {{dir ""} {sdir ""}} {
    variable kits
    if {$dir eq ""} {set dir [file join [ircap::root] reports]}
    set out [dict create audit [audit_corners $sdir]]
    foreach k $kits {
        lassign $k file lib
        dict for {c f} [kit_figures $dir $file] {
            dict set out value $lib $c [dict get $f value]
            dict set out asymmetry $lib $c [dict get $f asymmetry]
        }
    }
    set arcs [arc_figures $dir]
    dict set out delay [dict get $arcs delay]
    dict set out transition [dict get $arcs transition]
    return $out
}

# The phrase each reason must hold, made from the figures: dict name ->
# text.  A pin tolerance cites each kit at the audits' corners and says
# whether the figure lies above the tolerance's value.
proc ircap::tolfig::cites {{fig ""}} {
    variable command
    if {$fig eq ""} {set fig [figures]}
    set out {}
    set cs [dict get $fig audit]
    foreach {name what} {value {worst |ircap - kit| of rise or fall}
            asymmetry {worst |(r-f)/mean ircap - (r-f)/mean kit|}} {
        set each {}
        set above {}
        dict for {lib byc} [dict get $fig $name] {
            foreach c $cs {
                if {![dict exists $byc $c]} {ircap::fail measure_tol "no $name figure of $lib at $c, a corner the audits run"}
                lassign [dict get $byc $c] pct where
                lappend each [format "%s %s %.1f %% (%s)" $lib $c $pct $where]
                if {$pct > 100 * [ircap::findings::tol $name] && $lib ni $above} {lappend above $lib}
            }
        }
        set verdict [expr {[llength $above] ? "above this value: [join $above {, }]" : "within this value"}]
        dict set out $name "$what, shipped cells, extracted netlists, at [join $cs /] (the corner of every audit in scripts/): [join $each {, }]; $verdict ($command)"
    }
    foreach kind {delay transition} {
        set f [dict get $fig $kind]
        set vs [join [lmap {l v} [dict get $f variants] {format "%s %.2f %%" $l $v}] ", "]
        set sum [dict get $f sum]
        set up [expr {ceil($sum / 0.5 - 1e-9) * 0.5}]
        set verdict [expr {$sum > 100 * [ircap::findings::tol $kind] ? "above this value" : "within this value"}]
        dict set out $kind [format "run-to-run %.2f %% (the worst of %s) + off-grid interpolation %.2f %% of ircap's %s tables = %.2f %%, rounded up to 0.5 %%: %.1f %%; %s (reports/arc_tolerance.txt; %s)" \
            [dict get $f run] $vs [dict get $f offgrid] [dict get $f tables] $sum $up $verdict $command]
    }
    return $out
}

# The reasons that do not hold today's phrase, or hold a measured figure
# beside it that the phrase does not (a decimal with a unit: typed, so
# stale sooner or later): {{name why} ...}.  reason: a command prefix
# giving a tolerance's reason (ircap::findings::tol_reason).
proc ircap::tolfig::stale {cites {reason ircap::findings::tol_reason}} {
    set out {}
    dict for {name p} $cites {
        set r [{*}$reason $name]
        set at [string first $p $r]
        if {$at < 0} {
            lappend out [list $name "the reason does not hold today's figures: $p"]
            continue
        }
        set rest [string replace $r $at [expr {$at + [string length $p] - 1}]]
        set typed [regexp -all -inline {[0-9]+\.[0-9]+ ?(?:%|ps|ns|aF|fF|pF)} $rest]
        if {[llength $typed]} {lappend out [list $name "figures beside the measured phrase: [join $typed {, }]"]}
    }
    return $out
}

# The figures as a text: each kit at every corner, the tables' components,
# then each phrase and its reason's state.
proc ircap::tolfig::report {{dir ""}} {
    variable command
    set fig [figures $dir]
    set out "the figures of the audit's tolerances (lib/ircap/findings.tcl tol), read from the committed reports\n"
    append out "($command); the audits run at: [join [dict get $fig audit] {, }]\n\n"
    foreach name {value asymmetry} {
        append out "$name ([format %g [ircap::findings::tol $name]]), shipped cells, extracted netlists:\n"
        dict for {lib byc} [dict get $fig $name] {
            dict for {c v} $byc {append out [format "  %-16s %-3s %5.1f %%  %s\n" $lib $c {*}$v]}
        }
    }
    foreach kind {delay transition} {
        set f [dict get $fig $kind]
        append out "$kind ([format %g [ircap::findings::tol $kind]]): "
        append out [join [lmap {l v} [dict get $f variants] {format "%s %.3f %%" $l $v}] ", "]
        append out [format "; run-to-run %.3f %% + off-grid %.3f %% (%s) = %.3f %%\n" [dict get $f run] [dict get $f offgrid] \
            [dict get $f tables] [dict get $f sum]]
    }
    set cs [cites $fig]
    set bad [stale $cs]
    append out "\nthe phrase each reason holds (lib/ircap/findings.tcl tol):\n"
    dict for {name p} $cs {append out "  $name: $p\n"}
    append out "stale reasons: [llength $bad]\n"
    foreach b $bad {append out "  STALE [lindex $b 0]: [lindex $b 1]\n"}
    return $out
}

# tests set ::ircap_no_main and call the procs
if {![info exists ::ircap_no_main]} {
    set dir ""
    if {[lindex $argv 0] eq "-reports"} {set dir [lindex $argv 1]}
    puts -nonewline [ircap::tolfig::report $dir]
    # a stale reason is a failed run, for a script or CI that calls this
    set bad [ircap::tolfig::stale [ircap::tolfig::cites [ircap::tolfig::figures $dir]]]
    if {[llength $bad]} {ircap::fail measure_tol "[llength $bad] reasons of lib/ircap/findings.tcl tol do not hold today's figures"}
}
