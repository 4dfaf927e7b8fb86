# report_kit_io.tcl -- the kit's own I/O pads (SG13G2 sg13g2_io, ten signal
# pads) against the kit's I/O Liberty, typ/slow/fast, the kit's plain
# netlist and ircap's Magic extraction of the kit's GDS side by side
# (docs/KIT_IO.md).
#   1. the kit repairs and what they change;
#   2. the convention that reproduces the kit's pin capacitances, found by
#      measurement at typ: which states a pin's value averages, which
#      window, which input transition of the pin's own index;
#   3. every signal pin, rise and fall and their ranges, per corner and
#      netlist, with the median and worst per corner; 3b the AC sweep and
#      the quasi-static ramps against the transient, state by state;
#   4. what the kit's pad value holds (netlist, extraction, pad ring);
#   5. every timing arc at the kit's own index points (typ whole grid,
#      slow and fast sub-grid), under both disable conventions, the kit's
#      synthetic tables named, the extracted netlist beside at typ;
#   6. the kit's Liberty audited as if it were a user's (findings);
#   7. OpenSTA on ircap's corrected Liberty (the pins ircap does not claim
#      left as written and marked, and what OpenSTA takes for them), and
#      a pad-to-10 pF path against one ngspice run;
#   then the summary lines, and what lib/ircap/claims.tcl leaves out with
#   the medians that put it there ("left out: ..." lines, the gate).
# usage: bin/ircap run scripts/report_kit_io.tcl ?-out FILE? ?-reuse?   (default reports/kit_io_sg13g2.txt)
#   -reuse: read the pin rows, the AC and the quasi-static rows of the last
#   run (build/results/kit_io.csv, kit_io_ac.csv, kit_io_qs.csv) instead of
#   simulating them again.  IRCAP_REUSE_RUNS=1 reads back every finished
#   run instead (a report stopped part way goes on where it stopped).
set outfile [file join [ircap::root] reports kit_io_sg13g2.txt]
set reuse 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -out {set outfile [lindex $argv [incr i]]}
        -reuse {set reuse 1}
        default {ircap::fail report_kit_io "unknown argument '[lindex $argv $i]' (usage: ?-out FILE? ?-reuse?)"}
    }
}
set cells [ircap::shipped::define_io]
set corners {tt ss ff}
set views {plain extracted}
set csv [ircap::build_dir results kit_io.csv]
if {!$reuse} {file delete -force $csv}
set t0 [clock seconds]
set fF [ircap::units::cap ff]
proc fmt {x} {format %.2f [expr {$x / $::fF}]}
proc pct {x} {format %+.1f%% [expr {100 * $x}]}
proc short {c} {regsub {^sg13g2_IOPad} $c ""}
# a message without the run folder's path (the run's log is named there),
# the build folder's named as build/
proc brief {m {n 110}} {
    set m [string map [list [ircap::build_dir]/ build/] [regsub -all {\s*\(log: [^)]*\)} $m ""]]
    string range $m 0 $n
}

# --- runs: every state, each input transition of the pin's own index
set npts [llength [lindex [ircap::pincap::table_index [lindex $cells 0] tt pad] 0]]
set rows {}
if {$reuse} {
    set rows [ircap::results::read $csv]
} else {
    for {set i 0} {$i < $npts} {incr i} {
        ircap::progress "report_kit_io: input transition $i of $npts"
        lappend rows {*}[char_pincap -cells $cells -corners $corners -netlists $views -states every \
            -slew_index $i -csv $csv]
    }
}
set groups [ircap::kitio::group $rows]
set tsim [expr {[clock seconds] - $t0}]

# --- 1. kit repairs
set out "ircap on the kit's own I/O pads: SG13G2 sg13g2_io against the kit's I/O Liberty\n"
append out "(typ 1.2 V/3.3 V 25 C, slow 1.08 V/3.0 V 125 C, fast 1.32 V/3.6 V -40 C: the voltage_map of each corner's\n"
append out "Liberty; models cornerMOSlv + cornerMOShv + cornerDIO + cornerRES).  Written by\n"
append out "bin/ircap run scripts/report_kit_io.tcl; the pin runs took $tsim s; @RUNS@.\n\n"
append out "1. Kit repairs (lib/ircap/kitfix.tcl; set_kit ihp-sg13g2 -fixes off runs the kit as shipped)\n"
set m [ircap::kitfix::measure_diode ihp-sg13g2 sg13g2_io tt dantenna {l=1.26u w=27.78u} 3.3]
append out [format "   diode_breakdown: darea's internal breakdown voltage %.1f V; one pad diode (dantenna 1.26 x 27.78 um)\n" \
    [ircap::kitfix::internal_bv [ircap::kitfix::diode_params [lindex [regexp -inline -line {^\.MODEL darea .*$} \
    [ircap::read_file [file join [ircap::kit::pdk_root] ihp-sg13g2 libs.tech ngspice models diodes.lib]]] 0]]]]
