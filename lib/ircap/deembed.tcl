# deembed.tcl -- (being written)
