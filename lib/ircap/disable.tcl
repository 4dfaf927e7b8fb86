# disable.tcl -- a second convention for the three_state_disable arc: the
# time the output driver turns off, read at the gate of the device that
# was driving, beside ircap's own (the released output pulled by a
# resistor through the output threshold, timing.tcl).
#
# Why: SG13G2's sg13g2_io Liberty gives disable delays that do not move
# with the load (1e-6 ns steps along index_2) and transitions equal to the
# delays entry for entry; a released pad pulled through 30x the driver's
# resistance takes 2-130 ns to reach the output threshold at 1-10 pF,
# where the kit gives about 1 ns.  Measured on the kit's tri-state pads at
# typ (reports/kit_io_sg13g2.txt section 5): the input's crossing to the
# driving gate's half swing tracks the kit's disable delay, offset by the
# same 0.15-0.2 ns as every enable and combinational delay of the pads;
# the pad current falling to half its held value does not (it waits for
# the gate to near its threshold, later the larger the driver).
#
# A library names its drivers' gate nets by the level they drive
# (kit.tcl: disable_gates {0 ngate 1 pgate}): the net at the cell's top
# level in its plain netlist.  An extracted netlist renames them, so the
# convention is measured on the plain netlist only.  The transition under
# this convention is written as the delay, as the kit writes it: a
# released output has no edge of its own until something pulls it.

namespace eval ircap::timing {}

# The gate net a disable fixture reads, or "" where the cell's library
# names none or the netlist is not the plain one.
proc ircap::timing::disable_gate {f view} {
    if {[dict get $f kind] ne "disable" || $view ne "plain"} {return ""}
    set gates [kit_param [dict get $f cell] disable_gates {}]
    if {![dict exists $gates [dict get $f driven]]} {return ""}
    return [dict get $gates [dict get $f driven]]
}

# The deck line of a disable fixture's gate crossing: the first time the
# gate passes half the output domain's swing after the input edge starts.
# Returns {lines names}.
proc ircap::timing::gate_meas {f b pt} {
    set node x[dict get $f id].[dict get $f gate]
    set text [ircap::deck::fill [ircap::deck::template timing_meas_when.sp] [dict create NAME ${b}_g NODE $node \
        LEVEL [sp [expr {0.5 * [dict get $f vout]}]] TD [sp [dict get $pt t1]]]]
    return [list [list [string trim $text]] [list ${b}_g]]
}

# The samples of a finished job under this convention: for every disable
# fixture with a gate, cell_<edge> and <edge>_transition both the delay
# from the input threshold to the gate's crossing (sample dicts as
# collect's); errors {tag fixture cell pin message}.
proc ircap::timing::gate_samples {job} {
    set samples {}
    set errors {}
    foreach pt [dict get $job points] {
        foreach f [dict get $job fixtures] {
            if {![dict exists $f gate] || [dict get $f gate] eq ""} continue
            set n [dict get $pt name]_[dict get $f id]_g
            lassign [edges $f $pt] e1
            if {![dict exists $job values $n]} {
                set why [expr {[dict exists $job errors $n] ? [dict get $job errors $n] : "not measured"}]
                lappend errors [dict create tag [dict get $pt tag] fixture [dict get $f id] cell [dict get $f cell] \
                    pin [dict get $f pin] message "$n (gate [dict get $f gate]): $why (log: [dict get $job log])"]
                continue
            }
            set d [expr {[dict get $job values $n] - [t_in $e1 [dict get $job th]]}]
            # driven 1 -> Z is Liberty's cell_fall, 0 -> Z its cell_rise
            set od [expr {[dict get $f driven] ? "fall" : "rise"}]
            foreach tn [list cell_$od ${od}_transition] {
                lappend samples [dict create fixture [dict get $f id] cell [dict get $f cell] out [dict get $f out] \
                    pin [dict get $f pin] type three_state_disable table $tn value $d \
                    tag [dict get $pt tag] slew [dict get $pt slew] load [dict get $pt load]]
            }
        }
    }
    return [list $samples $errors]
}