append out [format "     reverse-biased 0 -> 3.3 V: shipped %s/%s fF, repaired %s/%s fF (rise/fall): charge changed by %.2f %%\n" \
    {*}[lmap x [concat [dict get $m shipped] [dict get $m repaired]] {fmt $x}] [expr {100 * [dict get $m change]}]]
# the same run repaired and as shipped; a kit as shipped may creep (an
# earlier deck took steps of 1e-13 s at the pad's ramp), so the run as
# shipped gets a run limit by count, never by seconds: 100 times the
# points of the repaired run's transient, at least 50000 (IRCAP_RUN_POINTS:
# ngspice stops the analysis there, an error naming the limit).  The
# repaired run's points are read from its own log ("No. of Data Rows").
# (run afresh: never read back from an earlier run)
set reuse_runs [expr {[info exists ::env(IRCAP_REUSE_RUNS)] ? $::env(IRCAP_REUSE_RUNS) : ""}]
set ::env(IRCAP_REUSE_RUNS) 0
# the runner's finished jobs, for the repaired run's log
proc keep_jobs {cmd code res op} {set ::kept_jobs $res}
trace add execution ircap::ngspice::run_all leave keep_jobs
set t1 [clock milliseconds]
char_pincap -cells sg13g2_IOPadIn -corners tt -netlists plain -jobs 1 -csv [ircap::build_dir results kit_io_on.csv]
set trep [expr {([clock milliseconds] - $t1) / 1000.0}]
trace remove execution ircap::ngspice::run_all leave keep_jobs
set ::env(IRCAP_REUSE_RUNS) $reuse_runs
set replog [dict get [lindex $::kept_jobs 0] log]
if {[llength $::kept_jobs] != 1 || ![regexp {No\. of Data Rows : (\d+)} [ircap::read_file $replog] -> rep_points]} {
    ircap::fail report_kit_io "the repaired IOPadIn run left no point count in $replog (\"No. of Data Rows\"): its limit as shipped cannot be set"
}
set limit [expr {max(50000, 100 * $rep_points)}]
set_kit ihp-sg13g2 -fixes off
set ::env(IRCAP_RUN_POINTS) $limit
# its failed rows are the point of it, not a failure of this report
# (results::expected_failure keeps them out of bin/ircap run's exit status)
lassign [ircap::results::expected_failure {
    char_pincap -cells sg13g2_IOPadIn -corners tt -netlists plain -jobs 1 -csv [ircap::build_dir results kit_io_off.csv]
}] code err
unset ::env(IRCAP_RUN_POINTS)
set_kit ihp-sg13g2 -fixes on
# a run as shipped that does not fail is an error (kitio::shipped_verdict)
set why [ircap::kitio::shipped_verdict $code $err "IOPadIn plain tt"]
append out [format "   as shipped, IOPadIn plain tt (repaired: %d points, %.1f s; as shipped limited to %d points): %s\n" $rep_points $trep $limit \
    [brief $why 260]]
# floating_nodes: the plain netlist runs with and without the shunt
set sh {}
foreach fx {on {global_sub diode_breakdown}} {
    set_kit ihp-sg13g2 -fixes $fx
    set r [char_pincap -cells sg13g2_IOPadInOut16mA -pins pad -corners tt -netlists plain -jobs 2 \
        -csv [ircap::build_dir results kit_io_shunt.csv]]
    lappend sh [dict get [lindex $r 0] rise_ramp]
}
set_kit ihp-sg13g2 -fixes on
append out [format "   floating_nodes: InOut16mA pad, plain, tt, with and without the shunt: %s and %s fF (%.4f %%)\n\n" \
    [fmt [lindex $sh 0]] [fmt [lindex $sh 1]] [expr {100 * abs([lindex $sh 0] / [lindex $sh 1] - 1)}]]

