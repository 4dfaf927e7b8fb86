# ircap.tcl -- package ircap: pin-capacitance characterisation and Liberty QA.
# Sources one file per concern; the user commands are those declared with
# define_cmd_args (util.tcl), which exports them, and each is put behind
# its error boundary once every file is in.

package require Tcl 8.6

namespace eval ircap {
    variable version 0.1.0
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach f {util units claims liberty libparse liberty_write commands cmath kit kitfix models models_bins netlist deck cell runlock ngspice results
        pincap tran rgrid ac qs access deembed cref timing chartiming probe drivewave disable nldm offgrid ccs receiver receiver_path receiver_cmd wire path playback ccs_path ccs_ceff tools launch qa kitio kitio_path findings agree arcfind arcjudge arcreport kitarcs
        shipped iocells iocells_sg13 demo} {
    source [file join [file dirname [info script]] $f.tcl]
}
ircap::guard_cmds

package provide ircap $ircap::version
