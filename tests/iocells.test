# iocells.test -- checks of the ircap I/O test cells (cells/ircap_io__*).
#
#  (a) Netgen LVS of every Magic layout against its netlist
#      (layouts extracted afresh by cells/gen/extract.tcl into build/);
#  (b) the ngspice decks in tests/cases/iocell_*.sp: receiver hysteresis,
#      tri-state driver levels and high impedance, level restoration;
#  (c) the Liberty file of estimates is read by OpenSTA without warnings and
#      by Yosys (read_liberty -lib, abc -liberty);
#  (d) the committed pin-access decks (cells/<cell>/access/) are consistent
#      and simulate.
# Paths are relative to [file dirname [info script]]/..; temporary output
# goes to build/tests/iocells/.  Measured figures are printed ("iocells: ...")
# and written to build/tests/iocells/results.txt.

package require tcltest
namespace import tcltest::*
# ircap's tool runner (ircap::tools::run): every tool run below is judged by
# its exit status and signal as well as its log
source [file join [file dirname [info script]] common.tcl]

namespace eval ::iocells {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out  [file join $root build tests iocells]
    variable pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    variable vdd  1.8
    source [file join $root cells gen celldefs.tcl]
    source [file join $root cells gen capsum.tcl]
    file mkdir $out
    set f [open [file join $out results.txt] w]; close $f
}

proc ::iocells::have {tool} { expr {[auto_execok $tool] ne ""} }
testConstraint pdk      [expr {$::iocells::pdk ne "" && [file isdirectory [file join $::iocells::pdk sky130A]]}]
testConstraint magic    [::iocells::have magic]
testConstraint netgen   [::iocells::have netgen]
testConstraint ngspice  [::iocells::have ngspice]
testConstraint sta      [::iocells::have sta]
testConstraint yosys    [::iocells::have yosys]

proc ::iocells::note {msg} {
    variable out
    puts "iocells: $msg"
    set f [open [file join $out results.txt] a]; puts $f $msg; close $f
}

# ---------------------------------------------------------------- (a) LVS
proc ::iocells::extract_all {} {
    variable root; variable out; variable pdk; variable extracted
    if {[info exists extracted]} { return $extracted }
    set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    set dir [file join $out cells]
    # every file the LVS and DRC read is this run's (removed first, then required)
    set files {}
    foreach cell [::ircap_cells::names] {
        foreach x {lvs.spice pex.spice drc.txt} { lappend files [file join $dir $cell $cell.$x] }
    }
    set extracted [catch {
        ircap::tools::run magic [list -dnull -noconsole -rcfile $rc cells/gen/extract.tcl] -dir $root \
            -log [file join $dir extract.log] -outputs $files -env [list IRCAP_OUT $dir] -prefix $::safety_net
    } msg]
    if {$extracted} { set extracted "magic failed: $msg" } else { set extracted ok }
    return $extracted
}

proc ::iocells::lvs {cell} {
    variable root; variable out; variable pdk
    set d [file join $out cells $cell]
    set setup [file join $pdk sky130A libs.tech netgen sky130A_setup.tcl]
    ircap::tools::run netgen [list -batch lvs "$cell.lvs.spice $cell" \
        "[file join $root cells $cell $cell.spice] $cell" $setup comp.out] \
        -dir $d -log netgen.log -outputs comp.out -done "LVS Done." -prefix $::safety_net
    set f [open [file join $d comp.out]]; set txt [read $f]; close $f
    set drc ""
    catch { set g [open [file join $d $cell.drc.txt]]; set drc [string trim [gets $g]]; close $g }
    set ok [expr {[string match "*Circuits match uniquely*" $txt] && ![string match "*Property errors*" $txt]}]
    note "LVS $cell: [expr {$ok ? {match} : {MISMATCH}}] (Magic $drc)"
    return $ok
}

foreach cell [::ircap_cells::names] {
    test iocells-lvs-$cell "Netgen LVS of the $cell layout against its netlist" \
        -constraints {pdk magic netgen} -body {
            set e [::iocells::extract_all]
            if {$e ne "ok"} { return $e }
            ::iocells::lvs $cell
        } -result 1
}