# --- 2. the convention, at typ
append out "2. Convention: median |error| against the kit at typ over the core pins' x edges (c2p, c2p_en), plain\n"
append out "   netlist, per way of reading a pin: the states whose values it takes, how they make one (mean, least,\n"
append out "   largest), the window, and the input transition of the pin's own index (0 the fastest ... [expr {$npts - 1}])\n"
append out [format "   %-12s %-5s %-7s transition 0 .. %d\n" states agg window [expr {$npts - 1}]]
proc conv_stats {groups corner view conv which} {
    set res {}
    dict for {k bys} $groups {
        lassign $k cell pin c netlist
        if {$c ne $corner || $netlist ne $view} continue
        lappend res [ircap::kitio::pin_result $cell $pin $c $bys $conv]
    }
    return [ircap::kitio::stats $res $which]
}
# the choice: the way whose median is least at its worst transition (a
# convention that holds whatever the kit's transition was, not the best
# single point of 126), then its best transition
set best ""
foreach states $ircap::kitio::state_sets {
    foreach agg $ircap::kitio::aggregates {
        foreach window $ircap::kitio::windows {
            set line [format "   %-12s %-5s %-7s" $states $agg $window]
            set meds {}
            for {set i 0} {$i < $npts} {incr i} {
                lassign [conv_stats $groups tt plain [list $states $agg $window $i] core] n med
                append line [format " %5.1f%%" [expr {100 * $med}]]
                lappend meds $med
            }
            set worst [tcl::mathfunc::max {*}$meds]
            set bi [lsearch -exact $meds [tcl::mathfunc::min {*}$meds]]
            if {$best eq "" || $worst < [lindex $best 0] - 1e-12} {
                set best [list $worst $states $agg $window $bi [lindex $meds $bi]]
            }
            append out $line\n
        }
    }
}
lassign $best bworst bstates bagg bwindow bslew bmed
set conv [list $bstates $bagg $bwindow $bslew]
append out [format "   chosen: the least median at its worst transition, core pins, plain: states %s, %s, window %s\n" \
    $bstates $bagg $bwindow]
append out [format "   (%.1f %% at worst; transition %d, its best, %.1f %%).  Where several ways tie, the first listed.\n" \
    [expr {100 * $bworst}] $bslew [expr {100 * $bmed}]]
# the kit's _range: over the transitions, or over the states at one
set rres {}
dict for {k bys} $groups {
    lassign $k cell pin c netlist
    if {$c ne "tt" || $netlist ne "plain"} continue
    lappend rres [ircap::kitio::pin_result $cell $pin $c $bys $conv]
}
set rkind range
if {[ircap::kitio::range_stats $rres srange core] < [ircap::kitio::range_stats $rres range core]} {set rkind srange}
append out [format "   the kit's _range, core pins, plain, typ: median |error| of its ends %.1f %% read as the spread over\n" \
    [expr {100 * [ircap::kitio::range_stats $rres range core]}]]
append out [format "   the input transitions, %.1f %% as the spread over the states at the chosen transition: %s\n" \
    [expr {100 * [ircap::kitio::range_stats $rres srange core]}] \
    [expr {$rkind eq "range" ? "over the transitions" : "over the states"}]]
append out "   the same convention on the pads (plain / extracted) and on every pin, each corner:\n"
foreach corner $corners {
    set line "   $corner "
    foreach which {pad ""} {
        foreach view $views {
            lassign [conv_stats $groups $corner $view $conv $which] n med
            append line [format " %s %s %5.1f%%" [expr {$which eq "" ? "all" : $which}] $view [expr {100 * $med}]]
        }
    }
    append out $line\n
}
append out "   The pads are left out of the choice: what the kit's pad value holds beyond the netlist is section 4's question.\n\n"

# --- 3. every pin, per corner and netlist
append out "3. Every signal pin with the chosen convention (values in fF; range_r: the rise range read as section 2\n"
append out "   chose, against the kit's rise_capacitance_range, error of each end)\n"
append out [format "%-11s %-6s %-6s %-9s %8s %8s %8s %8s %8s %8s  %-15s %-15s %-17s\n" cell pin corner netlist \
    rise fall kit_r kit_f err_r err_f "range_r" "kit range_r" "range err lo/hi"]
