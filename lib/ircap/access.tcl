# access.tcl -- the short dummy of a pin-access structure with the
# routing's resistance, from the RC extractions of the dut and of the cell.
#
# Why not an extraction of the drawn short (cells/gen/access.tcl): Magic
# 8.3.629's extresist ends in a segmentation fault on every short tried --
# the route strapped to the VGND rail (two ports on one net), the route
# tied through a metal-1 resistor device (rm1; Magic issue #528 reports
# extresist crashing on metal resistors), and the route with a second
# label at its cell end -- and on a net without devices it builds nothing.
# It does build the pin net of the dut: from the far end of the route
# (P_PAD) an unbranched chain of resistors to the node where the net
# branches inside the cell towards its transistors' gates.  extresist on
# the cell alone, driven from its own pin label, builds the same network
# with the cell's own chain from the pin to that node.  The route's
# resistance is the difference of the two chains (rxhys_1/A: 27.66 ohm in
# the dut, 5.57 ohm in the cell, route 22.10 ohm).  The short dummy is that
# resistance from P_PAD to VGND: the route shorted at the cell's pin, the
# same reference plane as the open dummy (the route with the cell
# removed).  Its capacitance is left out: beside 22 ohm the route's
# 3.6 fF changes Zshort by 1e-11 at 10 MHz.

namespace eval ircap::access {}

# The words of a subcircuit's element lines, continuations joined.
proc ircap::access::elements {text} {
    set out {}
    foreach l [lrange [split $text \n] 1 end] {
        if {[regexp {^\s*\+(.*)$} $l -> more] && [llength $out]} {
            lset out end [concat [lindex $out end] [regexp -all -inline {\S+} $more]]
        } elseif {[regexp {^\s*[A-Za-z]} $l] && ![regexp -nocase {^\s*\.ends} $l]} {
            lappend out [regexp -all -inline {\S+} $l]
        }
    }
    return $out
}

# The resistance of the unbranched chain from node `from` of a network:
# resistors followed while a node has exactly two of them and is no device
# terminal.  Returns {ohm end_node}.
proc ircap::access::chain {els from} {
    set adj [dict create]
    set term {}
    foreach w $els {
        switch -nocase -glob -- [lindex $w 0] {
            r* {
                lassign [lrange $w 1 3] a b v
                dict lappend adj $a [list $b $v]
                dict lappend adj $b [list $a $v]
            }
            x* {lappend term {*}[lrange [lsearch -all -inline -not -glob $w *=*] 1 end-1]}
        }
    }
    if {![dict exists $adj $from]} {return [list 0.0 $from]}
    set sum 0.0
    set prev ""
    set node $from
    while 1 {
        set next [lmap e [dict get $adj $node] {expr {[lindex $e 0] eq $prev ? [continue] : $e}}]
        if {[llength $next] != 1 || ($node ne $from && ([llength [dict get $adj $node]] != 2 || $node in $term))} break
        lassign [lindex $next 0] n v
        set sum [expr {$sum + [ircap::spice_number $v]}]
        set prev $node
        set node $n
    }
    return [list $sum $node]
}

# The route's resistance: the dut's chain from its pad less the cell's
# from its pin.  dut: {file subckt port}, cell: {file subckt pin}.
# Returns {route dut_chain cell_chain} in ohm.
proc ircap::access::route_ohm {dut cell} {
    set ch {}
    foreach spec [list $dut $cell] {
        lassign $spec file sub node
        set t [ircap::netlist::find_subckt [ircap::read_file $file] $sub]
        if {$t eq ""} {ircap::fail char_deembed "$file: no .subckt '$sub'"}
        lassign [chain [elements $t] $node] r end
        if {$r <= 0} {ircap::fail char_deembed "$file: no resistor on net '$node': not an RC extraction"}
        lappend ch $r
    }
    lassign $ch rd rc
    if {$rd <= $rc} {
        ircap::fail char_deembed "[lindex $dut 0]: its chain from [lindex $dut 2] ([format %.4g $rd] ohm) is no longer than the cell's ([format %.4g $rc] ohm)"
    }
    return [list [expr {$rd - $rc}] $rd $rc]
}

# Write the short dummy of a pin's access structure to out:
# .subckt <name> <port> <ground> with the route's resistance between them;
# ground is the cell's ground port (VGND on sky130, VSS on SG13G2), which
# the fixture ties to 0 like the cell's.
# Returns {file route_ohm dut_chain_ohm cell_chain_ohm}.
proc ircap::access::short_from_rc {dut cell out {ground VGND}} {
    lassign [route_ohm $dut $cell] route rd rc
    set port [lindex $dut 2]
    set name [file rootname [file rootname [file tail $out]]]
    set text "* short dummy: the route of [file tail [lindex $dut 0]] shorted at the cell's pin (lib/ircap/access.tcl):\n"
    append text [format "* the dut's chain from %s %.6g ohm less the cell's from %s %.6g ohm (%s)\n" \
        $port $rd [lindex $cell 2] $rc [file tail [lindex $cell 0]]]
    append text ".subckt $name $port $ground\nR1 $port $ground [format %.6g $route]\n.ends\n"
    ircap::write_atomic $out $text
    return [list $out $route $rd $rc]
}
