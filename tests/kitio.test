# kitio.test -- the kit's own I/O pads (SG13G2 sg13g2_io, docs/KIT_IO.md):
#  (a) the kit layer: two supply domains from the Liberty's voltage_map, the
#      four model files with their sections, the library found by cell name;
#  (b) the decks of tests/cases/kitio_*.sp, one a pad kind, as ircap writes
#      them: the pad swings to iovdd, the core pins to vdd;
#  (c) the kit repairs (kitfix.tcl): what they change, and a run without
#      them refused with ngspice's cause and the repair named;
#  (d) pin capacitance of a pad of each kind runs, with values in range;
#  (e) the arcs: the sub-grid, an InOut pad measured an output at a time, the
#      disable read at the driver's gate, the kit's synthetic tables named;
#  (f) what ircap claims (claims.tcl): ircap's values of the pad pins and of
#      the extracted view left out of the corrected Liberty (the pins left
#      as written, marked) and named with their medians, each decision
#      undone by taking the entry off a copy of the list;
#  (g) what a pin's reading makes of unequal states and transitions (the
#      value, its ranges, the median and worst over pins, both orders),
#      and the per-pin worst term of the kit I/O gate.
source [file join [file dirname [info script]] common.tcl]
set ::ircap_no_main 1
source [file join $::repo scripts write_cases.tcl]
set env(IRCAP_QUIET) 1
set tmp [scratch kitio]
ircap::shipped::define_io

# ---------------------------------------------------------------- (a) kit layer
test kitio-1.1 {the I/O pads are found in the kit's sg13g2_io library} -body {
    set c [ircap::cell::get sg13g2_IOPadInOut16mA]
    list [dict get $c library] [lsort [ircap::cell::measured_pins $c]] [dict get $c domains]
} -result {sg13g2_io {c2p c2p_en pad} {iovdd iovdd iovss iovss vdd vdd vss vss}}

test kitio-1.2 {domains and pin rails: pad on iovdd, core pins on vdd; four model sections a corner} -body {
    set c [ircap::cell::get sg13g2_IOPadInOut16mA]
    set out {}
    foreach corner {tt ss ff} {
        set info [ircap::cell::corner_info $c $corner]
        lappend out [dict get $info sections] [ircap::kit::node_volts $info [ircap::cell::pin_node $c pad]] \
            [ircap::kit::node_volts $info [ircap::cell::pin_node $c c2p]]
    }
    set out
} -result {{mos_tt mos_tt dio_tt res_typ} 3.3 1.2 {mos_ss mos_ss dio_ss res_wcs} 3.0 1.08 {mos_ff mos_ff dio_ff res_bcs} 3.6 1.32}

