# report_ccs.tcl -- CCS driver models of the I/O cells (char_timing -ccs):
# the vectors and their sampling, the Liberty written (no vectors while
# lib/ircap/claims.tcl leaves them out) and the study library that holds
# them (ccs::write_study) in OpenSTA, and the routed
# path (pad input -> rxhys_1 -> routed wire -> tbuf_N -> pad route -> pad
# load) for drivers x2, x4, x8, routes 1x and 5x the extracted met2 route
# and pad loads of 1, 10 and 30 pF: OpenSTA with its default delay
# calculator (NLDM tables) and with ccs_ceff (the CCS vectors) against one
# transistor-level ngspice run each, and the CCS vectors (beside the
# Thevenin source) played back in ngspice into the same route and load.
#   usage: bin/ircap run scripts/report_ccs.tcl ?-corner tt? ?-out FILE?
# Every figure below is computed here from ircap's own runs.
array set opt {-corner tt -out ""}
foreach {k v} $argv {
    if {![info exists opt($k)]} {error "report_ccs: unknown option '$k' (-corner, -out)"}
    set opt($k) $v
}
set corner $opt(-corner)
set tall [clock milliseconds]
set cells [ircap::iocells::define]
set drivers [ircap::iocells::path_drivers]
set path [ircap::iocells::path]
set pct {apply {{x} {format %+.2f%% [expr {100.0 * $x}]}}}
set ns {apply {{x} {format %.4f [expr {$x * 1e9}]}}}
set err {apply {{a b} {expr {$a / $b - 1}}}}
# the largest pad load and the 5x route's capacitance stay inside the index
set pad_cmax 40e-12

# -- characterisation
set r [char_timing -cells $cells -corners $corner -ccs -pad_cmax $pad_cmax]
set lib [dict get $r libraries $corner file]
set tchar [dict get $r seconds]
# the vectors as OpenSTA reads them: a study library (the one char_timing
# writes leaves them out while lib/ircap/claims.tcl does)
set sdir [ircap::build_dir timing ccs $corner]
set study [ircap::ccs::write_study [file join $sdir study_[file tail $lib]] [dict get $r libraries $corner handle] \
    [dict get $r arcs] $corner study_[file rootname [file tail $lib]]]
set out "ircap CCS driver models of the I/O cells, corner $corner ([dict get $r netlist] netlists), library [file tail $lib]\n"
append out "left out: CCS driver vectors (output_current_rise/fall) of every library ircap writes: [ircap::ccs::why]\n"
append out "the figures below are of the study library [file tail $study] (char_timing's with the vectors; its first line says so)\n"
append out "method: lib/ircap/ccs.tcl (vectors, Liberty), ccs_path.tcl (path, OpenSTA, playback); conventions docs/CCS.md\n"
append out "char_timing -ccs -pad_cmax [format %g [expr {$pad_cmax * 1e12}]]p: the same 7x7 grid runs as the NLDM tables, a pad driver's loads up to [format %g [expr {$pad_cmax * 1e12}]] pF\n"
foreach c $cells {
    set ix [dict get $r indices $corner $c]
    append out [format "  %-10s index_1 (ns) %-40s index_2 (pF) %s\n" [regsub {^ircap_io__} $c ""] \
        [join [lmap x [dict get $ix index_1] {format %.4g [expr {$x * 1e9}]}] ,] \
        [join [lmap x [dict get $ix index_2] {format %.4g [expr {$x * 1e12}]}] ,]]
}
append out "sampling rule: window from the last time point at most [format %g [expr {100 * $ircap::ccs::eps}]] % of the swing (or after the last\n"
append out "  current of the wrong sign) before the 50 % crossing to the first within [format %g [expr {100 * $ircap::ccs::eps}]] % of the final level; samples at its ends and\n"
append out "  at [join [lmap l $ircap::ccs::levels {format %g [expr {100 * $l}]}] {, }] % of the swing; then the middle time point of the interval whose\n"
append out "  trapezoid charge is furthest from C dv is added until each interval is within [format %g [expr {100 * $ircap::ccs::tol_interval}]] % and the sum within\n"
append out "  [format %g [expr {100 * $ircap::ccs::tol_total}]] % of the vector's charge (at most $ircap::ccs::max_points samples); current = C dv/dt of the load (central differences)\n"
append out [format "  %-10s %-8s %-20s %5s %9s %12s %16s\n" cell pin type vectors samples "worst |dQ|" "swing covered"]
set qworst 0.0
set nvec 0
foreach a [dict get $r arcs] {
    if {![dict exists $a output_current]} continue
    set ns_ {}; set qs {}; set sw {}
    dict for {dir vecs} [dict get $a output_current] {
        foreach v $vecs {
            lappend ns_ [dict get $v points]
            lappend qs [expr {abs([dict get $v charge_error])}]
            lappend sw [dict get $v swing]
        }
    }
    incr nvec [llength $qs]
    set q [tcl::mathfunc::max {*}$qs]
    set qworst [expr {max($qworst, $q)}]
    append out [format "  %-10s %-8s %-20s %5d %3d..%-5d %11.3f%% %8.4f..%.4f\n" [regsub {^ircap_io__} [dict get $a cell] ""] \
        "[dict get $a pin]->[dict get $a out]" [dict get $a type] [llength $qs] \
        [tcl::mathfunc::min {*}$ns_] [tcl::mathfunc::max {*}$ns_] [expr {100 * $q}] \
        [tcl::mathfunc::min {*}$sw] [tcl::mathfunc::max {*}$sw]]
}
append out [format "charge under each vector against the load's C (v_end - v_start): worst %.3f %% over %d vectors (bound %g %%: %s)\n" \
    [expr {100 * $qworst}] $nvec [expr {100 * $ircap::ccs::charge_bound}] [expr {$qworst <= $ircap::ccs::charge_bound ? "met" : "MISSED"}]]
