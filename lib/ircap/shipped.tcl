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
