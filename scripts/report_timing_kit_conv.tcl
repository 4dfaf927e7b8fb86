# report_timing_kit_conv.tcl -- section 2 of scripts/report_timing_kit.tcl
# (sourced by it): the kit's conventions found by measurement, each chosen
# on the choice cells and reported on the held-out cells as well.

# The side inputs of an arc with no `when`: the kit's values against each
# sensitising state and against the rules that make the states one
# (first of each sense, mean, worst), pooled over every point of every
# table of the arcs with more than one state.  Sets ::side_rule.
proc side_lines {} {
    global M choice held
    set rules {first mean worst}
    set out "2a. Side inputs of an arc with no `when` (the kit's arcs have none): which sensitising state the kit's\n"
    append out "    values are, or which rule over them; median |error| over every point of every table of the arcs\n"
    append out "    that have more than one sensitising state (the rule changes nothing on the others):\n"
    lassign [dict get $M tt extracted] arcs store
    set study [ircap::kitarcs::side_study [ircap::kitarcs::multi_arcs $arcs $store $choice] $store $rules]
    set ::side_rule [ircap::kitarcs::best $study]
    foreach view $::views {
        lassign [dict get $M tt $view] arcs store
        foreach {label set} [list "choice cells" $choice "held-out cells" $held] {
            set multi [ircap::kitarcs::multi_arcs $arcs $store $set]
            if {![llength $multi]} {append out [format "    tt %-9s %-15s (no arc with more than one state)\n" $view $label]; continue}
            set s [ircap::kitarcs::side_study $multi $store $rules]
            append out [format "    tt %-9s %-15s %3d arcs:" $view $label [llength $multi]]
            dict for {rule mn} $s {append out [format "  %s %s %%" $rule [pc [lindex $mn 0]]]}
            append out "\n"
        }
    }
    append out "    chosen on the choice cells, tt extracted: $::side_rule (char_timing -side_inputs; its default is\n"
    append out "    $ircap::timing::side_inputs)\n"
    append out "    each arc against each of its states (state k: the k-th sensitising state, cell::sensitise's order),\n"
    append out "    tt extracted, median |error| over the arc's four tables:\n"
    lassign [dict get $M tt extracted] arcs store
    # each state's and each rule's store made once, every arc judged on it
    set ks {}
    for {set k 0} {$k < [ircap::kitarcs::max_states $store]} {incr k} {lappend ks $k}
    set by {}
    foreach r [concat $ks $rules] {dict set by $r [ircap::kitarcs::with_rule $store $r]}
    foreach a [ircap::kitarcs::multi_arcs $arcs $store [concat $choice $held]] {
        set line [format "      %-9s %-44s" [short [dict get $a cell]] \
            [format "%s->%s %s" [dict get $a pin] [dict get $a out] [dict get $a sense]]]
        dict for {r st} $by {
            set m [lindex [ircap::kitarcs::pooled [ircap::kitarcs::judge [list $a] $st]] 0]
            if {$r in $rules} {
                append line [format " %s %5s" $r [pc $m]]
            } elseif {$m ne ""} {
                append line [format " state%d %5s" $r [pc $m]]
            }
        }
        append out $line\n
    }
    return $out
}