append out "(the disable arcs have no vectors: their output is released and its current is the pull resistor's)\n"

lassign [ircap::tools::sta_read $lib $sdir] - bad
lassign [ircap::tools::sta_read $study $sdir] - sbad
append out "\nOpenSTA read_liberty [file tail $lib] (NLDM, the vectors left out): [llength $bad] warnings/errors;\n"
append out "  [file tail $study] (NLDM + CCS, the study library): [llength $sbad] warnings/errors\n"

# -- the path: every route and load, one transistor-level run each
set t0 [clock milliseconds]
set jobs {}
foreach k $ircap::ccs::route_factors {
    foreach load $ircap::ccs::pad_loads {
        lappend jobs [ircap::timing::path_job $r $path $drivers $corner $load "" [ircap::ccs::route $path $k $load]]
    }
}
set done [ircap::ngspice::run_all $jobs -jobs [ircap::ngspice::cores] -label "ccs paths"]
set tpath [expr {([clock milliseconds] - $t0) / 1000.0}]
set t0 [clock milliseconds]
set rows {}
foreach j $done {lappend rows {*}[ircap::ccs::compare $r $study $j [file join $sdir sta]]}
set tcomp [expr {([clock milliseconds] - $t0) / 1000.0}]
set w [ircap::timing::wire $path]
append out "\npath: pad input ([{*}$ns [dict get [lindex $done 0] slew]] ns) -> rxhys_1 -> routed wire -> tbuf_N (TE_B low) -> pad route -> pad load\n"
append out [format "pad route: the path's met2 route (R %.1f ohm, C %.2f fF, %d pi sections) times 1 and 5, in SPICE and in the SPEF\n" \
    [dict get $w r] [expr {[dict get $w c] * 1e15}] $ircap::timing::wire_sections]
append out "OpenSTA: Liberty + Verilog + SPEF (receiver wire and pad route), set_delay_calculator dmp_ceff_elmore (its default: NLDM)\n"
append out "or ccs_ceff; delay = arrival at the pad from the input's crossing, transition = the pad's slew; error = (OpenSTA - ngspice) / ngspice\n"
append out [format "  %-5s %-5s %-6s %-4s | %10s %9s %9s | %10s %9s %9s | %s\n" route load driver edge \
    "ngspice ns" NLDM CCS "ngspice ns" NLDM CCS "pad transition of the playback: CCS, Thevenin"]
