# findings.tcl -- audit a user's Liberty against ircap's measurements:
# which pin is wrong, by how much, and the probable cause; the findings
# report; the corrected Liberty.

namespace eval ircap::findings {
    # Tolerances, in one place, each with the specification or the measured
    # figure behind it.  The measured figures of value, asymmetry, delay and
    # transition are printed from the committed reports by
    # scripts/measure_tol.tcl (bin/ircap run scripts/measure_tol.tcl), never
    # typed: each of these reasons holds the phrase that script makes, and
    # tests/findings.test fails when a report moves it.  value and asymmetry exist so that the audit calls no pin of a
    # kit's own library wrong (the kit is taken as correct) at the corner
    # the audits run; a figure above its value is stated so, not hidden by
    # a wider value.
    variable tol {
        value       {0.11 {the kit's own library taken as correct, this value is meant to hold ircap's spread against it: worst |ircap - kit| of rise or fall, shipped cells, extracted netlists, at tt (the corner of every audit in scripts/): sky130_fd_sc_hd tt 11.1 % (sdfxtp_1/SCE fall), sg13g2_stdcell tt 22.0 % (sg13g2_sdfrbpq_1/SCD rise); above this value: sky130_fd_sc_hd, sg13g2_stdcell (bin/ircap run scripts/measure_tol.tcl)}}
        asymmetry   {0.14 {the kit's own library taken as correct, this value is meant to hold ircap's spread of the rise/fall split against it: worst |(r-f)/mean ircap - (r-f)/mean kit|, shipped cells, extracted netlists, at tt (the corner of every audit in scripts/): sky130_fd_sc_hd tt 10.3 % (a2bb2o_1/A2_N), sg13g2_stdcell tt 8.4 % (sg13g2_a21o_1/B1); within this value (bin/ircap run scripts/measure_tol.tcl)}}
        swap_split  {0.05 {a swap is called only where measured rise and fall differ by more than 5 % (issue 7)}}
        fixture     {0.05 {a fixture left in a value is a finding above 5 % of the pin (issue 6)}}
        unit        {1000 {pf against ff (ns against ps for the timing tables)}}
        delay       {0.035 {a timing table at its own points: run-to-run 0.24 % (the worst of another deck 0.00 %, half the time step 0.24 %) + off-grid interpolation 3.02 % of ircap's 7x7 tables = 3.26 %, rounded up to 0.5 %: 3.5 %; within this value (reports/arc_tolerance.txt; bin/ircap run scripts/measure_tol.tcl)}}
        transition  {0.03 {a timing table at its own points: run-to-run 0.16 % (the worst of another deck 0.00 %, half the time step 0.16 %) + off-grid interpolation 2.84 % of ircap's 7x7 tables = 3.00 %, rounded up to 0.5 %: 3.0 %; within this value (reports/arc_tolerance.txt; bin/ircap run scripts/measure_tol.tcl)}}
        delay_floor {0.05 {off-grid check of ircap's own tables (offgrid.tcl judge): printed beside a delay's miss as an explanation, never a pass (the bound is 5 % of |direct| on every value): s |dd/ds| (input transition x the table's slope along it) x delay_floor / bound is what an input transition 5 % off (the transition tables' own bound) moves the delay; where a table passes through zero (the SG13G2 drivers' three_state_enable cell_rise at slow TE_B) a relative error has no bound, refinement does not bring it within 5 %, and the table is left out of the Liberty with its edge's other table (reports/timing_sg13_{tt,ss,ff}.txt: "the floor", the refinement history and the "left out:" lines give the figures; bin/ircap run scripts/report_timing.tcl -set sg13 -corner C)}}
        cap_min     {1e-18 {a measured pin capacitance below 1 aF is refused: the smallest pin of the kits' Liberty is 14 aF (sky130_fd_sc_hd), a pin not connected to anything measures 0}}
        cap_max     {1e-9 {a measured pin capacitance above 1 nF is refused: the largest pin of the kits' Liberty is 15 pF (sg13g2_io pad), a pin shorted to a rail measures hundreds of farads}}
    }
}

proc ircap::findings::tol {name} {variable tol; return [lindex [dict get $tol $name] 0]}
proc ircap::findings::tol_reason {name} {variable tol; return [lindex [dict get $tol $name] 1]}

proc ircap::findings::near {a b t} {
    if {$a eq "" || $b eq "" || $b == 0} {return 0}
    return [expr {abs($a / double($b) - 1) <= $t}]
}
# a library value "matches" another measurement when it lies within the
# tolerance of ircap's headline value (ref) from it
proc ircap::findings::matches {lib alt ref t} {
    if {$lib eq "" || $alt eq ""} {return 0}
    return [expr {abs($lib - $alt) <= $t * $ref}]
}
proc ircap::findings::mean2 {a b} {expr {($a + $b) / 2.0}}
proc ircap::findings::asym {r f} {expr {($r - $f) / (($r + $f) / 2.0)}}

# Measured values of one pin from result rows (SI; "" where not measured):
#   rise fall (transient, output switching, netlist view) held (transient,
#   output held) ac (small-signal over the swing or at its bias) plain_rise
#   plain_fall routed deembedded rin
proc ircap::findings::measured {rows cell pin corner view} {
    set m [dict create rise "" fall "" held "" ac "" plain_rise "" plain_fall "" routed "" deembedded "" rin "" states "" \
        by_state {}]
    set pick {}
    foreach r $rows {
        if {[dict get $r cell] ne $cell || [dict get $r pin] ne $pin || [dict get $r corner] ne $corner} continue
        if {[dict get $r status] ne "ok"} continue
        set k [list [dict get $r method] [dict get $r netlist] [dict get $r output_mode]]
        # the pin's AC value is its sweep over the swing, not a one-bias row
        if {[lindex $k 0] eq "ac" && [lindex $k 1] eq $view && ![string match sweep* [dict get $r bias]]} continue
        dict lappend pick $k $r
    }
    foreach {k name} [list [list tran $view switching] sw [list tran $view held] held \
            [list tran plain switching] plain [list ac $view held] ac \
            [list ac routed held] routed [list ac deembedded held] deembedded] {
        if {![dict exists $pick $k]} continue
        set rs [dict get $pick $k]
        set r [expr {[tcl::mathop::+ {*}[lmap x $rs {dict get $x rise_capacitance}]] / [llength $rs]}]
        set f [expr {[tcl::mathop::+ {*}[lmap x $rs {dict get $x fall_capacitance}]] / [llength $rs]}]
        switch -- $name {
            sw {
                dict set m rise $r; dict set m fall $f; dict set m states [llength $rs]
                # each state's own pair: a library may hold one state's value
                foreach x $rs {
                    dict set m by_state [dict get $x state] [list [dict get $x rise_capacitance] [dict get $x fall_capacitance]]
                }
            }
            held {dict set m held [mean2 $r $f]}
            plain {dict set m plain_rise $r; dict set m plain_fall $f}
            ac {
                dict set m ac [ircap::agree::ac_value $rs]
                dict set m rin [expr {[tcl::mathop::+ {*}[lmap x $rs {dict get $x rin}]] / [llength $rs]}]
            }
            routed {dict set m routed $r}
            deembedded {dict set m deembedded $r}
        }
    }
    return [dict merge $m [ircap::agree::methods $rows $cell $pin $corner $view $m]]
}

# Judge one pin: library values lr lf (SI) against measured m.
# Returns {wrong 0|1 measured 0|1 cause ... evidence ... causes {{cause
# evidence} ...} err_rise err_fall}: cause and evidence are the most
# likely of causes.  A pin with no measurement (why: its cause) is a
# finding of its own, "not measured: why", never ok; a library that gives
# the pin no capacitance is a finding too.
proc ircap::findings::judge {lr lf m {why "no measurement"}} {
    set mr [dict get $m rise]
    set mf [dict get $m fall]
    set out [dict create wrong 0 measured 1 cause "" evidence "" causes {} err_rise "" err_fall ""]
    if {$mr eq "" || $mf eq ""} {
        set c "not measured: $why"
        return [dict merge $out [dict create wrong 1 measured 0 cause $c evidence $c causes [list [list $c $why]]]]
    }
    if {$lr eq "" || $lf eq ""} {
        set c "no capacitance in the library"
        set ev [format "the library gives no %s for this pin; measured rise %s fall %s" \
            [expr {$lr eq "" && $lf eq "" ? "capacitance" : ($lr eq "" ? "rise_capacitance" : "fall_capacitance")}] \
            [ircap::eng $mr F] [ircap::eng $mf F]]
        return [dict merge $out [dict create wrong 1 cause $c evidence $ev causes [list [list $c $ev]]]]
    }
    dict set out err_rise [expr {$lr / $mr - 1}]
    dict set out err_fall [expr {$lf / $mf - 1}]
    if {[fits $lr $lf $mr $mf] && [unit_power $lr $lf $mr $mf] == 0 && ![swap_fits $lr $lf $mr $mf]} {return $out}
    dict set out wrong 1
    set cs [causes $lr $lf $m]
    dict set out causes $cs
    dict set out cause [lindex $cs 0 0]
    dict set out evidence [join [lmap c $cs {expr {[llength $cs] > 1 ? "[lindex $c 0]: [lindex $c 1]" : [lindex $c 1]}}] "\n    "]
    return $out
}

# Values within tolerance and the rise/fall split within the asymmetry's.
proc ircap::findings::fits {lr lf mr mf} {
    expr {[near $lr $mr [tol value]] && [near $lf $mf [tol value]]
        && abs([asym $lr $lf] - [asym $mr $mf]) <= [tol asymmetry]}
}
# The power of the unit factor nearest library/measured in log terms (0:
# nearer 1 than the factor): a unit error is named whenever it is not 0,
# even when the values are also off.
proc ircap::findings::unit_power {lr lf mr mf} {
    set r [expr {($lr + $lf) / double($mr + $mf)}]
    if {$r <= 0} {return 0}
    return [expr {round(log($r) / log([tol unit]))}]
}
# A swap: measured rise and fall differ by more than swap_split and the
# library's pair lies nearer the measurement swapped than as written,
# whatever the asymmetry tolerance.
proc ircap::findings::swap_fits {lr lf mr mf} {
    expr {abs([asym $mr $mf]) > [tol swap_split] && abs($lr - $mf) + abs($lf - $mr) < abs($lr - $mr) + abs($lf - $mf)}
}

# Every probable cause of a wrong pin, most likely first: {{cause
# evidence} ...}.  A unit error and a swap are named by their rules; the
# rest is then judged on the rescaled (swapped) values, and a pin that is
# still off gets the first other cause that fits (cause).
proc ircap::findings::causes {lr lf m} {
    set mr [dict get $m rise]
    set mf [dict get $m fall]
    set out {}
    set k [unit_power $lr $lf $mr $mf]
    if {$k != 0} {
        set f [expr {pow([tol unit], $k)}]
        set lm [mean2 $lr $lf]
        set lr [expr {$lr / $f}]
        set lf [expr {$lf / $f}]
        lappend out [list "unit error" [format "library/measured = %.4g, nearer %g than 1: the values were written for the other capacitive_load_unit; rescaled, they are %+.0f%% / %+.0f%% off" \
            [expr {$lm / [mean2 $mr $mf]}] $f [expr {100 * ($lr / $mr - 1)}] [expr {100 * ($lf / $mf - 1)}]]]
    }
    if {[swap_fits $lr $lf $mr $mf]} {
        lappend out [list "rise/fall swap" [format "library rise %s fall %s against measured rise %s fall %s (measured split %+.1f%%, library %+.1f%%): the pair lies nearer swapped" \
            [ircap::eng $lr F] [ircap::eng $lf F] [ircap::eng $mr F] [ircap::eng $mf F] [expr {100*[asym $mr $mf]}] [expr {100*[asym $lr $lf]}]]]
        lassign [list $lf $lr] lr lf
    }
    if {[llength $out] && [fits $lr $lf $mr $mf]} {return $out}
    set tv [tol value]
    lappend out [cause $lr $lf $m [expr {[near $lr $mr $tv] && [near $lf $mf $tv]}] \
        [expr {abs([asym $lr $lf] - [asym $mr $mf]) <= [tol asymmetry]}]]
    return $out
}

# The probable cause of a pin still wrong after the unit and swap rules,
# the first that fits in this order: rise/fall mismatch, then which other
# measurement the library matches (Miller, residual fixture, wiring, one
# state of the other inputs), device change.  Returns {cause evidence}.
proc ircap::findings::cause {lr lf m vals_ok asym_ok} {
    set tv [tol value]
    set mr [dict get $m rise]
    set mf [dict get $m fall]
    set ma [asym $mr $mf]
    set la [asym $lr $lf]
    set mm [mean2 $mr $mf]
    set lm [mean2 $lr $lf]
    if {$vals_ok && !$asym_ok} {
        return [list "rise/fall mismatch" [format "values within %.0f%% but the library's split %+.1f%% disagrees with the measured %+.1f%% beyond %.0f%%" \
            [expr {100*$tv}] [expr {100*$la}] [expr {100*$ma}] [expr {100*[tol asymmetry]}]]]
    }
    # Miller: matches the output-held value, not the switching one
    set h [dict get $m held]
    if {$h ne "" && [matches $lm $h $mm $tv] && ![near $lm $mm $tv]} {
        return [list "Miller effect" [format "library %s matches the output-held value %s, not the switching %s" \
            [ircap::eng $lm F] [ircap::eng $h F] [ircap::eng $mm F]]]
    }
    # residual fixture: matches the raw routed value, not the de-embedded one
    set rt [dict get $m routed]
    set de [dict get $m deembedded]
    if {$rt ne "" && [matches $lm $rt $mm $tv] && ($de eq "" || ![matches $lm $de $mm $tv])} {
        return [list "residual fixture" [format "library %s matches the pin measured through its routing %s, not the de-embedded %s" \
            [ircap::eng $lm F] [ircap::eng $rt F] [expr {$de eq "" ? "(no open dummy)" : [ircap::eng $de F]}]]]
    }
    # wiring: matches the schematic (plain) netlist, not the layout
    set pr [dict get $m plain_rise]
    set pf [dict get $m plain_fall]
    if {$pr ne "" && [matches $lm [mean2 $pr $pf] $mm $tv] && ![near $lm $mm $tv]} {
        return [list "layout wiring left out" [format "library %s matches the schematic netlist %s, not the extracted layout %s" \
            [ircap::eng $lm F] [ircap::eng [mean2 $pr $pf] F] [ircap::eng $mm F]]]
    }
    # one state: the library holds one state of the other inputs, not the
    # mean over the states where the pin switches the output (a pin that
    # moves between them: SG13G2's I/O pads' c2p_en by 20-40 %)
    if {[dict size [dict get $m by_state]] > 1 && ![near $lm $mm $tv]} {
        dict for {st v} [dict get $m by_state] {
            lassign $v sr sf
            if {[near $lr $sr $tv] && [near $lf $sf $tv]} {
                return [list "one state" [format "library %s/%s matches the state %s (%s/%s), not the mean over the %d states %s/%s (rise/fall)" \
                    [ircap::eng $lr F] [ircap::eng $lf F] $st [ircap::eng $sr F] [ircap::eng $sf F] \
                    [dict size [dict get $m by_state]] [ircap::eng $mr F] [ircap::eng $mf F]]]
            }
        }
    }
    # device change: every measurement moved together away from the library
    set ratios [list [expr {$mr / $lr}] [expr {$mf / $lf}]]
    if {$h ne ""} {lappend ratios [expr {$h / $lm}]}
    if {[dict get $m ac] ne ""} {lappend ratios [expr {[dict get $m ac] / $lm}]}
    set lo [tcl::mathfunc::min {*}$ratios]
    set hi [tcl::mathfunc::max {*}$ratios]
    if {($lo > 1 + $tv || $hi < 1 - $tv) && ($hi / $lo - 1) <= $tv} {
        return [list "device change" [format "every measurement (%d methods) sits %.2fx to %.2fx the library: the devices on the pin differ from those the library describes" \
            [llength $ratios] $lo $hi]]
    }
    return [list "value (no cause found)" [format "library %s, measured %s (held %s)" [ircap::eng $lm F] [ircap::eng $mm F] \
        [expr {$h eq "" ? "-" : [ircap::eng $h F]}]]]
}

# Audit every input pin (and bidirectional pin) of the cells in a user
# library against the rows, source saying where they came from (for the
# cause of a pin with none).  An output or internal pin is not audited; a
# pin whose direction is missing or unknown is listed as not audited, and
# counts with the pins not measured.
proc ircap::findings::audit {libfile rows corner view cells {source "the rows given"}} {
    set h [ircap::cell::liberty_handle $libfile]
    set out {}
    foreach cell $cells {
        set lc [ircap::liberty::cell $h $cell]
        dict for {pin p} [dict get $lc pins] {
            set dir [expr {[dict exists $p direction] ? [dict get $p direction] : ""}]
            if {$dir in {output internal}} continue
            set c [expr {[dict exists $p capacitance] ? [dict get $p capacitance] : ""}]
            set lr [expr {[dict exists $p rise_capacitance] ? [dict get $p rise_capacitance] : $c}]
            set lf [expr {[dict exists $p fall_capacitance] ? [dict get $p fall_capacitance] : $c}]
            lassign [view_key $rows $cell $pin $corner $view] kit library
            set base [dict create cell $cell pin $pin corner $corner netlist $view kit $kit library $library \
                claim [claim_of $kit $library $cell $pin $corner $view] \
                lib_capacitance $c lib_rise $lr lib_fall $lf]
            if {$dir ni {input inout}} {
                set why [expr {$dir eq "" ? "the pin has no direction" : "direction '$dir' is not one of input, output, inout, internal"}]
                set m [measured {} $cell $pin $corner $view]
                set j [judge $lr $lf $m $why]
                dict set j cause "not audited: $why"
                dict set j evidence "not audited: $why"
                lappend out [dict merge $base $m $j]
                continue
            }
            set m [measured $rows $cell $pin $corner $view]
            set j [judge $lr $lf $m [unmeasured_why $rows $cell $pin $corner $view $source]]
            if {[dict get $j measured] && [dict get $base claim] ne ""} {
                # no verdict rests on a value ircap does not claim: the
                # measurement is shown, what it alone would say beside it
                set would [expr {[dict get $j wrong] ? [dict get $j cause] : "ok"}]
                set j [dict merge $j [dict create wrong 0 cause "not claimed" causes {} \
                    evidence "not claimed; the measurement alone would say: $would"]]
            }
            lappend out [dict merge $base $m $j]
        }
    }
    return $out
}

# The view a pin's value was measured on, keyed as claims.tcl keys views:
# {kit library corner netlist}.  Kit and library are those of the Liberty
# the pin's rows were measured for (the row's kit and liberty, else the
# cell's definition): a kit's library when that file lies in the kit's
# folder of it, else the user's file by name, which no entry of claims.tcl
# names (a user's cell is not a kit's shipped cell).
proc ircap::findings::view_key {rows cell pin corner view} {
    set kit ""
    set lf ""
    foreach r $rows {
        if {[dict get $r cell] ne $cell || [dict get $r pin] ne $pin || [dict get $r corner] ne $corner} continue
        if {[dict get $r netlist] ne $view || [dict get $r method] ne "tran" || [dict get $r output_mode] ne "switching"} continue
        if {[dict get $r status] ne "ok"} continue
        set kit [dict get $r kit]
        if {[dict exists $r liberty]} {set lf [dict get $r liberty]}
        break
    }
    if {[info exists ::ircap::cell::cells($cell)]} {
        if {$kit eq ""} {set kit [dict get $::ircap::cell::cells($cell) kit]}
        if {$lf eq ""} {set lf [dict get $::ircap::cell::cells($cell) liberty]}
    }
    return [list $kit [library_of $kit $lf] $corner $view]
}
# Why ircap does not claim a pin's value (claims.tcl: its view, the pin
# itself, or its class), "" when it claims it.
proc ircap::findings::claim_of {kit library cell pin corner view} {
    set class ""
    if {[info exists ::ircap::cell::cells($cell)]} {set class [ircap::kitio::pin_class $cell $pin]}
    set whys [lmap e [ircap::claims::pin_entries $kit $library $cell $pin $corner $view $class] {ircap::claims::why {*}$e}]
    return [join $whys "; "]
}
# The kit library whose folder holds Liberty file lf, else lf's own name.
proc ircap::findings::library_of {kit lf} {
    if {$lf eq ""} {return ""}
    # without PDK_ROOT no kit's folder exists, so no file lies in one
    if {$kit in [ircap::kit::names] && [info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set dir [file normalize [file dirname $lf]]
        foreach lib [ircap::kit::libraries $kit] {
            if {$dir eq [file normalize [file join [ircap::kit::pdk_root] [ircap::kit::get $kit libdir $lib]]]} {return $lib}
        }
    }
    return [file rootname [file tail $lf]]
}

# Why a pin has no ok measurement of its own (the transient, output
# switching, on the view netlist): the failed row's message, or that no
# row of it is among the rows and where they came from.
proc ircap::findings::unmeasured_why {rows cell pin corner view source} {
    foreach r $rows {
        if {[dict get $r cell] ne $cell || [dict get $r pin] ne $pin || [dict get $r corner] ne $corner} continue
        if {[dict get $r netlist] ne $view || [dict get $r method] ne "tran"} continue
        if {[dict get $r output_mode] ni {switching ""} || [dict get $r status] eq "ok"} continue
        return [dict get $r message]
    }
    return "no row of $cell/$pin at $corner (transient, output switching, $view netlist) in $source"
}

# Timing-sense findings: arcs as char_timing measures them (dicts with
# cell out pin type sense) against the library's timing_sense.
proc ircap::findings::audit_sense {libfile arcs} {
    set h [ircap::cell::liberty_handle $libfile]
    set out {}
    foreach a $arcs {
        set cell [dict get $a cell]
        if {![ircap::liberty::has_cell $h $cell]} continue
        set p [ircap::liberty::pin $h $cell [dict get $a out]]
        foreach t [dict get $p timing] {
            if {[dict get $t related_pin] ne [dict get $a pin]} continue
            set tt [expr {[dict exists $t timing_type] ? [dict get $t timing_type] : "combinational"}]
            if {$tt ne [dict get $a type]} continue
            set ls [expr {[dict exists $t timing_sense] ? [dict get $t timing_sense] : ""}]
            set ms [dict get $a sense]
            lappend out [dict create cell $cell pin [dict get $a out] related_pin [dict get $a pin] \
                timing_type $tt library_sense $ls measured_sense $ms wrong [expr {$ls ne $ms}] \
                cause [expr {$ls ne $ms ? "timing_sense" : ""}]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- report

proc ircap::findings::fF {v} {expr {$v eq "" ? "-" : [format %.3f [expr {$v / [ircap::units::cap ff]}]]}}
proc ircap::findings::pct {v} {expr {$v eq "" ? "-" : [format %+.1f%% [expr {$v * 100}]]}}

proc ircap::findings::report_text {libfile pins {arcs {}} {timing {}} {source ""}} {
    set out "ircap findings: [ircap::relpath $libfile]\n"
    if {$source ne ""} {append out "Measurements: $source.\n"}
    append out "A pin with no ok measurement is listed NOT MEASURED (with why) and counts as failed: no verdict without one.\n"
    append out "A pin whose value ircap does not claim (lib/ircap/claims.tcl) is listed NOT CLAIMED: no verdict rests on it.\n"
    append out "A pin is wrong when the library's rise or fall lies more than the value tolerance from ircap's transient\n"
    append out "value (output switching), or its rise/fall split disagrees beyond the asymmetry tolerance.  Tolerances:\n"
    variable tol
    dict for {k v} $tol {append out [format "  %-11s %-6s %s\n" $k [lindex $v 0] [lindex $v 1]]}
    append out "Values in fF; err = library / measured - 1.\n\n"
    append out [format "%-18s %-5s %-6s %7s %7s | %7s %7s %7s %7s %7s %7s %7s | %7s %7s | %s\n" cell pin corner \
        lib_r lib_f rise fall held ac plain routed deemb err_r err_f cause]
    set errs {}
    set nwrong 0
    foreach p $pins {
        append out [format "%-18s %-5s %-6s %7s %7s | %7s %7s %7s %7s %7s %7s %7s | %7s %7s | %s\n" \
            [dict get $p cell] [dict get $p pin] [dict get $p corner] [fF [dict get $p lib_rise]] [fF [dict get $p lib_fall]] \
            [fF [dict get $p rise]] [fF [dict get $p fall]] [fF [dict get $p held]] [fF [dict get $p ac]] \
            [fF [expr {[dict get $p plain_rise] eq "" ? "" : [mean2 [dict get $p plain_rise] [dict get $p plain_fall]]}]] \
            [fF [dict get $p routed]] [fF [dict get $p deembedded]] \
            [pct [dict get $p err_rise]] [pct [dict get $p err_fall]] \
            [expr {![dict get $p measured] ? "NOT MEASURED" : ([dict get $p wrong] ? [join [lmap c [dict get $p causes] {lindex $c 0}] " + "] \
                : ([unclaimed $p] ? "NOT CLAIMED" : "ok"))}]]
        if {![dict get $p measured]} {
            append out "    [dict get $p cause]\n"
        } elseif {[dict get $p wrong]} {
            incr nwrong
            append out "    [dict get $p evidence]\n"
        }
        if {[dict get $p agree] ne ""} {append out "    [dict get $p agree]\n"}
        if {[unclaimed $p]} {append out "    [dict get $p claim]; [dict get $p evidence]; the corrected Liberty leaves the pin as written\n"}
        foreach k {err_rise err_fall} {if {[dict get $p $k] ne ""} {lappend errs [dict get $p $k]}}
    }
    if {[llength $arcs]} {
        append out "\ntiming_sense, measured against the library:\n"
        foreach a $arcs {
            append out [format "  %-18s %s -> %s %-20s library %-15s measured %-15s %s\n" [dict get $a cell] \
                [dict get $a related_pin] [dict get $a pin] [dict get $a timing_type] [dict get $a library_sense] \
                [dict get $a measured_sense] [expr {[dict get $a wrong] ? "WRONG (timing_sense)" : "ok"}]]
            if {[dict get $a wrong]} {incr nwrong}
        }
    }
    set causes {}
    set nnot 0
    set nout 0
    foreach p $pins {
        if {![dict get $p measured]} {incr nnot; continue}
        if {[unclaimed $p]} {incr nout}
        if {[dict get $p wrong]} {dict incr causes [dict get $p cause]}
    }
    append out "\nsummary: [llength $pins] pins, [expr {$nwrong}] findings"
    dict for {c n} $causes {append out "; $c $n"}
    append out "; not measured or not audited (failed) $nnot"
    if {$nout} {append out "; not claimed (no verdict: lib/ircap/claims.tcl, docs/NOT_MET.md) $nout"}
    append out "\n"
    if {[llength $errs]} {
        append out "median |err| [format %.1f%% [expr {100*[ircap::median [lmap e $errs {expr {abs($e)}}]]}]]\n"
        append out "\nhistogram of the library's error against ircap (rise and fall):\n"
        set tv [tol value]
        append out [histogram $errs [list -1e9 -0.5 -0.2 -$tv $tv 0.2 0.5 1.0 1e9]]
    }
    if {[llength $timing]} {append out [ircap::arcreport::text $timing]}
    return $out
}

# A text histogram of relative errors over bins with these edges (the
# first and last open).
proc ircap::findings::histogram {errs edges} {
    set out ""
    foreach lo [lrange $edges 0 end-1] hi [lrange $edges 1 end] {
        set n 0
        foreach e $errs {if {$e >= $lo && $e < $hi} {incr n}}
        set lab [expr {$lo < -1e8 ? [format "< %+.0f%%" [expr {100*$hi}]] : ($hi > 1e8 ? [format ">= %+.0f%%" [expr {100*$lo}]] \
            : [format "%+.4g%%..%+.4g%%" [expr {100*$lo}] [expr {100*$hi}]])}]
        append out [format "  %-15s %3d %s\n" $lab $n [string repeat # [expr {min($n, 100)}]]]
    }
    return $out
}

# ---------------------------------------------------------------- corrected Liberty

# The user's library text with each wrong pin's capacitance, rise and fall
# replaced by ircap's values, every change marked with the old value and
# the cause; everything else as the user wrote it.
proc ircap::findings::corrected_text {libfile pins {timing {}}} {
    set h [ircap::cell::liberty_handle $libfile]
    set text [ircap::read_file $libfile]
    set u [ircap::liberty::units $h]
    set scale [dict get $u cap]
    # edits from the end of the file backwards, so offsets stay valid
    set edits {}
    set nout 0
    foreach p $pins {
        if {![dict get $p measured]} {
            # left as written, and said so: the corrected library never
            # claims a pin it has no measurement of
            lappend edits [pin_mark $text $p $libfile "not checked, left as written: [dict get $p cause]"]
            continue
        }
        if {[unclaimed $p]} {
            # a value ircap does not claim (claims.tcl: its view, the pin,
            # its class) is not written over the library's
            lappend edits [pin_mark $text $p $libfile "left as written, [dict get $p claim]"]
            incr nout
            continue
        }
        if {![dict get $p wrong] || [dict get $p rise] eq ""} continue
        lassign [pin_span $text [dict get $p cell] [dict get $p pin] $libfile] ps pe
        set new [dict create rise_capacitance [dict get $p rise] fall_capacitance [dict get $p fall] \
            capacitance [mean2 [dict get $p rise] [dict get $p fall]]]
        dict for {attr v} $new {
            set body [string range $text $ps $pe]
            set re "(?n)^(\[ \t\]*)$attr\[ \t\]*:\[ \t\]*(\[^;\n\]*);"
            if {[regexp -indices $re $body all ind old]} {
                set oldv [string trim [string range $body {*}$old]]
                lappend edits [list [expr {$ps + [lindex $all 0]}] [expr {$ps + [lindex $all 1]}] \
                    "[string range $body {*}$ind]$attr : [ircap::liberty::fmt [expr {$v / $scale}]]; /* ircap: was $oldv, [dict get $p cause] */"]
            } else {
                # absent: insert after the pin's opening line
                set nl [string first \n $body]
                lappend edits [list [expr {$ps + $nl + 1}] [expr {$ps + $nl}] \
                    "            $attr : [ircap::liberty::fmt [expr {$v / $scale}]]; /* ircap: added, [dict get $p cause] */\n"]
            }
        }
        # a reader that finds a range takes it, not the value (OpenSTA: its
        # max on max paths), so the library's range of a corrected pin goes
        foreach attr {rise_capacitance_range fall_capacitance_range} {
            set body [string range $text $ps $pe]
            if {[regexp -indices "(?n)^\[ \t\]*$attr\[ \t\]*\\((\[^)\n\]*)\\)\[ \t\]*;" $body all old]} {
                lappend edits [list [expr {$ps + [lindex $all 0]}] [expr {$ps + [lindex $all 1]}] \
                    "            /* ircap: $attr ([string range $body {*}$old]) taken out: a reader takes the range before the corrected value */"]
            }
        }
    }
    # the timing groups' wrong tables and senses (arcreport.tcl)
    lappend edits {*}[ircap::arcreport::edits $text $libfile $timing $u]
    # what the audit checked, first in the file
    lassign [ircap::qa::failures $pins $timing] nfail
    set nmeas [llength [lmap p $pins {expr {[dict get $p measured] ? $p : [continue]}}]]
    set nchg [llength [lmap p $pins {expr {[dict get $p measured] && [dict get $p wrong] && ![unclaimed $p] ? $p : [continue]}}]]
    set first [format "ircap audit (qa_compare -liberty): %d of %d pins measured and judged, %d corrected; %d pins or timing tables not measured or not audited, left as written and marked 'ircap: not checked'" \
        $nmeas [llength $pins] $nchg $nfail]
    if {$nout} {append first "; $nout pins whose value ircap does not claim (lib/ircap/claims.tcl), left as written and marked 'not claimed'"}
    lappend edits [list 0 -1 "/* $first */\n"]
    foreach e [lsort -integer -decreasing -index 0 $edits] {
        lassign $e s en rep
        # (an insert has en = s - 1, which string replace would ignore)
        set text [string range $text 0 [expr {$s - 1}]]$rep[string range $text [expr {$en + 1}] end]
    }
    return $text
}

# A pin whose value claims.tcl leaves out (audit's claim: its why).
proc ircap::findings::unclaimed {p} {expr {[dict exists $p claim] && [dict get $p claim] ne ""}}

# The edit that marks a pin left as written: a comment on the line after
# the pin's opening brace.
proc ircap::findings::pin_mark {text p libfile msg} {
    lassign [pin_span $text [dict get $p cell] [dict get $p pin] $libfile] ps pe
    set nl [string first \n [string range $text $ps $pe]]
    return [list [expr {$ps + $nl + 1}] [expr {$ps + $nl}] "            /* ircap: [comment_safe $msg] */\n"]
}

# Text safe inside a /* */ comment.
proc ircap::findings::comment_safe {t} {string map {*/ "* /" \n " "} $t}

# Start and end offsets of a pin group inside a cell group.
proc ircap::findings::pin_span {text cell pin file} {
    set cre "cell\[ \t\]*\\(\[ \t\]*\"?[regsub -all {\W} $cell {\\&}]\"?\[ \t\]*\\)"
    if {![regexp -indices $cre $text cm]} {ircap::fail write_liberty "$file: no cell '$cell'"}
    set pre "pin\[ \t\]*\\(\[ \t\]*\"?[regsub -all {\W} $pin {\\&}]\"?\[ \t\]*\\)\[ \t\n\]*\[\{\]"
    if {![regexp -indices -start [lindex $cm 1] $pre $text pm]} {ircap::fail write_liberty "$file: no pin '$pin' in '$cell'"}
    set s [lindex $pm 1]
    set depth 0
    set n [string length $text]
    for {set i $s} {$i < $n} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} {incr depth} elseif {$ch eq "\}"} {
            incr depth -1
            if {$depth == 0} {return [list $s $i]}
        }
    }
    ircap::fail write_liberty "$file: unbalanced braces in pin '$pin' of '$cell'"
}