# ---------------------------------------------------------------- (b) decks
proc ::iocells::run_deck {name} {
    variable root; variable out; variable pdk
    set d [file join $out decks]
    file mkdir $d
    one_thread_init [file join $pdk sky130A libs.tech combined spinit] $d
    set f [open [file join $root tests cases $name.sp]]; set txt [read $f]; close $f
    set txt [string map [list @PDK_ROOT@ $pdk @CELLS@ [file join $root cells]] $txt]
    set f [open [file join $d $name.sp] w]; puts -nonewline $f $txt; close $f
    set log [ircap::tools::run ngspice [list -b $name.sp] -dir $d -log $name.log -env $::one_thread_env -prefix $::safety_net]
    set res [dict create]
    foreach l [split $log \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)} [string trim $l] -> k v]} {
            if {[string is double -strict $v]} { dict set res $k $v }
        }
    }
    return $res
}
proc ::iocells::fmt {res} {
    set s {}
    dict for {k v} $res { lappend s "$k=[format %.4f $v]" }
    return [join $s " "]
}

test iocells-rxhys-hysteresis "receiver: VTH+ > VTH-, hysteresis >= 100 mV, full output swing" \
    -constraints {pdk ngspice} -body {
        set r [::iocells::run_deck iocell_rxhys_1]
        ::iocells::note "rxhys_1 (V): [::iocells::fmt $r]"
        set vdd $::iocells::vdd
        list [expr {[dict get $r vth_plus] > [dict get $r vth_minus]}] \
             [expr {[dict get $r vth_plus] - [dict get $r vth_minus] >= 0.100}] \
             [expr {[dict get $r y_low] < 0.05*$vdd}] \
             [expr {[dict get $r y_high] > 0.95*$vdd}]
    } -result {1 1 1 1}

foreach n {2 4 8} {
    test iocells-tbuf_$n-levels "tbuf_$n: rails within 5% when enabled, high-Z when disabled" \
        -constraints {pdk ngspice} -body {
            set r [::iocells::run_deck iocell_tbuf_$n]
            ::iocells::note "tbuf_$n (V): [::iocells::fmt $r]"
            set vdd $::iocells::vdd
            list [expr {[dict get $r z_en_low] < 0.05*$vdd}] \
                 [expr {[dict get $r z_en_high] > 0.95*$vdd}] \
                 [expr {abs([dict get $r z_hiz_a0] - $vdd/2) < 0.05}] \
                 [expr {abs([dict get $r z_hiz_a1] - $vdd/2) < 0.05}]
        } -result {1 1 1 1}
}

test iocells-lrbuf-restore "lrbuf: degraded high restored to within 2% of VDD" \
    -constraints {pdk ngspice} -body {
        set r [::iocells::run_deck iocell_lrbuf_1]
        ::iocells::note "lrbuf_1 (V): [::iocells::fmt $r]"
        set vdd $::iocells::vdd
        list [expr {[dict get $r a_ref_high] < 0.98*$vdd}] \
             [expr {[dict get $r a_high] > 0.98*$vdd}] \
             [expr {[dict get $r x_high] > 0.98*$vdd}] \
             [expr {[dict get $r x_low] < 0.05*$vdd}]
    } -result {1 1 1 1}

# ---------------------------------------------------------------- (c) Liberty
set ::iocells::lib [file join $::iocells::root cells ircap_io__tt_025C_1v80.lib]

test iocells-lib-sta "OpenSTA reads the Liberty file without warnings" \
    -constraints sta -body {
        set log [lindex [ircap::tools::run_sta "read_liberty $::iocells::lib" [file join $::iocells::out sta] lib_sta \
            -prefix $::safety_net] 0]
        regexp -nocase {warning|error} $log
    } -result 0

