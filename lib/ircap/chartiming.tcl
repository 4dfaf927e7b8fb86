# chartiming.tcl -- the char_timing command: the drive probe of every cell
# and corner, the grid jobs on the probe-sized indices, their samples into
# arcs with full tables, the input capacitances, and the libraries written
# (nldm.tcl); the refinement and the off-grid check are offgrid.tcl's.
# The arcs, fixtures, decks and measurements are timing.tcl's.

ircap::define_cmd_args char_timing {-cells list [-corners {tt ...}] [-netlist extracted|plain]
    [-slew_points n] [-load_points n] [-jobs n] [-liberty_dir dir] [-pincap rows|auto] [-ccs] [-pad_cmax C]
    [-refine n] [-side_inputs first|mean|worst]}
proc ircap::char_timing {args} {
    parse_key_args char_timing args k {-cells -corners -netlist -slew_points -load_points -jobs -liberty_dir -pincap -pad_cmax -refine
        -side_inputs} \
        f {-ccs} -required {-cells} -defaults [dict create -corners [kit::current_corner] -netlist extracted \
        -slew_points $timing::points -load_points $timing::points -jobs [ngspice::cores] \
        -liberty_dir [build_dir timing] -pincap auto -pad_cmax "" -refine "" -side_inputs $timing::side_inputs]
    check_argc char_timing $args 0
    set o [array get k]
    check_oneof char_timing -side_inputs [dict get $o -side_inputs] $timing::side_rules
    # every job of the command (grid, probe, refinement, off-grid check)
    # takes its fixtures' states and their reduction from this rule
    set saved $timing::side_inputs
    set timing::side_inputs [dict get $o -side_inputs]
    try {
        return [run_char_timing $o $f(-ccs)]
    } finally {
        set timing::side_inputs $saved
    }
}

# char_timing's work, its options checked by it: {-option value ...} and
# ccs (the -ccs flag).
proc ircap::run_char_timing {o ccs} {
    set pad_cmax [dict get $o -pad_cmax]
    if {$pad_cmax ne ""} {set pad_cmax [check_quantity char_timing -pad_cmax $pad_cmax capacitance]}
    set refine [dict get $o -refine]
    if {$refine ne ""} {
        check_integer char_timing -refine $refine 0
        # the output current vectors are taken on the first grid only
        if {$ccs} {fail char_timing "-refine and -ccs together: the CCS vectors would miss the refined points"}
    }
    foreach key {-cells -corners} {check_unique char_timing $key [check_nonempty char_timing $key [dict get $o $key]]}
    check_integer char_timing -jobs [dict get $o -jobs] 1
    check_output_dir char_timing -liberty_dir [dict get $o -liberty_dir]
    check_oneof char_timing -netlist [dict get $o -netlist] {plain extracted}
    foreach key {-slew_points -load_points} {check_integer char_timing $key [dict get $o $key] 2}
    set cells [dict get $o -cells]
    set corners [dict get $o -corners]
    set view [dict get $o -netlist]
    set jobs [dict get $o -jobs]
    set t0 [clock milliseconds]
    # plan first: unknown cells and corners fail before anything runs
    foreach c $cells {
        set cd [cell::get $c]
        timing::header_of $cd
        foreach corner $corners {kit::corner_info [dict get $cd kit] $corner}
        # a cell with nothing to time, named here: the drive probe would
        # plan a deck of no cell (it times each cell's combinational arcs)
        set outs [cell::outputs $cd]
        set pins [join [lmap {p d} [dict get $cd pins] {string cat "$p " [dict get $d direction]}] {, }]
        if {![llength $outs]} {fail char_timing "cell '$c' has no output pin (pins: $pins): it has no arc to time"}
        if {"comb" ni [lmap a [timing::cell_arcs $c] {dict get $a kind}]} {
            fail char_timing "cell '$c' has no combinational arc: no input is in the function of its outputs ([join $outs {, }])"
        }
    }
    set drive [timing::drives $cells $corners $view $jobs]
    lassign [timing::grid_jobs $cells $drive $view [dict get $o -slew_points] [dict get $o -load_points] \
        $ccs $pad_cmax] cjobs ixs
    set done [ngspice::run_all $cjobs -jobs $jobs -label char_timing]
    set store [timing::grid_store $done]
    set arcs [timing::grid_arcs $store $ixs]
    if {$ccs} {set arcs [ccs::attach $arcs $done]}
    set r [dict create arcs $arcs drive $drive indices $ixs netlist $view jobs $jobs store $store left_out {} \
        run_seconds [lmap j $done {list [dict get $j id] [dict get $j seconds]}]]
    if {$refine ne ""} {
        set t1 [clock milliseconds]
        set r [timing::refine $r $refine]
        dict set r offgrid seconds [expr {([clock milliseconds] - $t1) / 1000.0}]
        # the tables the check finds beyond the bound stay out of the Liberty
        dict set r left_out [timing::leave_out [dict get $r offgrid rows]]
    }
    # the input capacitance at the first index's middle, refined or not
    if {[dict get $o -pincap] eq "auto"} {
        set rows [timing::input_caps $cells $corners $view $ixs $jobs]
    } else {
        set rows [dict get $o -pincap]
    }
    set pincap [timing::pin_caps $rows]
    set libs [timing::write_libraries $cells $corners [dict get $r arcs] $pincap [dict get $r indices] \
        [dict get $o -liberty_dir] [dict get $r left_out]]
    dict set r libraries $libs
    dict set r pincap $pincap
    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [dict remove $r store]
}

