# report_timing_kit_figs.tcl -- section 3 of scripts/report_timing_kit.tcl
# (sourced by it): per cell, arc, table kind, corner and netlist the
# median and worst |error| against the kit under the chosen conventions,
# a histogram per corner and netlist, the medians per table kind over the
# claimed arcs against the bounds, and the gate of every arc.

# The judged arcs of a corner and view under the chosen conventions
# (::side_rule, ::disable_store: the store of the chosen disable
# convention).
proc judged {corner view} {
    global M
    lassign [dict get $M $corner $view] arcs store
    set st [{*}$::disable_store [ircap::kitarcs::with_rule $store $::side_rule]]
    return [list $arcs $st [ircap::kitarcs::judge $arcs $st]]
}

proc figures_section {} {
    global M corners views kit
    set out "3. Every arc against the kit (side rule $::side_rule, three-state disable: $::disable_name); per table\n"
    append out "   kind: median / worst |error| % over its 49 points (worst signed); an arc's edge (its delay table with\n"
    append out "   its transition table) whose larger median misses the bound of its netlist (extracted 10 %, plain 25 %)\n"
    append out "   is left out of every Liberty ircap writes (lib/ircap/claims.tcl, docs/NOT_MET.md); the last column names\n"
    append out "   the edges claimed and those left out:\n"
    append out [format "   %-2s %-9s %-9s %-42s %13s %13s %13s %13s  %s\n" "" netlist cell arc cell_rise cell_fall rise_trans fall_trans claim]
    set items {}
    set hist ""
    set kinds ""
    foreach corner $corners {
        foreach view $views {
            lassign [judged $corner $view] arcs st found
            set rows [ircap::kitarcs::rows $found]
            set its [ircap::kitarcs::items $kit $found $corner $view]
            lappend items {*}$its
            foreach f $found {
                set line [format "   %-2s %-9s %-9s %-42s" $corner $view [short [dict get $f cell]] [ircap::kitarcs::arc_name $f]]
                foreach tn {cell_rise cell_fall rise_transition fall_transition} {
                    set t [expr {[dict exists $f tables $tn] ? [dict get $f tables $tn] : ""}]
                    if {$t eq ""} {append line [format " %13s" "-"]; continue}
                    if {[dict get $t status] ne "ok"} {append line [format " %13s" FAILED]; continue}
                    append line [format " %6s/%6s" [pc [dict get $t median]] [pc [dict get $t worst]]]
                }
                set cl {}; set lo {}
                foreach e {rise fall} {
                    if {[ircap::kitarcs::claimed $kit $f $corner $view $e]} {lappend cl $e} else {lappend lo $e}
                }
                append out "$line  [join [concat [lmap e $cl {string cat $e}] [lmap e $lo {string cat $e " left out"}]] {, }]\n"
            }
            # the claimed edges' tables only
            set rows [ircap::kitarcs::claimed_rows $kit $rows $corner $view]
            set km [ircap::kitarcs::kind_medians $rows]
            set b [dict get $ircap::kitarcs::bounds $view]
            append kinds [format "   %-2s %-9s %3d claimed tables:" $corner $view [llength $rows]]
            dict for {tn m} $km {append kinds [format " %s %s%%" $tn [pc $m]]}
            set miss [llength [lmap m [dict values $km] {expr {$m eq "" || $m > $b ? 1 : [continue]}}]]
            append kinds [format "  (bound %g %%: %s)\n" [expr {100 * $b}] [expr {$miss ? "MISSED" : "met"}]]
            append hist "   $corner $view, every point of every table ([llength $found] arcs):\n[ircap::kitarcs::histogram [ircap::kitarcs::rows $found]]"
        }
    }
    append out "\n   medians per table kind over the claimed arcs' points:\n$kinds"
    append out "\n   |error| histograms:\n$hist"
    append out "\n   the gate (an arc's edge, the larger median of its two tables, against its netlist's bound; every edge\n"
    append out "   is a row above, the edges the gate fails listed here):\n"
    foreach view $views {
        set g [ircap::claims::gate timing_kit_$view [dict get $ircap::kitarcs::bounds $view] \
            [lmap it $items {expr {[lindex $it 1 4] eq $view ? $it : [continue]}}]]
        foreach l [dict get $g lines] {
            if {[string match "*FAIL*" $l] || [regexp {^gate \S+: } $l]} {append out "   $l\n"}
        }
    }
    return $out\n
}
