# agree.tcl -- which methods agree on a pin's output-held capacitance, and
# by how much (issue 14).  Three methods measure it:
#   transient (output held), settle window: the charge between end states;
#   AC swept over the swing, along the branch each ramp follows (-branch
#     up, down), plus the jump a hysteresis makes (qs.tcl), which dQ/dV
#     along one branch cannot see;
#   quasi-static ramps (qs.tcl): the stored charge between end states at a
#     ramp slow enough that it no longer depends on the rate, a keeper's
#     conduction given back.
# They are the same quantity when the pin's charge does not depend on the
# edge rate; where it does (a keeper whose current lags its inverter) the
# AC and the slow ramp agree and the fast transient sees less.

namespace eval ircap::agree {
    variable bound 0.05   ;# methods agree within 5 % (issue 14)
    # kit -> the report that measures a keeper's charge against the edge
    # rate on that kit's I/O cells (each cell set names its own: iocells.tcl,
    # iocells_sg13.tcl), cited where the transient differs for that reason
    variable rate_report {}
}

# A pin's AC value from its AC rows (one per state and sweep): along the
# branches with their jumps where there are such rows, else the sweep as
# solved from scratch; the mean over them.
proc ircap::agree::ac_value {rs} {
    set br [lmap r $rs {expr {[dict get $r bias] in {sweep-up sweep-down} ? $r : [continue]}}]
    if {![llength $br]} {set br $rs}
    set v [lmap r $br {expr {[dict get $r cgg] + ([dict exists $r jump] && [dict get $r jump] ne "" ? [dict get $r jump] : 0.0)}}]
    return [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
}

# The output-held values of a pin from result rows: {held_settle qs
# qs_conduction agree}, agree being the line that says which agree.  m:
# what findings::measured found (its ac).
proc ircap::agree::methods {rows cell pin corner view m} {
    set out [dict create held_settle "" qs "" qs_conduction "" agree ""]
    variable rate_report
    set st {}; set qs {}; set cond {}
    set report ""
    foreach r $rows {
        if {[dict get $r cell] ne $cell || [dict get $r pin] ne $pin || [dict get $r corner] ne $corner} continue
        if {[dict get $r status] ne "ok" || [dict get $r netlist] ne $view} continue
        if {[dict exists $rate_report [dict get $r kit]]} {set report [dict get $rate_report [dict get $r kit]]}
        switch -- [dict get $r method]/[dict get $r output_mode] {
            tran/held {lappend st [expr {([dict get $r rise_settle] + [dict get $r fall_settle]) / 2.0}]}
            qs/held {
                lappend qs [dict get $r cgg]
                lappend cond [expr {([dict get $r rise_settle] - [dict get $r fall_settle]) / 2.0}]
            }
        }
    }
    if {[llength $st]} {dict set out held_settle [mean $st]}
    if {[llength $qs]} {
        dict set out qs [mean $qs]
        dict set out qs_conduction [mean $cond]
    }
    dict set out agree [line [dict get $out held_settle] [dict get $m ac] [dict get $out qs] [dict get $out qs_conduction] $report]
    return $out
}

proc ircap::agree::mean {l} {expr {[tcl::mathop::+ {*}$l] / double([llength $l])}}

# The line: each method's value, its difference from the transient's, and
# which agree; report: the one that measures the edge-rate dependence.  A
# value that is not a positive finite capacitance is an error naming the
# method: the ratios would compare nothing ("all agree within -555 %").
proc ircap::agree::line {t a q cond {report ""}} {
    variable bound
    set have [lmap {n v} [list "transient settle" $t "AC along the branches + jump" $a "quasi-static" $q] {
        expr {$v eq "" ? [continue] : [list $n $v]}}]
    foreach h $have {
        lassign $h n v
        if {![ircap::is_finite $v] || $v <= 0} {
            ircap::fail agree "method '$n': value '$v' F is not a positive capacitance, so no agreement can be stated"
        }
    }
    if {[llength $have] < 2} {return ""}
    set ref [lindex $have 0 1]
    set txt "methods (output held): [join [lmap h $have {
        set d [expr {[lindex $h 1] / $ref - 1}]
        format "%s %.3f%s" [lindex $h 0] [expr {[lindex $h 1] * 1e15}] [expr {[lindex $h 1] == $ref ? "" : [format " (%+.1f%%)" [expr {100 * $d}]]}]
    }] {, }]"
    set vals [lmap h $have {lindex $h 1}]
    set spread [expr {[tcl::mathfunc::max {*}$vals] / [tcl::mathfunc::min {*}$vals] - 1}]
    if {$spread <= $bound} {return [format "%s: all agree within %.1f%%" $txt [expr {100 * $spread}]]}
    if {$a ne "" && $q ne "" && abs($a / $q - 1) <= $bound} {
        set why "no cause measured"
        if {$cond ne "" && abs($cond) > $bound * $q} {
            set why [format "the pin conducts (a keeper whose conduction carries %.0f fF times the swing on each slow ramp), its charge depends on the edge rate and the transient's fast ramp sees less of it%s" \
                [expr {abs($cond) * 1e15}] [expr {$report eq "" ? "" : " ($report)"}]]
        }
        return [format "%s: AC and quasi-static agree within %.1f%%, the transient differs: %s" $txt [expr {100 * abs($a / $q - 1)}] $why]
    }
    return [format "%s: the methods differ by up to %.1f%% (no cause measured)" $txt [expr {100 * $spread}]]
}
