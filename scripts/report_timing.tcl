# report_timing.tcl -- timing arcs of the I/O cells (char_timing), their
# off-grid error, the Liberty in OpenSTA and Yosys, the sense check with a
# planted fault, the path receiver -> routed wire -> driver x2/x4/x8 ->
# pad load in OpenSTA against one transistor-level ngspice transient, and
# the playback of the input and Thevenin output models.
#   usage: bin/ircap run scripts/report_timing.tcl ?-set sky130|sg13? ?-corner tt? ?-out FILE? ?-refine n?
# -set sg13: the same on the SG13G2 cells (lib/ircap/iocells_sg13.tcl).
# -refine n: char_timing's rounds of index refinement (lib/ircap/offgrid.tcl).
# Every figure below is computed here from ircap's own runs.
array set opt {-corner tt -out "" -set sky130 -refine 3}
foreach {k v} $argv {
    if {![info exists opt($k)]} {error "report_timing: unknown option '$k' (-set, -corner, -out, -refine)"}
    set opt($k) $v
}
set corner $opt(-corner)
set cellset [dict get {sky130 ircap::iocells sg13 ircap::iocells_sg13} $opt(-set)]
set kit [dict get {sky130 sky130A sg13 ihp-sg13g2} $opt(-set)]
# the short name of a project cell (tbuf_4)
proc short {c} {regsub {^ircap_[a-z0-9]+__} $c ""}
# the planted fault of the sense check
source [file join [ircap::root] tests faults.tcl]
source [file join [ircap::root] scripts report_offgrid.tcl]
source [file join [ircap::root] scripts report_yosys.tcl]
need_yosys
set tall [clock milliseconds]
set cells [${cellset}::define]
set drivers [${cellset}::path_drivers]
set path [${cellset}::path]
set probe_cell [dict get $path load]
set pct {apply {{x} {format %+.2f%% [expr {100.0 * $x}]}}}
set ns {apply {{x} {format %.4f [expr {$x * 1e9}]}}}

# -- characterisation
set r [char_timing -cells $cells -corners $corner -refine $opt(-refine)]
set lib [dict get $r libraries $corner file]
set h [dict get $r libraries $corner handle]
set hd [ircap::liberty::header $h]
set out "ircap timing arcs of the I/O cells, corner $corner ([dict get $r netlist] netlists), library [file tail $lib]\n"
append out "method: lib/ircap/timing.tcl (arcs) and nldm.tcl (tables), conventions docs/TIMING.md; one ngspice per cell and corner runs every point\n"
append out [format "thresholds: delay in %g/%g %%, out %g/%g %%; slew %g-%g %% (rise), %g-%g %% (fall); slew_derate_from_library %g\n\n" \
    [dict get $hd input_threshold_pct_rise] [dict get $hd input_threshold_pct_fall] \
    [dict get $hd output_threshold_pct_rise] [dict get $hd output_threshold_pct_fall] \
    [dict get $hd slew_lower_threshold_pct_rise] [dict get $hd slew_upper_threshold_pct_rise] \
    [dict get $hd slew_lower_threshold_pct_fall] [dict get $hd slew_upper_threshold_pct_fall] \
    [dict get $hd slew_derate_from_library]]
append out "drive (probe: 20 ps input, 5 and 50 fF; 20-80 % transition = t0 + k C, R = k / ln 4) and the index chosen from it\n"
append out "(refined where the off-grid check asked for it, below):\n"
append out [format "%-18s %9s %9s %9s  %-44s %s\n" cell "R rise" "R fall" "C_max" "index_1 input transition (ns)" "index_2 load (pF)"]
foreach c $cells {
    set d [dict get $r drive $corner $c]
    set ix [dict get $r indices $corner $c]
    append out [format "%-18s %7.0f ohm %5.0f ohm %6.4f pF  %-44s %s\n" [short $c] \
        [dict get $d rise r] [dict get $d fall r] [expr {[dict get $ix cmax] * 1e12}] \
        [join [lmap x [dict get $ix index_1] {format %.4g [expr {$x * 1e9}]}] ,] \
        [join [lmap x [dict get $ix index_2] {format %.4g [expr {$x * 1e12}]}] ,]]
}
append out "(C_max: the load where the slower output edge reaches [format %.4g [expr {$ircap::timing::pad_tlim * 1e9}]] ns for a tri-state (pad) driver, the library's default_max_transition otherwise)\n\n"
append out "arcs and their measured timing_sense (from the output's response to each input edge):\n"
foreach a [dict get $r arcs] {
    append out [format "  %-18s %-5s -> %-2s %-20s %s\n" [short [dict get $a cell]] \
        [dict get $a pin] [dict get $a out] [dict get $a type] [dict get $a sense]]
}
append out "input capacitance (char_pincap, transient, [dict get $r netlist]; rise / fall):\n"
dict for {k v} [dict get $r pincap] {
    lassign $k cn cc pn
    append out [format "  %-18s %-5s %.3f / %.3f fF\n" [short $cc] $pn [expr {[lindex $v 0]*1e15}] [expr {[lindex $v 1]*1e15}]]
}
set tchar [dict get $r seconds]

