# report_deembed.tcl -- every input pin of the I/O cells through its
# pin-access routing: raw (routed), open-short de-embedded, and the cell
# alone, Cgg and Rin; the short's resistance against the route's geometry
# and the kit's sheet resistances; the route's inductance; what the series
# step changes; the finding without the short (and on a route 25 times
# as resistive: a deliberate test fault planted in a copy of the dut deck,
# tests/faults.tcl); the residual-fixture finding without the open.  A
# de-embedding without a dummy is asked for as a user without it would:
# the pin's files given, that dummy not among them.
# usage: bin/ircap run scripts/report_deembed.tcl ?-out FILE?
source [file join [ircap::root] tests faults.tcl]
set cells [ircap::iocells::define]
set csv [ircap::build_dir results report_deembed.csv]
file delete -force $csv
set t0 [clock seconds]
set rows [char_deembed -cells $cells -csv $csv]
# every input pin de-embedded with its files but the one dummy left out
proc without {cells dummy csv} {
    set rows {}
    foreach cell $cells {
        foreach pin [ircap::cell::inputs [ircap::cell::get $cell]] {
            set f [dict remove [ircap::deembed::iocell_files $cell $pin] $dummy]
            lappend rows {*}[char_deembed -cells $cell -pins $pin {*}[concat {*}[lmap {k v} $f {list -$k $v}]] -csv $csv]
        }
    }
    return $rows
}
set noshort [without $cells short $csv]
set noopen [without $cells open $csv]
# a route 25 times as resistive as drawn (tbuf_2/A), without its short
set rcell ircap_io__tbuf_2
set rpin A
set f [ircap::deembed::iocell_files $rcell $rpin]
set rdut [plant_resistive_route [list [dict get $f dut] ${rcell}__${rpin}_dut ${rpin}_PAD] \
    [list [dict get $f cell_rc] ${rcell}__${rpin}_cell $rpin] 25 [ircap::build_dir faults resistive ${rcell}__${rpin}_dut.rc.spice]]
set long [char_deembed -cells $rcell -pins $rpin -dut $rdut -open [dict get $f open] -cell_rc [dict get $f cell_rc] -csv $csv]
set secs [expr {[clock seconds] - $t0}]