# The drive of every cell at every corner from one probe run per corner:
# {corner {cell drive}}.
proc ircap::timing::drives {cells corners view jobs} {
    set pj [lmap corner $corners {probe $cells $corner $view}]
    set pj [ircap::ngspice::run_all $pj -jobs $jobs -label "char_timing probe"]
    set drive {}
    foreach corner $corners j $pj {dict set drive $corner [probe_result $j]}
    return $drive
}

# The grid jobs of every cell and corner (n1 x n2 points each) and their
# indices: {jobs {corner {cell index}}}.  ccs: with the output currents;
# pad_cmax: the last load of a pad driver's index (nldm.tcl indices).
proc ircap::timing::grid_jobs {cells drive view n1 n2 {ccs 0} {pad_cmax ""}} {
    set jobs {}
    set ixs {}
    dict for {corner dc} $drive {
        foreach c $cells {
            set ix [indices $c [dict get $dc $c] $n1 $n2 $pad_cmax]
            dict set ixs $corner $c $ix
            set pts {}
            set i 0
            foreach s [dict get $ix index_1] {
                set j 0
                foreach l [dict get $ix index_2] {lappend pts [list [list $i $j] $s $l]; incr j}
                incr i
            }
            lappend jobs [cell_job $c $corner $view [dict get $dc $c] $pts \
                grid-${n1}x$n2[expr {$ccs ? "-ccs" : ""}][expr {$pad_cmax ne "" ? "-pad$pad_cmax" : ""}] [dict create ccs $ccs]]
        }
    }
    return [list $jobs $ixs]
}

# The samples, senses and errors of finished grid jobs added to a store:
# {{corner cell} {samples S senses N errors E}}.
proc ircap::timing::grid_store {done {store {}}} {
    foreach j $done {
        set key [list [dict get $j corner] [lindex [dict get $j id] 0]]
        lassign [collect $j] samples senses errors
        foreach k {samples senses errors} v [list $samples $senses $errors] {
            dict set store $key $k [concat [expr {[dict exists $store $key $k] ? [dict get $store $key $k] : {}}] $v]
        }
    }
    return $store
}

# The arcs of a store's cells on their indices, tables full; an arc with
# a failed point is an error and no library is written.
proc ircap::timing::grid_arcs {store ixs} {
    set arcs {}
    dict for {key d} $store {
        lassign $key corner cell
        set ix [dict get $ixs $corner $cell]
        lappend arcs {*}[assemble $cell $corner $ix [retag [dict get $d samples] $ix] \
            [dict get $d senses] [dict get $d errors]]
    }
    set bad {}
    foreach a $arcs {
        if {[llength [dict get $a missing]] || [dict get $a sense] eq ""} {
            set e [lindex [dict get $a errors] 0]
            set why [expr {$e ne "" ? [dict get $e message] : "no sample"}]
            lappend bad "[dict get $a cell] [dict get $a pin]->[dict get $a out] [dict get $a type] ([dict get $a corner]): [llength [dict get $a missing]] points failed; first: $why"
        }
    }
    ircap::results::note char_timing [expr {[llength $arcs] - [llength $bad]}] [llength $bad] [lindex $bad 0]
    if {[llength $bad]} {ircap::fail char_timing "[llength $bad] arcs have failed points, no library written:
[join $bad 
]"}
    return $arcs
}

# Input capacitance: the transient method on the same netlists, one run
# per corner: input transition at the middle of the index, load at the
# middle of the load index of the cell with the smallest range (an on-chip
# load; the inputs drive internal stages, so it barely matters).
proc ircap::timing::input_caps {cells corners view ixs jobs} {
    set rows {}
    foreach corner $corners {
        set best ""
        foreach c $cells {
            set ix [dict get $ixs $corner $c]
            if {$best eq "" || [dict get $ix cmax] < [dict get $best cmax]} {set best $ix}
        }
        set s [lindex [dict get $best index_1] [expr {[llength [dict get $best index_1]] / 2}]]
        set l [lindex [dict get $best index_2] [expr {[llength [dict get $best index_2]] / 2}]]
        lappend rows {*}[ircap::char_pincap -cells $cells -corners $corner -netlists $view -method tran \
            -slew $s -load $l -states all -jobs $jobs -csv [ircap::build_dir timing pincap_$corner.csv]]
    }
    return $rows
}
