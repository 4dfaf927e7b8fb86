# liberty_read.tcl -- time to read the header plus one cell of the kit's tt
# library, and to parse all of its cells (one core).
# usage: tclsh bench/liberty_read.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require ircap
set lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

set t0 [clock microseconds]
set h [ircap::liberty::read $lib]
ircap::liberty::cell $h sky130_fd_sc_hd__ebufn_2
set t1 [clock microseconds]
set h2 [ircap::liberty::read $lib]
ircap::liberty::parse_all $h2
set t2 [clock microseconds]
set n [llength [ircap::liberty::cells $h2]]
set one [expr {($t1 - $t0) / 1e6}]
set all [expr {($t2 - $t1) / 1e6}]
puts [format "header + one cell:          %6.3f s   (goal < 1 s, ratio %.2f)" $one [expr {$one / 1.0}]]
puts [format "index + all %3d cells:      %6.3f s   (goal < 20 s, ratio %.2f)" $n $all [expr {$all / 20.0}]]
