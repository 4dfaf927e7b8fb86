# rgrid.tcl -- the grid method of char_pincap: a pin's capacitance over
# input transition x output load, each edge from the .op state, with the
# receiver segments of Liberty's CCS receiver model (receiver.tcl makes
# the tables and the Liberty groups from the rows).
#
# One job per cell, corner, netlist and input transition (the time step
# follows the ramp, so fast and slow ramps never share a transient); its
# fixtures are every pin, sensitising state and load, once rising and once
# falling.  Each fixture's ramp starts from the .op state: nothing waits
# for the cell to settle after the other edge, so a 10 ns pad edge at the
# largest load costs nothing.  Three windows are integrated per fixture:
#   ramp -- the whole input ramp (0 to 100 %): rise/fall_capacitance, as
#           the transient method's ramp window (tran.tcl);
#   c1   -- near slew threshold to delay threshold (input_threshold_pct);
#   c2   -- delay threshold to far slew threshold,
# each charge divided by the input's voltage step over its window.  The
# source is an ideal ramp, so every threshold time is exact.

namespace eval ircap::rgrid {}

# The grid of a cell at a corner: {slews loads}, each from -slews/-loads
# when given, else the reference Liberty's first delay table's index
# (pincap::conditions reads the same table).
proc ircap::rgrid::grid {cellname corner opts} {
    set index [ircap::pincap::table_index $cellname $corner]
    set out {}
    foreach key {-slews -loads} list $index {
        if {[dict exists $opts $key] && [dict get $opts $key] ne ""} {set list [dict get $opts $key]}
        if {![llength $list]} {
            ircap::fail char_pincap "cell '$cellname': no delay table to take the grid from; give $key"
        }
        lappend out $list
    }
    return $out
}

# char_pincap's -grid: "index" (each cell's own delay-table index) or
# {slews loads} as a user types them (20p, 1fF, ...).  Returns the options
# with -slews and -loads in SI ("" for the index).  The grid method is a
# transient with the outputs loaded: -method ac and -output held are refused.
proc ircap::rgrid::check_grid {o} {
    set g [dict get $o -grid]
    if {[dict get $o -method] ne "tran"} {ircap::fail char_pincap "-grid needs -method tran, not '[dict get $o -method]'"}
    if {[dict get $o -output] ne "switching"} {ircap::fail char_pincap "-grid loads the outputs: -output must be switching"}
    if {$g eq "index"} {return [dict merge $o {-slews {} -loads {}}]}
    lassign [grid_lists char_pincap $g "'index'"] slews loads
    return [dict merge $o [dict create -slews $slews -loads $loads]]
}

# A -grid {slews loads} as a user types it -> {slews loads} in SI, each
# sorted and every value in the sane range of its kind; words: the other
# forms the command takes, for the message when g is not two lists
# (char_pincap and char_receiver both take it).
proc ircap::rgrid::grid_lists {cmd g words} {
    if {[catch {llength $g} n] || $n != 2} {
        ircap::fail $cmd "-grid '$g' is neither $words nor {slews loads}"
    }
    set out {}
    foreach key {-slews -loads} list $g kind {transition capacitance} {
        ircap::check_nonempty $cmd "-grid $key" $list
        lappend out [lsort -real [lmap x $list {ircap::check_quantity $cmd "-grid $key" $x $kind}]]
    }
    return $out
}

# Every job of a cell, corner and netlist: one per input transition.
proc ircap::rgrid::plans {cellname corner view opts} {
    lassign [grid $cellname $corner $opts] slews loads
    set jobs {}
    foreach s $slews {
        lappend jobs [plan $cellname $corner $view [dict merge $opts [list -slew $s -loads $loads]]]
    }
    return $jobs
}

# Threshold times of a ramp from t1 of length tramp, for an edge: near
# slew threshold, delay threshold, far slew threshold (fractions th from
# timing::thresholds).  Returns {ta tb tc va vb vc} (volts as fractions).
proc ircap::rgrid::segment_times {edge t1 tramp th} {
    if {$edge eq "rise"} {
        set v [list [dict get $th lo_rise] [dict get $th in_rise] [dict get $th hi_rise]]
        set t [lmap x $v {expr {$t1 + $x * $tramp}}]
    } else {
        set v [list [dict get $th hi_fall] [dict get $th in_fall] [dict get $th lo_fall]]
        set t [lmap x $v {expr {$t1 + (1.0 - $x) * $tramp}}]
    }
    return [concat $t $v]
}

