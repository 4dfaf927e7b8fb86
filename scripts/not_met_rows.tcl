# not_met_rows.tcl -- the rows of docs/NOT_MET.md and their measures
# (sourced by scripts/not_met.tcl, which sets ::reports and ::tests).
#
# A measure returns "met: text" when a committed report or the tests of
# this CI run show the figure met, the measured text otherwise, and
# "not measured: why" when its report, section or line is missing or does
# not parse.  A left-out item (lib/ircap/claims.tcl) is measured the same
# way: its row stays while it is listed.

proc rpt {name} {
    set f [file join $::reports $name]
    if {![file readable $f]} {return ""}
    set ch [open $f r]
    set t [read $ch]
    close $ch
    return $t
}
proc none {why} {return "not measured: $why"}
proc met {text} {return "met: $text"}

# Tests of this CI run: met when every one named passed.
proc passed {names what} {
    if {![dict size $::tests]} {return [none "no test results of this run (tests/all.tcl writes build/ci/tests.txt)"]}
    set bad {}
    foreach n $names {
        if {![dict exists $::tests $n]} {lappend bad "$n did not run"; continue}
        set v [dict get $::tests $n]
        if {$v ne "PASSED"} {lappend bad "$n [string tolower $v]"}
    }
    if {[llength $bad]} {return "missed in this run: [join $bad {, }]"}
    return [met "$what ([join $names {, }] passed in this CI run)"]
}

# --- pin capacitance against the kits

# Medians per corner from "summary C NETLIST tran pins x edges N median |error| X%" lines.
proc medians {report netlist} {
    set out {}
    foreach {- c m} [regexp -all -inline -line "^summary (\\w+)\\s+$netlist\\s+tran\\s.*?median \\|error\\|\\s+(\[0-9.\]+)%" [rpt $report]] {
        lappend out $c $m
    }
    return $out
}
proc corners_text {by} {join [lmap {c m} $by {string cat "$m % " $c}] ", "}
# A row of medians: parts {label by ...} (by: corner -> median, from
# medians or kitio_medians), each at tt, ss and ff; met when every median
# is within bound.  note: said after the report's name.
proc medians_row {bound report parts {note ""} {after ""}} {
    set txt {}
    set all {}
    foreach {label by} $parts {
        if {[llength $by] != 6} {return [none "reports/$report has no [string trim "$label summary"] for tt, ss and ff"]}
        lappend txt [string trim "$label [corners_text $by]"]
        lappend all {*}[dict values $by]
    }
    set t "[join $txt {; }] (reports/$report$note)$after"
    return [expr {[tcl::mathfunc::max {*}$all] <= $bound ? [met $t] : $t}]
}
proc plain_median {} {
    medians_row 25 tran_kit_agreement.txt [list plain [medians tran_kit_agreement.txt plain]] "" \
        "; the audit gives no verdict on a plain view (findings-3.3: the Miller cause shows in the evidence only)"
}
proc ihp_extracted {} {
    medians_row 10 ihp_sg13g2.txt [list extracted [medians ihp_sg13g2.txt extracted]] ", devices with pre_layout=0"
}

# sg13g2_io: "summary C NETLIST all|core|pad pins x edges N median |error| X%".
proc kitio_medians {netlist class} {
    set out {}
    foreach {- c m} [regexp -all -inline -line "^summary (\\w+)\\s+$netlist\\s+$class\\s+pins x edges\\s+\\d+\\s+median \\|error\\|\\s+(\[0-9.\]+)%" [rpt kit_io_sg13g2.txt]] {
        lappend out $c $m
    }
    return $out
}
proc kitio_core {} {
    medians_row 10 kit_io_sg13g2.txt [list "plain core pins" [kitio_medians plain core]]
}
proc kitio_extracted {} {
    medians_row 10 kit_io_sg13g2.txt [list "extracted all pins" [kitio_medians extracted all] "core pins" [kitio_medians extracted core]]
}
proc kitio_pads {} {
    medians_row 10 kit_io_sg13g2.txt [list "plain" [kitio_medians plain pad] "extracted" [kitio_medians extracted pad]]
}

