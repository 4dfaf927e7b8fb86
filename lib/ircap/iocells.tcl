# iocells.tcl -- the project's own I/O cells (cells/): their netlists,
# Magic layouts and pin-access structures (written by cells/gen) and their
# Liberty of estimates.

namespace eval ircap::iocells {
    variable cells {ircap_io__rxhys_1 ircap_io__tbuf_2 ircap_io__tbuf_4 ircap_io__tbuf_8 ircap_io__lrbuf_1}
}

proc ircap::iocells::dir {args} {return [file join [ircap::root] cells {*}$args]}

# Where the methods' agreement on these cells is measured, a keeper's
# charge against the edge rate with it (ircap::agree cites it).
dict set ircap::agree::rate_report sky130A reports/ac_miller.txt

# The Liberty of estimates ircap audits (an input, not a result).
proc ircap::iocells::liberty {} {return [dir ircap_io__tt_025C_1v80.lib]}

# Define the I/O cells: pins and functions from the Liberty of estimates,
# the cell's own netlist (cells/gen) as the plain view, the layout for
# extraction.
proc ircap::iocells::define {{which ""}} {
    variable cells
    if {$which eq ""} {set which $cells}
    foreach c $which {
        ircap::define_cell -name $c -kit sky130A -liberty [liberty] \
            -netlist [dir $c $c.spice] -layout [dir $c $c.mag]
    }
    return $which
}

# An extracted pin-access deck: kind dut (cell with routing), open, short,
# dut_rc (with the route's resistance) or cell_rc (the cell alone, with its
# pin net's resistance).
proc ircap::iocells::access {cell pin kind} {
    set suffix [dict get {dut dut.pex open open.pex short short.pex dut_rc dut.rc cell_rc cell.rc} $kind]
    set f [dir $cell access ${cell}__${pin}_$suffix.spice]
    if {![file exists $f]} {ircap::fail iocells "no pin-access deck '$f'"}
    return $f
}

# The timed path of docs/TIMING.md: the receiver, the driver whose input
# the routed wire reaches, and the wire's Magic extraction
# (cells/gen/path_wire.tcl -> cells/path/).  Magic names the wire's net in
# the C-only deck after the load's pin.
proc ircap::iocells::path {} {
    return [dict create rx ircap_io__rxhys_1 load ircap_io__tbuf_4 dir [dir path] net ircap_io__tbuf_4_0/A]
}

# The drivers the path is timed with.
proc ircap::iocells::path_drivers {} {return {ircap_io__tbuf_2 ircap_io__tbuf_4 ircap_io__tbuf_8}}

# The cells of the Yosys bus design (templates/timing_bus.v).
proc ircap::iocells::bus_cells {} {
    return [dict create RX ircap_io__rxhys_1 TB2 ircap_io__tbuf_2 TB4 ircap_io__tbuf_4 TB8 ircap_io__tbuf_8]
}
