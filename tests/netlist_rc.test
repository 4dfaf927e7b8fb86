# netlist_rc.test -- the rc view (netlist.tcl magic_extract_rc): the kit's
# layout extracted by Magic with the wires' resistance (extresist), beside
# the plain and extracted views.  On clkbuf_8: the plain netlist's ports in
# order, the extracted view's devices, resistors, the output net's total
# capacitance; the five cells it is made for; the cache; and the errors: a
# layout removed (a copy of the kit's, deleted), a kit without Magic views,
# an unknown view, Magic failing (tests/cases/fake_tools), and extresist's
# output missing a net's resistors or a device (patched copies).
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch netlist_rc]
set fakes [file join $::repo tests cases fake_tools]
set env(IRCAP_QUIET) 1
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
file delete -force [file join $tmp build]
testConstraint magic [expr {[auto_execok magic] ne ""}]

set clk sky130_fd_sc_hd__clkbuf_8
set five {sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__a2bb2o_1 sky130_fd_sc_hd__fa_1}
ircap::shipped::define $five

# The {model params} of a netlist's devices, sorted.
proc devices {file cell} {
    set t [ircap::netlist::find_subckt [ircap::read_file $file] $cell]
    lsort [lmap e [ircap::netlist::elements $t] {expr {[lindex $e 0] eq "X" ? [lrange $e 3 4] : [continue]}}]
}

# The nets of the extracted view (nets) that resistors of an rc view touch.
proc resistor_nets {file cell nets} {
    set t [ircap::netlist::find_subckt [ircap::read_file $file] $cell]
    set on {}
    foreach e [ircap::netlist::elements $t] {
        if {[lindex $e 0] ne "R"} continue
        foreach n [lindex $e 2] {dict set on [ircap::netlist::rc_net $n $nets] 1}
    }
    lsort [dict keys $on]
}

# (rc - extracted) / extracted of the total capacitance on a net.
proc cap_diff {cell net} {
    set e [ircap::netlist::net_cap [ircap::cell::netlist $cell extracted] $net 1]
    set r [ircap::netlist::rc_net_cap [ircap::cell::netlist $cell rc] $net 1]
    expr {($r - $e) / $e}
}

# Evaluate script with the stand-in magic first on PATH doing `mode`
# (IRCAP_FAKE, as tests/tools.test); returns {code result}.
proc faked {mode script} {
    set path $::env(PATH)
    set ::env(PATH) $::fakes:$path
    set ::env(IRCAP_FAKE) $mode
    array unset ::auto_execs
    try {
        set rc [catch {uplevel 1 $script} out]
    } finally {
        set ::env(PATH) $path
        unset ::env(IRCAP_FAKE)
        array unset ::auto_execs
    }
    return [list $rc $out]
}

test netlist_rc-1.1 {clkbuf_8: the rc view holds the plain netlist's ports in their order} -constraints magic -body {
    set f [ircap::cell::netlist $clk rc]
    set p [ircap::netlist::ports $f $clk]
    list [expr {$p eq [ircap::netlist::ports [ircap::cell::netlist $clk plain] $clk]}] $p \
        [string match "* $clk: extracted by Magic from $clk.mag with resistance *" [lindex [split [ircap::read_file $f] \n] 0]]
} -result [list 1 {A VGND VNB VPB VPWR X} 1]

test netlist_rc-1.2 {clkbuf_8: the extracted view's transistors, as many and with the same parameters} -constraints magic -body {
    set r [devices [ircap::cell::netlist $clk rc] $clk]
    set e [devices [ircap::cell::netlist $clk extracted] $clk]
    list [llength $r] [expr {$r eq $e}]
} -result {20 1}