# -- off-grid check: every interval middle of every table, from the
# refinement's rounds (lib/ircap/offgrid.tcl)
set og [dict get $r offgrid]
set rows [dict get $og rows]
set failed [dict get $og failed]
set toff [dict get $og seconds]
append out [offgrid_section $rows $failed [dict get $og rounds] $opt(-refine) $r $corner]

# -- the library in the tools
set sdir [ircap::build_dir timing report $corner]
lassign [ircap::tools::sta_read $lib $sdir] - bad
append out "\nOpenSTA read_liberty [file tail $lib]: [llength $bad] warnings/errors\n"
append out [yosys_section $lib $kit $corner [file join $sdir yosys] [${cellset}::bus_cells]]
append out [left_out_check $lib $r]
# the arcs as written: a timing group the check left out whole is no finding
set warcs [ircap::timing::written_arcs [dict get $r arcs] [dict get $r left_out]]
set fs {}
foreach c $cells {lappend fs {*}[ircap::timing::check_sense $h $c $warcs]}
append out "sense check, library against measurement: [llength $fs] findings\n"
set fault [plant_sense $lib [file join $sdir fault_[file tail $lib]] $probe_cell Z TE_B three_state_enable positive_unate]
lassign [ircap::tools::sta_read $fault $sdir] - fbad
set ff [ircap::timing::check_sense [ircap::liberty::read $fault] $probe_cell $warcs]
append out "planted fault ([short $probe_cell] TE_B->Z three_state_enable written positive_unate): OpenSTA [llength $fbad] warnings/errors; check finds [llength $ff]:\n"
foreach f $ff {
    append out "  [dict get $f cell] [dict get $f related_pin]->[dict get $f pin] [dict get $f timing_type]: library [dict get $f library_sense], measured [dict get $f measured_sense]\n"
}

# -- the path
set t0 [clock milliseconds]
set pj [ircap::ngspice::run [ircap::timing::path_job $r $path $drivers $corner]]
if {[dict get $pj status] ne "ok"} {error "report_timing: path run failed: [dict get $pj message]"}
set ref [ircap::timing::path_collect $pj]
set sta [ircap::timing::path_sta $lib $path $drivers "" "" [file join $sdir sta]]
set tpath [expr {([clock milliseconds] - $t0) / 1000.0}]
set w [dict get $pj wire]
append out "\npath: pad input ([{*}$ns [dict get $pj slew]] ns input transition) -> [short [dict get $path rx]] -> routed wire -> tbuf_N (TE_B low) -> [format %.4g [expr {[dict get $pj load]*1e12}]] pF pad load\n"
append out [format "wire ([file tail [dict get $path dir]], Magic): met2 route %s um; R %.1f ohm (rc extraction, route only); C %.2f fF = %.2f fF on the net - %.2f fF of the two pin nets the cells' netlists hold; %d pi sections in SPICE and SPEF\n" \
    [dict get $w length_um] [dict get $w r] [expr {[dict get $w c]*1e15}] [expr {[dict get $w c_net]*1e15}] [expr {[dict get $w c_cells]*1e15}] $ircap::timing::wire_sections]