set summary {}
foreach corner $corners {
    foreach view $views {
        set res {}
        foreach cell $cells {
            foreach pin [ircap::cell::measured_pins [ircap::cell::get $cell]] {
                set k [list $cell $pin $corner $view]
                if {![dict exists $groups $k]} continue
                set d [ircap::kitio::pin_result $cell $pin $corner [dict get $groups $k] $conv]
                lappend res $d
                if {[dict get $d status] ne "ok"} {
                    append out [format "%-11s %-6s %-6s %-9s ERROR: %s\n" [short $cell] $pin $corner $view [dict get $d message]]
                    continue
                }
                set ref [dict get $d ref]
                set rr [lmap x [dict get $d rise_$rkind] {fmt $x}]
                set kr [expr {[dict exists $ref rise_range] ? [lmap x [dict get $ref rise_range] {fmt $x}] : "-"}]
                set re [expr {[dict exists $d err_rise_$rkind] ? [join [lmap x [dict get $d err_rise_$rkind] {pct $x}] /] : "-"}]
                append out [format "%-11s %-6s %-6s %-9s %8s %8s %8s %8s %8s %8s  %-15s %-15s %-17s\n" [short $cell] $pin $corner $view \
                    [fmt [dict get $d rise]] [fmt [dict get $d fall]] [fmt [dict get $ref rise]] [fmt [dict get $ref fall]] \
                    [pct [dict get $d err_rise]] [pct [dict get $d err_fall]] [join $rr -] [join $kr -] $re]
            }
        }
        foreach which {"" core pad} {
            lassign [ircap::kitio::stats $res $which] n med worst failed
            dict set summary [list $corner $view [expr {$which eq "" ? "all" : $which}]] [list $n $med $worst $failed]
        }
    }
}
# --- 3b. AC and the quasi-static ramps against the transient, every state
append out "\n3b. The second and third methods against the transient's whole charge (settle window), state by state,\n"
append out "   plain netlist, output held; per pin the worst |method / tran - 1|: AC (Cgg swept over the pin's own swing,\n"
append out "   lib/ircap/ac.tcl) and the quasi-static ramps (the charge between the end states over a slow ramp up and\n"
append out "   down, lib/ircap/qs.tcl).  A small-signal sweep cannot see a latch that flips as the pin crosses its\n"
append out "   threshold (the output pads' level-up, driven straight from c2p): where AC falls short, the quasi-static\n"
append out "   charge says whether the transient holds that switching charge.  A run ngspice did not converge is an\n"
append out "   error, named with its cause.\n"
set mrows {}
foreach {meth opts} {ac {-method ac -bias sweep} qs {-method qs}} {
    set mcsv [ircap::build_dir results kit_io_$meth.csv]
    if {$reuse && [file exists $mcsv]} {
        dict set mrows $meth [ircap::results::read $mcsv]
    } else {
        file delete -force $mcsv
        dict set mrows $meth [char_pincap -cells $cells -corners $corners -netlists plain {*}$opts -states every -csv $mcsv]
    }
}
# per method and pin {cell pin corner}: the worst error over the states, and the errors
set mworst {}
set mbad {}
dict for {meth rows} $mrows {
    foreach r $rows {
        set k [list [dict get $r cell] [dict get $r pin] [dict get $r corner] plain]
        if {![dict exists $groups $k]} continue
        set bys [dict get $groups $k]
        set trow ""
        foreach x [dict get $bys [lindex [lsort -real [dict keys $bys]] $bslew]] {
            if {[dict get $x state] eq [dict get $r state] && [dict get $x status] eq "ok"} {set trow $x}
        }
        set pk [lrange $k 0 2]
        if {[dict get $r status] ne "ok" || $trow eq ""} {
            dict lappend mbad [list $meth {*}$pk] "[dict get $r state]: [expr {[dict get $r status] ne "ok" ? [brief [dict get $r message]] : "no transient row"}]"
            continue
        }
        set tr [expr {([dict get $trow rise_settle] + [dict get $trow fall_settle]) / 2}]
        set e [expr {[dict get $r cgg] / $tr - 1}]
        if {![dict exists $mworst $meth $pk] || abs($e) > abs([dict get $mworst $meth $pk])} {dict set mworst $meth $pk $e}
    }
}
append out [format "   %-11s %-6s %-3s %9s %9s\n" cell pin corner "AC/tran" "qs/tran"]
set pks [lsort -unique [concat [dict keys [dict get $mworst ac]] [dict keys [dict get $mworst qs]]]]
foreach pk $pks {
    lassign $pk cell pin corner
    set cols [lmap meth {ac qs} {expr {[dict exists $mworst $meth $pk] ? [pct [dict get $mworst $meth $pk]] : "-"}}]
    append out [format "   %-11s %-6s %-3s %9s %9s\n" [short $cell] $pin $corner {*}$cols]
}
dict for {k msgs} $mbad {
    lassign $k meth cell pin corner
    append out "   [short $cell] $pin $corner: no $meth value: [join $msgs {; }]\n"
}
foreach meth {ac qs} {
    foreach corner $corners {
        set es [lmap {pk e} [dict get $mworst $meth] {expr {[lindex $pk 2] eq $corner ? abs($e) : [continue]}}]
        set nbad [llength [lmap k [dict keys $mbad] {expr {[lindex $k 0] eq $meth && [lindex $k 3] eq $corner ? 1 : [continue]}}]]
        if {![llength $es]} {
            append out [format "summary %-2s %-3s plain pins %2d  no value  pins without a value %d\n" $meth $corner 0 $nbad]
            continue
        }
        append out [format "summary %-2s %-3s plain pins %2d  worst |%s / tran - 1| %5.2f%%  pins without a value %d\n" $meth $corner \
            [llength $es] [string toupper $meth] [expr {100 * [ircap::maxabs $es]}] $nbad]
    }
}
append out "   the pins beyond the methods' agreement bound ([format %g [expr {100 * $ircap::agree::bound}]] %, lib/ircap/agree.tcl) or without a value:\n"
foreach meth {ac qs} {
    set bad {}
    dict for {k msgs} $mbad {if {[lindex $k 0] eq $meth} {dict set bad [lrange $k 1 3] $msgs}}
    set w [expr {[dict exists $mworst $meth] ? [dict get $mworst $meth] : {}}]
    foreach l [ircap::kitio::miss_lines $meth $w $bad $corners] {append out $l\n}
}

