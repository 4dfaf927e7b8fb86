# wire.tcl -- the routed wire of the timed path: read from its committed
# Magic extraction, written as an RC ladder in SPICE and as a SPEF.

# The routed wire of a path from its committed Magic extraction: the
# series resistance of the route from the rc deck (the R network of net W
# from the receiver's pad to the farthest node before the driver's gate
# branches; the branches to device terminals are the cells' own and are
# dropped), the capacitance from the C-only deck (every capacitor on the
# net, coupling counted to ground) minus the capacitance of the two pin
# nets that the cells' extracted netlists already hold.
# path: {rx cell load cell dir folder net name} (ircap::iocells::path);
# the folder holds path_wire.rc.spice, path_wire.pex.spice and optionally
# path_wire.drc.txt.  Returns {r c c_net c_cells far length_um rc_file pex_file}.
proc ircap::timing::wire {path {view extracted}} {
    set dir [dict get $path dir]
    set rc [file join $dir path_wire.rc.spice]
    set pex [file join $dir path_wire.pex.spice]
    foreach f [list $rc $pex] {
        if {![file exists $f]} {ircap::fail path "no wire extraction '$f' (run cells/gen/path_wire.tcl with Magic)"}
    }
    # R network of W: a tree rooted at the label W
    set adj {}
    foreach line [split [ircap::read_file $rc] \n] {
        if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {![regexp {^W(\.|$)} $a] || ![regexp {^W(\.|$)} $b]} continue
        # device terminals (W.t*) are inside the cells
        if {[regexp {^W\.t} $a] || [regexp {^W\.t} $b]} continue
        set v [ircap::spice_number $v]
        dict lappend adj $a [list $b $v]
        dict lappend adj $b [list $a $v]
    }
    if {![dict exists $adj W]} {ircap::fail path "$rc: no resistor network on net W"}
    set dist [dict create W 0.0]
    set todo {W}
    while {[llength $todo]} {
        set n [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach e [dict get $adj $n] {
            lassign $e m v
            if {[dict exists $dist $m]} continue
            dict set dist $m [expr {[dict get $dist $n] + $v}]
            lappend todo $m
        }
    }
    set far W; set r 0.0
    dict for {n d} $dist {if {$d > $r} {set r $d; set far $n}}
    set cnet [ircap::netlist::net_cap $pex [dict get $path net] 1]
    set ccells [expr {[ircap::netlist::net_cap [ircap::cell::netlist [dict get $path rx] $view] Y] \
        + [ircap::netlist::net_cap [ircap::cell::netlist [dict get $path load] $view] A]}]
    # the route's length comes with its layout (cells/gen/path_wire.tcl):
    # a report never prints a wire without it
    set drc [file join $dir path_wire.drc.txt]
    if {![file exists $drc]} {ircap::fail wire "no $drc (the path wire's DRC and length, cells/gen/path_wire.tcl)"}
    if {![regexp {length: ([0-9.]+) um} [ircap::read_file $drc] -> len]} {
        ircap::fail wire "$drc: no 'length: N um' line"
    }
    return [dict create r $r c [expr {$cnet - $ccells}] c_net $cnet c_cells $ccells far $far \
        length_um $len rc_file $rc pex_file $pex]
}

# The wire as n equal pi sections: {nodes {0..n} r {between k-1,k} c {at k}}.
proc ircap::timing::ladder {w n} {
    set rs [expr {[dict get $w r] / $n}]
    set cs [expr {[dict get $w c] / $n}]
    set caps {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend caps [expr {($k == 0 || $k == $n) ? $cs / 2 : $cs}]
    }
    return [dict create n $n r $rs caps $caps]
}

# SPICE subcircuit of the wire (templates path_wire.sp, path_r.sp, path_c.sp).
proc ircap::timing::wire_spice {w n name} {
    set l [ladder $w $n]
    set el {}
    set node [list apply {{k n} {expr {$k == 0 ? "p0" : ($k == $n ? "pn" : "w$k")}}}]
    for {set k 1} {$k <= $n} {incr k} {
        lappend el [string trim [ircap::deck::fill [ircap::deck::template path_r.sp] [dict create NAME $k \
            A [{*}$node [expr {$k-1}] $n] B [{*}$node $k $n] VALUE [sp [dict get $l r]]]]]
    }
    for {set k 0} {$k <= $n} {incr k} {
        lappend el [string trim [ircap::deck::fill [ircap::deck::template path_c.sp] [dict create NAME $k \
            A [{*}$node $k $n] VALUE [sp [lindex [dict get $l caps] $k]]]]]
    }
    set text [ircap::deck::fill [ircap::deck::template path_wire.sp] [dict create R [sp [dict get $w r]] \
        C [sp [dict get $w c]] N $n P0 p0 PN pn ELEMENTS [join $el \n]]]
    return [string map [list ircap_path_wire $name] $text]
}

# A SPEF of the one routed net: driver pin drv (inst:pin), load pin ld;
# extra: more nets, as spef_net writes them (ccs_path.tcl: the pad route).
proc ircap::timing::write_spef {file design net drv ld w n {extra ""}} {
    set out "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"$design\"\n*DATE \"\"\n*VENDOR \"ircap\"\n"
    append out "*PROGRAM \"ircap::timing::write_spef\"\n*VERSION \"$ircap::version\"\n"
    append out "*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n"
    append out "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n"
    append out [spef_net $net $drv "*I $drv O" $ld "*I $ld I" $w $n] $extra
    ircap::write_atomic $file $out
}

# One D_NET of a SPEF: the wire w as n pi sections from node drv to node
# ld, with the *CONN lines of the two ends (a port is *P name I/O).
proc ircap::timing::spef_net {net drv drv_conn ld ld_conn w n} {
    set l [ladder $w $n]
    set nd [list apply {{net drv ld k n} {expr {$k == 0 ? $drv : ($k == $n ? $ld : "$net:$k")}}} $net $drv $ld]
    set ff [ircap::units::cap ff]
    set total [expr {[dict get $w c] / $ff}]
    set out "*D_NET $net [format %.6g $total]\n*CONN\n$drv_conn\n$ld_conn\n*CAP\n"
    set i 0
    for {set k 0} {$k <= $n} {incr k} {
        append out "[incr i] [{*}$nd $k $n] [format %.6g [expr {[lindex [dict get $l caps] $k] / $ff}]]\n"
    }
    append out "*RES\n"
    set i 0
    for {set k 1} {$k <= $n} {incr k} {
        append out "[incr i] [{*}$nd [expr {$k-1}] $n] [{*}$nd $k $n] [format %.6g [dict get $l r]]\n"
    }
    append out "*END\n"
    return $out
}
