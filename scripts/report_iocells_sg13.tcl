# report_iocells_sg13.tcl -- the SG13G2 I/O cells (lib/ircap/iocells_sg13.tcl)
# at typ, slow and fast: per input pin the transient with the output
# switching and held, and the methods of the output-held capacitance
# beside the held transient (lib/ircap/agree.tcl): the AC sweep along the
# branches the ramps follow plus the jump of a hysteresis, and the
# quasi-static ramps; which agree per pin and by how much, and the
# keeper's charge against the edge rate where they differ; the Miller
# part; the pin through its access routing open-short de-embedded against
# the cell alone; then the audit at typ of the cells' own Liberty (kept
# clean) and of a copy of it with two slips planted by
# tests/cases/ircap_sg13_slips.patch, a deliberate test fault (GNU patch,
# Debian's package `patch`): the findings and the corrected Liberty are the
# copy's.  Extracted netlists (Magic, the kit's tech, pre_layout=0).  The measuring and the rate series are
# scripts/report_ac_io.tcl's (sky130's I/O cells in reports/ac_miller.txt).
# usage: bin/ircap run scripts/report_iocells_sg13.tcl ?-out DIR?   (default reports/)
#   writes DIR/iocells_sg13.txt, DIR/findings_sg13_typ.txt and
#   DIR/ircap_sg13__typ_1p20V_25C.corrected.lib
source [file join [file dirname [info script]] report_ac_io.tcl]
set outdir [expr {[lindex $argv 0] eq "-out" ? [lindex $argv 1] : [file join [ircap::root] reports]}]
# the copy with the slips, made first: a patch that no longer applies stops
# the report before its runs
source [file join [ircap::root] tests faults.tcl]
set lib [ircap::iocells_sg13::liberty]
set slipped [apply_patch $lib [file join [ircap::root] tests cases ircap_sg13_slips.patch] \
    [ircap::build_dir faults sg13 [file tail $lib]]]
set cells [ircap::iocells_sg13::define]
set corners {tt ss ff}
set csv [ircap::build_dir results iocells_sg13.csv]
file delete -force $csv
set t0 [clock seconds]
char_pincap -cells $cells -corners $corners -netlists plain -csv $csv
set d [io_measure $cells $corners $csv]
set de [char_deembed -cells $cells -corners $corners -csv $csv]
set secs [expr {[clock seconds] - $t0}]
set bound $ircap::agree::bound
proc short {c} {io_short $c}
proc mean {l} {expr {[tcl::mathop::+ {*}$l] / double([llength $l])}}
proc avg2 {r a b} {expr {([dict get $r $a] + [dict get $r $b]) / 2.0}}
proc ok {r} {expr {[dict get $r status] eq "ok"}}

# per pin and corner, the mean over its states of each method
set pins {}
foreach r [lsort -command io_cmp [lmap x [dict keys $d] {expr {[string match held,* $x] ? [dict get $d $x] : [continue]}}]] {
    set k [io_key $r]
    dict lappend pins [lrange $k 0 2] $k
}
set refused {}
set rows {}
dict for {p keys} $pins {
    lassign $p cell pin corner
    set v [dict create sw {} hst {} hr {} scr {} up {} dn {} ac {} qs {} cond {}]
    set bad {}
    foreach k $keys {
        foreach n {held sw qs} {if {![ok [dict get $d $n,$k]]} {lappend bad "$n: [dict get $d $n,$k message]"}}
        if {[llength $bad]} break
        dict lappend v sw [avg2 [dict get $d sw,$k] rise_capacitance fall_capacitance]
        dict lappend v hst [avg2 [dict get $d held,$k] rise_settle fall_settle]
        dict lappend v hr [avg2 [dict get $d held,$k] rise_capacitance fall_capacitance]
        dict lappend v qs [dict get $d qs,$k cgg]
        dict lappend v cond [dict get $d qs,$k conduction]
        set s [dict get $d scratch,$k]
        if {[ok $s]} {dict lappend v scr [dict get $s cgg]} else {lappend refused "[short $cell]/$pin $corner ([lindex $k 3]) from scratch: [dict get $s message]"}
        set br {}
        foreach n {up down} col {up dn} {
            set r [dict get $d $n,$k]
            if {[ok $r]} {
                dict lappend v $col [expr {[dict get $r cgg] + [dict get $r jump]}]
                lappend br $r
            } else {
                lappend refused "[short $cell]/$pin $corner ([lindex $k 3]) branch $n: [dict get $r message]"
            }
        }
        if {[llength $br] == 2} {dict lappend v ac [ircap::agree::ac_value $br]}
    }
    if {[llength $bad]} {lappend rows [list $p error [lindex $bad 0]]; continue}
    set m {}
    foreach n {sw hst hr scr up dn ac qs cond} {
        dict set m $n [expr {[llength [dict get $v $n]] == [llength $keys] ? [mean [dict get $v $n]] : ""}]
    }
    lappend rows [list $p ok $m]
}

