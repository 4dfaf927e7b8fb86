# launch.tcl -- (being written)