append out [format "  %-8s %-5s %12s %12s %9s   %12s %12s %9s   %s\n" driver edge "OpenSTA ns" "ngspice ns" error "wire end STA" "ngspice" error "SDF read back"]
set pworst 0.0
set stabad 0
foreach tb $drivers {
    incr stabad [llength [dict get $sta $tb bad]]
    foreach e {rise fall} {
        set s [dict get $sta $tb spef $e out]; set x [dict get $ref $tb $e z delay]
        set sa [dict get $sta $tb spef $e a]; set xa [dict get $ref $tb $e a delay]
        set sd [dict get $sta $tb sdf $e out]
        set err [expr {$s / $x - 1}]
        set pworst [expr {max($pworst, abs($err))}]
        append out [format "  %-8s %-5s %12s %12s %9s   %12s %12s %9s   %s\n" [short $tb] $e \
            [{*}$ns $s] [{*}$ns $x] [{*}$pct $err] [{*}$ns $sa] [{*}$ns $xa] [{*}$pct [expr {$sa / $xa - 1}]] \
            [expr {abs($sd - $s) < 1e-14 ? "same" : "differs ([{*}$ns $sd] ns)"}]]
    }
}
# the bound is the path check's (lib/ircap/path.tcl), the goal this report's
set pcheck [ircap::timing::path_check $sta $ref $drivers]
append out [format "worst |error| at the pad: %.2f %% (goal 3 %%, bound %g %%: %s); OpenSTA warnings/errors over the SPEF and SDF runs: %d\n" \
    [expr {100*$pworst}] [expr {100*$ircap::timing::path_bound}] \
    [expr {![dict get $pcheck ok] ? "MISSED" : ($pworst <= 0.03 ? "goal met" : "bound met")}] $stabad]

# -- playback
set t0 [clock milliseconds]
set pb [ircap::timing::playback $r $pj $ref]
set tpb [expr {([clock milliseconds] - $t0) / 1000.0}]
append out "\nplayback in ngspice against the transistor-level path:\n"
lassign [dict get $pb cin] cr cf
append out [format "(a) [short $probe_cell]/A input model: Rin %.1f ohm (gate poly branches of the Magic RC access deck, in parallel) + Cgg %.3f / %.3f fF (rise / fall, char_pincap transient)\n" \
    [dict get $pb rin] [expr {$cr*1e15}] [expr {$cf*1e15}]]
foreach e {rise fall} {
    set d [dict get $pb pin $e]
    append out [format "    %-4s wire-end delay %s ns against %s ns (%s), transition %s ns against %s ns (%s)\n" $e \
        [{*}$ns [dict get $d delay]] [{*}$ns [dict get $d ref_delay]] [{*}$pct [expr {[dict get $d delay]/[dict get $d ref_delay]-1}]] \
        [{*}$ns [dict get $d trans]] [{*}$ns [dict get $d ref_trans]] [{*}$pct [expr {[dict get $d trans]/[dict get $d ref_trans]-1}]]]
}
append out "(b) driver output as a Thevenin ramp behind R (R from the delay's growth over the table's load interval holding the pad load, ramp\n"
append out "    from the transition at the smallest load, placed at the reference's own crossing at the driver input), pad delay A->Z:\n"
foreach tb $drivers {
    foreach e {rise fall} {
        set d [dict get $pb thevenin $tb $e]
        append out [format "    %-6s %-4s R %6.0f ohm ramp %s ns: delay %s ns against %s ns (%s), transition %s ns against %s ns (%s)\n" \
            [short $tb] $e [dict get $d r] [{*}$ns [dict get $d ramp]] \
            [{*}$ns [dict get $d delay]] [{*}$ns [dict get $d ref_delay]] [{*}$pct [expr {[dict get $d delay]/[dict get $d ref_delay]-1}]] \
            [{*}$ns [dict get $d trans]] [{*}$ns [dict get $d ref_trans]] [{*}$pct [expr {[dict get $d trans]/[dict get $d ref_trans]-1}]]]
    }
}
append out "    (one linear R cannot give both: the transistor's edge is not exponential; the transition error is the model's)\n"

# -- runtime
set ttot [expr {([clock milliseconds] - $tall) / 1000.0}]
append out "\nruntime (wall, [ircap::ngspice::cores] workers): char_timing [format %.1f $tchar] s (per cell job:"
foreach {id s} [join [dict get $r run_seconds]] {append out " [short [lindex $id 0]] [format %.1f $s]"}
append out "; off-grid check and refinement [format %.1f $toff] s of it), path + OpenSTA [format %.1f $tpath] s, playback [format %.1f $tpb] s, total [format %.1f $ttot] s\n"
puts $out
if {$opt(-out) ne ""} {ircap::write_atomic $opt(-out) $out}