set wd 0.0; set wt 0.0; set nd 0.0; set nt 0.0; set pbw 0.0; set thw 0.0
set worse {}
set used 0
set stabad 0
foreach x $rows {
    set ref [dict get $x ref]
    set n [dict get $x sta dmp_ceff_elmore]; set c [dict get $x sta ccs_ceff]
    set ed [list [{*}$err [dict get $n delay] [dict get $ref delay]] [{*}$err [dict get $c delay] [dict get $ref delay]]]
    set et [list [{*}$err [dict get $n trans] [dict get $ref trans]] [{*}$err [dict get $c trans] [dict get $ref trans]]]
    set pb [dict get $x playback]
    set pc [{*}$err [dict get $pb ccs trans] [dict get $pb ref_trans]]
    set ph [{*}$err [dict get $pb thevenin trans] [dict get $pb ref_trans]]
    set nd [expr {max($nd, abs([lindex $ed 0]))}]; set wd [expr {max($wd, abs([lindex $ed 1]))}]
    set nt [expr {max($nt, abs([lindex $et 0]))}]; set wt [expr {max($wt, abs([lindex $et 1]))}]
    set pbw [expr {max($pbw, abs($pc))}]; set thw [expr {max($thw, abs($ph))}]
    if {[dict get $c ccs] > 0} {incr used}
    incr stabad [llength [dict get $x bad]]
    set tag "[dict get $x route]x [format %g [expr {[dict get $x load] * 1e12}]]pF [regsub {^ircap_io__} [dict get $x driver] ""] [dict get $x edge]"
    foreach what {delay transition} e [list $ed $et] {
        if {abs([lindex $e 1]) > abs([lindex $e 0])} {lappend worse "$tag $what"}
    }
    append out [format "  %-5s %-5s %-6s %-4s | %10s %9s %9s | %10s %9s %9s | %s, %s\n" \
        [dict get $x route]x [format %gpF [expr {[dict get $x load] * 1e12}]] [regsub {^ircap_io__tbuf} [dict get $x driver] x] \
        [dict get $x edge] [{*}$ns [dict get $ref delay]] [{*}$pct [lindex $ed 0]] [{*}$pct [lindex $ed 1]] \
        [{*}$ns [dict get $ref trans]] [{*}$pct [lindex $et 0]] [{*}$pct [lindex $et 1]] [{*}$pct $pc] [{*}$pct $ph]]
}
# the bounds are the path check's (lib/ircap/ccs_path.tcl), the goal this report's
set pcheck [ircap::ccs::path_check $rows]
set ok [expr {[dict get $pcheck delay ok] && [dict get $pcheck transition ok]}]
set goal [expr {$wd <= 0.02 && $wt <= 0.05}]
append out [format "CCS (ccs_ceff) worst |error| over %d rows: delay %.2f %%, transition %.2f %% (bound 5 %% / 10 %%, goal 2 %% / 5 %%: %s)\n" \
    [llength $rows] [expr {100 * $wd}] [expr {100 * $wt}] [expr {$goal ? "goal met" : ($ok ? "bound met" : "MISSED")}]]
append out [format "NLDM (dmp_ceff_elmore) worst |error|: delay %.2f %%, transition %.2f %%\n" [expr {100 * $nd}] [expr {100 * $nt}]]
append out "CCS worse than NLDM in [llength $worse] of [expr {2 * [llength $rows]}] figures[expr {[llength $worse] ? ": [join $worse {; }]" : ""}]\n"
append out "ccs_ceff timed the driver arc from its vectors in $used of [llength $rows] rows (OpenSTA's ccs_dcalc debug line); OpenSTA warnings/errors: $stabad\n"
append out [format "playback pad transition worst |error|: CCS %.2f %% (bound 10 %%: %s), Thevenin %.2f %%\n" \
    [expr {100 * $pbw}] [expr {[dict get $pcheck playback ok] ? "met" : "MISSED"}] [expr {100 * $thw}]]
append out "playback pad delay (from the driver input's crossing) against ngspice:\n"
foreach x $rows {
    set pb [dict get $x playback]
    append out [format "  %-5s %-5s %-6s %-4s CCS %s ns against %s ns (%s), Thevenin %s ns (%s)\n" \
        [dict get $x route]x [format %gpF [expr {[dict get $x load] * 1e12}]] [regsub {^ircap_io__tbuf} [dict get $x driver] x] [dict get $x edge] \
        [{*}$ns [dict get $pb ccs delay]] [{*}$ns [dict get $pb ref_delay]] [{*}$pct [{*}$err [dict get $pb ccs delay] [dict get $pb ref_delay]]] \
        [{*}$ns [dict get $pb thevenin delay]] [{*}$pct [{*}$err [dict get $pb thevenin delay] [dict get $pb ref_delay]]]]
}

# -- what limits ccs_ceff: a minimal case, its calculation redone, the other calculators
set t0 [clock milliseconds]
set rc [ircap::ccs::ramp_case [file join $sdir ramp]]
set rcase $ircap::ccs::ramp_case
append out "\nWhat limits ccs_ceff on the resistive route (lib/ircap/ccs_ceff.tcl, docs/CCS.md)\n"
append out [format "1. a minimal case: a driver whose CCS vectors give the same exact %g ns ramp at every load (a constant current C VDD / T),\n" \
    [expr {[dict get $rcase T] * 1e9}]]
