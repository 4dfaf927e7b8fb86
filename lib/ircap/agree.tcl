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
    if {![llength $rs]} {ircap::fail agree "no AC row: a pin's AC value needs at least one"}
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

# How far apart two or more values are: max / min - 1.  One measure for
# every agreement the line states (all methods, a pair of them), so that
# two methods never "agree" in one term and differ in another.
proc ircap::agree::apart {vals} {
    return [expr {[tcl::mathfunc::max {*}$vals] / [tcl::mathfunc::min {*}$vals] - 1}]
}

# The line: each method's value, its difference from the transient's, and
# which agree; report: the one that measures the edge-rate dependence.  A
# value that is not a positive finite capacitance is an error naming the
# method: the ratios would compare nothing ("all agree within -555 %").
# Methods agree when they lie within bound of each other (apart).  Where
# they do not, the line names the one method that differs when the other
# two agree, and otherwise the lowest and the highest: never a method
# that agrees as the one that differs.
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
    if {$cond ne "" && ![ircap::is_finite $cond]} {
        ircap::fail agree "the quasi-static ramps' conduction '$cond' F is not a number"
    }
    if {[llength $have] < 2} {return ""}
    set ref [lindex $have 0 1]
    set txt "methods (output held): [join [lmap h $have {
        set d [expr {[lindex $h 1] / $ref - 1}]
        format "%s %.3f%s" [lindex $h 0] [expr {[lindex $h 1] * 1e15}] [expr {[lindex $h 1] == $ref ? "" : [format " (%+.1f%%)" [expr {100 * $d}]]}]
    }] {, }]"
    set spread [apart [lmap h $have {lindex $h 1}]]
    if {$spread <= $bound} {return [format "%s: all agree within %.1f%%" $txt [expr {100 * $spread}]]}
    # the pairs that agree; with three methods and one such pair, the third
    # is the one that differs
    set pairs {}
    foreach {i j} {0 1 0 2 1 2} {
        if {$j >= [llength $have]} continue
        set d [apart [list [lindex $have $i 1] [lindex $have $j 1]]]
        if {$d <= $bound} {lappend pairs [list $i $j $d]}
    }
    if {[llength $have] == 3 && [llength $pairs] == 1} {
        lassign [lindex $pairs 0] i j d
        set k [expr {3 - $i - $j}]
        if {[lindex $have $k 0] eq "transient settle"} {
            set why "no cause measured"
            if {$cond ne "" && abs($cond) > $bound * $q} {
                set why [format "the pin conducts (a keeper whose conduction carries %.0f fF times the swing on each slow ramp), its charge depends on the edge rate and the transient's fast ramp sees less of it%s" \
                    [expr {abs($cond) * 1e15}] [expr {$report eq "" ? "" : " ($report)"}]]
            }
            return [format "%s: AC and quasi-static agree within %.1f%%, the transient differs: %s" $txt [expr {100 * $d}] $why]
        }
        return [format "%s: %s and %s agree within %.1f%%, %s differs (no cause measured)" $txt \
            [lindex $have $i 0] [lindex $have $j 0] [expr {100 * $d}] [lindex $have $k 0]]
    }
    set lo [lindex [lsort -real -index 1 $have] 0 0]
    set hi [lindex [lsort -real -index 1 $have] end 0]
    return [format "%s: the methods differ by up to %.1f%%, %s lowest, %s highest (no cause measured)" $txt [expr {100 * $spread}] $lo $hi]
}

# Items judged one by one against a reference (an AC sweep against the
# held transient, pin by pin and state by state): pairs {{item value
# reference} ...}, what says what is judged.  An item agrees when its two
# values lie within bound of each other (apart, as the line).  Returns
# {n N worst W item I past {ITEM ...}}: n items judged, the worst apart
# and its item, the items beyond the bound in the order given.  No pair,
# an item named twice, or a value that is not a positive finite
# capacitance is an error naming what and the item: nothing judged is
# never agreement.
proc ircap::agree::against {what pairs} {
    variable bound
    if {![llength $pairs]} {ircap::fail agree "$what: no item to judge"}
    set seen {}
    set worst -1.0
    set witem ""
    set past {}
    foreach p $pairs {
        if {[llength $p] != 3} {ircap::fail agree "$what: '$p' is not {item value reference}"}
        lassign $p item v r
        if {[dict exists $seen $item]} {ircap::fail agree "$what: item '$item' is given twice"}
        dict set seen $item 1
        foreach {n x} [list value $v reference $r] {
            if {![ircap::is_finite $x] || $x <= 0} {
                ircap::fail agree "$what: item '$item': $n '$x' F is not a positive capacitance, so no agreement can be stated"
            }
        }
        set d [apart [list $v $r]]
        if {$d > $worst} {set worst $d; set witem $item}
        if {$d > $bound} {lappend past $item}
    }
    return [dict create n [llength $pairs] worst $worst item $witem past $past]
}
