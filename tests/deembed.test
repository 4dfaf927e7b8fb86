# deembed.test -- open-short de-embedding of the I/O cells' pin-access
# routing, and the residual-fixture finding when the open is left out.
source [file join [file dirname [info script]] common.tcl]
set tmp [scratch deembed]
set env(IRCAP_QUIET) 1
ircap::iocells::define ircap_io__tbuf_4

proc c {re im} {ircap::cmath::c $re $im}
test deembed-1.1 {open-short on a synthetic lumped fixture (series outside, shunt inside) is exact} {
    # device: Y = [j1 -j0.2; -j0.2 j0.5]; fixture on port 1: shunt y=j0.3 at the
    # device, series z=2 outside; the equations must return the device
    set ydev [list [c 0 1] [c 0 -0.2] [c 0 -0.2] [c 0 0.5]]
    set z0 [c 0 0]
    set yp [list [c 0 0.3] $z0 $z0 $z0]
    set zs [list [c 2 0] $z0 $z0 $z0]
    set ydut [ircap::cmath::z2y [ircap::cmath::add2 [ircap::cmath::y2z [ircap::cmath::add2 $ydev $yp]] $zs]]
    # dummies: open = the fixture alone (a one-port: port 2 has no fixture, so
    # its open/short matrices are built as ircap::deembed::collect does)
    set yopen1 [ircap::cmath::inv [ircap::cmath::add [ircap::cmath::inv [c 0 0.3]] [c 2 0]]]
    set Zs [list [c 2 0] $z0 $z0 $z0]
    set yd_s [ircap::cmath::z2y [ircap::cmath::sub2 [ircap::cmath::y2z $ydut] $Zs]]
    set yop [ircap::cmath::inv [ircap::cmath::sub [ircap::cmath::inv $yopen1] [c 2 0]]]
    set got [ircap::cmath::sub2 $yd_s [ircap::deembed::port1 $yop]]
    set err 0
    foreach g $got w $ydev {set err [expr {max($err, [ircap::cmath::abs [ircap::cmath::sub $g $w]])}]}
    expr {$err < 1e-12}
} 1

test deembed-2.1 {tbuf_4: de-embedded Cgg within 2 % of the cell alone, every input pin} -constraints ngspice -body {
    set rows [char_deembed -cells ircap_io__tbuf_4 -csv [file join $tmp d.csv]]
    set out {}
    foreach pin {A TE_B} {
        set v {}
        foreach r $rows {
            if {[dict get $r pin] eq $pin} {dict set v [dict get $r netlist] [dict get $r cgg]}
        }
        set e [expr {[dict get $v deembedded] / [dict get $v extracted] - 1}]
        puts [format "tbuf_4/%s: routed %s, de-embedded %s, cell alone %s, error %+.2f %%" $pin \
            [ircap::eng [dict get $v routed] F] [ircap::eng [dict get $v deembedded] F] [ircap::eng [dict get $v extracted] F] [expr {100*$e}]]
        lappend out [expr {abs($e) <= 0.02}]
    }
    set out
} -result {1 1}

test deembed-3.1 {the open left out: a residual-fixture finding with its residue, not a value} -constraints ngspice -body {
    set rows [char_deembed -cells ircap_io__tbuf_4 -pins A -no_open -csv [file join $tmp n.csv]]
    set r [lindex [lmap x $rows {expr {[dict get $x netlist] eq "short_only" ? $x : [continue]}}] 0]
    set cell [lindex [lmap x $rows {expr {[dict get $x netlist] eq "extracted" ? [dict get $x cgg] : [continue]}}] 0]
    puts "tbuf_4/A: [dict get $r message]"
    list [dict get $r status] [dict exists $r cgg] [expr {[dict get $r residue] > 0.05 * $cell}]
} -result {{residual fixture} 0 1}

cleanupTests