# --- 4. the pads: what the kit's value holds
append out "\n4. The pads: the kit's value against the netlist, the cell's extraction alone (its guard band floating,\n"
append out "   as the kit's GDS holds the cell) and tied to iovdd as the pad ring does, at typ (fF; rise, ramp window,\n"
append out "   every state's mean, at the fastest input transition and the chosen one; settle: the whole charge)\n"
append out [format "   %-10s %-10s %9s %9s %9s %9s  %s\n" cell netlist fastest chosen settle kit "pad net's capacitors (top level)"]
foreach cell {sg13g2_IOPadIn sg13g2_IOPadInOut16mA} {
    set f [ircap::cell::netlist $cell extracted]
    set ring [ircap::netlist::tie $f {sg13g2_DCNDiode_0/guard iovdd} [ircap::build_dir netlists ihp-sg13g2 extracted [file rootname [file tail $f]]_ring.spice]]
    define_cell -name ${cell}__ring -kit ihp-sg13g2 -liberty kit -cell $cell -subckt $cell -extracted $ring
    set ref [ircap::kitio::reference $cell pad tt]
    foreach {label c view nf} [list plain $cell plain [ircap::cell::netlist $cell plain] alone $cell extracted $f ring ${cell}__ring extracted $ring] {
        set vals {}
        foreach i [list 0 $bslew] {
            set r [char_pincap -cells $c -pins pad -corners tt -netlists $view -states every -slew_index $i \
                -csv [ircap::build_dir results kit_io_ring.csv]]
            lappend vals [lindex [ircap::kitio::value $r every ramp mean] 0]
        }
        lappend vals [lindex [ircap::kitio::value $r every settle mean] 0]
        append out [format "   %-10s %-10s %9s %9s %9s %9s  %s\n" [short $cell] $label {*}[lmap v $vals {fmt $v}] \
            [fmt [dict get $ref rise]] [fmt [ircap::netlist::net_cap $nf pad]]]
    }
}

# --- 5. arcs at the kit's own index points
set iolib [ircap::kit::liberty_file ihp-sg13g2 tt sg13g2_io]
append out "\n5. Timing arcs at the kit's own index points (its 7 input transitions x 6 loads, 1 to 10 pF on a pad), its\n"
append out "   thresholds, the plain netlist; per corner, arc type and table: points, median and worst of\n"
append out "   (kit - ircap) / ircap.  typ comes from the audit of section 6 (its first stage), every point of the kit's\n"
append out "   grid; slow and fast from the same measurement alone, at the first, middle and last of each table's input\n"
append out "   transitions and loads (9 of its 42 points: kitio::arc_compare).  Each cell's outputs are measured apart\n"
append out "   (an InOut pad's p2c at p2c's loads, its pad at the pad's).  The disable arcs under both conventions:\n"
append out "   ircap's (the released pad pulled by 30x the driver's resistance through the output threshold) and the\n"
append out "   kit's, found by measurement (the driver turning off: the input threshold to the driving gate's half swing,\n"
append out "   the transition written as that delay, lib/ircap/disable.tcl); the medians are the kit's convention.\n"
append out [format "   %-6s %-20s %-16s %6s %8s %9s   %s\n" corner type table points median worst "(ircap's disable convention: median, worst)"]
# typ: the audit of the kit's Liberty as if it were a user's (section 6)
set pinrows_tt {}
dict for {k bys} $groups {
    lassign $k cell pin corner netlist
    if {$corner ne "tt" || $netlist ne "plain"} continue
    set slews [lsort -real [dict keys $bys]]
    lappend pinrows_tt {*}[dict get $bys [lindex $slews [expr {min($bslew, [llength $slews] - 1)}]]]
}
set t1 [clock seconds]
set found_tt [qa_compare -liberty $iolib -rows $pinrows_tt -corner tt -netlist plain -cells $cells -timing \
    -report [file join [file dirname $outfile] findings_kit_io_typ.txt]]