test kitio-1.3 {a standard cell keeps one domain (sky130 hd's VPWR, KAPWR, LOWLVPWR all 1.8 V)} -body {
    ircap::shipped::define {sky130_fd_sc_hd__ebufn_2}
    set c [ircap::cell::get sky130_fd_sc_hd__ebufn_2]
    list [dict get $c domains] [ircap::cell::pin_node $c A] [ircap::cell::rail_of $c VPWR] [ircap::cell::rail_of $c VPB]
} -result {{} vdd vdd vdd}

test kitio-1.4 {an unknown cell is an error naming the kit's libraries} -body {
    define_cell -name sg13g2_IOPadNothing -kit ihp-sg13g2 -liberty kit
} -returnCodes error -match glob -result {define_cell: no library of kit 'ihp-sg13g2' has a cell 'sg13g2_IOPadNothing' (libraries: sg13g2_stdcell, sg13g2_io)}

# ---------------------------------------------------------------- (b) decks
foreach cell $::ircap_case_pads {
    set short [regsub {^sg13g2_} $cell ""]
    test kitio-2.$short "the deck of $short matches tests/cases/kitio_$short.sp" -body {
        set want [ircap::read_file [file join $::repo tests cases kitio_$short.sp]]
        expr {[ircap::case_pad_deck $cell] eq $want}
    } -result 1
}

test kitio-2.domains {the decks show both domains: a 3.3 V iovdd source, pad ramps to 3.3 V, core ramps to 1.2 V} -body {
    set out {}
    foreach short {IOPadIn IOPadInOut16mA} {
        set t [ircap::read_file [file join $::repo tests cases kitio_$short.sp]]
        lappend out [regexp -line {^Viovdd iovdd 0 3\.3$} $t] [regexp -line {^Vvdd vdd 0 1\.2$} $t] \
            [regexp -line {^V\S+ \S+_pad 0 PWL\(.* 3\.3 .* 3\.3 .*\)$} $t] \
            [regexp -line {^V\S+ \S+_c2p 0 PWL\(.* 1\.2 .* 1\.2 .*\)$} $t]
    }
    set out
} -result {1 1 1 0 1 1 1 1}

# ---------------------------------------------------------------- (c) kit repairs
test kitio-3.1 {darea: ngspice's internal breakdown voltage is negative, the card is repaired; dparea is left} -body {
    set f [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]
    set t [ircap::read_file $f]
    regexp -line {^\.MODEL darea .*$} $t darea
    regexp -line {^\.MODEL dparea .*$} $t dparea
    set info [dict create fixes {diode_breakdown}]
    set p [ircap::kitfix::patch $darea $info]
    list [format %.1f [ircap::kitfix::internal_bv [ircap::kitfix::diode_params $darea]]] \
        [regexp {bv=|ibv=|nbv} [lindex [split $p \n] end]] [regexp {cj0=9.371E-016} $p] \
        [expr {[ircap::kitfix::patch $dparea $info] eq $dparea}] [expr {[ircap::kitfix::patch $darea {fixes {}}] eq $darea}]
} -result {-23.8 0 1 1 1}

test kitio-3.2 {the diode repair changes a pad diode's charge by under 1 %} -constraints ngspice -body {
    set m [ircap::kitfix::measure_diode ihp-sg13g2 sg13g2_io tt dantenna {l=1.26u w=27.78u} 3.3]
    puts [format "kitio: dantenna 1.26u x 27.78u over 3.3 V: shipped %.3f/%.3f fF, repaired %.3f/%.3f fF, change %.2f %%" \
        {*}[lmap x [concat [dict get $m shipped] [dict get $m repaired]] {expr {$x * 1e15}}] [expr {100 * [dict get $m change]}]]
    expr {[dict get $m change] < 0.01}
} -result 1

test kitio-3.3 {without the repairs IOPadIn is refused with ngspice's cause and the repair named} -constraints ngspice -body {
    set_kit ihp-sg13g2 -fixes off
    set rows [char_pincap -cells sg13g2_IOPadIn -netlists plain -corners tt -jobs 1 -csv [file join $tmp off.csv]]
} -cleanup {
    set_kit ihp-sg13g2 -fixes on
} -returnCodes error -match glob -result {char_pincap: every measurement failed; first: sg13g2_IOPadIn/pad: pin pad: ngspice: singular matrix at node *sub!*set_kit ihp-sg13g2 -fixes on repairs it*}

# ---------------------------------------------------------------- (d) runs
test kitio-4.1 {pin capacitance of a pad of each kind, every state: ok, in range} -constraints ngspice -body {
    set rows [char_pincap -cells $::ircap_case_pads -netlists plain -corners tt -states every -jobs [ircap::ngspice::cores] \
        -csv [file join $tmp pads.csv]]
    set out {}
    foreach r $rows {
        if {[dict get $r status] ne "ok"} {lappend out "[dict get $r cell]/[dict get $r pin]: [dict get $r message]"; continue}
        set c [expr {[dict get $r rise_capacitance] * 1e15}]
        puts [format "kitio: %-22s %-6s %-18s rise %7.2f fF fall %7.2f fF" [dict get $r cell] [dict get $r pin] \
            [dict get $r state] $c [expr {[dict get $r fall_capacitance] * 1e15}]]
        # core pins a few tens of fF, pads tens to hundreds (the kit's
        # Liberty: 21-43 fF and 162-374 fF)
        set lo [expr {[dict get $r pin] eq "pad" ? 30 : 10}]
        set hi [expr {[dict get $r pin] eq "pad" ? 500 : 60}]
        if {$c < $lo || $c > $hi} {lappend out "[dict get $r cell]/[dict get $r pin] [dict get $r state]: $c fF outside $lo..$hi"}
    }
    list [llength $rows] $out
} -result {12 {}}

test kitio-4.2 {the quasi-static ramps on a bidirectional pad: the pad ramps to iovdd and is not held; every pin meets the held transient within 5 %} -constraints ngspice -body {
    # the bound is agree.test's (the methods on the I/O cells); before, the
    # pad's ramp source and its hold shorted (singular matrix) and the
    # ramps went to the core supply
    set cell sg13g2_IOPadInOut4mA
    set j [ircap::qs::plan $cell tt plain [dict create -pins pad -states every -when ""]]
    set deck [dict get $j text]
    set short [regexp -line {^Vf\d+_pad } $deck]
    regexp -line {^Vf1 f1_pad 0 PWL\(([^)]*)\)} $deck -> pwl
    set csv [file join $tmp qs.csv]
    set q [char_pincap -cells $cell -corners tt -netlists plain -method qs -states every -csv $csv]
    set t [char_pincap -cells $cell -corners tt -netlists plain -states every -output held -csv $csv]
    set out {}
    foreach r $q {
        foreach x $t {
            if {[dict get $x pin] ne [dict get $r pin] || [dict get $x state] ne [dict get $r state]} continue
            set e [expr {[dict get $r cgg] / (([dict get $x rise_settle] + [dict get $x fall_settle]) / 2) - 1}]
            if {abs($e) > 0.05} {lappend out "[dict get $r pin] [dict get $r state]: [format %+.1f%% [expr {100 * $e}]]"}
        }
    }
    list $short [lindex $pwl 5] [llength $q] [lsort -unique [lmap r $q {dict get $r status}]] $out
} -result {0 3.3 6 ok {}}

