# arcreport.tcl -- the arc part of the findings report (per table: worst
# and median error against ircap at the library's own points, the causes
# with their evidence, a histogram per table kind) and the corrected
# timing groups: each wrong table replaced by ircap's values at the
# library's own index, each wrong timing_sense by the measured one, every
# change marked.

namespace eval ircap::arcreport {}

proc ircap::arcreport::arc_name {f} {
    set ty [string map {three_state_ ts_ combinational comb} [dict get $f type]]
    return "[dict get $f pin]->[dict get $f out] $ty"
}

# The arc section of the findings report.
proc ircap::arcreport::text {found} {
    set out "\ntiming arcs: every table of the library's timing groups against ircap simulated at the table's own\n"
    append out "index points (never interpolated); err = (library - ircap) / |ircap|.  A table is wrong when its worst\n"
    append out "point lies beyond the tolerance of its kind (delay, transition above); causes are named each by its own\n"
    append out "signature (lib/ircap/arcjudge.tcl), most likely first.\n"
    append out [format "%-18s %-18s %-16s %4s %9s %9s | %s\n" cell arc table pts worst median cause]
    set n 0; set nwrong 0; set nsense 0; set nerr 0
    set counts {}
    set by {}
    foreach f $found {
        set arc [arc_name $f]
        if {[string match "not measured*" [dict get $f status]]} {
            append out [format "%-18s %-18s %s\n" [dict get $f cell] $arc [dict get $f status]]
            continue
        }
        set ok [expr {[dict get $f sense_wrong] ? "WRONG (timing_sense)" : "ok"}]
        append out [format "%-18s %-18s %-16s library %s, measured %s: %s\n" [dict get $f cell] $arc timing_sense \
            [dict get $f lib_sense] [dict get $f meas_sense] $ok]
        if {[dict get $f sense_wrong]} {incr nsense; dict incr counts timing_sense}
        dict for {tn t} [dict get $f tables] {
            incr n
            if {[dict get $t status] ne "ok"} {
                incr nerr
                append out [format "%-18s %-18s %-16s ERROR: %s\n" [dict get $f cell] $arc $tn [dict get $t message]]
                continue
            }
            foreach e [dict get $t errs] {dict lappend by $tn $e}
            set cs [lmap c [dict get $t causes] {lindex $c 0}]
            append out [format "%-18s %-18s %-16s %4d %9s %9s | %s\n" [dict get $f cell] $arc $tn [llength [dict get $t errs]] \
                [ircap::arcjudge::pct [dict get $t worst]] [format "%.1f %%" [expr {100 * [dict get $t median]}]] \
                [expr {[dict get $t wrong] ? [join $cs ", "] : "ok"}]]
            if {![dict get $t wrong]} continue
            incr nwrong
            foreach c [dict get $t causes] {
                append out "    [lindex $c 0]: [lindex $c 1]\n"
                dict incr counts [lindex $c 0]
            }
        }
    }
    append out "\narc summary: [llength $found] arcs, $n tables, $nwrong wrong tables, $nsense wrong timing_sense, $nerr not measured"
    dict for {c k} $counts {append out "; $c $k"}
    append out "\n"
    foreach tn $ircap::arcfind::tables {
        if {![dict exists $by $tn]} continue
        set es [dict get $by $tn]
        set tv [ircap::arcjudge::tol $tn]
        append out [format "\nhistogram of %s, library against ircap (%d points; median |err| %.1f %%, worst %s):\n" $tn [llength $es] \
            [expr {100 * [ircap::median [lmap e $es {expr {abs($e)}}]]}] [ircap::arcjudge::pct [lindex [lsort -real -command {apply {{a b} {
                expr {abs($a) < abs($b) ? 1 : abs($a) > abs($b) ? -1 : 0}}}} $es] 0]]]
        append out [ircap::findings::histogram $es [list -1e9 -0.5 -0.2 -$tv $tv 0.2 0.5 1.0 1e9]]
    }
    return $out
}

# ---------------------------------------------------------------- corrected text