set corrected [ircap::build_dir kit_io sg13g2_io_typ.corrected.lib]
# the pins claims.tcl leaves out keep the library's value there, marked (kitio::corrected_text)
set leftlib [ircap::kitio::write_corrected $corrected]
# the findings name them too: their verdicts rest on a model that misses its bound
if {[llength $leftlib]} {
    set ffile [file join [file dirname $outfile] findings_kit_io_typ.txt]
    set note "\nnot claimed (lib/ircap/claims.tcl, docs/NOT_MET.md): the findings above on these pins rest on a model that\n"
    append note "misses its bound; the corrected Liberty leaves them as written, marked 'not claimed'\n"
    foreach l $leftlib {append note "  [join [lrange $l 0 1] /]: [join [lindex $l 2] {; }]\n"}
    ircap::write_atomic $ffile "[ircap::read_file $ffile]$note"
}
set tfind [expr {[clock seconds] - $t1}]
# the audit's first stage judged again under both disable conventions
set found {}
dict set found tt [ircap::kitio::judge_both [ircap::arcfind::library_arcs [ircap::cell::liberty_handle $iolib] $cells] \
    $ircap::arcfind::last_store]
# slow and fast on the sub-grid only (kitio::arc_compare: the whole grid
# is hours of runs a corner)
set subgrid {ss ff}
foreach corner $subgrid {
    dict set found $corner [ircap::kitio::arc_compare [ircap::kit::liberty_file ihp-sg13g2 $corner sg13g2_io] \
        $corner plain $cells [ircap::ngspice::cores] sub]
}
# the kit's tables no measurement at their own index made
set synth {}
foreach corner $corners {
    set h [ircap::cell::liberty_handle [ircap::kit::liberty_file ihp-sg13g2 $corner sg13g2_io]]
    foreach x [ircap::kitio::synthetic [ircap::arcfind::library_arcs $h $cells]] {
        dict set synth [list $corner {*}[lrange $x 0 4]] [lindex $x 5]
    }
}
set arcsum {}
foreach corner $corners {
    lassign [ircap::kitio::arc_errors [dict get $found $corner kit]] by bad
    lassign [ircap::kitio::arc_errors [dict get $found $corner ircap]] byi
    set all {}
    set real {}
    foreach k [lsort [dict keys $by]] {
        set es [dict get $by $k]
        lappend all {*}$es
        set alt ""
        if {[lindex $k 0] eq "three_state_disable" && [dict exists $byi $k]} {
            set alt [format "   (%5.1f%% %6.1f%%)" [expr {100 * [ircap::median [dict get $byi $k]]}] \
                [expr {100 * [ircap::maxabs [dict get $byi $k]]}]]
        }
        append out [format "   %-6s %-20s %-16s %6d %7.1f%% %8.1f%%%s\n" $corner {*}$k [llength $es] \
            [expr {100 * [ircap::median $es]}] [expr {100 * [ircap::maxabs $es]}] $alt]
    }
    foreach f [dict get $found $corner kit] {
        dict for {tn t} [dict get $f tables] {
            if {[dict get $t status] ne "ok"} continue
            if {[dict exists $synth [list $corner [dict get $f cell] [dict get $f pin] [dict get $f out] [dict get $f type] $tn]]} continue
            foreach e [dict get $t errs] {lappend real [expr {abs($e)}]}
        }
    }
    foreach b $bad {append out "   $corner not judged: [brief $b 200]\n"}
    dict set arcsum $corner [list [llength $all] [ircap::median $all] [ircap::maxabs $all] [llength $bad] \
        [llength $real] [ircap::median $real] [ircap::maxabs $real]]
}
# the delays' offset: kit - ircap in time, core-side arcs (c2p, c2p_en), per load
append out "   The core-side delays (c2p, c2p_en -> pad; disable at the gate): kit - ircap, median over the tables'\n"
append out "   points at each load of the index (ps): the same offset at every load says it sits before the pad driver\n"
foreach corner $corners {
    set byl {}
    foreach f [dict get $found $corner kit] {
        if {[dict get $f pin] ni {c2p c2p_en}} continue
        dict for {tn t} [dict get $f tables] {
            if {[dict get $t status] ne "ok" || ![string match cell_* $tn]} continue
            foreach e [dict get $t entries] m [dict get $t measured] {
                dict lappend byl [format %.3g [lindex $e 3]] [expr {([lindex $e 4] - $m) * 1e12}]
            }
        }
    }
    set line "   $corner:"
    foreach l [lsort -real [dict keys $byl]] {append line [format " %gpF %+.0f" [expr {$l * 1e12}] [ircap::median [dict get $byl $l]]]}
    append out $line\n
}
append out "   The kit's tables that no measurement at their index made (kitio::synthetic; each line within 0.01 %):\n"
set sby {}
dict for {k why} $synth {dict lappend sby [list [lindex $k 0] [lindex $k 4] [lindex $k 5] $why] [regsub {^sg13g2_IOPad} [lindex $k 1] ""]}
dict for {k cs} $sby {
    lassign $k corner type tn why
    append out [format "   %-3s %-20s %-16s %-42s %s\n" $corner $type $tn $why [join [lsort -unique $cs] " "]]
}
foreach corner $corners {
    lassign [dict get $arcsum $corner] n med worst nbad
    append out [format "summary arcs %-3s plain all tables points %4d  median |error| %5.1f%%  worst %6.1f%%  not judged %d\n" \
        $corner $n [expr {100 * $med}] [expr {100 * $worst}] $nbad]
}
foreach corner $corners {
    append out [expr {$corner in $subgrid ? "arcs $corner: measured on the 3x3 sub-grid (not the kit's full index)\n" \
        : "arcs $corner: measured at every point of the kit's index\n"}]
}
foreach corner $corners {
    lassign [dict get $arcsum $corner] - - - - nr medr worstr
    append out [format "   %-3s without the kit's synthetic tables: points %4d  median |error| %5.1f%%  worst %6.1f%%\n" \
        $corner $nr [expr {100 * $medr}] [expr {100 * $worstr}]]
}

