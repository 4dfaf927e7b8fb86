# report_deembed.tcl -- every input pin of the I/O cells through its
# pin-access routing: raw (routed), open-short de-embedded, and the cell
# alone; the fixture's shunt capacitance and series impedance; and the
# residual-fixture finding without the open.
# usage: bin/ircap run scripts/report_deembed.tcl ?-out FILE?
set cells [ircap::iocells::define]
set csv [ircap::build_dir results report_deembed.csv]
set t0 [clock seconds]
set rows [char_deembed -cells $cells -csv $csv]
set noopen [char_deembed -cells $cells -no_open -csv $csv]
set secs [expr {[clock seconds] - $t0}]
set out "ircap open-short de-embedding of the I/O cells' pin-access routing (tt, AC, pin at 0 V, output held)\n"
append out "decks: cells/<cell>/access/ (Magic extractions: dut = cell with routing, open = routing without the cell,\n"
append out "short = routing tied to ground at the cell's terminal); cell alone = the cell's own Magic extraction.\n"
append out "Ydev = inv(Zdut - Zshort) - inv(Zopen - Zshort), the fixture on port 1 only.  The short dummies are ideal\n"
append out "(Magic could not extract their resistance), so Zshort = 0 and the series correction is empty.\n\n"
append out [format "%-18s %-5s %9s %9s %9s %8s %10s %9s\n" cell pin routed deembedded "cell alone" error "fixture C" "series Z"]
set errs {}
set by {}
foreach r $rows {dict set by [list [dict get $r cell] [dict get $r pin]] [dict get $r netlist] $r}
dict for {k v} $by {
    lassign $k cell pin
    set g {}
    foreach n {routed deembedded extracted} {
        set r [dict get $v $n]
        lappend g [expr {[dict get $r status] eq "ok" ? [dict get $r cgg] : ""}]
    }
    lassign $g raw de alone
    if {$de eq "" || $alone eq ""} {
        append out [format "%-18s %-5s ERROR %s\n" $cell $pin [dict get $v deembedded message]]
        continue
    }
    set e [expr {$de / $alone - 1}]
    lappend errs [expr {abs($e)}]
    set rr [dict get $v routed]
    append out [format "%-18s %-5s %8.3ff %8.3ff %8.3ff %+7.2f%% %9.3ff %8.3g\n" $cell $pin \
        [expr {$raw*1e15}] [expr {$de*1e15}] [expr {$alone*1e15}] [expr {100*$e}] \
        [expr {[dict get $rr fixture_shunt]*1e15}] [dict get $rr fixture_series]]
}
append out [format "\nde-embedded against cell alone: worst |error| %.2f %% over %d pins (bound 2 %%)\n" [expr {100*[ircap::maxabs $errs]}] [llength $errs]]
append out "\nwithout the open dummy (series-only correction), residual-fixture tolerance $ircap::deembed::residual_share of the pin:\n"
foreach r $noopen {
    if {[dict get $r netlist] ne "short_only"} continue
    append out [format "  %-18s %-5s %-16s %s\n" [dict get $r cell] [dict get $r pin] [dict get $r status] [dict get $r message]]
}
append out "\nruntime: $secs s wall on [ircap::ngspice::cores] workers\n"
puts $out
if {[lindex $argv 0] eq "-out"} {ircap::write_atomic [lindex $argv 1] $out}