set fF [ircap::units::cap ff]
proc f3 {x} {if {$x eq ""} {return -}; format %.3f [expr {$x * 1e15}]}
proc pc {a b} {if {$a eq ""} {return -}; format %+.1f%% [expr {100 * ($a / $b - 1)}]}
set out "ircap on the SG13G2 I/O cells (ircap_sg13__*), extracted netlists, corners [join $corners /]\n"
append out "(mos_tt/ss/ff of cornerMOSlv.lib at the kit Liberty's typ 1.20 V 25 C / slow 1.08 V 125 C / fast 1.32 V -40 C)\n"
append out "switch: transient, output loaded (ramp window, mean of rise and fall).  Output held (every method below):\n"
append out "  held: transient, output tied to its DC level, settle window (mean of rise and fall);\n"
append out "  scratch: AC, Cgg swept over the swing, each operating point solved from scratch (lib/ircap/ac.tcl);\n"
append out "  up, down: the AC sweep along the branch the rising (falling) quasi-static ramp follows, plus the jump of a\n"
append out "    hysteresis at the window's edge (lib/ircap/qs.tcl); AC = their mean, as ircap::agree takes it;\n"
append out [format "  qs: the quasi-static ramps (%s up and down), the stored charge per volt (a keeper's conduction cancels).\n" [ircap::eng $ircap::qs::ramp s]]
append out "Errors against held.  Miller = switch - held (ramp windows), and its share of switch.  Per pin: the mean over\n"
append out "its states.  Values in fF.\n\n"
append out [format "%-8s %-5s %-6s %8s %8s | %8s | %8s %8s %8s %7s | %8s %7s | %7s %6s\n" \
    cell pin corner switch held scratch "up+jump" "dn+jump" AC err qs err Miller share]
