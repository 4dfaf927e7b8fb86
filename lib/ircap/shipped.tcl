# shipped.tcl -- the shipped sample cells every check and the demo use.

namespace eval ircap::shipped {
    variable cells {
        sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__a2bb2o_1
        sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__clkbuf_8
    }
}

# Define the shipped cells from the kit's Liberty (pins, functions, pg_pins).
proc ircap::shipped::define {{which ""}} {
    variable cells
    if {$which eq ""} {set which $cells}
    ircap::set_kit sky130A
    foreach c $which {ircap::define_cell -name $c -liberty kit}
    return $which
}

# The kit's own I/O pad cells (SG13G2's sg13g2_io): two supply domains
# (core vdd, pad iovdd), ESD diodes and clamps, pad pins, three-state
# arcs; the ten signal pads, each characterised by the kit's Liberty
# (docs/KIT_IO.md).
namespace eval ircap::shipped {
    variable io_cells {
        sg13g2_IOPadIn
        sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA
        sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA
        sg13g2_IOPadInOut4mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA
    }
}

# Define the kit's I/O pad cells from the kit's I/O Liberty.
proc ircap::shipped::define_io {{which ""}} {
    variable io_cells
    if {$which eq ""} {set which $io_cells}
    ircap::set_kit ihp-sg13g2
    foreach c $which {ircap::define_cell -name $c -liberty kit}
    return $which
}

# The shipped cells whose combinational and three-state arcs are timed
# against the kit's tables (scripts/report_timing_kit.tcl), and the ones
# the kit's conventions are chosen on: ebufn_2 (the only three-state
# disable arc) and mux2i_1 (side inputs in two states, a non-unate
# select); the others report each convention without choosing it.
namespace eval ircap::shipped {
    variable timing_cells {
        sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__a2bb2o_1
        sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__clkbuf_8
    }
    variable timing_choice {sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__mux2i_1}
}