# The input waveform: a linear ramp between the header's slew thresholds
# (ircap's, and the kit's declared normalized_driver_waveform "ramp")
# against the edge of a kit driving cell (drivewave.tcl: buf_2's output,
# scaled to each input transition), at the sub-grid of the kit's tables of
# the combinational arcs, tt extracted.  Sets ::wave_choice.
proc wave_lines {} {
    global M choice held kit cells jobs
    set lib [dict get [ircap::kit::corner_info $kit tt] liberty]
    set h [ircap::cell::liberty_handle $lib]
    # the sub-grid of each table (first, middle and last input transition
    # and load: 9 of 49 points): the driving cell's edge on every point
    # of fa_1's 18 fixtures in one process took over 17 min
    set comb [lmap a [ircap::arcfind::library_arcs $h $cells] {
        expr {[dict get $a type] eq "combinational" ? [ircap::kitio::subgrid $a] : [continue]}
    }]
    set out "2b. Input waveform: a linear ramp at the header's slew thresholds (ircap's; the kit's Liberty declares\n"
    append out "    normalized_driver_waveform \"ramp\") against the output edge of a kit driving cell (buf_2, drivewave.tcl)\n"
    append out "    scaled to each input transition; the combinational arcs at the sub-grid of the kit's tables (the first,\n"
    append out "    middle and last input transition and load: 9 of 49 points), tt extracted, side rule $::side_rule, median\n"
    append out "    |error| over those points of every table:\n"
    # every state measured (the side rule makes them one), then restored
    set saved $ircap::timing::side_inputs
    set ircap::timing::side_inputs worst
    try {
        foreach shape {ramp cell} {
            set samples {}
            foreach c $cells {
                set pts [lsort -unique [concat {*}[lmap a $comb {
                    if {[dict get $a cell] ne $c} continue
                    concat {*}[lmap {tn t} [dict get $a tables] {lmap e [dict get $t entries] {lrange $e 2 3}}]
                }]]]
                if {![llength $pts]} continue
                lappend samples {*}[ircap::drivewave::measure $c tt extracted $pts $shape $jobs]
            }
            set st [ircap::kitarcs::with_rule [ircap::kitarcs::store_of $samples] $::side_rule]
            dict set fig $shape [ircap::kitarcs::judge $comb $st]
        }
    } finally {
        set ircap::timing::side_inputs $saved
    }
    foreach {label set} [list "choice cells" $choice "held-out cells" $held] {
        append out [format "    %-15s" $label]
        foreach shape {ramp cell} {
            set f [lmap x [dict get $fig $shape] {expr {[dict get $x cell] in $set ? $x : [continue]}}]
            append out [format "  %s %s %%" $shape [pc [lindex [ircap::kitarcs::pooled $f] 0]]]
        }
        append out "\n"
    }
    # the driving cell's edge replaces the kit's declared ramp only where it
    # is closer by more than its own spread: its driver's load (4 fF
    # against 10 fF) moves its values by up to 1.2 % (drivewave.tcl)
    set f [lmap shape {ramp cell} {lindex [ircap::kitarcs::pooled [lmap x [dict get $fig $shape] {expr {[dict get $x cell] in $choice ? $x : [continue]}}]] 0}]
    set ::wave_choice [expr {[lindex $f 1] < [lindex $f 0] - 0.01 ? "cell" : "ramp"}]
    append out "    chosen on the choice cells: $::wave_choice (buf_2's edge would replace the ramp the kit declares only\n"
    append out "    where its median is lower by more than 1 point: its own driver's load, 4 fF against 10 fF, moves its\n"
    append out "    values by up to 1.2 %, drivewave.tcl)\n"
    foreach c $cells {
        set line [format "      %-9s" [short $c]]
        foreach shape {ramp cell} {
            set f [lmap x [dict get $fig $shape] {expr {[dict get $x cell] eq $c ? $x : [continue]}}]
            append line [format "  %s %5s %%" $shape [pc [lindex [ircap::kitarcs::pooled $f] 0]]]
        }
        append out $line\n
    }
    return $out
}

