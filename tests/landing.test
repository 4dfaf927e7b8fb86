# landing.test -- the landing check (issue 9): ngspice on a fixed sample of
# cells, models written afresh into build/, OpenSTA and Yosys read every
# Liberty written, agreement with the kit's tables within the stated bounds.
# Each stage prints its wall time.
source [file join [file dirname [info script]] common.tcl]
set tmp [scratch landing]
set env(IRCAP_QUIET) 1
set csv [file join $tmp landing.csv]
file delete -force $csv
proc stage {name script} {
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    puts [format "landing stage %-28s %6.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $r
}

set kitcells {sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__sdfxtp_1}
ircap::shipped::define $kitcells
set iocells {ircap_io__rxhys_1 ircap_io__tbuf_4}
ircap::iocells::define $iocells

# The kit-median gates (the specification's bounds: 10 % extracted, 25 %
# plain), judged per item (kit, library, corner, netlist) by
# ircap::claims::gate: a claimed item fails CI when it misses or was not
# measured; an item lib/ircap/claims.tcl leaves out (sky130's plain
# netlists today) is reported with its figure and stands on
# docs/NOT_MET.md.  Each gate has a second term, the worst pin
# (claims::pin_gate, bound claims::pin_worst, 35 %, set in claims.tcl by
# the committed reports' measured worst): one pin at twice or half its
# value fails where the median holds.
set corners {tt ss ff}
proc expect {netlists} {
    set out {}
    foreach c $::corners {foreach v $netlists {lappend out [list $c $v]}}
    return $out
}
# The two terms of a netlist's gate: {median_verdict worst_verdict
# {failing pin ...}}, each failing pin "kit/library/corner/netlist cell/pin".
proc terms {name cmp kit library v} {
    set items [ircap::claims::view_items $kit $library $cmp [expect $v]]
    set b [expr {$v eq "plain" ? 0.25 : 0.10}]
    set g [ircap::claims::gate "$name $v" $b $items]
    set w [ircap::claims::pin_gate "$name $v" $ircap::claims::pin_worst [ircap::claims::pin_items $kit $library $cmp [expect $v]]]
    puts [join [concat [dict get $g lines] [dict get $w lines]] \n]
    list [dict get $g verdict] [dict get $w verdict] [lmap f [dict get $w failed] {string cat [join [lindex $f 0 0] /] " " [lindex $f 0 1]}]
}
# A netlist's gate is met when both its terms are.
proc gate_of {name cmp kit library netlists} {
    lmap v $netlists {
        lassign [terms $name $cmp $kit $library $v] m w
        expr {$m eq "met" && $w eq "met" ? "met" : "missed"}
    }
}

test landing-1.1 {kit sample, tt/ss/ff, extracted and plain: every claimed kit median within its bound (10 % extracted, 25 % plain), every claimed pin within the worst bound (35 %)} -constraints ngspice -body {
    set rows [stage "kit sample tran" {char_pincap -cells $kitcells -netlists {extracted plain} -corners $corners -csv $csv}]
    set ::cmp [qa_compare -reference kit -rows $rows]
    puts [ircap::qa::report_text $::cmp]
    gate_of landing-1.1 $::cmp sky130A sky130_fd_sc_hd {extracted plain}
} -result {met met}

# sky130's plain netlists carry no wiring and miss the 25 % bound (left out,
# on docs/NOT_MET.md); the measured reason: the wiring on each pin's own
# net, added to the plain value, brings it within 10 % of the kit.
test landing-1.2 {kit sample, plain, tt: the gap to the kit is the wiring on the pin's own net (plain + wiring within 10 %)} -constraints ngspice -body {
    set expl {}
    foreach d $::cmp {
        if {[dict get $d netlist] ne "plain" || [dict get $d corner] ne "tt"} continue
        set w [ircap::netlist::net_cap [ircap::cell::netlist [dict get $d cell] extracted] [dict get $d pin] 1]
        set k [expr {([dict get $d ref_rise_capacitance] + [dict get $d ref_fall_capacitance]) / 2}]
        lappend expl [expr {abs(([dict get $d rise] + [dict get $d fall]) / 2 + $w - $k) / $k}]
    }
    puts [format "plain + pin-net wiring against the kit: median %.1f %% over %d pins" [expr {100 * [ircap::median $expl]}] [llength $expl]]
    list [expr {[llength $expl] > 0}] [expr {[ircap::median $expl] <= 0.10}]
} -result {1 1}

# The gate on a copy of the rows: one item (ss, extracted) raised just past
# its bound on each side, and removed, must fail it; the rest pass.
proc raised {cmp corner netlist err} {
    lmap d $cmp {
        if {[dict get $d corner] eq $corner && [dict get $d netlist] eq $netlist} {
            dict set d err_rise $err
            dict set d err_fall $err
        }
        set d
    }
}
test landing-1.3 {the gate fails on a copy of the rows with one item just past 10 % (above and below the kit) or removed, and passes just inside} -constraints ngspice -body {
    set out {}
    foreach e {0.1001 -0.1001 0.0999} {
        lappend out [gate_of "copy $e" [raised $::cmp ss extracted $e] sky130A sky130_fd_sc_hd extracted]
    }
    set gone [lmap d $::cmp {expr {[dict get $d corner] eq "ss" && [dict get $d netlist] eq "extracted" ? [continue] : $d}}]
    lappend out [gate_of "removed" $gone sky130A sky130_fd_sc_hd extracted]
    set one [lindex $::cmp 0]
    lappend out [gate_of "failed row" [lreplace $::cmp 0 0 [dict replace $one status error]] sky130A sky130_fd_sc_hd [dict get $one netlist]]
} -result {missed missed met missed missed}

# The worst term on a copy of the rows: one claimed pin (the first of ss
# extracted) at twice or half its measured value, or one edge's error just
# past the worst bound (35 % x 1.05, each edge, above and below the kit),
# while every other pin stays as measured: the median holds, the worst
# term fails and names that pin and no other; just inside (35 % x 0.95)
# passes.  The bound is typed here as stated in claims.tcl, so that a
# changed bound shows.
set ::pin_worst_stated 0.35
proc planted {cmp i how {v ""}} {
    set d [lindex $cmp $i]
    switch -- $how {
        scale {
            foreach e {rise fall} {
                dict set d $e [expr {[dict get $d $e] * $v}]
                dict set d err_$e [ircap::relerr [dict get $d $e] [dict get $d ref_${e}_capacitance]]
            }
        }
        rise - fall {dict set d err_$how $v}
    }
    lreplace $cmp $i $i $d
}
proc first_claimed {cmp corner netlist} {
    set i 0
    foreach d $cmp {
        if {[dict get $d corner] eq $corner && [dict get $d netlist] eq $netlist && [dict get $d status] eq "ok"} {return $i}
        incr i
    }
    error "no measured row at $corner $netlist"
}
test landing-1.4 {the worst pin: one pin at x2 or x0.5, or one edge just past 35 % either side, fails the worst term naming that pin while the median holds; just inside passes} -constraints ngspice -body {
    set i [first_claimed $::cmp ss extracted]
    set d [lindex $::cmp $i]
    set named [list "sky130A/sky130_fd_sc_hd/ss/extracted [dict get $d cell]/[dict get $d pin]"]
    set b $::pin_worst_stated
    set out {}
    foreach {how v} [list scale 2.0 scale 0.5 rise [expr {1.05 * $b}] rise [expr {-1.05 * $b}] \
            fall [expr {1.05 * $b}] fall [expr {-1.05 * $b}]] {
        lappend out [expr {[terms "worst $how $v" [planted $::cmp $i $how $v] sky130A sky130_fd_sc_hd extracted] eq [list met missed $named]}]
    }
    foreach {how v} [list rise [expr {0.95 * $b}] rise [expr {-0.95 * $b}] fall [expr {0.95 * $b}] fall [expr {-0.95 * $b}]] {
        lappend out [terms "worst $how $v" [planted $::cmp $i $how $v] sky130A sky130_fd_sc_hd extracted]
    }
    set out
} -result {1 1 1 1 1 1 {met met {}} {met met {}} {met met {}} {met met {}}}

test landing-1.5 {the worst term over the measured rows: a failed row is named, not measured; a plain (left-out) pin at x2 is reported, not judged} -constraints ngspice -body {
    set i [first_claimed $::cmp tt extracted]
    set d [lindex $::cmp $i]
    set r [terms failed [lreplace $::cmp $i $i [dict replace $d status error]] sky130A sky130_fd_sc_hd extracted]
    set j [first_claimed $::cmp tt plain]
    list [lindex $r 1] [expr {[lindex $r 2] eq [list "sky130A/sky130_fd_sc_hd/tt/extracted [dict get $d cell]/[dict get $d pin]"]}] \
        [lrange [terms plain [planted $::cmp $j scale 2.0] sky130A sky130_fd_sc_hd plain] 1 2]
} -result {missed 1 {met {}}}

test landing-2.1 {I/O cells: measured pin capacitance written afresh; sta reads it with no warning} -constraints {ngspice sta} -body {
    stage "I/O cells tran" {
        char_pincap -cells $iocells -netlists extracted -csv $csv
        char_pincap -cells $iocells -netlists extracted -output held -csv $csv
    }
    qa_compare -liberty [ircap::iocells::liberty] -csv $csv -corner tt -netlist extracted -cells $iocells
    set lib [ircap::build_dir models ircap_io__tt_025C_1v80.lib]
    write_liberty -corrected $lib
    set log [stage "sta reads" {run_sta "read_liberty $lib" $tmp}]
    regexp -nocase {warning|error} $log
} -result 0

test landing-2.2 {Yosys maps a small design with the written Liberty} -constraints {yosys} -body {
    set lib [ircap::build_dir models ircap_io__tt_025C_1v80.lib]
    set hd [kitlib tt_025C_1v80]
    set v [file join $tmp bus.v]
    # a register bank driving a tri-state bus through the driver x4
    ircap::write_atomic $v "module bus(input clk, input d, input en_n, input pad, output z, output y);
  reg q; always @(posedge clk) q <= d;
  ircap_io__tbuf_4 drv (.A(q), .TE_B(en_n), .Z(z));
  ircap_io__rxhys_1 rx (.A(pad), .Y(y));
endmodule\n"
    set rc [stage "yosys maps" {catch {ircap::tools::run yosys [list -p "read_liberty -lib $lib; read_verilog $v; synth -top bus; dfflibmap -liberty $hd; abc -liberty $hd; stat"] \
        -log [file join $tmp yosys_bus.log] -done "End of script." -env {TMPDIR /tmp}} ylog}]
    list $rc [regexp {ircap_io__tbuf_4} $ylog] [regexp {sky130_fd_sc_hd__df} $ylog]
} -result {0 1 1}

# SG13G2: one shipped cell (extracted from the kit's GDS, and plain) and one
# I/O cell; the shipped cell's gates are the kit medians above, over its
# pins x edges.
set sgcell sg13g2_mux2_1
set sgio ircap_sg13__tbuf_4

test landing-3.1 {SG13G2 shipped cell, tt/ss/ff, extracted (from the kit's GDS) and plain: every claimed kit median within its bound, every claimed pin within the worst bound} -constraints ngspice -body {
    set_kit ihp-sg13g2
    define_cell -name $sgcell -liberty kit
    set rows [stage "sg13g2 kit cell tran" {char_pincap -cells $sgcell -netlists {extracted plain} -corners $corners -csv $csv}]
    set cmp [qa_compare -reference kit -rows $rows]
    puts [ircap::qa::report_text $cmp]
    gate_of landing-3.1 $cmp ihp-sg13g2 sg13g2_stdcell {extracted plain}
} -result {met met}

test landing-3.2 {SG13G2 I/O cell: measured pin capacitance written afresh; sta reads it with no warning, Yosys maps with it} -constraints {ngspice sta yosys} -body {
    ircap::iocells_sg13::define $sgio
    stage "sg13g2 I/O cell tran" {
        char_pincap -cells $sgio -netlists extracted -csv $csv
        char_pincap -cells $sgio -netlists extracted -output held -csv $csv
    }
    qa_compare -liberty [ircap::iocells_sg13::liberty] -csv $csv -corner tt -netlist extracted -cells $sgio
    set lib [ircap::build_dir models ircap_sg13__typ_1p20V_25C.lib]
    write_liberty -corrected $lib
    set log [stage "sta reads (sg13g2)" {run_sta "read_liberty $lib" $tmp}]
    set kl [ircap::kit::liberty_file ihp-sg13g2 tt]
    set v [file join $tmp bus_sg13.v]
    ircap::write_atomic $v "module bus(input clk, input d, input en_n, output z);
  reg q; always @(posedge clk) q <= d;
  $sgio drv (.A(q), .TE_B(en_n), .Z(z));
endmodule\n"
    set rc [stage "yosys maps (sg13g2)" {catch {ircap::tools::run yosys [list -p "read_liberty -lib $lib; read_verilog $v; synth -top bus; dfflibmap -liberty $kl; abc -liberty $kl; stat"] \
        -log [file join $tmp yosys_bus_sg13.log] -done "End of script." -env {TMPDIR /tmp}} ylog}]
    list [regexp -nocase {warning|error} $log] $rc [regexp $sgio $ylog] [regexp {sg13g2_df} $ylog]
} -result {0 0 1 1}

# The kit's own I/O pads: one tri-state pad (SG13G2 sg13g2_io), two supply
# domains, the kit's plain netlist, read with the convention that
# reproduces the kit's core pins (ircap::kitio::convention, measured in
# reports/kit_io_sg13g2.txt section 2); the gate is the kit median of 10 %
# over its pins x edges at each corner, item {ihp-sg13g2 sg13g2_io corner
# plain} (the pads' own pin, which this pad lacks as an input, is left out:
# lib/ircap/claims.tcl).
set sgpad sg13g2_IOPadTriOut16mA
test landing-4.1 {SG13G2 I/O pad, tt/ss/ff, plain: the kit median against the kit's I/O Liberty within 10 % at each corner, every pin within the worst bound} -constraints ngspice -body {
    ircap::shipped::define_io $sgpad
    lassign $ircap::kitio::convention states agg window si
    set rows [stage "sg13g2_io pad tran" {char_pincap -cells $sgpad -netlists plain -corners $corners -states every \
        -slew_index $si -csv $csv}]
    set by {}
    dict for {k bys} [ircap::kitio::group $rows] {
        lassign $k cell pin corner
        set d [ircap::kitio::pin_result $cell $pin $corner $bys [list $states $agg $window 0]]
        puts [format "landing: %s/%s %s rise %.2f fF (kit %.2f), fall %.2f fF (kit %.2f)" $cell $pin $corner \
            [expr {[dict get $d rise] * 1e15}] [expr {[dict get $d ref rise] * 1e15}] \
            [expr {[dict get $d fall] * 1e15}] [expr {[dict get $d ref fall] * 1e15}]]
        dict lappend by $corner $d
    }
    set items {}
    foreach c $corners {
        set v ""
        if {[dict exists $by $c]} {
            lassign [ircap::kitio::stats [dict get $by $c]] n med worst failed
            if {$n > 0 && !$failed} {set v $med}
        }
        lappend items [list view [list ihp-sg13g2 sg13g2_io $c plain] $v]
    }
    set g [ircap::claims::gate landing-4.1 0.10 $items]
    puts [join [dict get $g lines] \n]
    # the worst pin, over every pin of every corner (claims::pin_gate)
    set pins [concat {*}[lmap c $corners {expr {[dict exists $by $c] ? [dict get $by $c] : [continue]}}]]
    set pi [ircap::kitio::pin_items $pins ihp-sg13g2 sg13g2_io plain]
    foreach c $corners {if {![dict exists $by $c]} {lappend pi [list [list ihp-sg13g2 sg13g2_io $c plain] "" "" ""]}}
    set w [ircap::claims::pin_gate landing-4.1 $ircap::claims::pin_worst $pi]
    puts [join [dict get $w lines] \n]
    list [dict get $g verdict] [dict get $w verdict]
} -result {met met}

# The shipped cells' timing arcs against the kit's own tables (issue 27):
# the five cells at tt on the extracted netlists, at every point of the
# kit's tables, every state of the side inputs kept and made one by
# char_timing's side rule (the rule reports/timing_kit_sky130.txt chose by
# measurement).  The gate judges each arc's edge (its delay table with its
# transition table, the larger median |error|) against 10 %: a claimed
# edge that misses or was not measured fails CI; an edge
# lib/ircap/claims.tcl leaves out is reported with its figure.
set tcells $ircap::shipped::timing_cells
proc kit_found {} {
    if {![info exists ::kit_tt]} {
        ircap::shipped::define $::tcells
        set lib [dict get [ircap::kit::corner_info sky130A tt] liberty]
        set ::kit_tt [stage "kit arcs tt extracted" {ircap::kitarcs::measure $lib tt extracted $::tcells [ircap::ngspice::cores]}]
    }
    lassign $::kit_tt arcs store
    set st [ircap::kitarcs::conventional $store]
    return [list $arcs $st [ircap::kitarcs::judge $arcs $st]]
}
proc kit_gate {name items} {
    set g [ircap::claims::gate $name 0.10 $items]
    puts [join [dict get $g lines] \n]
    return [dict get $g verdict]
}
test landing-5.1 {shipped cells' timing arcs, tt, extracted, every point of the kit's tables: every claimed edge's median within 10 %, and each table kind's median over the claimed tables} -constraints ngspice -body {
    lassign [kit_found] arcs st found
    set items [ircap::kitarcs::items sky130A $found tt extracted]
    set rows [ircap::kitarcs::claimed_rows sky130A [ircap::kitarcs::rows $found] tt extracted]
    set km [ircap::kitarcs::kind_medians $rows]
    puts "landing-5.1: medians per table kind over the claimed tables: $km"
    list [kit_gate landing-5.1 $items] [llength $items] [dict size $km] \
        [llength [lmap m [dict values $km] {expr {$m ne "" && $m <= 0.10 ? [continue] : $m}}]]
} -result {met 42 4 0}

# The gate on a copy of the items: one claimed edge just past 10 % or not
# measured fails; just inside passes; a left-out edge that meets fails.
test landing-5.2 {the arc gate fails on a copy with one claimed edge at 10.01 % or unmeasured, passes at 9.99 %, fails on a left-out edge at 9.99 %} -constraints ngspice -body {
    lassign [kit_found] arcs st found
    set items [ircap::kitarcs::items sky130A $found tt extracted]
    set ci [lsearch -exact [lmap it $items {ircap::claims::left_out arc [lindex $it 1]}] 0]
    set li [lsearch -exact [lmap it $items {ircap::claims::left_out arc [lindex $it 1]}] 1]
    set out {}
    foreach v {0.1001 0.0999 ""} {
        lappend out [dict get [ircap::claims::gate t 0.10 [lreplace $items $ci $ci [lreplace [lindex $items $ci] 2 2 $v]]] verdict]
    }
    if {$li >= 0} {
        lappend out [dict get [ircap::claims::gate t 0.10 [lreplace $items $li $li [lreplace [lindex $items $li] 2 2 0.0999]]] verdict]
    } else {lappend out missed}
    set out
} -result {missed met missed missed}

# The Liberty of the claimed edges at the kit's indices, read by OpenSTA
# with no warning, mapped by Yosys with every one of the five cells.
test landing-5.3 {the claimed arcs' Liberty at the kit's points: OpenSTA reads it with no warning, Yosys maps a design with the five cells} -constraints {ngspice sta yosys} -body {
    lassign [kit_found] arcs st found
    set ca [ircap::kitarcs::claimed_arcs sky130A $arcs $found $st tt extracted]
    set rows [stage "kit arcs pin caps" {char_pincap -cells $::tcells -corners tt -netlists extracted -method tran -csv $::csv}]
    set f [file join $::tmp ircap_hd_timing__tt.lib]
    ircap::kitarcs::write_library ircap_hd_timing__tt tt $ca $rows $f
    lassign [ircap::tools::sta_read $f [file join $::tmp sta_hd]] log bad
    lassign [ircap::kitarcs::yosys_map $f [file join $::tmp yosys_hd]] ylog ycells
    # the five instantiated, from ircap's library alone (no kit Liberty read)
    list [llength $bad] [lmap c $::tcells {dict exists $ycells $c}] [lsort [dict keys $ycells]] \
        [regexp {read_liberty[^\n]*sky130_fd_sc_hd__tt} [ircap::read_file [file join $::tmp yosys_hd timing_kit_yosys.ys]]]
} -result [list 0 {1 1 1 1 1} [lsort $::tcells] 0]

# char_timing's default side rule is the one the report chose by
# measurement on the choice cells (a default typed otherwise fails).
test landing-5.4 {the conventions the CI gate takes are those reports/timing_kit_sky130.txt chose on the kit: char_timing's default side rule, the held current for the disable} -body {
    set t [ircap::read_file [file join [ircap::root] reports timing_kit_sky130.txt]]
    if {![regexp {chosen on the choice cells, tt extracted: (\w+) \(char_timing -side_inputs} $t -> chosen]} {
        error "reports/timing_kit_sky130.txt: no line naming the chosen side rule"
    }
    if {![regexp -line {chosen on ebufn_2, tt extracted: (.*)$} $t -> dis]} {
        error "reports/timing_kit_sky130.txt: no line naming the chosen disable convention"
    }
    ircap::shipped::define sky130_fd_sc_hd__ebufn_2
    list [expr {$chosen eq $ircap::timing::side_inputs}] $dis \
        [dict get [ircap::timing::disable_convention sky130_fd_sc_hd__ebufn_2] how]
} -result {1 {held current to 10 %} current}

cleanupTests