proc ircap::rgrid::plan {cellname corner view opts} {
    lassign [ircap::pincap::setup $cellname $corner $view $opts] c kit info netfile ports pins
    set slew [dict get $opts -slew]
    set loads [dict get $opts -loads]
    set ref [ircap::pincap::reference_liberty $c $corner]
    set hd [ircap::liberty::header [expr {$ref ne "" ? $ref : [ircap::kit::liberty $kit $corner]}]]
    set th [ircap::timing::thresholds $hd]
    set vdd [dict get $info vdd]
    # the ramp starts soon after 0: the .op state needs no settling (as
    # char_timing's t1), and a fixed time step before the ramp would cost
    # as much as the ramp itself at the fast transitions (2 ns of settling
    # moved no value of mux2i_1 by 0.001 fF, in a run not reproduced by a
    # committed command)
    set t1 $ircap::timing::t1
    set ramps [dict create rise [ircap::tran::full_ramp $slew $hd rise] fall [ircap::tran::full_ramp $slew $hd fall]]
    set fixtures {}
    set meta {}
    set expect {}
    set i 0
    foreach pin $pins {
        foreach s [ircap::pincap::states_for $cellname $pin $opts] {
            set st [dict get $s state]
            foreach load $loads {
                set id g[incr i]
                foreach edge {rise fall} v0 [list 0 $vdd] v1 [list $vdd 0] {
                    set fid ${id}[string index $edge 0]
                    set tr [dict get $ramps $edge]
                    lassign [segment_times $edge $t1 $tr $th] ta tb tc
                    set outs [lmap p $ports {
                        if {![dict exists $c pins $p] || [dict get $c pins $p direction] ni {output inout}} continue
                        ircap::deck::fill [ircap::deck::template load_cap.sp] [dict create ID $fid OUT $p LOAD [sp $load]]
                    }]
                    lappend fixtures [dict create ID $fid PIN $pin EDGE $edge STATE [ircap::cell::state_text $st] \
                        SLEW [sp $slew] TRAMP [sp $tr] LOAD [sp $load] V0 $v0 V1 $v1 \
                        T1 [sp $t1] T2 [sp [expr {$t1 + $tr}]] TA [sp $ta] TB [sp $tb] TC [sp $tc] \
                        CONNECT [join [ircap::pincap::connect $c $ports $fid $pin $st]] \
                        SUBCKT [dict get $c subckt] OUTPUTS [join $outs \n]]
                    lappend expect ${fid}_q ${fid}_q1 ${fid}_q2
                }
                dict set meta $id [dict create pin $pin state [ircap::cell::state_text $st] kind [dict get $s kind] \
                    rank [dict get $s rank] load $load]
            }
        }
    }
    set tslow [expr {max([dict get $ramps rise], [dict get $ramps fall])}]
    set tfast [expr {min([dict get $ramps rise], [dict get $ramps fall])}]
    set step [expr {min($tfast / 20.0, 10e-12)}]
    set deckname [dict get $c name].sp
    set local [ircap::netlist::local_name $netfile $deckname]
    set text [ircap::deck::fill [ircap::deck::template pincap_grid.sp] [dict create \
        CELL [dict get $c name] NETLIST_KIND $view KIT $kit CORNER $corner VDD $vdd TEMP [dict get $info temp] \
        SLEW [sp $slew] TRAMP_RISE [sp [dict get $ramps rise]] TRAMP_FALL [sp [dict get $ramps fall]] \
        LOADS [join [lmap l $loads {sp $l}] {, }] DECK $deckname \
        MODELS [ircap::kit::model_lines $info] NETLIST_FILE $local \
        FIXTURES [ircap::deck::fill_each pincap_grid_fixture.sp $fixtures] \
        TSTEP [sp $step] TSTOP [sp [expr {$t1 + $tslow + 2 * $step}]] TMAX [sp $step]]]
    # one folder per input transition and load list
    set tag [format "grid-s%.4gps-%dL%08x" [expr {$slew / 1e-12}] [llength $loads] [zlib crc32 [join $loads ,]]]
    set dir [ircap::build_dir runs $kit $corner $view $tag [dict get $c name][ircap::pincap::part_tag $opts]]
    file mkdir $dir
    file copy -force $netfile [file join $dir $local]
    return [dict create id "[dict get $c name] $corner $view [ircap::eng $slew s]" name $deckname dir $dir \
        text $text info $info expect $expect meta $meta cell [dict get $c name] \
        corner $corner netlist $view kit $kit vdd $vdd th $th ramps $ramps t1 $t1 \
        cond [dict create slew $slew load ""] opts $opts]
}

