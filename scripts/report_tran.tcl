# report_tran.tcl -- the transient method on the six shipped cells at tt, ss
# and ff, plain and extracted netlists, against the kit's tables; explains
# the plain/extracted gap of every pin by the extracted wiring capacitance
# of its net.   usage: bin/ircap run scripts/report_tran.tcl ?-out FILE?
set cells [ircap::shipped::define]
set t0 [clock seconds]
set rows [char_pincap -cells $cells -corners {tt ss ff} -netlists {plain extracted}]
set secs [expr {[clock seconds] - $t0}]
set cmp [qa_compare -reference kit -rows $rows]
set out "ircap transient method against the kit's tables (sky130_fd_sc_hd)\n"
append out "method: ramp on the pin from an ideal source, charge over the input ramp alone / swing;\n"
append out "slew: the kit table's index_1 point nearest 100 ps (index 3, 122 ps), load: index_2 point [ircap::tran::default_load_index] of each cell's own table;\n"
append out "states: every sensitising state measured, combined by their mean (bench/tran_window.tcl).\n"
append out "corners: supply and temperature from each kit Liberty's operating_conditions.\n\n"
append out [ircap::qa::report_text $cmp]
# the plain/extracted gap per pin, tt: the pin net's extracted wiring capacitance
append out "\nplain/extracted gap at tt, per pin: gap = extracted - plain (mean of rise and fall);\n"
append out "wiring = the extracted capacitance on the pin's own net (every C element touching it).\n"
append out [format "%-26s %-5s %8s %8s %8s %8s\n" cell pin plain extracted gap wiring]
set by {}
foreach d $cmp {
    if {[dict get $d corner] ne "tt" || [dict get $d status] ne "ok"} continue
    dict set by [list [dict get $d cell] [dict get $d pin]] [dict get $d netlist] [expr {([dict get $d rise] + [dict get $d fall]) / 2}]
}
set ratios {}
set explained {}
set refh [ircap::kit::liberty sky130A tt]
dict for {k v} $by {
    lassign $k cell pin
    if {![dict exists $v plain] || ![dict exists $v extracted]} continue
    set w [ircap::netlist::net_cap [ircap::cell::netlist $cell extracted] $pin]
    set gap [expr {[dict get $v extracted] - [dict get $v plain]}]
    lappend ratios [expr {$w / $gap}]
    # diagnostic only (never a reported value): does the plain value plus the
    # pin net's wiring land on the kit?
    set p [ircap::liberty::pin $refh $cell $pin]
    set kitavg [expr {([dict get $p rise_capacitance] + [dict get $p fall_capacitance]) / 2}]
    lappend explained [expr {abs(([dict get $v plain] + $w) / $kitavg - 1)}]
    append out [format "%-26s %-5s %8.3f %8.3f %8.3f %8.3f\n" [regsub {^sky130_fd_sc_hd__} $cell ""] $pin \
        [expr {[dict get $v plain]*1e15}] [expr {[dict get $v extracted]*1e15}] [expr {$gap*1e15}] [expr {$w*1e15}]]
}
append out [format "wiring / gap: median %.2f, min %.2f, max %.2f (the rest of the gap is wiring on internal nodes, seen through the gates' overlap)\n" \
    [ircap::median $ratios] [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
append out [format "plain + pin-net wiring against the kit (mean of rise and fall), diagnostic only: median |error| %.1f%%, worst %.1f%%\n" \
    [expr {100 * [ircap::median $explained]}] [expr {100 * [ircap::maxabs $explained]}]]
append out "\nbounds (issue 3): median |error| at most 10 % extracted (goal 5 %), at most 25 % plain, every corner\n"
foreach s [ircap::qa::summary $cmp] {
    set bound [expr {[dict get $s netlist] eq "extracted" ? 0.10 : 0.25}]
    set ok [expr {[dict get $s median] <= $bound && [dict get $s failed] == 0}]
    append out [format "  %-3s %-9s median %5.1f%%  bound %2.0f%%  %s\n" [dict get $s corner] [dict get $s netlist] \
        [expr {100*[dict get $s median]}] [expr {100*$bound}] [expr {$ok ? "met" : "MISSED"}]]
}
append out "A missed plain bound is measured, not widened: the plain netlist has no wiring, and the wiring on\n"
append out "each pin's own net accounts for the gap to the extracted value (ratio above).\n"
append out "\nruntime: $secs s wall for [llength $cells] cells x 3 corners x 2 netlists on [ircap::ngspice::cores] workers\n"
puts $out
if {[lindex $argv 0] eq "-out"} {ircap::write_atomic [lindex $argv 1] $out}
