# report_receiver.tcl -- input capacitance over input transition x output
# load, written as Liberty's CCS receiver models (issue 16): the shipped
# sky130 cells and the five I/O cells (char_receiver: char_timing's NLDM
# arcs, char_pincap -grid, receiver.tcl), Cin against load per transition,
# the off-grid check against direct runs, OpenSTA on the libraries, the
# routed path with and without the receiver models against ngspice, and
# the capacitance ranges of the SG13G2 cells against the kit's own.
#   usage: bin/ircap run scripts/report_receiver.tcl ?-corner tt? ?-out FILE?
# Every figure below is computed here from ircap's own runs.
array set opt {-corner tt -out ""}
foreach {k v} $argv {
    if {![info exists opt($k)]} {error "report_receiver: unknown option '$k' (-corner, -out)"}
    set opt($k) $v
}
set corner $opt(-corner)
set jobs [ircap::ngspice::cores]
set tall [clock milliseconds]
set dir [ircap::build_dir receiver report $corner]
file mkdir $dir
# the planted faults of the reader checks
source [file join [ircap::root] tests faults.tcl]
set fF {apply {{x} {format %.3f [expr {$x * 1e15}]}}}
set pct {apply {{x} {format %+.2f%% [expr {100.0 * $x}]}}}
set ns {apply {{x} {format %.4f [expr {$x * 1e9}]}}}
proc short {c} {regsub {^(ircap_io__|sky130_fd_sc_hd__|sg13g2_)} $c ""}
# the report so far, after each section (a long run shows its figures early)
proc partial {text} {ircap::write_atomic [file join $::dir partial_report.txt] $text}

# -- characterisation: the shipped cells on the kit's own index, the I/O
# cells on the index of their own char_timing tables, with their CCS
# driver models (-ccs: the path's receiver rxhys_1 drives the routed wire
# from its output_current vectors under OpenSTA's ccs_ceff)
set t0 [clock milliseconds]
set shipped [ircap::shipped::define]
set rs [char_receiver -cells $shipped -corner $corner -netlist extracted -grid index -jobs $jobs \
    -liberty [file join $dir ircap_receiver_hd__[ircap::timing::oc_name sky130A $corner].lib]]
set io [ircap::iocells::define]
set ri [char_receiver -cells $io -corner $corner -netlist extracted -grid timing -jobs $jobs -ccs \
    -liberty [file join $dir ircap_io_receiver__[ircap::timing::oc_name sky130A $corner].lib]]
set tchar [expr {([clock milliseconds] - $t0) / 1000.0}]
set tables [dict merge [dict get $rs tables] [dict get $ri tables]]
set forms [dict merge [dict get $rs forms] [dict get $ri forms]]
set hd [ircap::liberty::header [dict get $ri handle]]

set out "ircap receiver models (Liberty CCS receiver_capacitance1/2, capacitance ranges), corner $corner, extracted netlists\n"
append out "method: char_pincap -grid (lib/ircap/rgrid.tcl): every pin, sensitising state and load, each edge from the .op state,\n"
append out "an ideal ramp; C = charge over the whole ramp / swing (rise/fall_capacitance), C1 = charge from the near slew threshold\n"
append out "to the delay threshold / its voltage step, C2 = from the delay threshold to the far slew threshold (Liberty's split;\n"
append out [format "thresholds of the libraries: delay %g/%g %%, slew %g-%g %% rise, %g-%g %% fall).  Tables: mean over the states;\n" \
    [dict get $hd input_threshold_pct_rise] [dict get $hd input_threshold_pct_fall] \
    [dict get $hd slew_lower_threshold_pct_rise] [dict get $hd slew_upper_threshold_pct_rise] \
    [dict get $hd slew_lower_threshold_pct_fall] [dict get $hd slew_upper_threshold_pct_fall]]
append out "rise/fall_capacitance_range: min and max of C over every state and grid point; pin-based model: mean over the loads;\n"
append out "each form of the model is written only where its own off-grid check (below) meets the bound: the pin-based\n"
append out [format "receiver_capacitance group, and the arc-based model (timing groups, input_net_transition x total_output_net_capacitance)\n"]
append out [format "where it differs from the pin-based one by more than %.0f %% (lib/ircap/receiver.tcl says why) or stands in for a\n" \
    [expr {100 * $ircap::receiver::arc_tol}]]
append out "pin-based form that misses; neither where both miss.  Grids: shipped cells the kit's\n"
append out "delay-table index, I/O cells the index of their own char_timing tables (docs/TIMING.md); every output carries the load.\n"
append out "libraries: [file tail [dict get $rs file]], [file tail [dict get $ri file]] (build/receiver/report/$corner); the I/O cells'\n"
append out "CCS driver vectors (-ccs) are computed and left out of both ([ircap::ccs::why]);\n"
append out "the path's OpenSTA runs below read study libraries that hold them\n\n"