# the extracted netlist at typ, on the sub-grid, beside the plain one:
# how much of the delays' offset the layout's parasitics hold (its gate
# nets are renamed, so its disable arcs only under ircap's convention)
set fx [ircap::kitio::arc_compare $iolib tt extracted $cells [ircap::ngspice::cores] sub]
lassign [ircap::kitio::arc_errors [dict get $fx ircap]] byx
append out "   typ, extracted netlist (ircap's extraction of the kit's GDS), sub-grid, beside the plain netlist on the same points:\n"
append out "arcs tt extracted: measured on the 3x3 sub-grid (not the kit's full index)\n"
lassign [ircap::kitio::arc_errors [lmap f [dict get $found tt ircap] {ircap::kitio::subgrid_judged $f}]] byp
foreach k [lsort [dict keys $byx]] {
    if {[lindex $k 0] eq "three_state_disable"} continue
    append out [format "   %-6s %-20s %-16s %6d %7.1f%% %8.1f%%   (plain: %5.1f%%)\n" tt {*}$k [llength [dict get $byx $k]] \
        [expr {100 * [ircap::median [dict get $byx $k]]}] [expr {100 * [ircap::maxabs [dict get $byx $k]]}] \
        [expr {[dict exists $byp $k] ? 100 * [ircap::median [dict get $byp $k]] : 0}]]
}

# --- 6. the findings on the kit's Liberty
append out "\n6. The kit's I/O Liberty audited as if it were a user's (qa_compare -liberty ... -timing at typ, plain;\n"
append out "   reports/findings_kit_io_typ.txt has every finding and its evidence; $tfind s).  Causes per arc:\n"
foreach f $found_tt {
    if {![dict exists $f tables]} continue
    set ws {}
    dict for {tn t} [dict get $f tables] {
        if {[dict get $t status] ne "ok"} continue
        lappend ws "$tn [pct [dict get $t worst]]"
    }
    append out [format "   %-11s %-6s -> %-4s %-20s %s; worst: %s\n" [short [dict get $f cell]] [dict get $f pin] [dict get $f out] \
        [dict get $f type] [expr {[dict get $f wrong] ? [join [dict get $f causes] ", "] : "agrees"}] [join $ws ", "]]
}