# Extraction with resistance (Magic extresist, the rc view) against
# capacitance only, at the largest loads of each table, where the output's
# wiring resistance matters most: tt, every arc of the cells, the median
# |error| over the points at the two largest loads of every table.  Sets
# ::rc_choice (rc or extracted) from the choice cells.
proc rc_lines {} {
    global M choice held kit jobs cells
    set lib [dict get [ircap::kit::corner_info $kit tt] liberty]
    # the rc view at the two largest loads only (its runs take 2-3 x the
    # extracted view's), the extracted view's arcs cut to the same points
    lassign [ircap::kitarcs::measure $lib tt rc $cells $jobs {ircap::kitarcs::big_arcs 2}] arcs store
    dict set M tt rc [list $arcs $store]
    lassign [dict get $M tt extracted] xarcs xstore
    dict set M tt extracted_big [list [lmap a $xarcs {ircap::kitarcs::big_arcs 2 $a}] $xstore]
    set out "2c. Extraction with resistance (Magic extresist: the rc view, netlist.tcl) against capacitance only\n"
    append out "    (the extracted view), tt, at the two largest loads of every table, median |error| (side rule $::side_rule,\n"
    append out "    disable: $::disable_name):\n"
    set fig {}
    set judged {}
    foreach view {extracted_big rc} {
        lassign [dict get $M tt $view] arcs store
        set found [ircap::kitarcs::judge $arcs [{*}$::disable_store [ircap::kitarcs::with_rule $store $::side_rule]]]
        dict set judged $view $found
        foreach {label set} [list "choice cells" $choice "held-out cells" $held] {
            dict set fig $view $label [ircap::kitarcs::pooled [lmap x $found {expr {[dict get $x cell] in $set ? $x : [continue]}}]]
        }
    }
    foreach label {"choice cells" "held-out cells"} {
        append out [format "    %-15s extracted %s %%, rc %s %%\n" $label \
            [pc [lindex [dict get $fig extracted_big $label] 0]] [pc [lindex [dict get $fig rc $label] 0]]]
    }
    set e [lindex [dict get $fig extracted_big "choice cells"] 0]
    set r [lindex [dict get $fig rc "choice cells"] 0]
    set ::rc_choice [expr {$r < $e ? "rc" : "extracted"}]
    append out "    chosen on the choice cells: [expr {$::rc_choice eq "rc" ? "with resistance" : "capacitance only"}]; section 3's extracted\n"
    append out "    figures are the capacitance-only view's[expr {$::rc_choice eq "rc" ? " (the rc view at every point and corner: docs/NOT_MET.md)" : ""}]\n"
    foreach c $cells {
        set line [format "      %-9s" [short $c]]
        foreach view {extracted_big rc} {
            set f [lmap x [dict get $judged $view] {expr {[dict get $x cell] eq $c ? $x : [continue]}}]
            append line [format "  %s %5s %%" [string map {_big ""} $view] [pc [lindex [ircap::kitarcs::pooled $f] 0]]]
        }
        append out $line\n
    }
    return $out
}

# The three-state disable: ircap's released output (pulled by 10 x
# R_drive through the output threshold) against the driver's current into
# an output held at the opposite rail falling to 10 % (disable.tcl,
# transitions written 0), on ebufn_2, the only cell with a disable arc:
# chosen on it at tt extracted, no held-out cell to report it on.  Sets
# ::disable_store (the command that gives a store the chosen convention's
# disable values) and ::disable_name.
proc disable_lines {} {
    global M
    set convs [list "released output (ircap's)" [list apply {{s} {return $s}}] \
        "held current to 10 %" ircap::kitio::kit_store]
    set out "2d. Three-state disable (ebufn_2 TE_B->Z, the only disable arc): ircap's released output (pulled by\n"
    append out "    10 x R_drive, input threshold to output threshold) against the driver's current into an output held\n"
    append out "    at the opposite rail falling to 10 % of its value (disable.tcl; transition written 0, as the kit\n"
    append out "    writes it), median / worst |error| % over the 49 points, at tt:\n"
    set best ""
    foreach view $::views {
        foreach {name cmd} $convs {
            lassign [dict get $M tt $view] arcs store
            set st [{*}$cmd [ircap::kitarcs::with_rule $store $::side_rule]]
            set dis [lmap a $arcs {expr {[dict get $a type] eq "three_state_disable" ? $a : [continue]}}]
            set found [ircap::kitarcs::judge $dis $st]
            set line [format "    %-9s %-26s" $view $name]
            foreach r [ircap::kitarcs::rows $found] {
                append line [format " %s %s/%s" [dict get $r table] [pc [dict get $r median]] [pc [dict get $r worst]]]
            }
            set m [lindex [ircap::kitarcs::pooled $found] 0]
            append out "$line; all four tables [pc $m]\n"
            if {$view eq "extracted" && $m ne "" && ($best eq "" || $m < [lindex $best 0])} {set best [list $m $name $cmd]}
        }
    }
    lassign $best - ::disable_name ::disable_store
    append out "    chosen on ebufn_2, tt extracted: $::disable_name\n"
    return $out
}

proc conventions_section {} {
    set out "2. The kit's conventions, by measurement\n"
    append out [side_lines]
    append out [wave_lines]
    append out [disable_lines]
    append out [rc_lines]
    return $out\n
}