# The audit's value tolerance (lib/ircap/findings.tcl tol value) against
# ircap's spread on each kit's own library at tt, the corner of the
# audits: the worst |error| of rise or fall over the shipped cells'
# extracted rows.  Met when the tolerance holds it (no kit pin called
# wrong).  The tolerance itself is read from findings.tcl's table, the
# figure from the reports.
proc value_tol {} {
    set src [file join $::root lib ircap findings.tcl]
    set ch [open $src r]; set t [read $ch]; close $ch
    if {![regexp -line {^\s+value\s+\{([0-9.]+) } $t -> tol]} {return [none "lib/ircap/findings.tcl has no value tolerance"]}
    set parts {}
    set ok 1
    foreach {name lib} {tran_kit_agreement.txt sky130_fd_sc_hd ihp_sg13g2.txt sg13g2_stdcell} {
        set worst ""
        foreach {- cell pin er ef} [regexp -all -inline -line {^(\S+)\s+(\S+)\s+tt\s+extracted\s.*\s([-+][0-9.]+)%\s+([-+][0-9.]+)%$} [rpt $name]] {
            foreach e [list $er $ef] {
                if {$worst eq "" || abs($e) > [lindex $worst 0]} {set worst [list [expr {abs($e)}] $cell/$pin]}
            }
        }
        if {$worst eq ""} {return [none "reports/$name has no extracted tt rows"]}
        lappend parts [format "%s %.1f %% (%s)" $lib {*}$worst]
        if {[lindex $worst 0] > 100 * $tol} {set ok 0}
    }
    set txt "tolerance [format %g [expr {100 * $tol}]] %; worst at tt: [join $parts {, }] (reports/tran_kit_agreement.txt, reports/ihp_sg13g2.txt)"
    return [expr {$ok ? [met $txt] : $txt}]
}

# --- method agreement

# "summary ac C plain pins N worst |AC / tran - 1| X% pins without a value M"
proc kitio_ac {} {
    set t [rpt kit_io_sg13g2.txt]
    set parts {}
    set ok 1
    foreach {- c n w m} [regexp -all -inline -line {^summary ac (\w+)\s+plain pins\s+(\d+)\s+worst \|AC / tran - 1\|\s+([0-9.]+)%\s+pins without a value (\d+)} $t] {
        lappend parts "$c $w % over $n pins, $m without a value"
        if {$w > 5 || $m > 0} {set ok 0}
    }
    if {[llength $parts] != 3} {return [none "reports/kit_io_sg13g2.txt has no AC summary for every corner"]}
    set txt "[join $parts {; }] (reports/kit_io_sg13g2.txt)"
    return [expr {$ok ? [met $txt] : $txt}]
}

# The I/O cells' methods against the transient held (sky130,
# reports/ac_miller.txt): "worst X % (CELL/PIN) over N pins; without the
# exceptions below worst Y % (CELL/PIN)", then "exception: CELL/PIN E %: ..."
# lines.  Met when the pins ircap claims are within 5 %: every exception
# must be a pin claims.tcl leaves out (its own row).
proc exception_left {kit cell pin} {
    set full [expr {$kit eq "sky130A" ? "ircap_io__$cell" : "ircap_sg13__$cell"}]
    ircap::claims::left_out cellpin [list $kit $full $pin]
}
proc agree_sky130 {} {
    set t [rpt ac_miller.txt]
    if {![regexp -line {^\s+worst ([0-9.]+) % \((\S+)\) over (\d+) pins; without the exceptions below worst ([0-9.]+) % \((\S+)\)} $t -> w at n wo ato]} {
        return [none "reports/ac_miller.txt has no per-pin agreement line"]
    }
    set exc {}
    set ok [expr {$wo <= 5}]
    foreach {- c p e} [regexp -all -inline -line {^\s+exception: (\w+)/(\w+) ([0-9.]+) %:} $t] {
        lappend exc "$c/$p $e %"
        if {![exception_left sky130A $c $p]} {set ok 0}
    }
    set txt "worst $wo % ($ato) over the pins claimed; exceptions [expr {[llength $exc] ? [join $exc {, }] : "none"}] (reports/ac_miller.txt)"
    return [expr {$ok ? [met $txt] : $txt}]
}
# SG13G2 (reports/iocells_sg13.txt): per corner "  tt: worst |error| X %
# over N pins", then the exceptions the worst leaves out, then "AC sweeps
# refused by the flatness check (N)".  Met when every corner is within 5 %,
# every exception is a pin claims.tcl leaves out, and no sweep was refused.
proc agree_sg13 {} {
    set sec [sg13_agree_section]
    if {$sec eq ""} {return [none "reports/iocells_sg13.txt has no agreement section"]}
    set out {}
    set ok 1
    foreach {- c w} [regexp -all -inline -line {^  (tt|ss|ff): worst \|error\| ([0-9.]+) %} $sec] {
        lappend out "$w % $c"
        if {$w > 5} {set ok 0}
    }
    if {[llength $out] != 3} {return [none "reports/iocells_sg13.txt has no agreement line for every corner"]}
    if {![regexp {AC sweeps refused by the flatness check \((\d+)\)} $sec -> nref]} {
        return [none "reports/iocells_sg13.txt has no 'AC sweeps refused' line"]
    }
    set exc {}
    foreach {- c p corner w} [regexp -all -inline -line {^  exception: (\w+)/(\w+) (tt|ss|ff)\s+([0-9.]+) %} $sec] {
        lappend exc "$c/$p $corner $w %"
        if {![exception_left ihp-sg13g2 $c $p]} {set ok 0}
    }
    set txt "worst [join $out {, }] over the pins claimed; exceptions [expr {[llength $exc] ? [join $exc {, }] : "none"}]; $nref AC sweeps refused (reports/iocells_sg13.txt)"
    return [expr {$ok && !$nref ? [met $txt] : $txt}]
}
proc sg13_agree_section {} {
    set t [rpt iocells_sg13.txt]
    set k [string first "the second methods against the transient held" $t]
    if {$k < 0} {return ""}
    set e [string first "\nopen-short" $t $k]
    return [string range $t $k [expr {$e < 0 ? "end" : $e}]]
}
# lrbuf_1/A, left out: its exceptions in both reports.
proc agree_lrbuf {} {
    set out {}
    foreach {- e} [regexp -all -inline -line {^\s+exception: lrbuf_1/A ([0-9.]+) %:} [rpt ac_miller.txt]] {lappend out "sky130 tt $e %"}
    foreach {- c e} [regexp -all -inline -line {^  exception: lrbuf_1/A (tt|ss|ff)\s+([0-9.]+) %} [sg13_agree_section]] {lappend out "SG13G2 $c $e %"}
    if {[llength $out] != 4} {return [none "reports/ac_miller.txt and reports/iocells_sg13.txt do not both state lrbuf_1/A's agreement"]}
    set txt "[join $out {, }]: AC and the quasi-static ramps agree, the transient differs (the pin conducts: a keeper whose charge depends on the edge rate) (reports/ac_miller.txt, reports/iocells_sg13.txt); the audit gives it no verdict (faults planted on it are not found: findings_sg13-0.1, 1.1, 1.2)"
    if {[tcl::mathfunc::max {*}[lmap x $out {lindex $x end-1}]] <= 5} {return [met $txt]}
    return $txt
}

# --- timing

# "worst |error| over all arcs: delay X %, transition Y % (bound 5 %: V)" a corner.
proc sg13_offgrid {} {
    set out {}
    set met 0
    foreach c {tt ss ff} {
        set t [rpt timing_sg13_$c.txt]
        if {![regexp {worst \|error\| over all arcs: delay ([0-9.]+) %, transition ([0-9.]+) % \(bound 5 %: (\w+)\)} $t -> d tr v]} {
            return [none "reports/timing_sg13_$c.txt has no off-grid verdict"]
        }
        lappend out "$c delay $d %, transition $tr % ($v)"
        if {$v eq "met" && $d <= 5 && $tr <= 5} {incr met}
    }
    set txt "[join $out {; }] over the tables written (reports/timing_sg13_*.txt)"
    return [expr {$met == 3 ? [met $txt] : $txt}]
}
# Tables a run left out: "left out: ..." lines of a set of reports.
proc left_lines {names what} {
    set out {}
    set seen 0
    foreach n $names {
        set t [rpt $n]
        if {$t eq ""} {return [none "no reports/$n"]}
        foreach l [regexp -all -inline -line {^left out: .*$} $t] {
            lappend out "[string range $l 10 end] ([file rootname $n])"
        }
    }
    if {![llength $out]} {return [met "no $what left out (reports/[join $names {, reports/}])"]}
    return [join $out "; "]
}
proc sg13_left {} {left_lines {timing_sg13_tt.txt timing_sg13_ss.txt timing_sg13_ff.txt} "table"}
proc receiver_left {} {
    set t [rpt receiver_models.txt]
    if {![regexp -line {^left out: pin-based receiver_capacitance} $t]} {
        return [none "reports/receiver_models.txt names no pin-based form left out or kept (a 'left out:' line)"]
    }
    left_lines receiver_models.txt "receiver form"
}
proc kitio_subgrid {} {
    set t [rpt kit_io_sg13g2.txt]
    set out {}
    foreach {- c} [regexp -all -inline -line {^arcs (\w+): measured on the 3x3 sub-grid} $t] {lappend out $c}
    if {![regexp -line {^summary arcs tt\s} $t]} {return [none "reports/kit_io_sg13g2.txt has no arc summary"]}
    if {![llength $out]} {return [none "reports/kit_io_sg13g2.txt says on no line which corners are on the sub-grid"]}
    return "[join $out {, }] measured on the 3x3 sub-grid only, not the kit's full index (reports/kit_io_sg13g2.txt)"
}
proc kitio_arcs {} {
    set parts {}
    set ok 1
    foreach {- c m w} [regexp -all -inline -line {^summary arcs (\w+)\s+plain all tables points\s+\d+\s+median \|error\|\s+([0-9.]+)%\s+worst\s+([0-9.]+)%} [rpt kit_io_sg13g2.txt]] {
        lappend parts "$c median $m %, worst $w %"
        if {$m > 10} {set ok 0}
    }
    if {[llength $parts] != 3} {return [none "reports/kit_io_sg13g2.txt has no arc summary for every corner"]}
    set txt "[join $parts {; }] (reports/kit_io_sg13g2.txt section 5)"
    return [expr {$ok ? [met $txt] : $txt}]
}
proc kitio_path {} {
    # the path is timed on the corrected Liberty the report writes; one
    # written before the pads' values were left out times another library
    if {[string first "What ircap does not claim" [rpt kit_io_sg13g2.txt]] < 0} {
        return [none "reports/kit_io_sg13g2.txt was written before ircap left the pads' values out of its corrected Liberty; its path timed that library"]
    }
    if {![regexp -line {^summary path 10pF OpenSTA with ircap's Liberty against ngspice: worst \|error\| ([0-9.]+)%, sta warnings (\d+)} \
            [rpt kit_io_sg13g2.txt] -> e n]} {
        return [none "reports/kit_io_sg13g2.txt has no path summary"]
    }
    set txt "OpenSTA warnings $n; path worst $e % (reports/kit_io_sg13g2.txt section 7)"
    return [expr {$n == 0 && $e <= 10 ? [met $txt] : $txt}]
}

# --- the routed paths (reports/ccs.txt, reports/receiver_models.txt)

proc ccs_path {} {
    set t [rpt ccs.txt]
    if {![regexp {CCS \(ccs_ceff\) worst \|error\| over (\d+) rows: delay ([0-9.]+) %, transition ([0-9.]+) %} $t -> n d tr]} {
        return [none "reports/ccs.txt has no CCS summary"]
    }
    set w ""
    if {[regexp {CCS worse than NLDM in (\d+) of (\d+) figures} $t -> k m]} {set w ", worse than NLDM in $k of $m figures"}
    if {[regexp {at tau = T its slew is ([-+0-9.]+%)} $t -> ms]} {
        append w "; OpenSTA 3.1's ccs_ceff far end is 2^(-t/tau), not one pole's e^(-t/tau) (minimal case: slew $ms at tau = T)"
    }
    if {[regexp {in place of OpenSTA's 2\^\(-t/tau\): worst \|error\| delay ([0-9.]+) %, transition ([0-9.]+) %} $t -> ed et]} {
        append w "; the same calculation with e^(-t/tau): delay $ed %, transition $et %"
    }
    set txt "worst delay $d %, transition $tr % over $n rows$w (reports/ccs.txt)"
    return [expr {$d <= 5 && $tr <= 10 && ![string match "*worse than NLDM*" $w] ? [met $txt] : $txt}]
}
proc nldm_path {} {
    if {![regexp -line {^NLDM \(dmp_ceff_elmore\) worst \|error\|: delay ([0-9.]+) %, transition ([0-9.]+) %} [rpt ccs.txt] -> d tr]} {
        return [none "reports/ccs.txt has no NLDM summary"]
    }
    set txt "delay $d %, transition $tr % over the 1x and 5x pad routes (reports/ccs.txt)"
    return [expr {$d <= 10 && $tr <= 10 ? [met $txt] : $txt}]
}
proc thevenin {} {
    if {![regexp -line {^playback pad transition worst \|error\|: CCS ([0-9.]+) %[^,]*, Thevenin ([0-9.]+) %} [rpt ccs.txt] -> c th]} {
        return [none "reports/ccs.txt has no playback summary"]
    }
    set txt "Thevenin $th % (CCS playback $c %) (reports/ccs.txt)"
    return [expr {$th <= 10 ? [met $txt] : $txt}]
}
# The Thevenin playback on the timed path with no pad route (1 pF):
# report_timing's (b) lines, every driver edge; timing-2.8 holds that it
# misses (so a pass of that test is no figure here).
proc thevenin_noroute {} {
    set t [rpt timing_tt.txt]
    set errs [regexp -all -inline -line {^\s+tbuf_\d+ (?:rise|fall) R .*, transition [0-9.]+ ns against [0-9.]+ ns \(([+-][0-9.]+)%\)$} $t]
    set errs [lmap {- e} $errs {set e}]
    if {[llength $errs] != 6} {return [none "reports/timing_tt.txt has [llength $errs] of the six Thevenin playback lines"]}
    set w [tcl::mathfunc::max {*}[lmap e $errs {expr {abs($e)}}]]
    set txt "worst [format %.2f $w] % over 6 driver edges (reports/timing_tt.txt, playback (b))"
    return [expr {$w <= 10 ? [met $txt] : $txt}]
}
proc receiver_path {} {
    if {![regexp {path at the driver input: ([^\n]*)} [rpt receiver_models.txt] -> t]} {
        return [none "reports/receiver_models.txt has no path line"]
    }
    if {[regexp {not worse than NLDM: met\)$} $t]} {return [met "$t (reports/receiver_models.txt)"]}
    return $t
}

# --- speed (reports/speed.txt, reports/suite_time.txt)

proc speed_whole {} {
    if {![regexp {tran\s+whole section\s+([0-9.]+) s[^\n]*subset\s+([0-9.]+) s[^\n]*?([0-9.]+)x faster} [rpt speed.txt] -> f sub x]} {
        return [none "reports/speed.txt has no whole-set line"]
    }
    set t "${x}x: $f s with the whole section, $sub s with the subset (reports/speed.txt section 3)"
    return [expr {$x >= 5 ? [met $t] : $t}]
}
proc speed_share {} {
    if {![regexp {\n\s+tran\s+[0-9.]+ s of\s+[0-9.]+ s: ([0-9.]+)} [rpt speed.txt] -> r]} {
        return [none "reports/speed.txt has no analysis share"]
    }
    set t "tran $r (reports/speed.txt section 4, with AC and timing stated)"
    return [expr {$r >= 0.5 ? [met $t] : $t}]
}
proc speed_batched {} {
    if {[regexp {\-jobs 1\s+batched\s+([0-9.]+) s\s+per-measurement\s+([0-9.]+) s.*?\-jobs \d+\s+batched\s+([0-9.]+) s\s+per-measurement\s+([0-9.]+) s} [rpt speed.txt] -> b1 p1 b8 p8]} {
        return [met "stated: -jobs 1 batched $b1 s, per-measurement $p1 s; -jobs 8 batched $b8 s, per-measurement $p8 s (reports/speed.txt)"]
    }
    return [none "reports/speed.txt has no batched lines"]
}
proc speed_scaling {} {
    if {![regexp {\-jobs 8\s+\d+ jobs\s+wall\s+\S+ s\s+speed-up ([0-9.]+)} [rpt speed.txt] -> x]} {
        return [none "reports/speed.txt has no scaling line"]
    }
    set t "${x}x at 8 workers (reports/speed.txt section 5)"
    return [expr {$x >= 6 ? [met $t] : $t}]
}
proc suite_times {} {
    set t [rpt suite_time.txt]
    if {$t eq ""} {return [none "no reports/suite_time.txt"]}
    # a suite run that failed is no time of the suite
    if {[regexp {scripts/test\s+whole section\s+([0-9.]+) s\s+subset\s+([0-9.]+) s\s+[0-9.]+x faster} $t -> f s]
        && ![regexp -line {last lines:.*(^|\s)failed:} $t]} {
        return [met "stated: $f s whole section, $s s subset, 2 cores (reports/suite_time.txt)"]
    }
    return [none "reports/suite_time.txt times no passing scripts/test run"]
}

# --- the tree

proc lib_duplicates {} {
    if {[auto_execok duplicates] eq ""} {return [none "duplicates is not on PATH"]}
    if {[catch {exec duplicates --repo [file join $::root lib] --most 40} t]} {return [none "duplicates failed"]}
    if {[regexp {^no duplicates} $t]} {return [met "no pairs of 6 or more lines in lib/ (duplicates, run now)"]}
    if {[regexp {^(\d+) pairs? of places} $t -> n]} {return "$n pair(s) of 6 or more lines in lib/"}
    return [none "duplicates printed no count"]
}

# --- not built: what the kit ships against what ircap characterises
# sky130's model set: the set the measurement chooses against the one
# ircap runs by default, both as reports/model_sets_sky130.txt states them.
proc model_set_chosen {} {
    set t [rpt model_sets_sky130.txt]
    if {![regexp -line {ircap's default set stays (\S+) \(kit\.tcl\)} $t -> def]} {return [none "reports/model_sets_sky130.txt names no default set"]}
    if {![regexp -line {^\s*chosen on the choice half: (\S+) } $t -> pick]} {return [none "reports/model_sets_sky130.txt has no choice line"]}
    if {![regexp -line {^\s*held-out half\s+(\S+)\s+edges within\s+(\d+) / (\d+)} $t]} {return [none "reports/model_sets_sky130.txt has no held-out line"]}
    set txt "chosen on the choice half: $pick; ircap's default: $def (reports/model_sets_sky130.txt)"
    return [expr {$pick eq $def ? [met $txt] : "$txt; the sky130 reports, claims.tcl and the CI gates not yet run with $pick, nor judged relative to the kit (kitarcs::judge_kit)"}]
}
proc corners_built {} {
    set out {}
    foreach {kit lib pat} {sky130A sky130_fd_sc_hd sky130_fd_sc_hd__*.lib ihp-sg13g2 sg13g2_stdcell sg13g2_stdcell_*.lib
            ihp-sg13g2 sg13g2_io sg13g2_io_*.lib} {
        if {![info exists ::env(PDK_ROOT)]} {return [none "PDK_ROOT is not set"]}
        set fs [glob -nocomplain -directory [file join $::env(PDK_ROOT) $kit libs.ref $lib lib] $pat]
        set fs [lsearch -all -inline -not -regexp $fs {ccsnoise|pwrlkg|dummy}]
        if {![llength $fs]} {return [none "no Liberty of $lib under \$PDK_ROOT"]}
        lappend out "$lib [llength $fs]"
    }
    return "3 corners built (tt, ss, ff) of the kits' Liberty corners: [join $out {, }]"
}
proc not_built {what} {return "not built: $what"}

# --- the shipped cells' timing arcs against the kit's tables (issue 27)

# The rows of section 3 of reports/timing_kit_sky130.txt whose arc's edge
# matches a claims.tcl key pattern {kit cell arc corner view edge}: each
# edge's figure is the larger median of its delay and transition tables
# ("   CORNER VIEW CELL ARC cr/w cf/w rt/w ft/w claim"); "corner view
# edge X %" each, met when every one is within bound (a fraction).
proc kit_arc {pat bound} {
    set t [rpt timing_kit_sky130.txt]
    if {$t eq ""} {return [none "reports/timing_kit_sky130.txt is missing"]}
    set figs {}
    set worst 0.0
    set re {^\s+(tt|ss|ff)\s+(extracted|plain)\s+(\S+)\s+(\S+ \S+ \S+)\s+([0-9.]+)/\s*\S+\s+([0-9.]+)/\s*\S+\s+([0-9.]+)/\s*\S+\s+([0-9.]+)/}
    foreach line [split $t \n] {
        if {![regexp $re $line -> corner view cell arc cr cf rt ft]} continue
        foreach edge {rise fall} fig [list [expr {max($cr, $rt)}] [expr {max($cf, $ft)}]] {
            set k [list [lindex $pat 0] sky130_fd_sc_hd__$cell $arc $corner $view $edge]
            set hit 1
            foreach p $pat v $k {if {![string match $p $v]} {set hit 0; break}}
            if {!$hit} continue
            lappend figs "$cell $arc $corner $view $edge [format %.1f $fig] %"
            set worst [expr {max($worst, $fig / 100.0)}]
        }
    }
    if {![llength $figs]} {return [none "reports/timing_kit_sky130.txt has no row for [join $pat /]"]}
    set txt "[join $figs {, }] (reports/timing_kit_sky130.txt)"
    # the rows print 0.1 %: met only where the rounding cannot hide a miss
    return [expr {$worst <= $bound - 0.0005 ? [met $txt] : $txt}]
}

# The medians per table kind over the claimed tables, every corner and
# netlist: "   CORNER VIEW N claimed tables: cell_rise X% ... (bound B %: met|MISSED)".
proc kit_kinds {} {
    set t [rpt timing_kit_sky130.txt]
    set lines [regexp -all -inline -line {^\s+(?:tt|ss|ff)\s+(?:extracted|plain)\s+\d+ claimed tables:.*$} $t]
    if {[llength $lines] != 6} {return [none "reports/timing_kit_sky130.txt has [llength $lines] of the 6 lines of medians per table kind"]}
    set miss [lsearch -all -inline $lines *MISSED*]
    set txt "[join [lmap l $lines {string trim $l}] {; }] (reports/timing_kit_sky130.txt)"
    return [expr {[llength $miss] ? $txt : [met $txt]}]
}

# --- the rows beside claims.tcl's: {section issue what bound measure command}
set rows {
    {"left out" 16 {receiver models: a pin's pin-based receiver_capacitance form, or every form, that misses the off-grid bound (char_receiver leaves it out)}
        {5 %} receiver_left {bin/ircap run scripts/report_receiver.tcl -out reports/receiver_models.txt}}
    {"left out" 17 {SG13G2 I/O cells' NLDM tables whose off-grid check misses (char_timing leaves them out)}
        {worst 5 %} sg13_left {bin/ircap run scripts/report_timing.tcl -set sg13 -corner C}}
    {"not met" 26 {the audit's value tolerance holds ircap's spread on each kit's own library at tt (so that no kit pin is called wrong)}
        {spread within the tolerance} value_tol {bin/ircap run scripts/measure_tol.tcl}}
    {"not met" 16 {routed path with receiver models against ngspice at the driver input}
        {within 3 %, not worse than NLDM} receiver_path {bin/ircap run scripts/report_receiver.tcl -out reports/receiver_models.txt}}
    {"not met" 18 {NLDM (dmp_ceff_elmore) path to the pad on the 1x and 5x pad routes against ngspice}
        {timed paths 10 %} nldm_path {bin/ircap run scripts/report_ccs.tcl -out reports/ccs.txt}}
    {"not met" 18 {Thevenin playback of the drivers: pad transition against ngspice}
        {10 %} thevenin {bin/ircap run scripts/report_ccs.tcl -out reports/ccs.txt}}
    {"not met" 18 {Thevenin playback of the drivers on the timed path with no pad route (1 pF load, tt): pad transition against ngspice}
        {10 %} thevenin_noroute {bin/ircap run scripts/report_timing.tcl -corner tt -out reports/timing_tt.txt}}
    {"not met" 20 {sg13g2_io cells: AC against the transient (method agreement), every pin and corner}
        {5 %, every pin with a value} kitio_ac {bin/ircap run scripts/report_kit_io.tcl}}
    {"gate" 15 {sky130 I/O cells: the second methods against the transient held, every pin claimed}
        {5 %} agree_sky130 {bin/ircap run scripts/report_ac.tcl -out reports/ac_miller.txt}}
    {"gate" 17 {SG13G2 I/O cells: the second methods against the transient held, every pin claimed and corner}
        {5 %, no sweep refused} agree_sg13 {bin/ircap run scripts/report_iocells_sg13.tcl}}
    {"not met" 20 {sg13g2_io arcs at slow and fast on the kit's full index}
        {every index point} kitio_subgrid {bin/ircap run scripts/report_kit_io.tcl}}
    {"gate" 27 {the shipped cells' timing arcs against the kit's tables (ebufn_2, mux2i_1, a2bb2o_1, fa_1, clkbuf_8), tt, extracted: every claimed edge in CI, the claimed arcs' Liberty read by OpenSTA and mapped by Yosys}
        {median 10 % an edge} {passed {landing-5.1 landing-5.2 landing-5.3 landing-5.4} "every claimed edge within 10 %; the gate fails a copy past it; OpenSTA 0 warnings, Yosys maps the five cells"} {bash scripts/test}}
    {"gate" 27 {the shipped cells' timing arcs against the kit's tables, tt/ss/ff, extracted and plain: the median per table kind over the claimed tables}
        {median 10 % extracted, 25 % plain} kit_kinds {bin/ircap run scripts/report_timing_kit.tcl}}
    {"not built" 31 {the flip-flop's sequential arcs: rising_edge, setup_rising, hold_rising, min_pulse_width, and recovery/removal where a cell has them}
        {against the kit's tables} {not_built "char_timing times combinational and tri-state arcs only"} {issue 31}}
    {"not built" 32 {internal_power and leakage_power against the kit's tables}
        {against the kit's tables} {not_built "no power group is measured or written"} {issue 32}}
    {"not built" 38 {sky130's default model set chosen by measurement: every sky130 report, claims.tcl and the CI gates run with it, the kit arcs judged relative to the kit}
        {the chosen set is the default} model_set_chosen {bin/ircap run scripts/report_model_sets.tcl}}
    {"not built" 33 {every corner the kits ship}
        {every corner with a model section} corners_built {issue 33}}
    {"not built" 20 {the sky130 GPIO pad (sky130_fd_io gpiov2) against its Liberty}
        {median 10 %} {not_built "sky130_fd_io is not a library ircap defines cells from"} {bin/ircap run scripts/report_kit_io.tcl}}
    {"not built" 26 {findings, de-embedding and receiver models at ss and ff}
        {as at tt} {not_built "scripts/report_findings.tcl, report_deembed.tcl and report_receiver.tcl run at tt only"} {bin/ircap run scripts/report_findings.tcl}}
    {"gate" 28 {the runner's rules in CI: a run stopped at its limit by count (IRCAP_RUN_POINTS) is an error naming it, never a value; one thread a run; one worker a run folder; no test decided by a clock}
        {a CI test each} {passed {faults-2.5 faults-2.6 faults-2.7 launch-1.2 launch-1.3 launch-4.1 launch-6.1 launch-7.1 launch-7.2 launch-7.3 launch-7.4 signals-1.1 signals-1.2 signals-1.3 signals-1.4 signals-2.1 signals-2.2 tools-5.4 tools-6.1} "the run limit by count, one thread, the folder lock, signals and reuse decided by counts"} {bash scripts/test}}
    {"not built" 28 {one worker a run folder at planning: the planners write a job's inputs (the netlist copy, wire and route decks; an AC sweep clears its earlier passes' folders) into its run folder before the runner takes the folder's lock, so a second process planning a folder a live run holds rewrites that run's inputs}
        {no write into a held folder} {not_built "the runner's lock (runlock.tcl) covers the deck, .spiceinit, log and exit status from prepare to finish; the planners' writes come before it"} {issue 28}}
    {"not built" 26 {CI reads the SG13G2 timing libraries (char_timing -set sg13) in OpenSTA and maps a design with them in Yosys}
        {no error or warning} {not_built "read in reports/timing_sg13_*.txt only"} {bash scripts/test}}
    {"not built" 26 {CI reads the ss and ff timing libraries in OpenSTA and maps a design with them in Yosys}
        {no error or warning} {not_built "read in reports/timing_ss.txt and timing_ff.txt only"} {bash scripts/test}}
    {"not built" 26 {CI reads the sg13g2_io pads' Liberty (report_kit_io section 7) and the kit I/O corrected library in OpenSTA and maps with them in Yosys}
        {no error or warning} {not_built "read in reports/kit_io_sg13g2.txt only"} {bash scripts/test}}
    {"gate" 26 {CI reads the receiver libraries in OpenSTA and maps a design with each in Yosys}
        {no error or warning} {passed {receiver-2.3 receiver-2.3b} "OpenSTA 0 warnings, Yosys maps"} {bash scripts/test}}
    {"gate" 26 {CI reads the timing library (sky130 I/O cells, tt), its SPEF and SDF, and the corrected Liberty of the I/O cells (sky130 and SG13G2) in OpenSTA, and maps a design with each in Yosys}
        {no error or warning} {passed {timing-2.2 timing-2.3 timing-2.7 landing-2.1 landing-2.2 landing-3.2} "OpenSTA 0 warnings, Yosys maps"} {bash scripts/test}}
    {"gate" 26 {kit medians per kit, corner and netlist on the CI sample (sky130 and SG13G2 shipped cells, extracted and plain; one sg13g2_io pad, plain; tt/ss/ff)}
        {10 % extracted, 25 % plain (10 % for the pads); each claimed pin's worst edge 35 %} {passed {landing-1.1 landing-1.3 landing-1.4 landing-1.5 landing-3.1 landing-4.1 kitio-7.7 kitio-7.8 kitio-7.9} "every claimed item meets, median and worst pin; the gate fails on a copy of the rows one item past its bound or without it, and on one pin at x2 or x0.5 where the median holds"} {bash scripts/test}}
    {"gate" 17 {SG13G2 shipped cells, extracted netlists, median |error| against the kit at typ/slow/fast, whole set}
        {10 % (goal 5 %)} ihp_extracted {bin/ircap run scripts/report_ihp.tcl -out reports/ihp_sg13g2.txt}}
    {"gate" 20 {sg13g2_io cells, plain netlists, core pins: median |error| against the kit, typ/slow/fast}
        {median 10 %} kitio_core {bin/ircap run scripts/report_kit_io.tcl}}
    {"gate" 20 {sg13g2_io cells: arc tables against the kit's, typ/slow/fast}
        {median 10 %} kitio_arcs {bin/ircap run scripts/report_kit_io.tcl}}
    {"gate" 20 {Liberty of the ten sg13g2_io cells read by OpenSTA; pad to 10 pF path against ngspice}
        {0 warnings; path 10 %} kitio_path {bin/ircap run scripts/report_kit_io.tcl}}
    {"gate" 17 {SG13G2 I/O cells: NLDM arcs off the grid, over the tables written}
        {worst 5 %} sg13_offgrid {bin/ircap run scripts/report_timing.tcl -set sg13 -corner C}}
    {"gate" 9 {off-grid NLDM tables, timed paths and method agreement on the CI sample}
        {5 %, 10 %, 5 %} {passed {timing-2.4 timing-2.6 agree-1.1 agree-1.2 agree-2.1 agree-5.1 receiver-2.5} "every item within its bound"} {bash scripts/test}}
    {"gate" 12 {identity of the model subset and the full section, one cell per kit and method (tran, AC, timing)}
        {every value within 1e-6 relative} {passed {models-2.1 models-2.2 models-2.3 models-3.1 models-3.2 models-3.3} "6 identity tests"} {bash scripts/test}}
    {"gate" 20 {two supply domains visible in decks in tests/cases (one deck per pad kind)}
        {decks compared} {passed {kitio-2.domains} "the decks compared"} {bash scripts/test}}
    {"gate" 12 {whole shipped set, tran, tt+ss+ff, plain+extracted, -jobs 8: wall with the model subset against the full section}
        {5x faster} speed_whole {bin/ircap run bench/speed.tcl}}
    {"gate" 12 {analysis share: sum of ngspice analysis time / sum of elapsed time, tran}
        {>= 0.5} speed_share {bin/ircap run bench/speed.tcl}}
    {"gate" 12 {batched sessions against one ngspice process a measurement, 8 workers}
        {stated at -jobs 1 and 8} speed_batched {bin/ircap run bench/speed.tcl}}
    {"gate" 12 {scaling of the whole set from 1 to 8 workers}
        {speed-up >= 6 at 8} speed_scaling {bin/ircap run bench/speed.tcl}}
    {"gate" 12 {test suite wall time on 2 cores, before and after the subset}
        {stated} suite_times {bin/ircap run bench/speed.tcl -suite_only -out reports/suite_time.txt}}
    {"gate" 19 {files and procs in lib/ircap; `help` lists every user command}
        {700 lines a file, 80 a proc; every command} {passed {style-1.1 style-1.2 style-2.2} "none over, every command listed"} {bash scripts/test}}
    {"gate" 19 {duplicates inside lib/}
        {nothing over 6 lines} lib_duplicates {duplicates --repo lib}}
}