test iocells-lib-yosys "Yosys reads the Liberty file and maps with abc -liberty" \
    -constraints {yosys pdk} -body {
        set d [file join $::iocells::out yosys]
        file mkdir $d
        set v [file join $d t.v]
        set f [open $v w]
        puts $f {module t(input a, input b, input te_b, output y, output z, output x);
  wire n;
  assign n = ~(a & b);
  ircap_io__rxhys_1 rx (.A(n), .Y(y));
  ircap_io__tbuf_4  tb (.A(a), .TE_B(te_b), .Z(z));
  ircap_io__lrbuf_1 lb (.A(b), .X(x));
endmodule}
        close $f
        # ABC cannot map with this library alone (it holds only buffer-class
        # cells: "Library with only N cell classes cannot be used"), so it is
        # merged with the hd library as in a real flow.
        set hd [file join $::iocells::pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
        set log [ircap::tools::run yosys [list -p "read_liberty -lib $::iocells::lib; read_liberty -lib $hd;\
            read_verilog $v; synth -top t; abc -liberty $hd -liberty $::iocells::lib; stat"] \
            -log [file join $d yosys.log] -done "End of script." -env {TMPDIR /tmp} -prefix $::safety_net]
        list [regexp {ERROR} $log] [regexp {ircap_io__tbuf_4} $log] \
             [regexp {sky130_fd_sc_hd__nand2_1} $log] [regexp {Liberty.*ircap_io__tt_025C_1v80.lib} $log]
    } -result {0 1 1 1}

# ---------------------------------------------------------------- (d) access decks
foreach cell [::ircap_cells::names] {
    foreach pin [::ircap_cells::get $cell inputs] {
        test iocells-access-$cell-$pin "pin-access decks of $cell/$pin are consistent" -body {
            set dir [file join $::iocells::root cells $cell access]
            set base ${cell}__${pin}
            set net ${pin}_PAD
            set dut  [::ircap_capsum::scan [file join $dir $base\_dut.pex.spice] $net]
            set rc   [::ircap_capsum::scan [file join $dir $base\_dut.rc.spice] $net]
            set open [::ircap_capsum::scan [file join $dir $base\_open.pex.spice] $net]
            set f [open [file join $dir $base\_short.pex.spice]]; set sh [read $f]; close $f
            set cd [expr {[dict get $dut ctot]*1e15}]
            set co [expr {[dict get $open ctot]*1e15}]
            set cr [expr {[dict get $rc ctot]*1e15}]
            ::iocells::note [format "access %s/%s: C(dut pex)=%.3f fF C(dut rc)=%.3f fF R(route)=%.2f ohm C(open)=%.3f fF" \
                $cell $pin $cd $cr [dict get $rc rport] $co]
            list [expr {$cd > $co && $co > 0}] [expr {abs($cr-$cd) < 1e-3}] \
                 [expr {[dict get $rc rport] > 1.0}] \
                 [regexp -line "^V\\S*\\s+(VGND\\s+$net|$net\\s+VGND)\\s+0" $sh]
        } -result {1 1 1 1}
    }
}

test iocells-access-sim "extracted dut/open/short decks simulate (AC input capacitance)" \
    -constraints {pdk ngspice} -body {
        set d [file join $::iocells::out access]
        file mkdir $d
        one_thread_init [file join $::iocells::pdk sky130A libs.tech combined spinit] $d
        set acc [file join $::iocells::root cells ircap_io__rxhys_1 access]
        set f [open [file join $d acc.sp] w]
        puts $f "* AC input capacitance of the rxhys_1 A access structures (bias A=0)
.lib \"[file join $::iocells::pdk sky130A libs.tech combined sky130.lib.spice]\" tt
.include \"[file join $acc ircap_io__rxhys_1__A_dut.rc.spice]\"
.include \"[file join $acc ircap_io__rxhys_1__A_open.pex.spice]\"
.include \"[file join $acc ircap_io__rxhys_1__A_short.pex.spice]\"
.option scale=1e-6
VPWR vpwr 0 1.8
V1 p1 0 DC 0 AC 1
X1 p1 0 0 vpwr vpwr y ircap_io__rxhys_1__A_dut
V2 p2 0 DC 0 AC 1
X2 p2 0 ircap_io__rxhys_1__A_open
V3 p3 0 DC 0 AC 1
R3 p3 p3s 1
X3 p3s 0 0 ircap_io__rxhys_1__A_short
.control
ac lin 1 1e6 1e6
let cdut = -imag(i(v1))/(2*pi*1e6)
let copen = -imag(i(v2))/(2*pi*1e6)
let ishort = mag(i(v3))
echo \"RESULT cdut \$&cdut\"
echo \"RESULT copen \$&copen\"
echo \"RESULT ishort \$&ishort\"
.endc
.end"
        close $f
        set log [ircap::tools::run ngspice {-b acc.sp} -dir $d -log acc.log -env $::one_thread_env -prefix $::safety_net]
        set r [dict create]
        foreach l [split $log \n] {
            if {[regexp {^RESULT\s+(\S+)\s+(\S+)} [string trim $l] -> k v]} { dict set r $k $v }
        }
        ::iocells::note [format "rxhys_1/A at A=0 V, 1 MHz: Cin(dut+route, rc deck)=%.3f fF Cin(open)=%.3f fF |I(short)|=%.3f A" \
            [expr {[dict get $r cdut]*1e15}] [expr {[dict get $r copen]*1e15}] [dict get $r ishort]]
        list [expr {[dict get $r cdut] > [dict get $r copen]}] [expr {[dict get $r copen] > 0}] \
             [expr {abs([dict get $r ishort] - 1.0) < 1e-3}]
    } -result {1 1 1}

cleanupTests