set worst {}
set exc {}
set lines {}
foreach row $rows {
    lassign $row p status m
    lassign $p cell pin corner
    if {$status ne "ok"} {
        append out [format "%-8s %-5s %-6s ERROR %s\n" [short $cell] $pin $corner $m]
        lappend exc [list $p "" "an error: $m"]
        continue
    }
    set h [dict get $m hst]
    set mil [expr {[dict get $m sw] - [dict get $m hr]}]
    append out [format "%-8s %-5s %-6s %8.3f %8.3f | %8s | %8s %8s %8s %7s | %8.3f %7s | %7.3f %5.1f%%\n" [short $cell] $pin $corner \
        [expr {[dict get $m sw] / $fF}] [expr {$h / $fF}] [f3 [dict get $m scr]] [f3 [dict get $m up]] [f3 [dict get $m dn]] \
        [f3 [dict get $m ac]] [pc [dict get $m ac] $h] [expr {[dict get $m qs] / $fF}] [pc [dict get $m qs] $h] \
        [expr {$mil / $fF}] [expr {100 * $mil / [dict get $m sw]}]]
    set line [ircap::agree::line $h [dict get $m ac] [dict get $m qs] [dict get $m cond] [dict get $ircap::agree::rate_report ihp-sg13g2]]
    lappend lines [format "  %s/%s %s: %s" [short $cell] $pin $corner $line]
    set errs [lmap x [list [dict get $m ac] [dict get $m qs]] {expr {$x eq "" ? [continue] : abs($x / $h - 1)}}]
    if {[llength $errs] < 2 || [tcl::mathfunc::max {*}$errs] > $bound} {
        lappend exc [list $p [expr {[llength $errs] ? [tcl::mathfunc::max {*}$errs] : ""}] $line]
        continue
    }
    dict lappend worst $corner [list [tcl::mathfunc::max {*}$errs] [lindex $errs 0] [lindex $errs 1] "[short $cell]/$pin"]
}
append out "\nwhich methods agree, per pin (ircap::agree: transient settle, AC along the branches + jump, quasi-static):\n"
append out "[join $lines \n]\n"
append out [format "\nthe second methods against the transient held (settle window), per pin, bound %.0f %%, goal 2 %%: both the AC\n" [expr {100 * $bound}]]
append out "along the branches + jump and the quasi-static ramps, the worst of the two; exceptions apart:\n"
foreach c $corners {
    if {![dict exists $worst $c]} {append out "  $c: no pin where both agree\n"; continue}
    set w [lsort -real -decreasing -index 0 [dict get $worst $c]]
    append out [format "  %s: worst |error| %.2f %% over %d pins (%s; AC worst %.2f %%, quasi-static worst %.2f %%)\n" $c \
        [expr {100 * [lindex $w 0 0]}] [llength $w] [lindex $w 0 3] \
        [expr {100 * [tcl::mathfunc::max {*}[lmap x $w {lindex $x 1}]]}] [expr {100 * [tcl::mathfunc::max {*}[lmap x $w {lindex $x 2}]]}]]
}
append out "exceptions ([llength $exc]):\n"
foreach x $exc {
    lassign $x p e line
    append out [format "  exception: %s/%s %s%s: %s\n" [short [lindex $p 0]] [lindex $p 1] [lindex $p 2] \
        [expr {$e eq "" ? "" : [format " %.1f %%" [expr {100 * $e}]]}] $line]
}
append out "AC sweeps refused by the flatness check ([llength $refused]):\n"
foreach x $refused {append out "  $x\n"}
# the measured reason of a keeper's exception: its charge against the edge rate
set keeper [lmap x $exc {expr {[string match "*the pin conducts*" [lindex $x 2]] ? [lindex $x 0] : [continue]}}]
foreach cp [lsort -unique [lmap p $keeper {lrange $p 0 1}]] {
    set keys [lmap p $keeper {expr {[lrange $p 0 1] eq $cp ? [lindex [dict get $pins $p] 0] : [continue]}}]
    append out [rate_section $d $keys [ircap::iocells_sg13::liberty]]
}