test kitio-5.1 {the sub-grid of a table: the first, middle and last input transition and load} -body {
    set e {}
    foreach s {1 2 3 4 5 6 7} {foreach l {10 20 30 40 50 60} {lappend e [list 0 0 $s $l 1.0]}}
    set a [ircap::kitio::subgrid [dict create tables [dict create cell_rise [dict create entries $e]]]]
    lmap x [dict get $a tables cell_rise entries] {lrange $x 2 3}
} -result {{1 10} {1 40} {1 60} {4 10} {4 40} {4 60} {7 10} {7 40} {7 60}}

test kitio-5.2 {an InOut pad's arcs are measured per output: the pad's fixtures at the pad's loads, p2c's at p2c's} -body {
    set h [ircap::cell::liberty_handle [ircap::kit::liberty_file ihp-sg13g2 tt sg13g2_io]]
    set hd [ircap::liberty::header $h]
    set arcs [ircap::arcfind::library_arcs $h sg13g2_IOPadInOut4mA]
    set out {}
    foreach r [ircap::arcfind::requests head sg13g2_IOPadInOut4mA tt $hd $arcs "" 1.0] {
        set loads [lmap p [dict get $r points] {lindex $p 1}]
        lappend out [dict get $r out] [llength [dict get $r points]] \
            [format %.3g [tcl::mathfunc::min {*}$loads]] [format %.3g [tcl::mathfunc::max {*}$loads]]
    }
    # a job of one output runs only that output's fixtures, timed by its drive
    set drv [dict create rise {k 1e3 t0 1e-11 d0 1e-10 r 700} fall {k 1e3 t0 1e-11 d0 1e-10 r 700}]
    set p2c [dict create rise {k 1e4 t0 1e-11 d0 1e-10 r 7000} fall {k 1e4 t0 1e-11 d0 1e-10 r 7000}]
    dict set drv outs [dict create pad $drv p2c $p2c]
    set j [ircap::timing::cell_job sg13g2_IOPadInOut4mA tt plain $drv {{1 1e-10 24e-15}} kitio-5.2 {outs p2c}]
    lappend out [lsort -unique [lmap f [dict get $j fixtures] {dict get $f out}]]
    # gap = ramp (0.1 ns / 0.8) + 2 d0 + 4 (t0 + k 24 fF) with p2c's k 1e4 s/F: 1.33 ns
    # (the pad's drive would give 0.46 ns)
    set pt [lindex [dict get $j points] 0]
    lappend out [format %.3g [expr {[dict get $pt t3] - [dict get $pt t1]}]]
} -result {p2c 42 2.4e-14 2.4e-13 pad 42 1e-12 1e-11 p2c 1.33e-09}

test kitio-5.3 {a disable fixture of a pad reads its driving gate at half the pad's swing (plain netlist only)} -body {
    set drv [dict create rise {k 1e3 t0 1e-11 d0 1e-10 r 700} fall {k 1e3 t0 1e-11 d0 1e-10 r 700}]
    set out {}
    foreach view {plain extracted} {
        set j [ircap::timing::cell_job sg13g2_IOPadTriOut4mA tt $view $drv {{1 1e-10 1e-12}} kitio-5.3 \
            {arcs {{pad c2p_en three_state_disable}}}]
        lappend out [lmap f [dict get $j fixtures] {list [dict get $f kind] [dict get $f driven] [dict get $f gate]}]
        lappend out [regexp -all -inline -line {^meas tran p1_f\d+_g .*$} [dict get $j text]]
    }
    set out
} -result {{{disable 0 ngate} {disable 1 pgate}} {{meas tran p1_f3_g when v(xf3.ngate)=1.65 cross=1 td=1e-10} {meas tran p1_f5_g when v(xf5.pgate)=1.65 cross=1 td=1e-10}} {{disable 0 {}} {disable 1 {}}} {}}