test netlist_rc-1.3 {clkbuf_8: resistors on every net but the wells (VPB, VNB, left single nodes)} -constraints magic -body {
    set f [ircap::cell::netlist $clk rc]
    set n [llength [regexp -all -line -inline {^R\S*\s} [ircap::read_file $f]]]
    set nets [list {*}[ircap::netlist::ports $f $clk] a_110_47#]
    list [expr {$n > 0}] [resistor_nets $f $clk $nets]
} -result {1 {A VGND VPWR X a_110_47#}}

# Bound: the rc view's capacitors are the extracted view's, spread over the
# nodes of extresist's networks (rc_caps) and written to 6 digits, so the
# total on a net differs only by that rounding: measured +5.8e-8 on X
# (2.052990 fF both).  1e-5 is that rounding over the ~900 capacitors with
# room; Magic's own output (extresist's node capacitances plus the
# couplings ext2spice keeps, netlist_rc-1.5) is +59.9 % (3.2823 fF).
test netlist_rc-1.4 {clkbuf_8: total capacitance on X within 1e-5 of the extracted view's} -constraints magic -body {
    set d [cap_diff $clk X]
    list [expr {abs($d) < 1e-5}] [format %.4g $d]
} -match glob -result {1 *}

# What rc_caps corrects, so that a Magic that no longer does it shows
# here: extresist gives X's nodes capacitances (.res.ext rnode) that sum to
# X's coupling capacitance in the extracted view (1971.7 aF), which
# ext2spice writes again as coupling capacitors.
test netlist_rc-1.5 {Magic's extresist: X's node capacitances sum to its couplings (counted twice before rc_caps)} -constraints magic -body {
    ircap::cell::netlist $clk rc
    set w [ircap::netlist::rc_node_caps [ircap::build_dir netlists sky130A rc $clk $clk.res.ext]]
    set s 0.0
    dict for {n c} $w {if {[ircap::netlist::rc_net $n X] eq "X"} {set s [expr {$s + $c}]}}
    # X's couplings: its capacitors to every net but the substrate VNB
    set cpl 0.0
    foreach line [split [ircap::read_file [ircap::cell::netlist $clk extracted]] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v] && "X" in [list $a $b] && "VNB" ni [list $a $b]} {
            set cpl [expr {$cpl + [ircap::spice_number $v]}]
        }
    }
    list [format %.4g [expr {$s * 1e18}]] [format %.4g [expr {$cpl * 1e18}]]
} -result {1972 1972}

test netlist_rc-1.6 {the five cells: ports as the plain netlist's, resistors on the output, its total capacitance the extracted view's} -constraints magic -body {
    set out {}
    foreach c $five {
        set f [ircap::cell::netlist $c rc]
        set p [ircap::netlist::ports $f $c]
        set o [lindex $p end]
        set ok [expr {$p eq [ircap::netlist::ports [ircap::cell::netlist $c plain] $c]
            && $o in [resistor_nets $f $c $p] && abs([cap_diff $c $o]) < 1e-5}]
        lappend out [list $c $o $ok]
    }
    set out
} -result {{sky130_fd_sc_hd__clkbuf_8 X 1} {sky130_fd_sc_hd__ebufn_2 Z 1} {sky130_fd_sc_hd__mux2i_1 Y 1} {sky130_fd_sc_hd__a2bb2o_1 X 1} {sky130_fd_sc_hd__fa_1 SUM 1}}

test netlist_rc-1.7 {the rc view is cached: a second call runs no Magic (one that would fail) and keeps the file} -constraints magic -body {
    set f [ircap::netlist::magic_extract_rc sky130A $clk]
    set m [file mtime $f]
    set g [faked exit1 {ircap::netlist::magic_extract_rc sky130A $clk}]
    list [expr {$g eq [list 0 $f]}] [expr {[file mtime $f] == $m}]
} -result {1 1}

test netlist_rc-2.1 {a layout removed: the cell defined on a copy of the kit's layout, the copy deleted, fails naming the file} -body {
    set d [file join $tmp nokit_layout]
    file mkdir $d
    set copy [file join $d $clk.mag]
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $clk.mag] $copy
    ircap::define_cell -name nokit_clkbuf_8 -liberty kit -cell $clk -subckt $clk -layout $copy
    file delete $copy
    list [catch {ircap::cell::netlist nokit_clkbuf_8 rc} m] $m
} -match glob -result [list 1 "*no layout '*/nokit_layout/$clk.mag' for cell '$clk'*"]

test netlist_rc-2.2 {a kit without Magic views (SG13G2: GDS only) is a clear error, before any run} -body {
    list [catch {ircap::netlist::magic_extract_rc ihp-sg13g2 sg13g2_inv_1} m] $m
} -match glob -result {1 {*no rc view of 'sg13g2_inv_1': kit 'ihp-sg13g2' ships no Magic views*}}

test netlist_rc-2.3 {an unknown view: the error names the three} -body {
    list [catch {ircap::cell::netlist $clk layout} m] $m
} -match glob -result {1 {*unknown netlist 'layout', expected plain, extracted or rc}}

test netlist_rc-2.4 {Magic exits 1 or crashes: the rc view fails naming magic, the cell and the log} -constraints magic -body {
    ircap::netlist::magic_extract sky130A $clk
    set out {}
    foreach mode {exit1 signal silent} {
        file delete [ircap::build_dir netlists sky130A rc $clk.spice]
        lassign [faked $mode {ircap::netlist::magic_extract_rc sky130A $clk}] rc m
        lappend out $rc [string match "magic: magic (extracting '$clk' with resistance from $clk.mag) *log */rc/$clk/magic.log*" $m]
    }
    set out
} -result {1 1 1 1 1 1}

# A copy of clkbuf_8's rc view with every resistor on X's nodes removed, or
# with one device removed, judged as extresist's output would be.
proc rc_judge {patch} {
    ircap::netlist::magic_extract_rc sky130A $::clk
    set ref [ircap::netlist::find_subckt [ircap::read_file [ircap::netlist::magic_extract sky130A $::clk]] $::clk]
    set t [ircap::netlist::find_subckt [ircap::read_file [ircap::build_dir netlists sky130A rc $::clk.spice]] $::clk]
    set lines [lmap l [split $t \n] {expr {[regexp $patch $l] ? [continue] : $l}}]
    set ext [ircap::build_dir netlists sky130A rc $::clk $::clk.ext]
    list [catch {ircap::netlist::rc_check $::clk [join $lines \n] $ref $ext nokit_magic.log} m] $m
}

test netlist_rc-2.5 {extresist's output with no resistor on X (lumped 6.46 ohm, over the 1 ohm tolerance): an error naming the net and the log} -constraints magic -body {
    rc_judge {^R\S*\s+(X|X\.\S+)\s|^R\S*\s+\S+\s+(X|X\.\S+)\s}
} -match glob -result {1 {*extresist wrote no resistor on net 'X', whose lumped resistance 6.46 ohm * is above the tolerance of 1.0 ohm (log: nokit_magic.log)}}

test netlist_rc-2.6 {extresist's output with a device lost: an error naming the log} -constraints magic -body {
    rc_judge {^X7 }
} -match glob -result {1 {*its 19 devices are not the extracted view's 20 * (log: nokit_magic.log)}}

if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
cleanupTests