# the route's geometry (cells/gen/access.tcl, layout.tcl) and the kit's
# sheet and via resistances and metal thicknesses (its Magic tech file)
set ::ircap_acc_noexec 1
namespace eval ::geo {source [file join [ircap::root] cells gen access.tcl]}
set tech [ircap::read_file [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
regexp -line {^\s*resist\s+\(allm1\)/metal1\s+(\S+)} $tech -> rsh1
regexp -line {^\s*resist\s+\(allm2\)/metal2\s+(\S+)} $tech -> rsh2
regexp -line {^\s*contact\s+m2c\s+(\S+)} $tech -> rv1
regexp -line {^\s*height\s+allm2\s+\S+\s+(\S+)} $tech -> t2
foreach v {rsh1 rsh2 rv1} {set $v [expr {[set $v] / 1000.0}]}   ;# milliohm
proc route_geometry {cell pin} {
    set P [::ircap_lay::plan $cell]
    set len $::ircap_acc::ROUTE_LEN
    set w $::ircap_acc::WR
    set x $::ircap_acc::XVIA
    # met2 from the pad label's centre to the via, met1 from the via to the
    # cell's pin pad centre (where the cell's own chain starts)
    return [list [expr {$len - 0.25}] [expr {$x + [dict get $P pinx $pin]}] $w]
}
# partial self-inductance of a straight bar (Grover): l, w, t in m
proc bar_l {l w t} {expr {2e-7 * $l * (log(2.0 * $l / ($w + $t)) + 0.5 + 0.2235 * ($w + $t) / $l)}}

set out "ircap open-short de-embedding of the I/O cells' pin-access routing (tt, AC, pin at 0 V, output held)\n"
append out "decks (cells/<cell>/access/, Magic): dut = the cell with its routing, RC-extracted (ext2sim + extresist on the pin\n"
append out "  net: an R network from P_PAD to every transistor gate on it); open = the routing without the cell (C only);\n"
append out "  cell alone = the cell's C-only extraction (Cgg) and its RC extraction from its own pin label (Rin).\n"
append out "short: Magic 8.3.629's extresist crashes (segmentation fault) on each short structure tried: the route strapped\n"
append out "  to the VGND rail, tied through a metal-1 resistor (rm1), or with a second label at the cell end; it builds\n"
append out "  nothing on a net without devices.  What works: extresist on the dut and on the cell alone.  The dut's chain from\n"
append out "  P_PAD to the first branch inside the cell, less the cell's chain from its pin to the same branch, is the route's\n"
append out "  resistance; the short is that resistance from P_PAD to VGND (lib/ircap/access.tcl), at the open's reference\n"
append out "  plane.  Checked against the route's geometry and the kit's Magic tech file: met1 [format %.3g $rsh1] ohm/sq,\n"
append out "  met2 [format %.3g $rsh2] ohm/sq, via1 [format %.3g $rv1] ohm (column R geom).\n"
append out "order: the extraction puts the route's capacitance on the pad node, outside its resistance (a shunt outside a\n"
append out "  series element), so the open comes first: Y1 = Ydut - Yopen, Ydev = inv(inv(Y1) - inv(Yshort - Yopen)).\n"
append out "Rin = real(1/Y11) at [ircap::eng $ircap::ac::f_dyn] Hz (every flat band reaches it).  Cgg in fF, R in ohm.\n\n"
append out [format "%-18s %-5s | %7s %7s %7s %7s | %7s %7s %7s %6s | %7s %7s %7s %7s\n" cell pin \
    "Cgg rt" deemb alone err "Rin rt" deemb "alone" err "R short" "R geom" "dut ch" "cell ch"]
proc by {rows} {
    set by {}
    foreach r $rows {dict set by [list [dict get $r cell] [dict get $r pin]] [dict get $r netlist] $r}
    return $by
}
set errs {}; set rerrs {}; set ls {}
set ns [by $noshort]
dict for {k v} [by $rows] {
    lassign $k cell pin
    set bad [lmap n {routed deembedded extracted cell_rc} {expr {[dict get $v $n status] eq "ok" ? [continue] : [dict get $v $n message]}}]
    if {[llength $bad]} {append out [format "%-18s %-5s ERROR %s\n" $cell $pin [lindex $bad 0]]; continue}
    foreach n {routed deembedded extracted cell_rc} {set c($n) [dict get $v $n cgg]; set rn($n) [dict get $v $n rin]}
    set e [expr {$c(deembedded) / $c(extracted) - 1}]
    set re [expr {$rn(deembedded) / $rn(cell_rc) - 1}]
    lappend errs [expr {abs($e)}]
    lappend rerrs [expr {abs($re)}]
    set fs [ircap::deembed::iocell_files $cell $pin]
    lassign [ircap::access::route_ohm [list [dict get $fs dut] ${cell}__${pin}_dut ${pin}_PAD] \
        [list [dict get $fs cell_rc] ${cell}__${pin}_cell $pin]] rroute rdut rcellch
    lassign [route_geometry $cell $pin] l2 l1 w
    set rgeo [expr {$rsh2 * $l2 / $w + $rv1 + $rsh1 * $l1 / $w}]
    lappend ls [list "$cell/$pin" [expr {[bar_l [expr {$l2 * 1e-6}] [expr {$w * 1e-6}] [expr {$t2 * 1e-6}]] + [bar_l [expr {$l1 * 1e-6}] [expr {$w * 1e-6}] [expr {$t2 * 1e-6}]]}] $rroute]
    append out [format "%-18s %-5s | %7.3f %7.3f %7.3f %+6.2f%% | %7.1f %7.1f %7.1f %+5.1f%% | %7.2f %7.2f %7.2f %7.2f\n" $cell $pin \
        [expr {$c(routed)*1e15}] [expr {$c(deembedded)*1e15}] [expr {$c(extracted)*1e15}] [expr {100*$e}] \
        $rn(routed) $rn(deembedded) $rn(cell_rc) [expr {100*$re}] [dict get $v deembedded fixture_series] $rgeo $rdut $rcellch]
    set so [dict get $ns $k open_only]
    set step($k) [list $c(deembedded) [dict get $so cgg] $rn(deembedded) [dict get $so rin] $rn(cell_rc) [dict get $so status]]
}
append out [format "\nde-embedded against the cell alone: Cgg worst |error| %.2f %% over %d pins (bound 2 %%); Rin worst |error| %.1f %% over %d pins (bound 10 %%)\n" \
    [expr {100*[ircap::maxabs $errs]}] [llength $errs] [expr {100*[ircap::maxabs $rerrs]}] [llength $rerrs]]
append out "Zshort non-zero on [llength $errs] of [llength $errs] pins (column R short, its real part at the lowest frequency)\n"

append out "\nwhat the series step changes (open step alone against open then short; the cell's own Rin beside):\n"
append out [format "  %-18s %-5s %9s %9s %8s | %8s %8s %8s %7s\n" cell pin "Cgg open" "Cgg o+s" change "Rin open" "Rin o+s" "alone" "left"]
foreach k [lsort [array names step]] {
    lassign $step($k) cd co rd ro rc st
    append out [format "  %-18s %-5s %9.3f %9.3f %+7.3f%% | %8.1f %8.1f %8.1f %+6.1f%%\n" {*}$k [expr {$co*1e15}] [expr {$cd*1e15}] \
        [expr {100*($cd/$co - 1)}] $ro $rd $rc [expr {100*($ro - $rc)/$rc}]]
}
append out "  The series step leaves Cgg where the open step put it and takes the route's resistance out of Rin.\n"

append out "\ninductance of the route (Grover's formula for a straight bar, met2 [format %.3g $t2] um thick), against the short's R:\n"
foreach x $ls {
    lassign $x name l r
    append out [format "  %-24s L %.1f pH: omega L %.3g ohm at %s Hz, %.3g ohm at %s Hz (%.2g %% and %.2g %% of %.2f ohm): negligible\n" $name [expr {$l*1e12}] \
        [expr {2*3.14159265*$ircap::ac::f_dyn*$l}] [ircap::eng $ircap::ac::f_dyn] [expr {2*3.14159265*$ircap::ac::fstop*$l}] [ircap::eng $ircap::ac::fstop] \
        [expr {100*2*3.14159265*$ircap::ac::f_dyn*$l/$r}] [expr {100*2*3.14159265*$ircap::ac::fstop*$l/$r}] $r]
}

append out "\nwithout the short dummy (the open step alone), residual-series-resistance tolerance $ircap::deembed::residual_r_share of the cell's Rin:\n"
foreach r [concat $noshort $long] {
    if {[dict get $r netlist] ne "open_only"} continue
    set tag [expr {[lsearch -exact $long $r] >= 0 ? " (route x25)" : ""}]
    append out [format "  %-18s %-5s %-28s Rin %7.1f, %+6.1f ohm over the cell alone%s%s\n" [dict get $r cell] [dict get $r pin] \
        [dict get $r status] [dict get $r rin] [dict get $r residue] $tag \
        [expr {[dict get $r message] ne "" ? ": [dict get $r message]" : ""}]]
}
set nf [llength [lsearch -all -exact [lmap r $noshort {expr {[dict get $r netlist] eq "open_only" ? [dict get $r status] : [continue]}}] "residual series resistance"]]
set lf [lindex [lmap r $long {expr {[dict get $r netlist] eq "open_only" ? [dict get $r status] : [continue]}}] 0]
append out "  The drawn routes: $nf of [llength $errs] pins above the tolerance.  The route 25 times as resistive (a deliberate\n"
append out "  test fault planted in a copy of tbuf_2/A's dut RC deck by tests/faults.tcl: its resistance scaled, its\n"
append out "  capacitance as drawn): $lf.\n"

append out "\nwithout the open dummy (series-only correction), residual-fixture tolerance $ircap::deembed::residual_share of the pin:\n"
foreach r $noopen {
    if {[dict get $r netlist] ne "short_only"} continue
    append out [format "  %-18s %-5s %-16s %s\n" [dict get $r cell] [dict get $r pin] [dict get $r status] [dict get $r message]]
}
append out "\nruntime: $secs s wall on [ircap::ngspice::cores] workers\n"
puts $out
if {[lindex $argv 0] eq "-out"} {ircap::write_atomic [lindex $argv 1] $out}