test kitio-5.4 {the kit's synthetic tables are named: disable transitions equal to their delays, flat lines} -body {
    set h [ircap::cell::liberty_handle [ircap::kit::liberty_file ihp-sg13g2 tt sg13g2_io]]
    set s [ircap::kitio::synthetic [ircap::arcfind::library_arcs $h {sg13g2_IOPadTriOut4mA sg13g2_IOPadIn}]]
    lsort [lmap x $s {list [lindex $x 0] [lindex $x 3] [lindex $x 4] [lindex $x 5]}]
} -result {{sg13g2_IOPadIn combinational cell_rise {flat along input transition (every line within 0.01 %)}} {sg13g2_IOPadTriOut4mA three_state_disable cell_fall {flat along load (every line within 0.01 %)}} {sg13g2_IOPadTriOut4mA three_state_disable cell_rise {flat along load (every line within 0.01 %)}} {sg13g2_IOPadTriOut4mA three_state_disable fall_transition {equal to its cell_fall, entry for entry}} {sg13g2_IOPadTriOut4mA three_state_disable fall_transition {flat along load (every line within 0.01 %)}} {sg13g2_IOPadTriOut4mA three_state_disable rise_transition {equal to its cell_rise, entry for entry}} {sg13g2_IOPadTriOut4mA three_state_disable rise_transition {flat along load (every line within 0.01 %)}}}

