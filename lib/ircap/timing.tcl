# timing.tcl -- (being written)