# the forms a pin has written: "arc-based + pin-based", "pin-based", "arc-based", "none"
proc written {f} {
    set w [lmap form {arc pin} {expr {[dict get $f $form] ? "$form-based" : [continue]}}]
    expr {[llength $w] ? [join $w " + "] : "none"}
}

# -- per pin: C over the grid, the form written, the pin-based C1/C2
append out "per pin: C over the grid (fF, min / max, spread = (max - min) / mean), the form written, pin-based C1 / C2 per input\n"
append out "transition (fF, transitions of the grid in ns in brackets)\n"
dict for {k t} $tables {
    lassign $k - cell pin
    set f [dict get $forms $cell $pin]
    append out [format "%-9s %-5s" [short $cell] $pin]
    foreach e {rise fall} {
        lassign [dict get $t range $e] lo hi
        append out [format "  %s %s / %s (%.1f %%)" $e [{*}$fF $lo] [{*}$fF $hi] [expr {200.0 * ($hi - $lo) / ($hi + $lo)}]]
    }
    append out [format "  %s (arc differs %.1f %%%s), %d state(s)\n" [written $f] [expr {100 * [dict get $f difference]}] \
        [expr {[dict get $f pin] ? "" : "; pin-based misses the off-grid bound"}] [llength [dict get $t states]]]
    append out "    \[[join [lmap s [dict get $t slews] {format %.4g [expr {$s * 1e9}]}] {, }]\]\n"
    foreach e {rise fall} {
        foreach q {c1 c2} {
            append out [format "    %-4s %-2s %s\n" $e $q [join [lmap x [ircap::receiver::pin_based $t $e $q] {{*}$fF $x}] " "]]
        }
    }
}

# -- the arc-based tables, where written
append out "\narc-based tables (fF; rows: input transition, columns: output load), where written:\n"
dict for {k t} $tables {
    lassign $k - cell pin
    if {![dict get $forms $cell $pin arc]} continue
    append out "[short $cell]/$pin  loads (pF): [join [lmap l [dict get $t loads] {format %.4g [expr {$l * 1e12}]}] {, }]\n"
    foreach e {rise fall} {
        foreach q {c1 c2} {
            append out "  $e $q\n"
            foreach s [dict get $t slews] row [dict get $t $e $q] {
                append out [format "    %8.4g ns  %s\n" [expr {$s * 1e9}] [join [lmap x $row {{*}$fF $x}] " "]]
            }
        }
    }
}

partial $out
# -- Cin against load per transition, as bars
set show {}
foreach c $shipped {dict for {k t} $tables {if {[lindex $k 1] eq $c} {lappend show $k}}}
foreach c [ircap::iocells::path_drivers] {foreach p {A TE_B} {lappend show [list $corner $c $p]}}
append out "\nCin against the output load, per input transition: C = (rise + fall) / 2, state mean; one row a load, one bar a\n"
append out "transition (columns in the order of the grid's transitions); a bar's length runs from the pin's smallest C (empty) to its\n"
append out "largest (8 marks).  Spread: the largest (max - min) / min over the loads at one transition, rise and fall.\n"
foreach k $show {
    set t [dict get $tables $k]
    set cm {}
    foreach rr [dict get $t rise c] ff [dict get $t fall c] {
        lappend cm [lmap a $rr b $ff {expr {($a + $b) / 2.0}}]
    }
    set all [concat {*}$cm]
    set lo [tcl::mathfunc::min {*}$all]; set hi [tcl::mathfunc::max {*}$all]
    set sp [ircap::receiver::spread $t]
    append out [format "%s/%s: %s .. %s fF; largest spread over the loads: rise %.1f %% (at %.4g ns), fall %.1f %% (at %.4g ns)\n" \
        [short [lindex $k 1]] [lindex $k 2] [{*}$fF $lo] [{*}$fF $hi] \
        [expr {100 * [dict get $sp rise spread]}] [expr {[dict get $sp rise at_slew] * 1e9}] \
        [expr {100 * [dict get $sp fall spread]}] [expr {[dict get $sp fall at_slew] * 1e9}]]
    set j 0
    foreach l [dict get $t loads] {
        append out [format "  %9.4g pF |" [expr {$l * 1e12}]]
        foreach row $cm {
            set x [lindex $row $j]
            set n [expr {$hi > $lo ? int(round(8.0 * ($x - $lo) / ($hi - $lo))) : 0}]
            append out " [string repeat # $n][string repeat . [expr {8 - $n}]] [{*}$fF $x]"
        }
        append out "\n"
        incr j
    }
}

