# demo.tcl -- the built-in default job of `ircap demo`.

proc ircap::demo {args} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set h [read_liberty $lib]
    puts [report_liberty $h -cells sky130_fd_sc_hd__ebufn_2]
}
