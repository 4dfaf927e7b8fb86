# report_yosys.tcl -- the Yosys line of scripts/report_timing.tcl (sourced
# by it): the written Liberty read by Yosys beside the kit's and a small
# bus design mapped with both.  The report states what Yosys made of the
# library, so without yosys the report cannot be made: an error naming
# yosys, never a report without the line.

# yosys on PATH, or an error naming it (report_timing asks before its
# runs too, so that a missing yosys does not wait for char_timing).
proc need_yosys {} {
    if {[auto_execok yosys] eq ""} {
        ircap::fail report_timing "the Yosys section needs yosys, which is not on PATH ($::env(PATH))"
    }
}

# lib: the written Liberty; kit, corner: the kit's Liberty beside it; dir:
# Yosys's folder; cells: the bus design's cells (the cell set's bus_cells).
proc yosys_section {lib kit corner dir cells} {
    need_yosys
    lassign [ircap::tools::yosys_check $lib $kit $corner $dir $cells] - yerr ycells
    set out "Yosys read_liberty -lib + synth, dfflibmap and abc with the kit's Liberty: [llength $yerr] errors; mapped cells: "
    append out "[join [lmap {c n} $ycells {string cat $n x [regsub {^(ircap_[a-z0-9]+__|sky130_fd_sc_hd__)} $c ""]}] {, }]\n"
    return $out
}
