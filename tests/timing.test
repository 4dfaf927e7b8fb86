# timing.test -- char_timing on the I/O cells (issue 8): arcs and their
# measured sense, the Liberty in OpenSTA and Yosys, the off-grid error of
# the tables, the sense check with a planted fault, the path in OpenSTA
# (SPEF, SDF) against ngspice for drives 2, 4 and 8, the model playback,
# and a failed point reported as an error.  The full set of off-grid
# points is in scripts/report_timing.tcl; here the two diagonals.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] faults.tcl]

set tmp [scratch timing]
set env(IRCAP_QUIET) 1
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]
set ::cells [ircap::iocells::define]
set ::drivers [ircap::iocells::path_drivers]
set ::t_start [clock milliseconds]

proc note {msg} {
    puts "timing: $msg"
    set f [open [file join $::tmp results.txt] a]; puts $f $msg; close $f
}
file delete [file join $tmp results.txt]

# One characterisation for every test that needs it (all five cells, 7x7).
proc result {} {
    if {![info exists ::result]} {
        set t0 [clock milliseconds]
        set ::result [char_timing -cells $::cells -corners tt]
        note [format "char_timing, 5 cells x 7x7 points + input capacitance: %.1f s" \
            [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    return $::result
}
proc libfile {} {dict get [result] libraries tt file}

# --- no tools needed
test timing-1.1 {char_timing needs -cells} -body {
    char_timing
} -returnCodes error -match glob -result {char_timing: -cells missing. usage: char_timing -cells list*}

test timing-1.2 {a bad option value names the command and the option} -body {
    char_timing -cells ircap_io__tbuf_4 -slew_points 1
} -returnCodes error -result {char_timing: -slew_points '1' is not an integer of at least 2}

test timing-1.3 {an unknown cell is an error before anything runs} -body {
    char_timing -cells no_such_cell
} -returnCodes error -result {char_timing: no cell 'no_such_cell' defined (define_cell -name no_such_cell ...)}

test timing-1.4 {bilinear lookup as OpenSTA: exact on a plane, extrapolates beyond the index} {
    # v = 1 + 2 x + 3 y on a 3 x 3 grid
    set i1 {0 1 3}; set i2 {0 2 4}
    set rows [lmap x $i1 {lmap y $i2 {expr {1 + 2*$x + 3*$y}}}]
    list [ircap::timing::lookup $i1 $i2 $rows 0.5 1.0] [ircap::timing::lookup $i1 $i2 $rows 2.0 3.0] \
        [ircap::timing::lookup $i1 $i2 $rows 4.0 5.0]
} {5.0 14.0 24.0}

test timing-1.5 {the arcs of a tri-state driver come from its functions} {
    lmap a [ircap::timing::cell_arcs ircap_io__tbuf_4] {list [dict get $a pin] [dict get $a kind] [dict get $a states]}
} {{A comb {{TE_B 0}}} {TE_B tristate {{A 0} {A 1}}}}

test timing-1.6 {check_sense reports a disagreement, not a tool error} {
    # the cells' own library (an input) says negative_unate for the enable
    set h [ircap::cell::liberty_handle [ircap::iocells::liberty]]
    set meas [list [dict create cell ircap_io__tbuf_2 out Z pin A type combinational sense positive_unate] \
        [dict create cell ircap_io__tbuf_2 out Z pin TE_B type three_state_enable sense positive_unate] \
        [dict create cell ircap_io__tbuf_2 out Z pin TE_B type three_state_disable sense positive_unate]]
    ircap::timing::check_sense $h ircap_io__tbuf_2 $meas
} {{cell ircap_io__tbuf_2 pin Z related_pin TE_B timing_type three_state_enable library_sense negative_unate measured_sense positive_unate}}

test timing-1.7 {refinement splits the axis a table bends along; a delay through zero misses, its floor only explains} -body {
    set i {0.0 1.0 2.0}
    set out {}
    foreach f {{$x*$x + $y} {$x + $y*$y} {1 + $x + 2*$y}} {
        set t [lmap x $i {lmap y $i {expr $f}}]
        lappend out [ircap::timing::split_axes [dict create index_1 $i index_2 $i tables [dict create cell_rise $t]] cell_rise 0.5 0.5]
    }
    # 2 ps at 1 ns input transition, the table 5 ps off, slope -0.2: the
    # floor s |dd/ds| = 200 ps (2.5 % against it) passes nothing, the
    # error is 250 %; a transition has no floor
    foreach tb {cell_rise rise_transition} {
        set j [ircap::timing::judge [dict create table $tb slew 1e-9 slope -0.2 direct 2e-12 table_value 7e-12]]
        lappend out [format "%.3f %.3f %d %.3f" [expr {[dict get $j floor]*1e12}] [dict get $j judged] [dict get $j ok] [dict get $j floored]]
    }
    set out
} -result {1 2 {1 2} {200.000 2.500 0 0.025} {0.000 2.500 0 2.500}}

# rows of an off-grid check of one cell's arcs: {cell corner out pin type sense table judged}
proc ::og_rows {spec} {
    lmap x $spec {
        lassign $x type table judged
        dict create cell c corner tt out Z pin TE_B type $type sense negative_unate table $table judged $judged
    }
}

test timing-1.9 {a table beyond the bound leaves the Liberty with the other table of its edge; a group with no table left goes whole} -body {
    set rows [og_rows {{three_state_enable cell_rise 0.02} {three_state_enable cell_rise -0.42} {three_state_enable rise_transition 0.03}
        {three_state_enable cell_fall 0.01} {three_state_enable fall_transition 0.02}
        {three_state_disable cell_rise 0.06} {three_state_disable fall_transition 0.07}
        {three_state_disable cell_fall 0.01} {three_state_disable rise_transition 0.01}}]
    set left [ircap::timing::leave_out $rows]
    set out [lmap l $left {list [dict get $l type] [dict get $l table] [dict get $l worst] [dict get $l by]}]
    set tb [dict create cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1]
    set arcs [list [dict create cell c corner tt out Z pin TE_B type three_state_enable sense negative_unate tables $tb] \
        [dict create cell c corner tt out Z pin TE_B type three_state_disable sense negative_unate tables $tb]]
    lappend out [lmap a [ircap::timing::written_arcs $arcs $left] {list [dict get $a type] [dict keys [dict get $a tables]]}]
    lappend out [ircap::timing::left_text [lindex $left 0]] [ircap::timing::left_text [lindex $left 1]]
} -result {{three_state_enable cell_rise -0.42 cell_rise} {three_state_enable rise_transition 0.03 cell_rise} {three_state_disable cell_rise 0.06 cell_rise} {three_state_disable rise_transition 0.01 cell_rise} {three_state_disable cell_fall 0.01 fall_transition} {three_state_disable fall_transition 0.07 fall_transition} {{three_state_enable {cell_fall fall_transition}}} {c TE_B->Z three_state_enable cell_rise: off-grid worst 42.00 % (bound 5 %)} {c TE_B->Z three_state_enable rise_transition: off-grid worst 3.00 % (bound 5 %), with cell_rise (its edge's other table)}}

# A pg_pin on a rail the corner's kit Liberty does not declare: sky130
# hd declares VSS at tt and not at ff.  The planted copy renames two cells
# (so the real ones stay defined) and moves tbuf_2's VGND onto VSS; rxhys_1
# is untouched and comes first, so the error must name tbuf_2 alone.
test timing-1.10 {build_library: a pg_pin on a rail the corner's kit Liberty lacks is an error naming it (ff), the same cell builds where the rail is declared (tt)} -constraints pdk -body {
    set t [ircap::read_file [ircap::iocells::liberty]]
    set t [string map {ircap_io__rxhys_1 pgfault__rxhys_1 ircap_io__tbuf_2 pgfault__tbuf_2} $t]
    set at [string first {cell ("pgfault__tbuf_2")} $t]
    set vg [string first {voltage_name : "VGND";} $t $at]
    if {$at < 0 || $vg < 0} {error "the planted copy: no tbuf_2 or no VGND pg_pin in it"}
    set t [string replace $t $vg [expr {$vg + [string length {voltage_name : "VGND";}] - 1}] {voltage_name : "VSS";}]
    set f [file join $::tmp pgfault.lib]
    ircap::write_atomic $f "/* DELIBERATE TEST FAULT (timing-1.10): a copy of the sky130 I/O cells' Liberty,\n * rxhys_1 and tbuf_2 renamed pgfault__*, tbuf_2's pg_pin VGND on rail VSS. */\n$t"
    foreach c {pgfault__rxhys_1 pgfault__tbuf_2} {define_cell -name $c -kit sky130A -liberty $f}
    set tb [dict create cell_rise {{1e-10 2e-10} {3e-10 5e-10}}]
    set arcs {}
    foreach {c out pin} {pgfault__rxhys_1 Y A pgfault__tbuf_2 Z A} {
        lappend arcs [dict create cell $c out $out pin $pin type combinational sense positive_unate \
            index_1 {1e-11 1e-9} index_2 {1e-15 1e-13} tables $tb]
    }
    set pc [dict create {pgfault__rxhys_1 A} {1e-15 1e-15} {pgfault__tbuf_2 A} {2e-15 2e-15} {pgfault__tbuf_2 TE_B} {1e-15 1e-15}]
    set cmax {pgfault__rxhys_1 1e-13 pgfault__tbuf_2 1e-13}
    set out {}
    set code [catch {ircap::timing::build_library pg_ff ff $arcs $pc $cmax} msg]
    lappend out $code [string match "*pgfault__tbuf_2 pg_pin VGND: voltage_name 'VSS' is not a rail of the ff corner's kit Liberty*" $msg] \
        [string match *rxhys* $msg]
    set h [ircap::timing::build_library pg_tt tt $arcs $pc $cmax]
    lappend out [dict get [ircap::liberty::cell $h pgfault__tbuf_2] pg_pins VGND voltage_name] \
        [dict exists [ircap::liberty::voltage_map $h] VSS]
} -result {1 1 0 VSS 1}

test timing-1.8 {an output edge kicked through a level and back is timed by its own crossing, inside its window} -constraints ngspice -body {
    # the levels char_timing measures (50 %, 20 %, 80 %), window 100 ps .. 1 ns
    set d [file join $::tmp kick]
    file mkdir $d
    lassign [ircap::timing::level_meas timing_meas_edge.sp k z {0.5 0.2 0.8} 1.0 100e-12 1e-9] lines names
    set text [ircap::deck::fill [ircap::read_file [file join $::repo tests cases timing_kick.sp]] [dict create MEASURES [join $lines \n]]]
    set j [ircap::ngspice::run [dict create id kick name kick.sp dir $d text $text info [ircap::kit::no_kit] expect $names]]
    # the fall from 0.93 V at 190 ps to 0 at 260 ps crosses 0.5, 0.2, 0.8 V at:
    set out {}
    foreach n $names lv {0.5 0.2 0.8} {
        set ideal [expr {190e-12 + (0.93 - $lv) / 0.93 * 70e-12}]
        lappend out [expr {abs([dict get $j values $n] - $ideal) < 0.5e-12}]
    }
    list [dict get $j status] $out
} -result {ok {1 1 1}}

# --- characterisation
test timing-2.1 {every arc has full tables and the sense its response shows} -constraints {pdk ngspice} -body {
    set out {}
    foreach a [dict get [result] arcs] {
        set full 1
        dict for {tn rows} [dict get $a tables] {foreach row $rows {foreach v $row {if {![string is double -strict $v]} {set full 0}}}}
        lappend out [list [regsub {^ircap_io__} [dict get $a cell] ""] [dict get $a pin] [dict get $a type] \
            [dict get $a sense] [dict size [dict get $a tables]] $full]
    }
    set out
} -result {{rxhys_1 A combinational positive_unate 4 1} {tbuf_2 A combinational positive_unate 4 1} {tbuf_2 TE_B three_state_enable negative_unate 4 1} {tbuf_2 TE_B three_state_disable positive_unate 4 1} {tbuf_4 A combinational positive_unate 4 1} {tbuf_4 TE_B three_state_enable negative_unate 4 1} {tbuf_4 TE_B three_state_disable positive_unate 4 1} {tbuf_8 A combinational positive_unate 4 1} {tbuf_8 TE_B three_state_enable negative_unate 4 1} {tbuf_8 TE_B three_state_disable positive_unate 4 1} {lrbuf_1 A combinational positive_unate 4 1}}

test timing-2.2 {OpenSTA reads the library with no warning and no error} -constraints {pdk ngspice sta} -body {
    lassign [ircap::tools::sta_read [libfile] [file join $::tmp sta]] log bad
    set bad
} -result {}

test timing-2.3 {Yosys reads the library and maps a register bank onto a tri-state bus} -constraints {pdk ngspice yosys} -body {
    lassign [ircap::tools::yosys_check [libfile] sky130A tt [file join $::tmp yosys] [ircap::iocells::bus_cells]] log err ycells
    note "yosys mapped cells: $ycells"
    list [llength $err] [dict get $ycells ircap_io__rxhys_1] [dict get $ycells ircap_io__tbuf_2] \
        [dict get $ycells ircap_io__tbuf_4] [dict get $ycells ircap_io__tbuf_8] [dict get $ycells sky130_fd_sc_hd__dfxtp_1]
} -result {0 1 1 2 1 4}

test timing-2.4 {off-grid: bilinear lookup within 5 % of direct runs, worst case, every arc} -constraints {pdk ngspice} -body {
    set t0 [clock milliseconds]
    lassign [ircap::timing::offgrid [result] $::cells sample] rows failed
    # the product's verdict over every row (offgrid_verdict; its bound is offgrid_bound)
    set v [ircap::timing::offgrid_verdict $rows $failed]
    set wd [expr {abs([dict get $v worst delay judged])}]
    set wt [expr {abs([dict get $v worst transition judged])}]
    note [format "off-grid (two diagonals of interval middles, %d values over %d tables, %.1f s): worst delay %.2f %%, worst transition %.2f %%" \
        [llength $rows] [dict get $v tables] [expr {([clock milliseconds] - $t0) / 1000.0}] [expr {100*$wd}] [expr {100*$wt}]]
    list [llength $failed] [dict get $v tables] [dict get $v ok] [dict get $v failed] [expr {$wd <= 0.05}] [expr {$wt <= 0.05}]
} -result {0 44 1 {} 1 1}

test timing-2.5 {a planted fault: the enable's sense inverted in a copy is found by the check} -constraints {pdk ngspice sta} -body {
    set f [plant_sense [libfile] [file join $::tmp fault.lib] ircap_io__tbuf_4 Z TE_B three_state_enable positive_unate]
    # a tool reads it without complaint: only the measurement shows it
    lassign [ircap::tools::sta_read $f [file join $::tmp sta]] log bad
    set good [ircap::timing::check_sense [dict get [result] libraries tt handle] ircap_io__tbuf_4 [dict get [result] arcs]]
    set found [ircap::timing::check_sense [ircap::liberty::read $f] ircap_io__tbuf_4 [dict get [result] arcs]]
    list $bad $good $found
} -result {{} {} {{cell ircap_io__tbuf_4 pin Z related_pin TE_B timing_type three_state_enable library_sense positive_unate measured_sense negative_unate}}}

test timing-2.6 {the path: OpenSTA (Liberty + SPEF) within 10 % of ngspice, both edges, drives 2, 4, 8; SDF read back} -constraints {pdk ngspice sta} -body {
    set t0 [clock milliseconds]
    set pj [ircap::ngspice::run [ircap::timing::path_job [result] [ircap::iocells::path] $::drivers tt]]
    set ::path_job $pj
    set ::path_ref [ircap::timing::path_collect $pj]
    set sta [ircap::timing::path_sta [libfile] [ircap::iocells::path] $::drivers "" "" [file join $::tmp path]]
    # the product's path check (path_check, bound path_bound), every driver and edge
    set pc [ircap::timing::path_check $sta $::path_ref $::drivers]
    set out {}
    set bad {}
    foreach tb $::drivers {
        lappend bad {*}[dict get $sta $tb bad]
        foreach e {rise fall} {
            set s [dict get $sta $tb spef $e out]
            set x [dict get $::path_ref $tb $e z delay]
            note [format "path %s %s: OpenSTA %.4f ns, ngspice %.4f ns, %+.2f %%; SDF read back %.4f ns" \
                $tb $e [expr {$s*1e9}] [expr {$x*1e9}] [expr {100*($s / $x - 1)}] [expr {[dict get $sta $tb sdf $e out]*1e9}]]
            lappend out [expr {abs([dict get $sta $tb sdf $e out] - $s) < 1e-14}]
        }
    }
    note [format "path run + OpenSTA: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    list [dict get $pj status] $bad [dict get $pc ok] [llength [dict get $pc errors]] [dict get $pc failed] $out
} -result {ok {} 1 6 {} {1 1 1 1 1 1}}

test timing-2.7 {the written SPEF and SDF files are in place and OpenSTA logged nothing} -constraints {pdk ngspice sta} -body {
    set n 0
    foreach tb $::drivers {
        set mod path_[regsub {^ircap_io__} $tb ""]
        foreach ext {spef sdf} {if {[file size [file join $::tmp path $mod.$ext]] > 0} {incr n}}
        foreach log [list [file join $::tmp path ${mod}_spef.log] [file join $::tmp path ${mod}_sdf.log]] {
            if {[regexp -line -nocase {^\s*(warning|error)} [ircap::read_file $log]]} {incr n 100}
        }
    }
    set n
} -result 6

# The input model (the pin's Rin and the Cin ircap writes) is held to the
# path's 10 %; the Thevenin fit of the drivers is a known miss (its pad
# transition, docs/NOT_MET.md): judged, every transition measured and
# beyond 10 %, its delays within, so that the test fails when either
# changes.
test timing-2.8 {playback: the input model within 10 % of the transistor netlist; the Thevenin output model judged, its transitions measured and beyond 10 %} -constraints {pdk ngspice sta} -body {
    set pb [ircap::timing::playback [result] $::path_job $::path_ref]
    set pc [ircap::timing::playback_check $pb $::drivers]
    foreach {key e} [join [dict get $pc pin errors]] {
        note [format "playback input model %s: %s %+.2f %%" [lindex $key 1] [lindex $key 2] [expr {100*$e}]]
    }
    foreach {key e} [join [dict get $pc thevenin errors]] {
        note [format "playback Thevenin %s %s: %s %+.2f %%" {*}$key [expr {100*$e}]]
    }
    set want {}
    foreach tb $::drivers {foreach e {rise fall} {lappend want [list $tb $e trans]}}
    set th [dict get $pc thevenin]
    set te [lmap {k e} [join [dict get $th errors]] {if {[lindex $k 2] ne "trans"} continue; expr {100*$e}}]
    note [format "playback Thevenin, a known miss: pad transition %+.2f %% to %+.2f %% over %d driver edges (bound %g %%)" \
        [tcl::mathfunc::min {*}$te] [tcl::mathfunc::max {*}$te] [llength $te] [expr {100*$ircap::timing::path_bound}]]
    list [dict get $pc pin ok] [llength [dict get $pc pin errors]] [dict get $pc pin failed] \
        [dict get $th ok] [llength [dict get $th errors]] [expr {[lmap f [dict get $th failed] {lindex $f 0}] eq $want}] \
        [lsort -unique [lmap f [dict get $th failed] {regexp {^[-+][0-9.]+ % beyond 10 %$} [lindex $f 1]}]]
} -result {1 4 {} 0 12 1 1}

test timing-2.9 {a point whose run is cut short is an error for that point, not a value} -constraints {pdk ngspice} -body {
    set c ircap_io__rxhys_1
    set drive [dict get [result] drive tt $c]
    set fx [ircap::timing::fixtures $c f]
    set pt [ircap::timing::point_timing {0 0} 100e-12 5e-15 $drive \
        [ircap::timing::header_of [ircap::cell::get $c]] $fx]
    # stop the transient before the output can switch
    dict set pt t3 [expr {[dict get $pt t1] + 20e-12}]
    dict set pt tstop [expr {[dict get $pt t1] + 40e-12}]
    set job [ircap::timing::plan_job "short $c" $fx [list $pt] tt extracted [file join $::tmp short] "cut short"]
    set j [ircap::ngspice::run $job]
    lassign [ircap::timing::collect $j] samples senses errors
    set ix [dict create index_1 {100e-12} index_2 {5e-15}]
    set a [lindex [ircap::timing::assemble $c tt $ix $samples $senses $errors] 0]
    list [llength $samples] [llength $errors] [regexp {did not switch|failed} [dict get [lindex $errors 0] message]] \
        [llength [dict get $a missing]] [dict get $a tables cell_rise]
} -result {0 1 1 4 {{{}}}}

# The sky130 cells meet 5 % on a 2x2 grid already (the receiver's worst
# middle is 3.55 %): the test asks 3 %, so that the receiver's misses.
test timing-2.10 {refinement: the middles a 2x2 grid misses become index points, old points keep their values, every middle of the final index is within the bound} -constraints {pdk ngspice} -setup {
    set ::bound0 $ircap::timing::offgrid_bound
    set ircap::timing::offgrid_bound 0.03
} -cleanup {
    set ircap::timing::offgrid_bound $::bound0
} -body {
    set t0 [clock milliseconds]
    set c ircap_io__rxhys_1
    set drive [dict create tt [dict create $c [dict get [result] drive tt $c]]]
    set jobs [ircap::ngspice::cores]
    lassign [ircap::timing::grid_jobs [list $c] $drive extracted 2 2] js ixs
    set store [ircap::timing::grid_store [ircap::ngspice::run_all $js -jobs $jobs -label "refine test"]]
    set r [dict create arcs [ircap::timing::grid_arcs $store $ixs] drive $drive indices $ixs netlist extracted jobs $jobs store $store]
    set before [dict get [lindex [dict get $r arcs] 0] tables cell_rise]
    set r [ircap::timing::refine $r 2]
    set ix [dict get $r indices tt $c]
    set n1 [llength [dict get $ix index_1]]; set n2 [llength [dict get $ix index_2]]
    set after [dict get [lindex [dict get $r arcs] 0] tables cell_rise]
    set rows [dict get $r offgrid rows]
    set worst 0.0
    foreach x $rows {set worst [expr {max($worst, abs([dict get $x judged]))}]}
    note [format "refine test: rxhys_1 2x2 -> %dx%d in %d round(s), %d middles, worst %.2f %%, %.1f s" $n1 $n2 \
        [llength [dict get $r offgrid rounds]] [llength $rows] [expr {100*$worst}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    list [expr {[llength [dict get $r offgrid rounds]] > 0}] [expr {$n1 * $n2 > 4}] \
        [expr {[lindex $after 0 0] == [lindex $before 0 0] && [lindex $after end end] == [lindex $before end end]}] \
        [expr {[llength $rows] == 4 * ($n1 - 1) * ($n2 - 1)}] [llength [dict get $r offgrid failed]] [expr {$worst <= 0.03}]
} -result {1 1 1 1 0 1}

# What OpenSTA makes of an edge of a timing group with one of its two
# tables (a warning and a 0 ps delay) or neither (the edge untimed, no
# word): why leave_out takes an edge's two tables out together.
test timing-2.11 {a table left out: the Liberty without its edge, a comment naming it, OpenSTA reads it without a word and times the other edge} -constraints {pdk ngspice sta} -body {
    set r [result]
    set c ircap_io__tbuf_4
    set rows [list [dict create cell $c corner tt out Z pin TE_B type three_state_enable sense negative_unate table cell_rise judged -0.42]]
    set v [file join $::tmp leftout]
    file mkdir $v
    ircap::write_atomic [file join $v t.v] "module top (a, te_b, z);\n  input a, te_b;\n  output z;\n  $c u1 (.A(a), .TE_B(te_b), .Z(z));\nendmodule\n"
    set out {}
    # the check's own choice (cell_rise with rise_transition), then cell_rise alone
    foreach {name left} [list pair [ircap::timing::leave_out $rows] alone [lrange [ircap::timing::leave_out $rows] 0 0]] {
        set libs [ircap::timing::write_libraries $::cells tt [dict get $r arcs] [dict get $r pincap] [dict get $r indices] \
            [file join $v $name] $left]
        set f [dict get $libs tt file]
        set g [lindex [dict get [ircap::liberty::cell [ircap::liberty::read $f] $c] pins Z timing] 1]
        set text [ircap::read_file $f]
        set named [expr {[string first "/* ircap: left out [ircap::timing::left_text [lindex $left 0]] */" $text] >= 0}]
        set log [run_sta "read_liberty $f\nread_verilog [file join $v t.v]\nlink_design top\nreport_edges -from u1/TE_B -to u1/Z\n" [file join $v $name]]
        set bad [lsearch -all -inline -regexp [split $log \n] {(?i)^\s*(warning|error)}]
        set z1 [expr {[regexp -line {v -> Z1\s+(\S+)} $log -> d] ? $d : "absent"}]
        set z0 [expr {[regexp -line {v -> Z0\s+(\S+)} $log -> d] ? $d : "absent"}]
        lappend out $name [dict get $g timing_type] [lsort [dict keys [dict get $g tables]]] $named [llength $bad] $z1 [expr {$z0 ne "absent" && $z0 ne "0.00:0.00"}]
    }
    set out
} -result {pair three_state_enable {cell_fall fall_transition} 1 0 absent 1 alone three_state_enable {cell_fall fall_transition rise_transition} 1 1 0.00:0.00 1}

note [format "timing.test total: %.1f s" [expr {([clock milliseconds] - $::t_start) / 1000.0}]]
cleanupTests