# de-embedding
append out "\nopen-short de-embedding of the pin-access routing (cells/<cell>/access: Magic, dut = cell + 2 um metal1 +\n"
append out "40 um metal2, open = route alone, short = route tied to VSS at the pin, ideal); AC, pin at 0 V, output held:\n"
append out [format "%-8s %-5s %-6s %9s %10s %10s %8s %10s\n" cell pin corner routed deembedded "cell alone" error "fixture C"]
set by {}
foreach r $de {dict set by [list [dict get $r cell] [dict get $r pin] [dict get $r corner]] [dict get $r netlist] $r}
set derr {}
dict for {k v} $by {
    lassign $k cell pin corner
    set g {}
    foreach n {routed deembedded extracted} {
        set r [dict get $v $n]
        lappend g [expr {[dict get $r status] eq "ok" ? [dict get $r cgg] : ""}]
    }
    lassign $g raw dv alone
    if {$dv eq "" || $alone eq ""} {
        append out [format "%-8s %-5s %-6s ERROR %s\n" [short $cell] $pin $corner [dict get $v deembedded message]]
        continue
    }
    set e [expr {$dv / $alone - 1}]
    dict lappend derr $corner [expr {abs($e)}]
    append out [format "%-8s %-5s %-6s %9.3f %10.3f %10.3f %+7.2f%% %10.3f\n" [short $cell] $pin $corner \
        [expr {$raw/$fF}] [expr {$dv/$fF}] [expr {$alone/$fF}] [expr {100*$e}] [expr {[dict get $v routed fixture_shunt]/$fF}]]
}
append out "de-embedded against the cell alone, bound 2 %:\n"
foreach c $corners {
    append out [format "  %s: worst |error| %.2f %% over %d pins\n" $c [expr {100*[ircap::maxabs [dict get $derr $c]]}] [llength [dict get $derr $c]]]
}

# the audit at typ: the cells' own Liberty (clean), then a copy with the
# slips planted, whose findings and corrected Liberty are written.  The
# copy's cells, pins and functions are the library's (the patch changes two
# pins' values and comments), so the rows measured for the library are
# handed to its audit (-rows: -csv takes only rows measured for the file
# audited)
proc pin_line {res cell pin} {
    foreach f $res {
        if {[dict get $f cell] ne $cell || [dict get $f pin] ne $pin} continue
        set errs [lmap e {err_rise err_fall} {expr {[dict get $f $e] eq "" ? "-" : [format %+.1f%% [expr {100 * [dict get $f $e]}]]}}]
        set cause [expr {[dict get $f cause] eq "" ? "ok" : [dict get $f cause]}]
        return [format "library %.3f fF, %s (rise %s, fall %s)" [expr {[dict get $f lib_rise] * 1e15}] $cause {*}$errs]
    }
    return "no row"
}
proc summary {file} {
    set out ""
    foreach line [split [ircap::read_file $file] \n] {if {[string match "summary:*" $line] || [string match "median*" $line]} {append out "  $line\n"}}
    return $out
}
set clean [qa_compare -liberty $lib -csv $csv -corner tt -netlist extracted]
write_findings [ircap::build_dir faults sg13 findings_clean_typ.txt]
set cleansum [summary [ircap::build_dir faults sg13 findings_clean_typ.txt]]
set slips [qa_compare -liberty $slipped -rows [ircap::results::read $csv] -corner tt -netlist extracted]
write_findings [file join $outdir findings_sg13_typ.txt]
write_liberty -corrected [file join $outdir [file rootname [file tail $slipped]].corrected.lib]
append out "\nfindings at typ on a copy of [file tail $lib] with two slips planted by tests/cases/ircap_sg13_slips.patch,\n"
append out "a deliberate test fault (the copy: [ircap::relpath $slipped], audited on the rows of\n"
append out "[ircap::relpath $csv] handed with -rows; reports/findings_sg13_typ.txt, the corrected Liberty beside it):\n"
append out [summary [file join $outdir findings_sg13_typ.txt]]
append out "the library itself, clean ([ircap::relpath $lib], -csv):\n$cleansum"
append out "the two slipped pins, clean | with the slip:\n"
foreach {cell pin} {ircap_sg13__rxhys_1 A ircap_sg13__tbuf_8 TE_B} {
    append out [format "  %s/%s: %s | %s\n" [short $cell] $pin [pin_line $clean $cell $pin] [pin_line $slips $cell $pin]]
}
append out "\nruntime: $secs s wall (transient switching, plain and extracted, and held; quasi-static ramps; AC from scratch, up and\ndown; de-embedding; [llength $corners] corners; the rate series apart) on [ircap::ngspice::cores] workers\n"
puts $out
ircap::write_atomic [file join $outdir iocells_sg13.txt] $out