# --- 7. OpenSTA: the corrected Liberty, and a path against ngspice
set stadir [ircap::build_dir kit_io sta]
lassign [ircap::tools::sta_read $corrected $stadir] rlog rbad
append out "\n7. OpenSTA reads ircap's corrected Liberty of the ten pads (the kit's, every wrong table and pin\n"
append out "   replaced by ircap's at its points, the pins ircap does not claim left as written):\n"
append out "   [llength $rbad] warnings or errors[expr {[llength $rbad] ? ": [lindex $rbad 0]" : ""}]; its values measured on the\n"
append out "   [dict get $ircap::qa::last netlist] netlist at [dict get $ircap::qa::last corner] (the audit's), none on the extracted one\n"
if {[llength $leftlib]} {
    # what OpenSTA takes for a pin left as written: the library's own value
    lassign [ircap::kitio::sta_pin_caps $corrected [lmap l $leftlib {join [lrange $l 0 1] /}] [file join $stadir pins]] took
    foreach l $leftlib {
        lassign $l cell pin whys
        append out [format "left out of the corrected Liberty: ircap's %s/%s capacitance (left as written)  OpenSTA takes %s fF, the library's\n" \
            $cell $pin [fmt [dict get $took $cell/$pin]]]
        foreach w $whys {append out "   $w\n"}
    }
    append out "   The path below starts at an input port given its transition and no driving cell: the IOPadIn pad's\n"
    append out "   capacitance does not enter its delays.\n"
}
define_cell -name sg13g2_buf_1 -kit ihp-sg13g2 -liberty kit
set pcells {rx sg13g2_IOPadIn core sg13g2_buf_1 tx sg13g2_IOPadTriOut16mA core_in A core_out X}
set pslew 0.5e-9
append out "   path: pad -> IOPadIn -> sg13g2_buf_1 -> IOPadTriOut16mA (enabled) -> load, input transition 0.5 ns, typ,\n"
append out "   one ngspice run on the kit's netlists against OpenSTA (input to pad output, the kit's 50 % thresholds)\n"
append out [format "   %-6s %-5s %10s %14s %14s %9s %9s\n" load edge ngspice "OpenSTA kit" "OpenSTA ircap" "err kit" "err ircap"]
set pathworst 0.0
foreach load {10e-12 30e-12} {
    set j [ircap::kitio::path_run $pcells tt plain $pslew $load]
    set sk [ircap::kitio::path_sta $pcells $iolib [ircap::kit::liberty_file ihp-sg13g2 tt] $pslew $load [file join $stadir kit]]
    set si [ircap::kitio::path_sta $pcells $corrected [ircap::kit::liberty_file ihp-sg13g2 tt] $pslew $load [file join $stadir ircap]]
    foreach e {rise fall} {
        set d [dict get $j delays $e]
        set ek [ircap::relerr [dict get $sk $e] $d]
        set ei [ircap::relerr [dict get $si $e] $d]
        if {$load == 10e-12} {set pathworst [expr {max($pathworst, abs($ei))}]}
        append out [format "   %-6s %-5s %8.3f ns %11.3f ns %11.3f ns %9s %9s\n" [format %gpF [expr {$load / 1e-12}]] $e \
            [expr {$d * 1e9}] [expr {[dict get $sk $e] * 1e9}] [expr {[dict get $si $e] * 1e9}] [pct $ek] [pct $ei]]
    }
}
append out [format "summary path 10pF OpenSTA with ircap's Liberty against ngspice: worst |error| %.1f%%, sta warnings %d\n" \
    [expr {100 * $pathworst}] [llength $rbad]]

append out "\nsummary: median and worst |error| per corner over pins x edges (bound: median 10 %, goal 5 %)\n"
dict for {k v} $summary {
    lassign $k corner view which
    lassign $v n med worst failed
    append out [format "summary %-3s %-9s %-4s pins x edges %3d  median |error| %5.1f%%  worst %6.1f%%  failed %d\n" \
        $corner $view $which $n [expr {100 * $med}] [expr {100 * $worst}] $failed]
}
set c0 [ircap::cell::get [lindex $cells 0]]
append out "\nWhat ircap does not claim (lib/ircap/claims.tcl, docs/NOT_MET.md): left out of every Liberty ircap writes,\n"
append out "each with the median |error| over pins x edges that puts it there; then the gate over every item\n"
foreach l [ircap::kitio::claim_lines $summary [dict get $c0 kit] [dict get $c0 library] $corners $views] {append out $l\n}
set padpins [lsort -unique [lmap k [dict keys $groups] {expr {[ircap::kitio::pin_class {*}[lrange $k 0 1]] eq "pad" ? [join [lrange $k 0 1] /] : [continue]}}]]
append out "   class pad (the pins on the pad supply, iovdd): [join $padpins {, }]\n"
# how much of it ran now: a report stopped part way goes on with
# IRCAP_REUSE_RUNS=1, and its time above is then this process's only
set out [string map [list @RUNS@ [format "the whole report %d s, %d ngspice runs, %d of them read back from an earlier run of the same deck (IRCAP_REUSE_RUNS)" \
    [expr {[clock seconds] - $t0}] [expr {[dict get $ircap::ngspice::counts ran] + [dict get $ircap::ngspice::counts read_back]}] \
    [dict get $ircap::ngspice::counts read_back]]] $out]
# a failed run's log named from the checkout (the report reads the same in any clone)
ircap::write_atomic $outfile [string map [list [ircap::root]/ ""] $out]
puts $out
