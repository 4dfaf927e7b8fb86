# iocells_sg13.test -- checks of the SG13G2 I/O cells (cells/ircap_sg13__*),
# as tests/iocells.test for sky130:
#  (a) Magic DRC and Netgen LVS (the kit's ihp-sg13g2_setup.tcl) of every
#      layout, extracted afresh by cells/gen/sg13/extract.tcl into build/;
#  (b) the decks tests/cases/iocell_sg13_*.sp: receiver hysteresis, driver
#      levels and high impedance, level restoration (mos_tt, 1.2 V);
#  (c) the Liberty of estimates: OpenSTA reads it without a warning, Yosys
#      maps with it beside the kit's Liberty;
#  (d) the committed pin-access decks are consistent.
source [file join [file dirname [info script]] common.tcl]
namespace eval ::io13 {
    variable root $::repo
    variable out [scratch iocells_sg13]
    variable pdk $::env(PDK_ROOT)
    variable vdd 1.2
    source [file join $root cells gen sg13 celldefs.tcl]
    source [file join $root cells gen capsum.tcl]
}
testConstraint magic  [expr {[auto_execok magic] ne ""}]
testConstraint netgen [expr {[auto_execok netgen] ne ""}]

# ---------------------------------------------------------------- (a) DRC, LVS
proc ::io13::extract_all {} {
    variable root; variable out; variable pdk; variable extracted
    if {[info exists extracted]} {return $extracted}
    set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set dir [file join $out cells]
    # every file the LVS and DRC read is this run's (removed first, then required)
    set files {}
    foreach cell [::ircap_cells_sg13::names] {
        foreach x {lvs.spice pex.spice drc.txt} {lappend files [file join $dir $cell $cell.$x]}
    }
    set extracted [catch {
        ircap::tools::run magic [list -dnull -noconsole -rcfile $rc cells/gen/sg13/extract.tcl] -dir $root \
            -log [file join $dir extract.log] -outputs $files -env [list IRCAP_OUT $dir] -prefix $::safety_net
    } msg]
    set extracted [expr {$extracted ? "magic failed: $msg" : "ok"}]
    return $extracted
}
proc ::io13::lvs {cell} {
    variable root; variable out; variable pdk
    set d [file join $out cells $cell]
    set setup [file join $pdk ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
    ircap::tools::run netgen [list -batch lvs "$cell.lvs.spice $cell" \
        "[file join $root cells $cell $cell.spice] $cell" $setup comp.out] \
        -dir $d -log netgen.log -outputs comp.out -done "LVS Done." -prefix $::safety_net
    set txt [ircap::read_file [file join $d comp.out]]
    set drc [string trim [lindex [split [ircap::read_file [file join $d $cell.drc.txt]] \n] 0]]
    set ok [expr {[string match "*Circuits match uniquely*" $txt] && ![string match "*Property errors*" $txt]}]
    puts "iocells_sg13: LVS $cell: [expr {$ok ? {match} : {MISMATCH}}] (Magic $drc)"
    return [list $ok $drc]
}
foreach cell [::ircap_cells_sg13::names] {
    test iocells_sg13-lvs-$cell "Magic DRC 0 and Netgen LVS of $cell against its netlist" -constraints {magic netgen} -body {
        set e [::io13::extract_all]
        if {$e ne "ok"} {return $e}
        ::io13::lvs $cell
    } -result {1 {DRC count: 0}}
}

# ---------------------------------------------------------------- (b) decks
proc ::io13::run_deck {name} {
    variable root; variable out; variable pdk
    set d [file join $out decks]
    file mkdir $d
    one_thread_init [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $d
    set txt [string map [list @PDK_ROOT@ $pdk @CELLS@ [file join $root cells]] \
        [ircap::read_file [file join $root tests cases $name.sp]]]
    ircap::write_atomic [file join $d $name.sp] $txt
    set log [ircap::tools::run ngspice [list -b $name.sp] -dir $d -log $name.log -env [list PDK ihp-sg13g2 {*}$::one_thread_env] -prefix $::safety_net]
    set res [dict create]
    foreach l [split $log \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)} [string trim $l] -> k v] && [string is double -strict $v]} {dict set res $k $v}
    }
    puts "iocells_sg13: $name: $res"
    return $res
}

test iocells_sg13-rxhys "receiver: VTH+ > VTH-, hysteresis >= 100 mV, full output swing" -constraints ngspice -body {
    set r [::io13::run_deck iocell_sg13_rxhys_1]
    set vdd $::io13::vdd
    list [expr {[dict get $r vth_plus] > [dict get $r vth_minus]}] \
         [expr {[dict get $r vth_plus] - [dict get $r vth_minus] >= 0.100}] \
         [expr {[dict get $r y_low] < 0.05*$vdd}] [expr {[dict get $r y_high] > 0.95*$vdd}]
} -result {1 1 1 1}