proc ircap::rgrid::sp {x} {return [format %.6g $x]}

# Rows of a finished job: one per pin, state and load, with both edges'
# C, C1, C2 (rise_capacitance = rise_ramp, as tran.tcl's ramp window).
proc ircap::rgrid::collect {job} {
    set rows {}
    lassign [lmap k {vdd values errors th} {dict get $job $k}] vdd values errors th
    set slew [dict get $job cond slew]
    dict for {id m} [dict get $job meta] {
        set r [dict create cell [dict get $job cell] pin [dict get $m pin] kit [dict get $job kit] \
            corner [dict get $job corner] netlist [dict get $job netlist] method grid \
            state [dict get $m state] rank [dict get $m rank] sense_kind [dict get $m kind] output_mode switching \
            slew $slew load [dict get $m load] window ramp bias ""]
        set bad {}
        foreach e {r f} {
            foreach k {q q1 q2} {
                if {[dict exists $errors $id${e}_$k]} {lappend bad [dict get $errors $id${e}_$k]}
            }
        }
        if {[llength $bad]} {
            lappend rows [dict merge $r [list status error message "pin [dict get $m pin]: [lindex $bad 0] (log: [dict get $job log])"]]
            continue
        }
        set why ""
        foreach edge {rise fall} e {r f} {
            lassign [segment_times $edge 0 1 $th] - - - va vb vc
            set v0 [expr {$edge eq "rise" ? 0.0 : 1.0}]
            foreach k {q q1 q2} col [list ${edge}_ramp ${edge}_c1 ${edge}_c2] dv [list [expr {1.0 - 2 * $v0}] [expr {$vb - $va}] [expr {$vc - $vb}]] {
                # the source delivers charge into the pin while the input
                # rises (negative current through it) and takes it back while
                # it falls
                set cv [expr {-[dict get $values $id${e}_$k] / ($dv * $vdd)}]
                if {$why eq ""} {set why [sane $k "$col at [ircap::eng [dict get $m load] F]" $cv]}
                dict set r $col $cv
            }
        }
        if {$why ne ""} {
            set r [dict remove $r {*}[lsearch -all -inline -regexp [dict keys $r] {_(ramp|c1|c2)$}]]
            lappend rows [dict merge $r [list status error message "pin [dict get $m pin]: $why (log: [dict get $job log])"]]
            continue
        }
        dict set r rise_capacitance [dict get $r rise_ramp]
        dict set r fall_capacitance [dict get $r fall_ramp]
        dict set r status ok
        dict set r message ""
        lappend rows $r
    }
    return $rows
}

# A value no window can have: C over the whole ramp is a pin's
# capacitance (pincap::insane).  A receiver segment may be negative: a
# cell that feeds its output back to its input (a keeper, a level
# restorer) drives its own input past the delay threshold, and the source
# takes charge back over C2 (lrbuf_1: C2 about -1.9 fF at 1.5 ns, while
# C over the ramp is +2.2 fF); it is refused only when not finite or
# beyond the sane magnitude.  Returns "" or why not.
proc ircap::rgrid::sane {window what v} {
    if {$window eq "q"} {return [ircap::pincap::insane $what $v]}
    if {![ircap::is_finite $v]} {return "$what is not a finite number ($v)"}
    set hi [ircap::findings::tol cap_max]
    if {abs($v) > $hi} {return "capacitance [ircap::eng $v F] ($what) beyond the sane magnitude [ircap::eng $hi F] for a pin"}
    return ""
}