append out [format "   behind R = %g ohm into C at the output (SPEF), tau = R C; ngspice: an ideal ramp behind R into C; and a ramp through one pole\n" [dict get $rcase r]]
append out "   written with e^(-t/tau) and with 2^(-t/tau); far end's 20-80 % slew and 50 % delay from the near end's crossing, ns\n"
append out [format "  %-5s | %-17s | %-33s | %-17s | %s\n" tau/T "ngspice slew delay" "ccs_ceff slew delay (vs ngspice)" "e^(-t/tau)" "2^(-t/tau)"]
set r2 0.0; set re 0.0; set rng 0.0
foreach x [dict get $rc rows] {
    set g [list apply {{d} {format "%7.4f %7.4f" [expr {[dict get $d slew] * 1e9}] [expr {[dict get $d delay] * 1e9}]}}]
    set es [{*}$err [dict get $x sta slew] [dict get $x ngspice slew]]
    set ed [{*}$err [dict get $x sta delay] [dict get $x ngspice delay]]
    append out [format "  %-5g | %-17s | %-15s (%s, %s) | %-17s | %s\n" [dict get $x ratio] [{*}$g [dict get $x ngspice]] \
        [{*}$g [dict get $x sta]] [{*}$pct $es] [{*}$pct $ed] [{*}$g [dict get $x e]] [{*}$g [dict get $x 2]]]
    foreach k {slew delay} {
        set r2 [expr {max($r2, abs([{*}$err [dict get $x sta $k] [dict get $x 2 $k]]))}]
        set re [expr {max($re, abs([{*}$err [dict get $x ngspice $k] [dict get $x e $k]]))}]
    }
    if {[dict get $x ratio] == 1} {set rng [list $es $ed]}
}
append out [format "   ccs_ceff's far end is the ramp through 2^(-t/tau): within %.2f %% of it (ngspice within %.2f %% of e^(-t/tau));\n" \
    [expr {100 * $r2}] [expr {100 * $re}]]
append out [format "   at tau = T its slew is %s and its delay %s off (OpenSTA warnings/errors: %d, arcs timed from the vectors: %s)\n" \
    [{*}$pct [lindex $rng 0]] [{*}$pct [lindex $rng 1]] [llength [dict get $rc bad]] [expr {[dict get $rc ccs] > 0 ? "all" : "none"}]]
append out "2. ccs_ceff's calculation redone by ircap from its algorithm, on the same vectors, input transition and arrival at the\n"
append out "   driver's input (OpenSTA's), the same pi model and Elmore delay of the pad route (OpenSTA's reduction of the SPEF),\n"
append out "   with 2^(-t/tau) (as OpenSTA: against OpenSTA) and with e^(-t/tau) (against ngspice); and the driver pin, OpenSTA against ngspice\n"
append out [format "  %-5s %-5s %-6s %-4s | %-21s %-21s | %-17s | %-17s | %s\n" route load driver edge "driver pin: delay ns" "transition ns" \
    "2^: delay, trans" "e^: delay, trans" "e^, vectors to [format %g [expr {100 * $ircap::ccs::trim_charge}]] % of their charge"]
set eworse 0
array set mw {2d 0.0 2t 0.0 ed 0.0 et 0.0 trimd 0.0 trimt 0.0 trim2d 0.0 trim2t 0.0 dd 0.0 dt 0.0 edd 0.0 edt 0.0}
foreach x $rows {
    set c [dict get $x sta ccs_ceff]; set rd [dict get $x ref_drv]; set ref [dict get $x ref]
    set f {}
    foreach k {2 e trim trim2} {
        set against [expr {$k eq "2" ? $c : $ref}]
        set a [{*}$err [dict get $x model $k delay] [dict get $against delay]]
        set b [{*}$err [dict get $x model $k trans] [dict get $against trans]]
        set mw(${k}d) [expr {max($mw(${k}d), abs($a))}]; set mw(${k}t) [expr {max($mw(${k}t), abs($b))}]
        lappend f "[{*}$pct $a] [{*}$pct $b]"
        if {$k eq "e"} {
            set n [dict get $x sta dmp_ceff_elmore]
            if {abs($a) > abs([{*}$err [dict get $n delay] [dict get $ref delay]])} {incr eworse}
            if {abs($b) > abs([{*}$err [dict get $n trans] [dict get $ref trans]])} {incr eworse}
        }
    }
    set a [{*}$err [dict get $c drv_delay] [dict get $rd delay]]; set b [{*}$err [dict get $c drv_trans] [dict get $rd trans]]
    set mw(dd) [expr {max($mw(dd), abs($a))}]; set mw(dt) [expr {max($mw(dt), abs($b))}]
    set me [dict get $x model e]
    set mw(edd) [expr {max($mw(edd), abs([{*}$err [expr {[dict get $c a_time] + [dict get $me gate]}] [dict get $rd delay]]))}]
    set mw(edt) [expr {max($mw(edt), abs([{*}$err [dict get $me drvr_slew] [dict get $rd trans]]))}]
    append out [format "  %-5s %-5s %-6s %-4s | %8s %-12s %8s %-12s | %-17s | %-17s | %s\n" \
        [dict get $x route]x [format %gpF [expr {[dict get $x load] * 1e12}]] [regsub {^ircap_io__tbuf} [dict get $x driver] x] \
        [dict get $x edge] [{*}$ns [dict get $rd delay]] [{*}$pct $a] [{*}$ns [dict get $rd trans]] [{*}$pct $b] {*}[lrange $f 0 2]]
}
append out [format "   driver pin against ngspice: ccs_ceff worst |error| delay %.2f %%, transition %.2f %%; redone with e^(-t/tau) %.2f %%, %.2f %%\n" \
    [expr {100 * $mw(dd)}] [expr {100 * $mw(dt)}] [expr {100 * $mw(edd)}] [expr {100 * $mw(edt)}]]