foreach n {2 4 8} {
    test iocells_sg13-tbuf_$n "tbuf_$n: rails within 5 % when enabled, high impedance when disabled" -constraints ngspice -body {
        set r [::io13::run_deck iocell_sg13_tbuf_$n]
        set vdd $::io13::vdd
        list [expr {[dict get $r z_en_low] < 0.05*$vdd}] [expr {[dict get $r z_en_high] > 0.95*$vdd}] \
             [expr {abs([dict get $r z_hiz_a0] - $vdd/2) < 0.05}] [expr {abs([dict get $r z_hiz_a1] - $vdd/2) < 0.05}]
    } -result {1 1 1 1}
}

test iocells_sg13-lrbuf "lrbuf: a degraded high restored to within 2 % of VDD" -constraints ngspice -body {
    set r [::io13::run_deck iocell_sg13_lrbuf_1]
    set vdd $::io13::vdd
    list [expr {[dict get $r a_ref_high] < 0.98*$vdd}] [expr {[dict get $r a_high] > 0.98*$vdd}] \
         [expr {[dict get $r x_high] > 0.98*$vdd}] [expr {[dict get $r x_low] < 0.05*$vdd}]
} -result {1 1 1 1}

# ---------------------------------------------------------------- (c) Liberty
test iocells_sg13-lib-sta "OpenSTA reads the Liberty of estimates without a warning" -constraints sta -body {
    set log [run_sta "read_liberty [ircap::iocells_sg13::liberty]" $::io13::out]
    regexp -nocase {warning|error} $log
} -result 0

test iocells_sg13-lib-yosys "Yosys maps a small design with it beside the kit's Liberty" -constraints yosys -body {
    set lib [ircap::iocells_sg13::liberty]
    set kl [ircap::kit::liberty_file ihp-sg13g2 tt]
    set v [file join $::io13::out t.v]
    ircap::write_atomic $v "module t(input a, input b, input te_b, output y, output z, output x);
  wire n;
  assign n = ~(a & b);
  ircap_sg13__rxhys_1 rx (.A(n), .Y(y));
  ircap_sg13__tbuf_4  tb (.A(a), .TE_B(te_b), .Z(z));
  ircap_sg13__lrbuf_1 lb (.A(b), .X(x));
endmodule\n"
    set rc [catch {ircap::tools::run yosys [list -p "read_liberty -lib $lib; read_liberty -lib $kl;\
        read_verilog $v; synth -top t; abc -liberty $kl -liberty $lib; stat"] \
        -log [file join $::io13::out yosys.log] -done "End of script." -env {TMPDIR /tmp} -prefix $::safety_net} log]
    list $rc [regexp {ERROR} $log] [regexp {ircap_sg13__tbuf_4} $log] [regexp {sg13g2_nand2_1} $log]
} -result {0 0 1 1}

# ---------------------------------------------------------------- (d) access decks
foreach cell [::ircap_cells_sg13::names] {
    foreach pin [::ircap_cells_sg13::get $cell inputs] {
        test iocells_sg13-access-$cell-$pin "pin-access decks of $cell/$pin are consistent" -body {
            set dir [file join $::io13::root cells $cell access]
            set base ${cell}__${pin}
            set net ${pin}_PAD
            set dut  [::ircap_capsum::scan [file join $dir ${base}_dut.pex.spice] $net]
            set rc   [::ircap_capsum::scan [file join $dir ${base}_dut.rc.spice] $net]
            set open [::ircap_capsum::scan [file join $dir ${base}_open.pex.spice] $net]
            set sh [ircap::read_file [file join $dir ${base}_short.pex.spice]]
            set cd [dict get $dut ctot]; set co [dict get $open ctot]; set cr [dict get $rc ctot]
            puts [format "iocells_sg13: access %s/%s: C(dut) %.3f fF, C(dut rc) %.3f fF, R(route) %.2f ohm, C(open) %.3f fF" \
                $cell $pin [expr {$cd*1e15}] [expr {$cr*1e15}] [dict get $rc rport] [expr {$co*1e15}]]
            # rc and pex agree within 0.1 %: the rc deck is extracted flat,
            # the pex deck with the cell as a subcell, and Magic's coupling
            # to VDD differs by up to 1.6 aF between the two (lrbuf_1/A,
            # 0.03 % of the pad net)
            # the cell alone on its pin (char_deembed's short and reference):
            # the dut's chain from the pad is the longer by the route
            set route [lindex [ircap::access::route_ohm \
                [list [file join $dir ${base}_dut.rc.spice] ${base}_dut $net] \
                [list [file join $dir ${base}_cell.rc.spice] ${base}_cell $pin]] 0]
            list [expr {$cd > $co && $co > 0}] [expr {abs($cr - $cd) < 1e-3 * $cd}] [expr {[dict get $rc rport] > 1.0}] \
                 [regexp -line "^V\\S*\\s+(VSS\\s+$net|$net\\s+VSS)\\s+0" $sh] [expr {$route > 1.0}]
        } -result {1 1 1 1 1}
    }
}

cleanupTests