# -- off-grid check
set off [concat [dict get $rs offgrid] [dict get $ri offgrid]]
append out "\noff-grid check (char_receiver): direct transistor-level runs at the linear middle of every transition interval, two\n"
append out "loads each (the middles on the two diagonals of the grid of interval middles), against the model a reader takes: bilinear\n"
append out "in the arc-based table, linear in the transition in the pin-based one.  error = (model - direct) / base, direct the state\n"
append out "mean; base = direct for C, and for C1/C2 the larger of |direct| and the pin's C at that point (a segment can pass\n"
append out "through zero: lib/ircap/receiver.tcl says why); rel = (model - direct) / direct.  Where an interval misses the bound, its\n"
append out "middle becomes a grid point (receiver::refine, up to 3 rounds).  A form is written only where its own check meets\n"
append out "the bound (the pin-based one where it meets; the arc-based one where it meets and differs or stands in for it).\n"
append out "grids after refinement (transitions x loads):"
dict for {k t} $tables {
    lassign $k - cell pin
    if {$pin ne [lindex [dict keys [dict get $forms $cell]] 0]} continue
    append out " [short $cell] [llength [dict get $t slews]]x[llength [dict get $t loads]]"
}
append out "\n"
append out [format "  %-9s %-5s %-8s %12s %9s %10s %10s   %s\n" cell pin "written" "worst C,C1,C2" "its rel" "pin-based" "arc-based" \
    "at (ns, pF, what)"]
set worst_written 0.0
set worst_all 0.0
set npts 0
set checks [ircap::receiver::form_checks $off]
set ferr {apply {{x} {expr {$x eq "" ? "not checked" : [format "%.2f %%" [expr {100 * $x}]]}}}}
foreach k [dict keys $tables] {
    lassign $k - cell pin
    set f [dict get $forms $cell $pin]
    set w {0 {}}
    foreach o $off {
        if {[dict get $o cell] ne $cell || [dict get $o pin] ne $pin} continue
        set e [expr {abs([dict get $o error])}]
        if {[dict get $o form] eq "arc"} {set worst_all [expr {max($worst_all, $e)}]}
        if {![dict get $f [dict get $o form]]} continue
        incr npts
        if {$e >= [lindex $w 0]} {set w [list $e $o]}
    }
    set o [lindex $w 1]
    set worst_written [expr {max($worst_written, [lindex $w 0])}]
    set wf [lmap form {pin arc} {expr {[dict exists $checks $cell $pin $form] ? [format %.2f%% [expr {100 * [dict get $checks $cell $pin $form]}]] : "-"}}]
    set written [string map {-based ""} [written $f]]
    if {$o eq ""} {
        append out [format "  %-9s %-5s %-8s %12s %9s %10s %10s\n" [short $cell] $pin $written - - {*}$wf]
        continue
    }
    append out [format "  %-9s %-5s %-8s %12s %9s %10s %10s   %.4g, %.4g, %s %s\n" [short $cell] $pin $written \
        [{*}$pct [dict get $o error]] [{*}$pct [dict get $o rel]] {*}$wf [expr {[dict get $o slew] * 1e9}] \
        [expr {[dict get $o load] * 1e12}] [dict get $o edge] [dict get $o q]]
}
append out [format "worst |error| of the models written over %d values: %.2f %% (bound %.0f %%: %s); arc-based tables everywhere: %.2f %%\n" \
    $npts [expr {100 * $worst_written}] [expr {100 * $ircap::receiver::offgrid_bound}] \
    [expr {$worst_written <= $ircap::receiver::offgrid_bound ? "met" : "MISSED"}] [expr {100 * $worst_all}]]
# the forms left out, one line each (scripts/not_met.tcl reads them)
set left [ircap::receiver::left_out_pins $forms]
set bound [format %g [expr {100 * $ircap::receiver::offgrid_bound}]]
proc pinname {p} {lassign [split $p /] c pn; return [short $c]/$pn}
set items [lmap {p e} [dict get $left pin] {string cat [pinname $p] " " [{*}$ferr $e]}]
append out "left out: pin-based receiver_capacitance (misses $bound %): [expr {[llength $items] ? [join $items {, }] : "none"}]\n"
set items [lmap {p e} [dict get $left both] {
    string cat [pinname $p] " pin-based " [{*}$ferr [dict get $e pin]] ", arc-based " [{*}$ferr [dict get $e arc]]
}]
append out "left out: every receiver form (both miss $bound %): [expr {[llength $items] ? [join $items {; }] : "none"}]\n"