append out "   (behind the 5x route the driver pin jumps and then follows the pad slowly; the regions' ramps follow neither closely)\n"
append out [format "   redone with 2^(-t/tau): within %.3f %% of OpenSTA's pad delay and %.3f %% of its pad slew over %d rows\n" \
    [expr {100 * $mw(2d)}] [expr {100 * $mw(2t)}] [llength $rows]]
append out [format "ccs_ceff with one pole's e^(-t/tau) in place of OpenSTA's 2^(-t/tau): worst |error| delay %.2f %%, transition %.2f %% (bound 5 %% / 10 %%: %s), worse than NLDM in %d of %d figures\n" \
    [expr {100 * $mw(ed)}] [expr {100 * $mw(et)}] [expr {$mw(ed) <= [dict get $ircap::ccs::path_bounds delay] && $mw(et) <= [dict get $ircap::ccs::path_bounds transition] ? "met" : "MISSED"}] $eworse [expr {2 * [llength $rows]}]]
append out [format "   and with the vectors ended at %g %% of their charge: delay %.2f %%, transition %.2f %% (the last region's one ramp to the vector's end)\n" \
    [expr {100 * $ircap::ccs::trim_charge}] [expr {100 * $mw(trimd)}] [expr {100 * $mw(trimt)}]]
append out [format "   with OpenSTA's 2^(-t/tau) and the vectors ended at %g %% of their charge: delay %.2f %%, transition %.2f %% (an earlier end trades one for the other)\n" \
    [expr {100 * $ircap::ccs::trim_charge}] [expr {100 * $mw(trim2d)}] [expr {100 * $mw(trim2t)}]]
append out "3. OpenSTA's other delay calculators on the same Liberty and SPEF, against ngspice:\n"
foreach calc {prima arnoldi} what {"the CCS vectors as a current source into the reduced RC network" "the NLDM tables on an Arnoldi reduction"} {
    set wd 0.0; set wt 0.0; set step 0.0; set used 0
    foreach x $rows {
        set c [dict get $x sta $calc]; set ref [dict get $x ref]
        set wd [expr {max($wd, abs([{*}$err [dict get $c delay] [dict get $ref delay]]))}]
        set wt [expr {max($wt, abs([{*}$err [dict get $c trans] [dict get $ref trans]]))}]
        set step [expr {max($step, [dict get $c step])}]
        if {[dict get $c ccs] > 0} {incr used}
    }
    append out [format "  %-8s (%s): worst |error| delay %.2f %%, transition %.2f %%" $calc $what [expr {100 * $wd}] [expr {100 * $wt}]]
    if {$calc eq "prima"} {
        append out [format ";\n           vectors used in %d of %d rows; its fixed time step (drive resistance x load x 0.02) reaches %s ns" \
            $used [llength $rows] [{*}$ns $step]]
    }
    append out "\n"
}
set tdiag [expr {([clock milliseconds] - $t0) / 1000.0}]

# -- runtime
set ttot [expr {([clock milliseconds] - $tall) / 1000.0}]
append out "\nruntime (wall, [ircap::ngspice::cores] workers): char_timing -ccs [format %.1f $tchar] s, path runs [format %.1f $tpath] s, OpenSTA + playback [format %.1f $tcomp] s, minimal case [format %.1f $tdiag] s, total [format %.1f $ttot] s\n"
puts $out
if {$opt(-out) ne ""} {ircap::write_atomic $opt(-out) $out}
