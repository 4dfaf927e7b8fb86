# ac.tcl -- (being written)