partial $out
# -- OpenSTA
set sdir [file join $dir sta]
set nwarn 0
append out "\nOpenSTA ([lindex [split [exec sta -version] \n] 0]) read_liberty:\n"
foreach r [list $rs $ri] {
    lassign [ircap::tools::sta_read [dict get $r file] $sdir] log bad
    incr nwarn [llength $bad]
    set lines [lsearch -all -inline -not -regexp [split [string trim $log] \n] {^\s*$}]
    append out "  [file tail [dict get $r file]]: [llength $bad] warnings/errors; log: [expr {[llength $lines] ? [join $lines { / }] : "(empty)"}]\n"
}
append out "OpenSTA warnings over the libraries written: $nwarn\n"
# does the reader visit the groups?  An arc-based table of the wrong axes
# is warned about; a pin-based table with values that are not numbers?
set planted [plant_receiver_axis [dict get $rs file] [file join $sdir planted_axis_[file tail [dict get $rs file]]]]
lassign [ircap::tools::sta_read $planted $sdir] - pbad
append out "planted fault (one arc-based receiver_capacitance2_fall on a template of related_pin_transition): [llength $pbad] warning(s): [string map [list [file dirname $planted]/ {}] [string trim [lindex $pbad 0]]]\n"
set text [ircap::read_file [dict get $rs file]]
set n [regsub {(receiver_capacitance \(\) \{\s*receiver_capacitance1_rise \("ircap_rcv_[0-9]+"\) \{\s*index_1\("[^"]*"\);\s*values\()"[^"]*"} $text {\1"not, a, number"} text]
set planted [write_fault [file join $sdir planted_pin_[file tail [dict get $rs file]]] scripts/report_receiver.tcl \
    "$n pin-based receiver_capacitance1_rise with values \"not, a, number\"" $text]
lassign [ircap::tools::sta_read $planted $sdir] - pbad
append out "planted fault ($n pin-based receiver_capacitance1_rise with values \"not, a, number\"): [llength $pbad] warning(s): OpenSTA\n"
append out "[expr {[llength $pbad] ? "reads" : "skips"}] the pin-based receiver_capacitance group; the arc-based tables are what it takes\n"

partial $out
# -- the path: OpenSTA with the NLDM-only library and with the receiver
# library (the same but for what issue 16 adds), with its default delay
# calculator and with ccs_ceff (the receiver rxhys_1's CCS driver vectors,
# -ccs above), on max and min paths; three variants of the receiver
# library (its receiver tables x10; without its ranges; the drivers' A as
# the C1 a CCS receiver-model calculator would take); report_dcalc under
# ccs_ceff in processes of its own; ngspice, and the ngspice playback of
# the receiver model
set drivers [ircap::iocells::path_drivers]
set path [ircap::iocells::path]
set tr [dict get $ri timing]
set hio [dict get $ri handle]
# OpenSTA reads study libraries (ccs::write_study): char_timing's and
# char_receiver's libraries with rxhys_1's CCS driver vectors, which the
# libraries written leave out while lib/ircap/claims.tcl does
set study [list [dict get $tr arcs] $corner]
set rcv_file [dict get $ri file]
set nldm_file [dict get $tr libraries $corner file]
set nldm_lib [ircap::ccs::write_study [file join $sdir study_[file tail $nldm_file]] [ircap::liberty::read $nldm_file] \
    {*}$study study_[file rootname [file tail $nldm_file]]]
set rcv_lib [ircap::receiver::write_variant $hio [file join $sdir study_[file tail $rcv_file]] \
    study_[file rootname [file tail $rcv_file]] {} $study]
set t0 [clock milliseconds]
set pj [ircap::ngspice::run [ircap::timing::path_job $tr $path $drivers $corner]]
if {[dict get $pj status] ne "ok"} {error "report_receiver: path run failed: [dict get $pj message]"}
set ref [ircap::timing::path_collect $pj]
set slew [dict get $pj slew]
set load [dict get $pj load]
# the same library with every receiver capacitance ten times larger: does OpenSTA's answer move?
set scaled [dict map {k t} [dict get $ri tables] {
    foreach e {rise fall} {foreach q {c c1 c2} {dict set t $e $q [lmap row [dict get $t $e $q] {lmap x $row {expr {10 * $x}}}]}}
    set t
}]
set checks [ircap::receiver::form_checks [dict get $ri offgrid]]
ircap::receiver::add_models $hio $scaled $corner $checks
set x10 [ircap::receiver::write_variant $hio [file join $sdir x10_[file tail $rcv_file]] x10_[file rootname [file tail $rcv_file]] \
    {} $study]
ircap::receiver::add_models $hio [dict get $ri tables] $corner $checks
set cc ccs_ceff
set dm dmp_ceff_elmore
# prima (OpenSTA's other calculator of CCS vectors): for the x10 check only
set sta {}
foreach {tag lib calcs delays} [list nldm $nldm_lib [list $dm $cc] max rcv $rcv_lib [list $dm $cc] {max min} \
        rcv $rcv_lib prima max x10 $x10 [list $dm $cc prima] max] {
    foreach calc $calcs {
        foreach delay $delays {
            dict set sta $tag $calc $delay [ircap::receiver::sta_paths [list $lib] $path $drivers \
                [file join $sdir $tag] $delay $calc $slew $load]
        }
    }
}
# the C1 a CCS receiver-model calculator takes up to the receiver's delay
# threshold, at OpenSTA's own transition at A (NLDM-only library under
# ccs_ceff) and the pad load, written by ircap as A's capacitance
set slews [dict map {tb d} [dict get $sta nldm ccs_ceff max] {dict get $d slew_a}]
set c1lib [ircap::receiver::write_variant $hio [file join $sdir c1_[file tail $rcv_file]] c1_[file rootname [file tail $rcv_file]] \
    [ircap::receiver::c1_cells $hio [dict get $ri tables] $corner $drivers $slews $load] $study]
dict set sta c1 ccs_ceff max [ircap::receiver::sta_paths [list $c1lib] $path $drivers [file join $sdir c1] max ccs_ceff $slew $load]
# the receiver library without its capacitance ranges (receiver tables kept)
set nrlib [ircap::receiver::write_variant $hio [file join $sdir norange_[file tail $rcv_file]] norange_[file rootname [file tail $rcv_file]] \
    [ircap::receiver::no_range_cells $hio $drivers] $study]
dict set sta norange ccs_ceff max [ircap::receiver::sta_paths [list $nrlib] $path $drivers [file join $sdir norange] max ccs_ceff $slew $load]
# the NLDM capacitance of each driver's A as written, for the playback
set caps {}
foreach tb $drivers {
    set p [dict get [ircap::liberty::cell $hio $tb] pins A]
    dict set caps $tb [dict create rise [dict get $p rise_capacitance] fall [dict get $p fall_capacitance]]
}
set pb [ircap::receiver::playback $pj $ref [dict get $ri tables] $corner $caps]
set tpath [expr {([clock milliseconds] - $t0) / 1000.0}]

append out "\npath: pad input ([{*}$ns $slew] ns) -> rxhys_1 -> routed wire (SPEF) -> driver A (TE_B low) -> [format %.4g [expr {$load*1e12}]] pF pad load;\n"
append out "arrival at the driver input (the wire end) in OpenSTA against ngspice, error = (OpenSTA - ngspice) / ngspice.  Libraries:\n"
append out "NLDM = char_timing's (NLDM tables, one capacitance a pin); rcv = the same with the capacitance ranges and receiver\n"
append out "tables of issue 16; x10 = rcv with every receiver capacitance x10; C1 = NLDM with each driver's A at the C1 of its\n"
append out "arc-based tables (OpenSTA's transition at A, the pad load), no range.  Each is read as a study library: the same with\n"
append out "rxhys_1's CCS driver vectors, which every library ircap writes leaves out ([ircap::ccs::why]).\n"
append out "Calculators: default = $dm (OpenSTA's default, the NLDM tables), ccs = $cc (rxhys_1 from its output_current vectors);\n"
append out "max / min paths.\n"
append out [format "  %-7s %-4s %8s | %8s %7s | %8s %7s | %8s %7s | %8s %7s | %8s | %8s %7s | %8s %8s\n" driver edge ngspice \
    "NLDM def" error "NLDM ccs" error "rcv max" error "rcv min" error "x10 max" "C1 ccs" error "pad NLDM" "pad rcv"]
append out [format "  %-7s %-4s %8s | %8s %7s | %8s %7s | %8s %7s | %8s %7s | %8s | %8s %7s | %8s %8s\n" "" "" ns \
    "" "" "" "" "ccs, ns" "" "ccs, ns" "" "ccs, ns" "ccs, ns" "" "ccs" "ccs"]
set worst {}
foreach k {nldm_def nldm_ccs rcv_ccs_max rcv_ccs_min rcv_def_max rcv_def_min c1_ccs pad_nldm pad_rcv} {dict set worst $k 0.0}
set pitems {}
set moved 0.0; set norange 0.0; set inside 0; set width 0.0; set nccs 0; set nrun 0; set named {}; set nbad 0
foreach tb $drivers {
    foreach e {rise fall} {
        set x [dict get $ref $tb $e a delay]
        set z [dict get $ref $tb $e z delay]
        set a [dict create nldm_def [dict get $sta nldm $dm max $tb $e a] nldm_ccs [dict get $sta nldm $cc max $tb $e a] \
            rcv_ccs_max [dict get $sta rcv $cc max $tb $e a] rcv_ccs_min [dict get $sta rcv $cc min $tb $e a] \
            rcv_def_max [dict get $sta rcv $dm max $tb $e a] rcv_def_min [dict get $sta rcv $dm min $tb $e a] \
            c1_ccs [dict get $sta c1 $cc max $tb $e a]]
        set er [dict map {k v} $a {expr {$v / $x - 1}}]
        lappend pitems [list [list $tb $e] [dict get $a rcv_ccs_max] [dict get $a nldm_ccs] $x]
        dict set er pad_nldm [expr {[dict get $sta nldm $cc max $tb $e out] / $z - 1}]
        dict set er pad_rcv [expr {[dict get $sta rcv $cc max $tb $e out] / $z - 1}]
        dict for {k v} $er {dict set worst $k [expr {max([dict get $worst $k], abs($v))}]}
        foreach calc [list $dm $cc prima] {
            set moved [expr {max($moved, abs([dict get $sta x10 $calc max $tb $e a] - [dict get $sta rcv $calc max $tb $e a]))}]
        }
        set norange [expr {max($norange, abs([dict get $sta norange $cc max $tb $e a] - [dict get $a nldm_ccs]))}]
        set lo [dict get $a rcv_ccs_min]; set hi [dict get $a rcv_ccs_max]
        if {$lo <= $x && $x <= $hi} {incr inside}
        set width [expr {max($width, ($hi - $lo) / $x)}]
        append out [format "  %-7s %-4s %8s | %8s %7s | %8s %7s | %8s %7s | %8s %7s | %8s | %8s %7s | %8s %8s\n" [short $tb] $e [{*}$ns $x] \
            [{*}$ns [dict get $a nldm_def]] [{*}$pct [dict get $er nldm_def]] [{*}$ns [dict get $a nldm_ccs]] [{*}$pct [dict get $er nldm_ccs]] \
            [{*}$ns $hi] [{*}$pct [dict get $er rcv_ccs_max]] [{*}$ns $lo] [{*}$pct [dict get $er rcv_ccs_min]] \
            [{*}$ns [dict get $sta x10 $cc max $tb $e a]] [{*}$ns [dict get $a c1_ccs]] [{*}$pct [dict get $er c1_ccs]] \
            [{*}$pct [dict get $er pad_nldm]] [{*}$pct [dict get $er pad_rcv]]]
    }
    dict for {tag bycalc} $sta {
        dict for {calc bydelay} $bycalc {
            dict for {delay r} $bydelay {
                incr nbad [llength [dict get $r $tb bad]]
                if {$calc ne $cc} continue
                incr nrun
                if {"ircap_io__rxhys_1" in [dict get $r $tb ccs]} {incr nccs}
                lappend named {*}[dict get $r $tb ccs]
            }
        }
    }
}
set pw {apply {{k} {upvar worst w; format %.2f%% [expr {100 * [dict get $w $k]}]}}}
set ncase [expr {2 * [llength $drivers]}]
append out "$cc timed rxhys_1 from its CCS vectors in $nccs of $nrun runs (OpenSTA's ccs_dcalc debug line); cells it timed so: [lsort -unique $named]\n"
append out "(the drivers from their NLDM tables: the pad net has no parasitics); OpenSTA warnings and errors over the runs: $nbad\n"
append out "worst |error| at the driver input: $cc: NLDM [{*}$pw nldm_ccs], receiver library max [{*}$pw rcv_ccs_max], min [{*}$pw rcv_ccs_min],\n"
append out "  C1 [{*}$pw c1_ccs]; $dm: NLDM [{*}$pw nldm_def], receiver library max [{*}$pw rcv_def_max], min [{*}$pw rcv_def_min]; at the pad ($cc):\n"
append out "  NLDM [{*}$pw pad_nldm], receiver library [{*}$pw pad_rcv]\n"
append out [format "ngspice between the receiver library's min and max arrival (%s) in %d of %d cases; the bracket is at most %.2f %% wide\n" \
    $cc $inside $ncase [expr {100 * $width}]]
set uses [expr {$moved > 0.05e-12}]
# the range against the NLDM capacitance on every driver's A (rise, fall)
set around 0
foreach tb $drivers {
    set p [dict get [ircap::liberty::cell $hio $tb] pins A]
    foreach e {rise fall} {
        lassign [dict get $p ${e}_capacitance_range] lo hi
        if {$lo <= [dict get $p ${e}_capacitance] && [dict get $p ${e}_capacitance] <= $hi} {incr around}
    }
}
append out [format "With every receiver capacitance x10 the arrival moves by at most %.3g ps under $dm, $cc and prima, and without its\n" \
    [expr {$moved * 1e12}]]
append out [format "capacitance ranges (receiver tables kept) the receiver library's arrival is the NLDM library's within %.3g ps (%s):\n" \
    [expr {$norange * 1e12}] $cc]
append out "OpenSTA [lindex [split [exec sta -version] \n] 0] [expr {$uses ? "uses the receiver tables" : "reads the arc-based receiver tables but uses none of them"}], ccs_ceff included, and what it\n"
append out "takes of the receiver library is the capacitance range.  Its sources say why (read, not copied: CcsCeffDelayCalc.cc,\n"
append out "PrimaDelayCalc.cc, GraphDelayCalc.cc, TableModel.hh): ccs_ceff reduces the net to a pi model whose near capacitance holds\n"
append out "each load pin's capacitance as one constant (\"receiver cap assumed constant and included in c1\"); every calculator takes\n"
append out "a pin's capacitance from the pin (its rise/fall_capacitance, or its range: the max on max paths, the min on min paths);\n"
append out "the ReceiverModel that a timing group's receiver tables become holds them behind a setter and an axis check, with no\n"
append out "accessor a calculator could call.  The range holds the NLDM capacitance in $around of [expr {2 * [llength $drivers]}] cases (drivers' A, rise and fall):\n"
append out "on max paths the receiver library loads the wire with at least the NLDM capacitance, so its arrival is no earlier,\n"
append out "and where OpenSTA is already late it is further off.\n"
append out "report_net (tbuf_4's A, receiver library): [dict get $sta rcv $cc min [lindex $drivers 1] net]\n"
append out "C1: ircap's lookup written as the pin's capacitance (not OpenSTA reading the tables), what a calculator that took the\n"
append out "receiver model as Liberty defines it (C1 up to the receiver's delay threshold) would load the wire with.\n"
# -- report_dcalc under ccs_ceff: the smallest case, and the path
set kit_lib [ircap::kit::liberty_file sky130A $corner]
set pair [file join $sdir dcalc_pair.v]
ircap::write_atomic $pair [ircap::deck::fill [ircap::deck::template dcalc_pair.v] \
    [dict create MODULE dcalc_pair CELL sky130_fd_sc_hd__buf_1 IN A OUT X]]
set mod path_[regsub {^.*__} [lindex $drivers 1] ""]
set cases [list \
    "two sky130_fd_sc_hd__buf_1 in a row, the kit's own Liberty, no parasitics" \
        [dict create title "kit pair" libs [list $kit_lib] verilog $pair module dcalc_pair annotate "" from u2/A to u2/X] \
    "the path with tbuf_4, the receiver library, the wire's SPEF, after report_checks" \
        [dict create title "path, receiver library" libs [list $rcv_lib] verilog [file join $sdir rcv $mod.v] module $mod \
            annotate "read_spef [file join $sdir rcv $mod.spef]\nreport_checks -unconstrained" from tb/A to tb/Z]]
append out "report_dcalc, each in an OpenSTA process of its own (ircap never asks it under $cc; the ccs_dcalc debug output shows what\n"
append out "$cc computed):\n"
set ncrash 0
foreach {what design} $cases {
    set runs [ircap::receiver::dcalc_runs $design [list $cc $dm] [file join $sdir dcalc] [dict get $design module]]
    append out "  $what:\n"
    dict for {calc r} $runs {
        if {[dict get $r crashed] && $calc eq $cc} {incr ncrash}
        append out [format "    %-16s %s\n" $calc [expr {[dict get $r crashed] ? "crashes ([dict get $r line])" : "runs ([dict get $r line])"}]]
    }
}
if {$ncrash} {
    append out "What triggers it: report_dcalc itself under $cc, on every arc and library tried (the kit's own, with or without\n"
    append out "parasitics, before or after the delays are computed).  In the sources read (CcsCeffDelayCalc.cc of a later revision;\n"
    append out "3.1.0's binary has no symbols) its report ends by freeing the reduced parasitics through the calculator's parasitics\n"
    append out "pointer, which only its gate delay sets, while the delays are computed by per-thread copies of the calculator, not by\n"
    append out "the one report_dcalc asks: there the pointer was never set.\n"
}
append out "ngspice playback (lib/ircap/receiver_path.tcl): the receiver and the wire drive each driver's A modelled as the NLDM\n"
append out "capacitance or as the receiver model (C1/C2 of the arc-based tables at the transition ngspice shows at A and the pad load),\n"
append out "a capacitor whose value changes at the delay threshold, as Liberty defines the model:\n"
append out [format "  %-7s %-4s %10s | %10s %9s | %10s %9s   %s\n" driver edge "ngspice ns" "NLDM C" error "C1/C2" error "C1 / C2 fF"]
set wpn 0.0; set wpr 0.0
foreach tb $drivers {
    foreach e {rise fall} {
        set d [dict get $pb $tb $e]
        set x [dict get $d ref delay]
        set en [expr {[dict get $d nldm delay] / $x - 1}]; set er [expr {[dict get $d ccs delay] / $x - 1}]
        set wpn [expr {max($wpn, abs($en))}]; set wpr [expr {max($wpr, abs($er))}]
        append out [format "  %-7s %-4s %10s | %10s %9s | %10s %9s   %s / %s\n" [short $tb] $e [{*}$ns $x] \
            [{*}$ns [dict get $d nldm delay]] [{*}$pct $en] [{*}$ns [dict get $d ccs delay]] [{*}$pct $er] \
            [{*}$fF [dict get $d model c1]] [{*}$fF [dict get $d model c2]]]
    }
}
# the figure (issue 16): OpenSTA using the receiver models, within 3 % at
# the driver input and not worse than the NLDM-only library timed the same
# (the path check, lib/ircap/receiver_path.tcl)
set wr [dict get $worst rcv_ccs_max]; set wn [dict get $worst nldm_ccs]
set ok [expr {$uses && [dict get [ircap::receiver::path_check $pitems] ok]}]
set why [expr {$ok ? "met" : ($uses ? "MISSED" : "MISSED: OpenSTA [lindex [split [exec sta -version] \n] 0] uses no receiver table, x10 moves [format %.3g [expr {$moved * 1e12}]] ps")}]
append out [format "path at the driver input: OpenSTA %s with rxhys_1's CCS vectors, receiver library (max paths) %.2f %% against NLDM-only %.2f %% (%s: %.2f %%; min paths %.2f %%, ngspice inside min..max %d/%d), ngspice playback receiver model %.2f %% (NLDM C %.2f %%) (bound %g %%, not worse than NLDM: %s)\n" \
    $cc [expr {100 * $wr}] [expr {100 * $wn}] $dm [expr {100 * [dict get $worst nldm_def]}] [expr {100 * [dict get $worst rcv_ccs_min]}] \
    $inside $ncase [expr {100 * $wpr}] [expr {100 * $wpn}] [expr {100 * $ircap::receiver::path_bound}] $why]
partial $out
# -- SG13G2: the ranges against the kit's, every corner
set t0 [clock milliseconds]
set_kit ihp-sg13g2
set ihp {sg13g2_ebufn_2 sg13g2_mux2_1 sg13g2_a21o_1 sg13g2_xor2_1 sg13g2_sdfrbpq_1 sg13g2_buf_8}
foreach c $ihp {define_cell -name $c -liberty kit}
set_kit sky130A
set nhd 0
foreach c [ircap::kit::corners sky130A] {
    if {[regexp {_capacitance_range} [ircap::read_file [ircap::kit::liberty_file sky130A $c]]]} {incr nhd}
}
append out "\ncapacitance ranges against the kit's own: sky130_fd_sc_hd gives rise/fall_capacitance_range in $nhd of its\n"
append out "[llength [ircap::kit::corners sky130A]] corner libraries used here; IHP sg13g2_stdcell gives them in every one.  SG13G2 cells of the same kinds\n"
append out "as the shipped ones, plain netlists (the kit ships no layouts), grid the first, middle and last point of each axis of the\n"
append out "kit's delay-table index (3 x 3); error = (ircap - kit) / kit:\n"
append out [format "  %-6s %5s %9s %9s %9s %9s\n" corner pins "min med" "min worst" "max med" "max worst"]
set_kit ihp-sg13g2
set allerr {}
foreach c [ircap::kit::corners ihp-sg13g2] {
    # a 3 x 3 grid of the kit's index: its first, middle and last point of
    # each axis (the full 7 x 7 on the PSP models of three corners would
    # take hours on 2 workers)
    set g {}
    foreach idx [ircap::pincap::table_index [lindex $ihp 0] $c] {
        lappend g [list [lindex $idx 0] [lindex $idx [expr {[llength $idx] / 2}]] [lindex $idx end]]
    }
    set rows [char_pincap -cells $ihp -corners $c -netlists plain -grid $g -jobs $jobs -csv [ircap::build_dir receiver ihp_$c.csv]]
    set kl [ircap::kit::liberty ihp-sg13g2 $c]
    set emin {}; set emax {}
    dict for {k t} [ircap::receiver::tables $rows] {
        lassign $k - cell pin
        set kp [dict get [ircap::liberty::cell $kl $cell] pins $pin]
        foreach e {rise fall} {
            if {![dict exists $kp ${e}_capacitance_range]} continue
            lassign [dict get $kp ${e}_capacitance_range] kmin kmax
            lassign [dict get $t range $e] mn mx
            lappend emin [expr {$mn / $kmin - 1}]
            lappend emax [expr {$mx / $kmax - 1}]
        }
    }
    set am [lmap x $emin {expr {abs($x)}}]; set ax [lmap x $emax {expr {abs($x)}}]
    lappend allerr {*}$am {*}$ax
    append out [format "  %-6s %5d %8.1f%% %8.1f%% %8.1f%% %8.1f%%\n" $c [expr {[llength $emin] / 2}] \
        [expr {100 * [ircap::median $am]}] [expr {100 * [tcl::mathfunc::max {*}$am]}] \
        [expr {100 * [ircap::median $ax]}] [expr {100 * [tcl::mathfunc::max {*}$ax]}]]
}
set_kit sky130A
append out [format "sg13g2 ranges against the kit, every corner, min and max: median |error| %.1f %%, worst %.1f %% (%d values)\n" \
    [expr {100 * [ircap::median $allerr]}] [expr {100 * [tcl::mathfunc::max {*}$allerr]}] [llength $allerr]]
set tihp [expr {([clock milliseconds] - $t0) / 1000.0}]

set ttot [expr {([clock milliseconds] - $tall) / 1000.0}]
append out [format "\nruntime (wall, %d workers): characterisation with the off-grid check %.1f s, path + OpenSTA + playback %.1f s, sg13g2 %.1f s, total %.1f s\n" \
    $jobs $tchar $tpath $tihp $ttot]
puts $out
if {$opt(-out) ne ""} {ircap::write_atomic $opt(-out) $out}