# Edits {start end replacement} of the user's library text for the wrong
# arcs: offsets into text (the library as read), found by scanning the
# text with its comments blanked.
proc ircap::arcreport::edits {text libfile found u} {
    set bl [ircap::liberty::blank_comments $text]
    set edits {}
    foreach f $found {
        # a wrong arc is corrected; one not measured (whole or a table) is marked
        if {![dict get $f wrong] && [dict get $f status] eq "ok"} continue
        lassign [ircap::findings::pin_span $bl [dict get $f cell] [dict get $f out] $libfile] ps pe
        lassign [group_span $bl $ps $pe {timing\s*\(\s*\)} [dict get $f group]] gs ge
        if {$gs < 0} {ircap::fail write_liberty "$libfile: timing group [dict get $f group] of [dict get $f cell]/[dict get $f out] not found"}
        if {[string match "not measured*" [dict get $f status]]} {
            # an arc of a kind ircap does not time: said so, left as written
            set ob [string first "\{" $bl $gs]
            lappend edits [list [expr {$ob + 1}] $ob "\n                /* ircap: not checked, left as written: [ircap::findings::comment_safe [dict get $f status]] */"]
            continue
        }
        dict for {tn t} [dict get $f tables] {
            if {[dict get $t status] ne "ok"} {
                # a table whose runs failed: left as written, and said so
                lassign [group_span $bl [expr {$gs + 1}] $ge "$tn\\s*\\(\[^)\]*\\)" 1] ts te
                if {$ts >= 0} {
                    lappend edits [list $ts [expr {$ts - 1}] "/* ircap: not checked, left as written: not measured: [ircap::findings::comment_safe [dict get $t message]] */ "]
                }
                continue
            }
            if {![dict get $t wrong]} continue
            lassign [group_span $bl [expr {$gs + 1}] $ge "$tn\\s*\\(\[^)\]*\\)" 1] ts te
            if {$ts < 0} {ircap::fail write_liberty "$libfile: no $tn in timing group [dict get $f group] of [dict get $f cell]/[dict get $f out]"}
            set ls [string last \n $bl $ts]
            set ind [string range $text [expr {$ls + 1}] [expr {$ts - 1}]]
            if {[string trim $ind] ne ""} {set ind "                "}
            lappend edits [list $ts $te [table_text $tn $t $u $ind]]
        }
        if {[dict get $f sense_wrong]} {
            set body [string range $bl $gs $ge]
            set new "timing_sense : \"[dict get $f meas_sense]\"; /* ircap: was [expr {[dict get $f lib_sense] eq "" ? "absent" : [dict get $f lib_sense]}], measured [dict get $f meas_sense] */"
            if {[regexp -indices {timing_sense\s*:\s*"?[a-z_]+"?\s*;} $body m]} {
                lappend edits [list [expr {$gs + [lindex $m 0]}] [expr {$gs + [lindex $m 1]}] $new]
            } else {
                # absent: after the group's opening brace
                set ob [string first "\{" $bl $gs]
                lappend edits [list [expr {$ob + 1}] $ob "\n                $new"]
            }
        }
    }
    return $edits
}

# Start and end offsets (the closing brace) of the n-th group whose head
# matches re at depth 1 between offsets from and to of text; {-1 -1} if none.
proc ircap::arcreport::group_span {text from to re n} {
    set depth 0
    set k 0
    set i $from
    while {$i < $to} {
        set ch [string index $text $i]
        if {$ch eq "\{"} {
            incr depth
        } elseif {$ch eq "\}"} {
            incr depth -1
        } elseif {$depth <= 1 && [regexp -start $i -indices "\\A$re\\s*\\\{" $text m]} {
            if {[incr k] == $n} {
                set close [ircap::arcreport::close_brace $text [lindex $m 1]]
                return [list $i $close]
            }
        }
        incr i
    }
    return {-1 -1}
}

proc ircap::arcreport::close_brace {text open} {
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} {incr depth} elseif {$ch eq "\}"} {
            if {[incr depth -1] == 0} {return $i}
        }
    }
    ircap::fail write_liberty "unbalanced braces after offset $open"
}

# A replacement table: ircap's values at the library's own index points
# (a scalar becomes the table of its arc it stands for), in the library's
# units, marked.
proc ircap::arcreport::table_text {tn t u ind} {
    set w [dict get $t write]
    set roles [dict get $w roles]
    set n1 [dict get $w n1]; set n2 [dict get $w n2]
    set sc [dict create slew [dict get $u time] load [dict get $u cap]]
    set i1 [lrepeat $n1 ""]; set i2 [lrepeat [expr {max($n2, 1)}] ""]
    set rows [lrepeat [expr {$n2 ? $n1 : 1}] [lrepeat [expr {$n2 ? $n2 : $n1}] ""]]
    foreach e [dict get $t entries] m [dict get $t measured] {
        lassign $e i j s l
        set pt [dict create slew $s load $l]
        if {$n2} {
            lset i1 $i [dict get $pt [lindex $roles 0]]
            lset i2 $j [dict get $pt [lindex $roles 1]]
        } else {
            lset i1 $j [dict get $pt [lindex $roles 0]]
        }
        lset rows $i $j $m
    }
    set why [join [lmap c [dict get $t causes] {lindex $c 0}] ", "]
    set out "$tn (\"[dict get $w template]\") \{ /* ircap: replaced by ircap's values at these points; was worst [ircap::arcjudge::pct [dict get $t worst]], $why */\n"
    append out "$ind    index_1(\"[ircap::liberty::out_list $i1 [dict get $sc [lindex $roles 0]]]\");\n"
    if {$n2} {append out "$ind    index_2(\"[ircap::liberty::out_list $i2 [dict get $sc [lindex $roles 1]]]\");\n"}
    set rs [lmap r $rows {string cat \" [ircap::liberty::out_list $r [dict get $u time]] \"}]
    append out "$ind    values([join $rs ", \\\n$ind        "]);\n"
    append out "$ind\}"
    return $out
}