# ---------------------------------------------------------------- (f) claims
# A copy of claims.tcl's list without the entries of a kind and key (the
# test restores the list in its cleanup).
proc claims_without {kind key} {
    lmap e $ircap::claims::left_out {expr {[lindex $e 0] eq $kind && [lindex $e 1] eq $key ? [continue] : $e}}
}
# A pin group's text in a Liberty text.
proc pin_text {text cell pin} {
    string range $text {*}[ircap::findings::pin_span $text $cell $pin test]
}
# The audit's pins as findings::audit gives them, the fields the corrected
# text reads: IOPadIn's pad judged wrong (ircap 108/107 fF), InOut16mA's
# pad judged right, TriOut4mA's c2p_en wrong (30.5/30.8 fF), InOut16mA's
# c2p not measured.
proc audit_pins {view} {
    set out {}
    foreach {cell pin m w r f} {sg13g2_IOPadIn pad 1 1 108e-15 107e-15 sg13g2_IOPadInOut16mA pad 1 0 250e-15 251e-15
            sg13g2_IOPadTriOut4mA c2p_en 1 1 30.5e-15 30.8e-15 sg13g2_IOPadInOut16mA c2p 0 1 "" ""} {
        lappend out [dict create cell $cell pin $pin corner tt netlist $view measured $m wrong $w rise $r fall $f \
            cause [expr {$m ? "device change" : "not measured: no row"}]]
    }
    return $out
}
set capre {(?n)^[ \t]*(?:rise_|fall_)?capacitance(?:_range)?[ \t]*[:(]}

test kitio-6.1 {a pin's class: the pad (on iovdd) is pad, the core pins and p2c core} -body {
    list [ircap::kitio::pin_class sg13g2_IOPadIn pad] [ircap::kitio::pin_class sg13g2_IOPadIn p2c] \
        [lmap p {pad c2p c2p_en p2c} {ircap::kitio::pin_class sg13g2_IOPadInOut16mA $p}]
} -result {pad core {pad core core core}}

test kitio-6.2 {the entries that leave a pin out: the pad class on both views, the extracted view for every pin} -body {
    list [ircap::kitio::unclaimed sg13g2_IOPadIn pad tt plain] [ircap::kitio::unclaimed sg13g2_IOPadTriOut4mA c2p tt plain] \
        [ircap::kitio::unclaimed sg13g2_IOPadTriOut4mA c2p ss extracted] [ircap::kitio::unclaimed sg13g2_IOPadInOut16mA pad ff extracted]
} -result {{{pin {ihp-sg13g2 sg13g2_io pad}}} {} {{view {ihp-sg13g2 sg13g2_io ss extracted}}} {{view {ihp-sg13g2 sg13g2_io ff extracted}} {pin {ihp-sg13g2 sg13g2_io pad}}}}

test kitio-6.3 {the corrected Liberty: the pad pins keep the library's value as written, marked with the why; a core pin gets ircap's value} -body {
    set lib [ircap::kit::liberty_file ihp-sg13g2 tt sg13g2_io]
    lassign [ircap::kitio::corrected_text $lib [audit_pins plain]] text left
    set in [pin_text $text sg13g2_IOPadIn pad]
    set io [pin_text $text sg13g2_IOPadInOut16mA pad]
    set en [pin_text $text sg13g2_IOPadTriOut4mA c2p_en]
    list [lmap l $left {lrange $l 0 1}] [regexp -line {^\s*rise_capacitance : 0\.222681;$} $in] [regexp {0\.108} $in] \
        [regexp -line {^\s*rise_capacitance : 0\.264234;$} $io] \
        [regexp -line {^\s*/\* ircap: left as written, not claimed: sg13g2_io pad pins .*docs/NOT_MET\.md \*/$} $in] \
        [regexp -line {^\s*rise_capacitance : 0\.0305; /\* ircap: was 0\.02\d+, device change \*/$} $en] \
        [regexp {not checked} [pin_text $text sg13g2_IOPadInOut16mA c2p]] \
        [regexp -line {^/\* ircap audit .*; 2 pins whose value ircap does not claim \(lib/ircap/claims\.tcl\), left as written and marked 'not claimed' \*/$} $text]
} -result {{{sg13g2_IOPadIn pad} {sg13g2_IOPadInOut16mA pad}} 1 0 1 1 1 1 1}

test kitio-6.4 {the pad entry off the list puts ircap's value back; the extracted view leaves every measured pin as written} -setup {
    set saved $ircap::claims::left_out
} -body {
    set lib [ircap::kit::liberty_file ihp-sg13g2 tt sg13g2_io]
    set ircap::claims::left_out [claims_without pin {ihp-sg13g2 sg13g2_io pad}]
    lassign [ircap::kitio::corrected_text $lib [audit_pins plain]] text left
    set in [pin_text $text sg13g2_IOPadIn pad]
    set out [list $left [regexp -line {^\s*rise_capacitance : 0\.108; /\* ircap: was 0\.222681, device change \*/$} $in] \
        [regexp -line {^\s*rise_capacitance : 0\.264234;$} [pin_text $text sg13g2_IOPadInOut16mA pad]] [regexp {not claimed} $text]]
    set ircap::claims::left_out $saved
    lassign [ircap::kitio::corrected_text $lib [audit_pins extracted]] text left
    lappend out [lmap l $left {lrange $l 0 1}] [regexp {0\.0305} [pin_text $text sg13g2_IOPadTriOut4mA c2p_en]] \
        [llength [lindex $left 0 2]] [regexp {not checked} [pin_text $text sg13g2_IOPadInOut16mA c2p]]
} -cleanup {
    set ircap::claims::left_out $saved
} -result {{} 1 1 0 {{sg13g2_IOPadIn pad} {sg13g2_IOPadInOut16mA pad} {sg13g2_IOPadTriOut4mA c2p_en}} 0 2 1}

test kitio-6.5 {OpenSTA reads the corrected Liberty without a warning and takes the library's value for a pin left as written} -constraints sta -body {
    set lib [ircap::kit::liberty_file ihp-sg13g2 tt sg13g2_io]
    set f [file join $tmp corrected.lib]
    ircap::write_atomic $f [lindex [ircap::kitio::corrected_text $lib [audit_pins plain]] 0]
    lassign [ircap::kitio::sta_pin_caps $f {sg13g2_IOPadIn/pad sg13g2_IOPadTriOut4mA/c2p_en} [file join $tmp sta]] took bad
    list [lmap {p c} $took {format "%s %.1f" $p [expr {$c * 1e15}]}] $bad
} -match glob -result {{{sg13g2_IOPadIn/pad 2*.*} {sg13g2_IOPadTriOut4mA/c2p_en 30.*}} {}}

# a summary as the report makes it at one corner: {n median worst failed}
set ::kio_summary [dict create {tt plain all} {38 0.107 0.5 0} {tt plain core} {30 0.099 0.12 0} {tt plain pad} {8 0.329 0.5 0} \
    {tt extracted all} {38 0.191 0.47 0} {tt extracted core} {30 0.187 0.26 0} {tt extracted pad} {8 0.354 0.47 0}]

test kitio-6.6 {the report's left-out lines: each item with its median; the plain view judged over its claimed (core) pins} -body {
    set l [ircap::kitio::claim_lines $::kio_summary ihp-sg13g2 sg13g2_io tt {plain extracted}]
    set s [dict replace $::kio_summary {tt plain core} {30 0.101 0.12 0}]
    list {*}[lrange $l 0 2] [lindex $l end] [lindex [ircap::kitio::claim_lines $s ihp-sg13g2 sg13g2_io tt {plain extracted}] end]
} -result [list \
    {left out: pin ihp-sg13g2/sg13g2_io/pad  tt plain pad  pins x edges   8  median |error|  32.9%  bound median 10 %} \
    {left out: pin ihp-sg13g2/sg13g2_io/pad  tt extracted pad  pins x edges   8  median |error|  35.4%  bound median 10 %} \
    {left out: view ihp-sg13g2/sg13g2_io/tt/extracted  tt extracted all  pins x edges  38  median |error|  19.1%  bound median 10 %} \
    {gate kitio_pincap: met (bound 10 %, 3 items, 1 claimed, 0 failing)} \
    {gate kitio_pincap: missed (bound 10 %, 3 items, 1 claimed, 1 failing)}]

test kitio-6.7 {the pad entry off a copy of the list: no pad line, the plain view judged over every pin} -setup {
    set saved $ircap::claims::left_out
} -body {
    set ircap::claims::left_out [claims_without pin {ihp-sg13g2 sg13g2_io pad}]
    set l [ircap::kitio::claim_lines $::kio_summary ihp-sg13g2 sg13g2_io tt {plain extracted}]
    list [llength [lsearch -all -regexp $l {^left out: pin}]] [lsearch -inline -regexp $l {tt/plain}] [lindex $l end]
} -cleanup {
    set ircap::claims::left_out $saved
} -match glob -result {0 {gate kitio_pincap ihp-sg13g2/sg13g2_io/tt/plain * 10.70 %  FAIL above the bound} {gate kitio_pincap: missed (bound 10 %, 2 items, 1 claimed, 1 failing)}}

test kitio-6.8 {a left-out item that meets the bound makes the gate fail: the list is stale} -body {
    set s [dict replace $::kio_summary {tt extracted all} {38 0.099 0.47 0}]
    lsearch -inline -regexp [ircap::kitio::claim_lines $s ihp-sg13g2 sg13g2_io tt {plain extracted}] {^gate .*tt/extracted}
} -match glob -result {gate kitio_pincap ihp-sg13g2/sg13g2_io/tt/extracted * 9.90 %  FAIL left out but meets the bound*}

test kitio-6.9 {the methods' misses by pin: beyond 5 % either side, and a pin without a value; 4.9 % is not one} -body {
    set worst [dict create {sg13g2_IOPadOut4mA c2p tt} -0.157 {sg13g2_IOPadIn pad tt} 0.049 {sg13g2_IOPadInOut4mA c2p tt} 0.051 \
        {sg13g2_IOPadOut4mA c2p ff} -0.051 {sg13g2_IOPadInOut4mA c2p ff} -0.049]
    set bad [dict create {sg13g2_IOPadTriOut4mA c2p ff} {{c2p_en=1: gmin stepping failed} {c2p_en=0: gmin stepping failed}}]
    ircap::kitio::miss_lines ac $worst $bad {tt ss ff}
} -result [list {ac miss tt sg13g2_IOPadInOut4mA/c2p  AC / tran - 1 +5.1%  bound 5 %} \
    {ac miss tt sg13g2_IOPadOut4mA/c2p  AC / tran - 1 -15.7%  bound 5 %} \
    {ac miss ff sg13g2_IOPadOut4mA/c2p  AC / tran - 1 -5.1%  bound 5 %} \
    {ac miss ff sg13g2_IOPadTriOut4mA/c2p  no value: 2 states failed, first c2p_en=1: gmin stepping failed}]

test kitio-6.10 {the section 7 path in OpenSTA: the pad pins left as written move no arrival against the kit's library} -constraints sta -body {
    set lib [ircap::kit::liberty_file ihp-sg13g2 tt sg13g2_io]
    set pins [lmap p [audit_pins plain] {expr {[dict get $p pin] eq "pad" ? $p : [continue]}}]
    set f [file join $tmp padless.lib]
    ircap::write_atomic $f [lindex [ircap::kitio::corrected_text $lib $pins] 0]
    if {![info exists ::ircap::cell::cells(sg13g2_buf_1)]} {define_cell -name sg13g2_buf_1 -kit ihp-sg13g2 -liberty kit}
    set pcells {rx sg13g2_IOPadIn core sg13g2_buf_1 tx sg13g2_IOPadTriOut16mA core_in A core_out X}
    set out {}
    foreach l [list $lib $f] d {kit padless} {
        set s [ircap::kitio::path_sta $pcells $l [ircap::kit::liberty_file ihp-sg13g2 tt] 0.5e-9 10e-12 [file join $tmp path_$d]]
        lappend out [format "%.6f %.6f" [expr {[dict get $s rise] * 1e9}] [expr {[dict get $s fall] * 1e9}]] [dict get $s bad]
    }
    list [string equal [lindex $out 0] [lindex $out 2]] [regexp -all {ircap: left as written, not claimed} [ircap::read_file $f]] {*}$out
} -result {1 2 {2.918451 3.147841} {} {2.918451 3.147841} {}}

# ---------------------------------------------------------------- (g) values, ranges, median and worst
# What a pin's reading makes of its states and transitions, on rows of
# unequal values fed in both orders: which state gives the least and the
# largest, of each edge and window.  Values in fF, computed here.
proc krow {state kind rr fr rs fs} {
    dict create status ok state $state sense_kind $kind rise_ramp [expr {$rr * 1e-15}] fall_ramp [expr {$fr * 1e-15}] \
        rise_settle [expr {$rs * 1e-15}] fall_settle [expr {$fs * 1e-15}] message ""
}
proc fF {l} {lmap x $l {format %.6g [expr {$x * 1e15}]}}
# state a: the least rise and the largest fall (settle); b the other way
set ::krows [list [krow a sensitising 10 20 1.0 4.0] [krow b static 30 40 3.0 2.0]]

test kitio-7.1 {value: the mean, least and largest of the states, rise and fall each their own, in either order of the rows} -body {
    set out {}
    foreach rows [list $::krows [lreverse $::krows]] {
        foreach agg {mean min max} {lappend out [fF [ircap::kitio::value $rows every settle $agg]]}
        lappend out [fF [ircap::kitio::value $rows every ramp min]]
    }
    set out
} -result {{2 3} {1 2} {3 4} {10 20} {2 3} {1 2} {3 4} {10 20}}

test kitio-7.2 {value: the state sets take their own rows; a failed row enters none; no row ok is no value} -body {
    set bad [dict replace [krow c sensitising 99 99 99 99] status error]
    set rows [concat $::krows [list $bad]]
    list [fF [ircap::kitio::value $rows sensitising settle max]] [fF [ircap::kitio::value $rows static settle max]] \
        [ircap::kitio::value [list $bad] every settle mean]
} -result {{1 4} {3 2} {}}

# A pin's rows at two input transitions (pin_result), in both orders of
# the transitions and of the rows: the mean over the states is
#   s1 (0.1 ns): rise (20 + 30) / 2 = 25, fall (35 + 25) / 2 = 30
#   s2 (0.2 ns): rise (50 + 10) / 2 = 30, fall (20 + 30) / 2 = 25
# so rise's range over the transitions is {25 30} (least at s1) and
# fall's {25 30} (least at s2); over the states at s1, rise {20 30} and
# fall {25 35}.  The kit's range ends are read from its Liberty; the
# errors are computed here by formula.
proc kbyslew {order} {
    set s1 [list [krow a sensitising 0 0 20 35] [krow b sensitising 0 0 30 25]]
    set s2 [list [krow a sensitising 0 0 50 20] [krow b sensitising 0 0 10 30]]
    if {$order eq "reversed"} {return [dict create 2e-10 [lreverse $s2] 1e-10 [lreverse $s1]]}
    return [dict create 1e-10 $s1 2e-10 $s2]
}
test kitio-7.3 {pin_result: the ranges over the transitions and over the states, min first, with their ends' errors against the kit's range, in either order} -body {
    set cell sg13g2_IOPadTriOut16mA
    set ref [ircap::kitio::reference $cell c2p tt]
    set out {}
    foreach order {as_listed reversed} {
        set d [ircap::kitio::pin_result $cell c2p tt [kbyslew $order] {every mean settle 0}]
        lappend out [fF [list [dict get $d rise] [dict get $d fall]]] [fF [dict get $d rise_range]] [fF [dict get $d fall_range]] \
            [fF [dict get $d rise_srange]] [fF [dict get $d fall_srange]]
        set ok 1
        foreach e {rise fall} {
            lassign [dict get $ref ${e}_range] lo hi
            lassign [dict get $d ${e}_range] mlo mhi
            foreach got [dict get $d err_${e}_range] want [list [expr {($mlo - $lo) / $lo}] [expr {($mhi - $hi) / $hi}]] {
                if {abs($got - $want) > 1e-12} {set ok 0}
            }
            if {abs([dict get $d err_$e] - ([dict get $d $e] - [dict get $ref $e]) / [dict get $ref $e]) > 1e-12} {set ok 0}
        }
        lappend out $ok
    }
    set out
} -result {{25 30} {25 30} {25 30} {20 30} {25 35} 1 {25 30} {25 30} {25 30} {20 30} {25 35} 1}

test kitio-7.4 {pin_result at the second transition: the value and the states' range there} -body {
    set d [ircap::kitio::pin_result sg13g2_IOPadTriOut16mA c2p tt [kbyslew reversed] {every mean settle 1}]
    list [format %.6g [dict get $d slew]] [fF [list [dict get $d rise] [dict get $d fall]]] [fF [dict get $d rise_srange]] [fF [dict get $d fall_srange]]
} -result {2e-10 {30 25} {10 50} {20 30}}

# pin results as stats reads them: {cell pin status err_rise err_fall}
proc kres {cell pin er ef {status ok}} {dict create cell $cell pin $pin corner tt status $status err_rise $er err_fall $ef}
test kitio-7.5 {stats: the median and the worst |error| over pins x edges, a negative worst of larger magnitude, in either order; a failed pin counted} -body {
    # |errors| 0.02 0.30 0.05 0.10 0.01 0.20: median (0.05 + 0.10) / 2, worst 0.30 (from -0.30)
    set res [list [kres sg13g2_IOPadIn p2c 0.02 -0.30] [kres sg13g2_IOPadOut4mA c2p 0.05 0.10] [kres sg13g2_IOPadTriOut4mA c2p -0.01 0.20] \
        [kres sg13g2_IOPadTriOut4mA c2p_en 0 0 error]]
    set out {}
    foreach r [list $res [lreverse $res]] {
        lassign [ircap::kitio::stats $r] n med worst failed
        lappend out $n [format %.4f $med] [format %.4f $worst] $failed
    }
    lappend out [lrange [ircap::kitio::stats $res pad] 0 0] [ircap::kitio::stats {}]
} -result {6 0.0750 0.3000 1 6 0.0750 0.3000 1 0 {0 {} {} 0}}

test kitio-7.6 {range_stats: the median |error| of the range ends, either order; no range is no value} -body {
    # |ends| 0.01 0.40 0.05 0.02 0.30 0.03: median (0.03 + 0.05) / 2
    set a [dict create cell sg13g2_IOPadIn pin p2c status ok err_rise_range {0.01 -0.40} err_fall_range {0.05 0.02}]
    set b [dict create cell sg13g2_IOPadOut4mA pin c2p status ok err_rise_range {-0.30 0.03}]
    list [format %.4f [ircap::kitio::range_stats [list $a $b] range]] [format %.4f [ircap::kitio::range_stats [list $b $a] range]] \
        [ircap::kitio::range_stats [list $a $b] srange]
} -result {0.0400 0.0400 {}}

# The per-pin worst term of the kit I/O gate (landing-4.1): the pins of a
# corner as pin_result gives them, every one within the bound but one.
# The bound is typed here as claims.tcl states it, so that a changed
# bound shows: 35 %, tested at 35 % x 0.95 and x 1.05.
set ::pin_worst_stated 0.35
proc kpins {} {
    list [kres sg13g2_IOPadTriOut16mA c2p 0.05 -0.08] [kres sg13g2_IOPadTriOut16mA c2p_en -0.12 0.10] [kres sg13g2_IOPadOut4mA c2p 0.02 0.03]
}
proc kworst {pins} {
    set g [ircap::claims::pin_gate t $ircap::claims::pin_worst [ircap::kitio::pin_items $pins ihp-sg13g2 sg13g2_io plain]]
    list [dict get $g verdict] [lmap f [dict get $g failed] {lindex $f 0 1}]
}
test kitio-7.7 {the worst pin: one pin at twice or half its value fails, named; the median of the same pins holds} -body {
    set out {}
    foreach f {2.0 0.5} {
        # c2p_en's value x f: (1 + e) f - 1 for each edge
        set p [lreplace [kpins] 1 1 [kres sg13g2_IOPadTriOut16mA c2p_en [expr {(1 - 0.12) * $f - 1}] [expr {(1 + 0.10) * $f - 1}]]]
        lappend out [kworst $p] [expr {[lindex [ircap::kitio::stats $p] 1] <= 0.10}]
    }
    set out
} -result {{missed sg13g2_IOPadTriOut16mA/c2p_en} 1 {missed sg13g2_IOPadTriOut16mA/c2p_en} 1}

test kitio-7.8 {the worst pin: one edge 5 % past the bound fails naming that pin, each edge, above and below; 5 % inside passes} -body {
    set b $::pin_worst_stated
    set out {}
    foreach s {1.05 -1.05 0.95 -0.95} {
        foreach edge {rise fall} {
            set er [expr {$edge eq "rise" ? $s * $b : 0.05}]
            set ef [expr {$edge eq "fall" ? $s * $b : 0.05}]
            lappend out [kworst [lreplace [kpins] 2 2 [kres sg13g2_IOPadOut4mA c2p $er $ef]]]
        }
    }
    set out
} -result {{missed sg13g2_IOPadOut4mA/c2p} {missed sg13g2_IOPadOut4mA/c2p} {missed sg13g2_IOPadOut4mA/c2p} {missed sg13g2_IOPadOut4mA/c2p} {met {}} {met {}} {met {}} {met {}}}

test kitio-7.9 {the worst pin: a pad pin (left out by its class) at twice its value is reported, not judged; a failed pin is named, not measured} -body {
    set pad [kres sg13g2_IOPadIn pad 1.0 1.1]
    set bad [kres sg13g2_IOPadTriOut16mA c2p 0 0 error]
    set g [ircap::claims::pin_gate t $ircap::claims::pin_worst [ircap::kitio::pin_items [list {*}[kpins] $pad] ihp-sg13g2 sg13g2_io plain]]
    list [dict get $g verdict] [regexp {sg13g2_IOPadIn/pad .* left out} [join [dict get $g lines] \n]] \
        [kworst [lreplace [kpins] 0 0 $bad]] [dict get [ircap::claims::pin_gate t $ircap::claims::pin_worst {}] verdict]
} -result {met 1 {missed sg13g2_IOPadTriOut16mA/c2p} missed}

cleanupTests
