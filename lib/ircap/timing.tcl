# timing.tcl -- char_timing: the timing arcs of a cell from its functions,
# their fixtures, the decks that measure them, the measured delays,
# transitions and senses; the drive probe that sizes everything is in
# probe.tcl, the tables and the Liberty they make in nldm.tcl, the timed path in
# path.tcl (wire.tcl), the model playback in playback.tcl.
#
# As in tran.tcl: a deck is planned from templates/timing_*.sp, run by
# ircap::ngspice::run_all (one ngspice per cell and corner, every point of
# the cell in one .control loop), and collected.  A point whose run or
# measurement fails is an error for that point; no table is ever filled
# with a default.  Conventions are in docs/TIMING.md.

namespace eval ircap::timing {
    # Tri-state conventions: the disable is measured with the output pulled
    # by pull_k x the driver's resistance to the opposite rail, from the
    # input threshold to the output threshold (a 10 %-of-swing criterion
    # put the delay through zero at slow inputs in a run not reproduced by
    # a committed command); the enable starts from a bleeder of bleed_k x
    # the driver's resistance holding the opposite rail.
    variable pull_k 10.0
    variable bleed_k 100.0
    # Time step: at most the fastest expected output 20-80 % edge / tdiv.
    # Against 50 steps per edge, 25 moves no value of rxhys_1's and
    # tbuf_4's arcs at 3x3 points by more than 0.24 %
    # (reports/arc_tolerance.txt, "half the time step": bin/ircap run
    # scripts/report_arc_tolerance.tcl); on tbuf_4's 7x7 tables by no more
    # than 0.4 %, and 10 steps moved them by 1.7 % (not reproduced by a
    # committed command).
    variable tdiv 25.0
    variable t1 0.1e-9        ;# first edge: the .op state needs no settling
    # The probe: two loads at one fast input transition.
    variable probe_slew 20e-12
    variable probe_loads {5e-15 50e-15}
    # The side inputs of an arc with no `when`: which of the states that
    # sensitise it gives the table (side_reduce): the first of each sense,
    # the mean over them, or the worst (largest) value of each point
    # (char_timing -side_inputs; docs/TIMING.md).
    variable side_rules {first mean worst}
    variable side_inputs first
}

proc ircap::timing::sp {x} {return [format %.6g $x]}

# Header thresholds as fractions: in_rise in_fall out_rise out_fall
# lo_rise hi_rise lo_fall hi_fall derate.
proc ircap::timing::thresholds {hd} {
    set t {}
    foreach {k a} {in_rise input_threshold_pct_rise in_fall input_threshold_pct_fall
            out_rise output_threshold_pct_rise out_fall output_threshold_pct_fall
            lo_rise slew_lower_threshold_pct_rise hi_rise slew_upper_threshold_pct_rise
            lo_fall slew_lower_threshold_pct_fall hi_fall slew_upper_threshold_pct_fall} {
        dict set t $k [expr {[dict get $hd $a] / 100.0}]
    }
    dict set t derate [dict get $hd slew_derate_from_library]
    return $t
}

# The output levels a deck measures (fractions of VDD, unique) and, for
# each threshold role, the index of its level.  extra: more levels after
# the header's own (the audit measures candidate thresholds in the same
# run, arcfind.tcl); the header's levels keep their indices.
proc ircap::timing::levels {th {extra {}}} {
    set lv {}
    foreach k {out_rise out_fall lo_rise hi_rise lo_fall hi_fall} {
        set v [format %.6g [dict get $th $k]]
        if {$v ni $lv} {lappend lv $v}
    }
    foreach v $extra {
        set v [format %.6g $v]
        if {$v ni $lv} {lappend lv $v}
    }
    return [list $lv [level_index $lv $th]]
}

# For each threshold role of th, the index of its level in a deck's levels.
proc ircap::timing::level_index {lv th} {
    set idx {}
    foreach k {out_rise out_fall lo_rise hi_rise lo_fall hi_fall} {
        set i [lsearch -exact $lv [format %.6g [dict get $th $k]]]
        if {$i < 0} {ircap::fail timing "threshold $k = [dict get $th $k] is not a level the deck measured ($lv)"}
        dict set idx $k $i
    }
    return $idx
}

# The header a cell's tables are measured against: its own Liberty's.
proc ircap::timing::header_of {c} {
    if {[dict get $c liberty] eq ""} {
        ircap::fail char_timing "cell '[dict get $c name]' has no Liberty (define_cell -liberty): its pins and functions are needed"
    }
    return [ircap::liberty::header [ircap::cell::liberty_handle [dict get $c liberty]]]
}

# ---------------------------------------------------------------- arcs

# The timing arcs of a cell from its functions: for every output with a
# function, each input of the function is a combinational arc (with every
# state of the other inputs that sensitises it, and the sense the function
# gives in each: a mux's select is positive in one and negative in
# another) and each input of three_state an enable and a disable arc
# (measured in every state of the data inputs).
# Returns {out pin kind comb|tristate states {state ...} senses {s ...}
# driven {v ...}}.
proc ircap::timing::cell_arcs {name} {
    set c [ircap::cell::get $name]
    set arcs {}
    dict for {o d} [dict get $c pins] {
        if {[dict get $d direction] ni {output inout} || ![dict exists $d function]} continue
        set fn [dict get $d function]
        set ts [expr {[dict exists $d three_state] ? [dict get $d three_state] : ""}]
        # a bidirectional pad is an input of the other outputs' functions
        # (pad -> p2c), measured with its driver off (cell::sensitise)
        set ins [ircap::cell::measured_pins $c]
        foreach p $ins {
            if {$p eq $o} continue
            set in_fn [expr {$p in [ircap::cell::support $fn]}]
            set in_ts [expr {$ts ne "" && $p in [ircap::cell::support $ts]}]
            if {!$in_fn && !$in_ts} continue
            set states [lmap s [ircap::cell::sensitise $name $p] {
                if {$o ni [dict get $s outputs]} continue
                dict get $s state
            }]
            if {![llength $states]} {
                ircap::fail char_timing "cell '$name': no state lets $p switch $o"
            }
            if {$in_ts} {
                # each data state: the driven level the output takes when enabled
                set driven {}
                foreach st $states {
                    set a $st
                    dict set a $p 0
                    foreach v [ircap::cell::support $fn] {if {![dict exists $a $v]} {dict set a $v 0}}
                    lappend driven [ircap::cell::eval_fn $fn $a]
                }
                lappend arcs [dict create out $o pin $p kind tristate states $states driven $driven three_state $ts]
            } else {
                set senses [lmap st $states {function_sense $fn $p $st}]
                lappend arcs [dict create out $o pin $p kind comb states $states senses $senses]
            }
        }
    }
    return $arcs
}

# The sense the function gives an input in a state of the others:
# positive_unate where the output follows it, negative_unate where it
# goes against it.
proc ircap::timing::function_sense {fn p st} {
    set a $st
    foreach v [ircap::cell::support $fn] {if {![dict exists $a $v]} {dict set a $v 0}}
    dict set a $p 0; set y0 [ircap::cell::eval_fn $fn $a]
    dict set a $p 1; set y1 [ircap::cell::eval_fn $fn $a]
    return [expr {$y1 > $y0 ? "positive_unate" : "negative_unate"}]
}

# The states of a combinational arc its fixtures measure under a side
# rule: the first of each sense (first), or every one (mean, worst).
# Returns {state sense ...}.
proc ircap::timing::side_states {a rule} {
    set out {}
    set seen {}
    foreach st [dict get $a states] sn [dict get $a senses] {
        if {$rule eq "first" && $sn in $seen} continue
        lappend seen $sn
        lappend out $st $sn
    }
    return $out
}

# Fixtures of a cell: comb -> one a measured state (side_states: the
# input rises then falls); tristate ->
# per data state an enable fixture (input goes from disabling to enabling
# level and back, a bleeder holds the output at the opposite rail before)
# and a disable fixture (enabling -> disabling -> enabling, output pulled
# to the opposite rail by a resistor).
proc ircap::timing::fixtures {name prefix {rule ""}} {
    variable side_inputs
    if {$rule eq ""} {set rule $side_inputs}
    set out {}
    set i 0
    foreach a [cell_arcs $name] {
        set p [dict get $a pin]
        if {[dict get $a kind] eq "comb"} {
            foreach {st sn} [side_states $a $rule] {
                lappend out [dict create id $prefix[incr i] cell $name kind comb pin $p out [dict get $a out] \
                    state $st sense $sn v_start 0 pull ""]
            }
            continue
        }
        foreach st [dict get $a states] drv [dict get $a driven] {
            # the level of p that disables: where three_state is true
            set a0 $st; dict set a0 $p 0
            foreach v [ircap::cell::support [dict get $a three_state]] {if {![dict exists $a0 $v]} {dict set a0 $v 0}}
            set a1 $st; dict set a1 $p 1
            foreach v [ircap::cell::support [dict get $a three_state]] {if {![dict exists $a1 $v]} {dict set a1 $v 0}}
            set z0 [ircap::cell::eval_fn [dict get $a three_state] $a0]
            set z1 [ircap::cell::eval_fn [dict get $a three_state] $a1]
            if {$z0 == $z1} {ircap::fail char_timing "cell '$name': $p does not toggle three_state in state [ircap::cell::state_text $st]"}
            set dis_level [expr {$z1 ? 1 : 0}]
            set rail [expr {$drv ? "0" : "vdd"}]
            lappend out [dict create id $prefix[incr i] cell $name kind enable pin $p out [dict get $a out] \
                state $st v_start $dis_level pull $rail driven $drv]
            lappend out [dict create id $prefix[incr i] cell $name kind disable pin $p out [dict get $a out] \
                state $st v_start [expr {1 - $dis_level}] pull $rail driven $drv]
        }
    }
    return $out
}

# ---------------------------------------------------------------- decks

# The side rule of a job's options (side: first, mean or worst), else
# char_timing's.
proc ircap::timing::side_rule {opts} {
    variable side_inputs
    expr {[dict exists $opts side] ? [dict get $opts side] : $side_inputs}
}

# Plan one job: fixtures (of one or several cells) and points.  A point is
# a dict {tag slew load tr tf t1 t3 tstop tmax rpull {fixture R}}.
# opts: header (thresholds other than the cell's Liberty's), extra_levels
# (output levels measured besides the header's), window (every gap times
# this: arcfind::run_watched), side (the side rule collect reduces the
# states' values by, side_reduce).
proc ircap::timing::plan_job {id fixtures points corner view dir title {opts {}}} {
    set cells [lsort -unique [lmap f $fixtures {dict get $f cell}]]
    set kit [dict get [ircap::cell::get [lindex $cells 0]] kit]
    set info [ircap::cell::corner_info [ircap::cell::get [lindex $cells 0]] $corner]
    set vdd [dict get $info vdd]
    # each fixture's input swing and output swing: its pins' own supply
    # domains (a pad driver: core pin in, pad out at iovdd), and the rail
    # its pull resistor goes to, in the output's domain
    set fixtures [lmap f $fixtures {
        set c [ircap::cell::get [dict get $f cell]]
        set onode [ircap::cell::pin_node $c [dict get $f out]]
        dict set f vin [ircap::cell::pin_volts $c $info [dict get $f pin]]
        dict set f vout [ircap::kit::node_volts $info $onode]
        if {[dict get $f pull] eq "vdd"} {dict set f pull $onode}
        # a disable fixture's driver gate, where its library names one (disable.tcl)
        dict set f gate [disable_gate $f $view]
        set f
    }]
    set hd [expr {[dict exists $opts header] ? [dict get $opts header] : [header_of [ircap::cell::get [lindex $cells 0]]]}]
    set th [thresholds $hd]
    lassign [levels $th [expr {[dict exists $opts extra_levels] ? [dict get $opts extra_levels] : {}}]] lv
    file mkdir $dir
    set includes {}
    set ports {}
    foreach cn $cells {
        set c [ircap::cell::get $cn]
        set nf [ircap::cell::netlist $cn $view]
        file copy -force $nf [file join $dir [file tail $nf]]
        lappend includes [dict create FILE [file tail $nf]]
        dict set ports $cn [ircap::netlist::ports $nf [dict get $c subckt]]
    }
    set fx {}
    foreach f $fixtures {
        set c [ircap::cell::get [dict get $f cell]]
        set fid [dict get $f id]
        set row [dict create ID $fid KIND [dict get $f kind] PIN [dict get $f pin] OUT [dict get $f out] \
            CELL [dict get $f cell] STATE [ircap::cell::state_text [dict get $f state]] \
            V1 [expr {[dict get $f v_start] * [dict get $f vin]}] V2 [expr {(1 - [dict get $f v_start]) * [dict get $f vin]}] \
            CONNECT [join [ircap::pincap::connect $c [dict get $ports [dict get $f cell]] $fid [dict get $f pin] [dict get $f state]]] \
            SUBCKT [dict get $c subckt]]
        set text [ircap::deck::fill [ircap::deck::template timing_fixture.sp] $row]
        if {[dict get $f pull] ne ""} {
            append text \n[ircap::deck::fill [ircap::deck::template timing_pull.sp] \
                [dict create ID $fid OUT [dict get $f out] RAIL [dict get $f pull]]]
        }
        lappend fx $text
    }
    set blocks {}
    set expect {}
    set plist {}
    set k 0
    foreach pt $points {
        set pn p[incr k]
        dict set pt name $pn
        lassign [point_text $pn $pt $fixtures $vdd $th $lv] text names
        lappend blocks $text
        lappend expect {*}$names
        lappend plist $pt
    }
    # the output-current waveforms a -ccs point writes (ccs.tcl)
    set outputs [lmap pt $plist {expr {[dict exists $pt ccs] ? [ircap::ccs::wave_file [dict get $pt name]] : [continue]}}]
    set deckname [string map {" " _} $id].sp
    set text [ircap::deck::fill [ircap::deck::template timing_deck.sp] [dict create \
        TITLE $title KIT $kit CORNER $corner VDD $vdd TEMP [dict get $info temp] NETLIST_KIND $view \
        DECK $deckname MODELS [ircap::kit::model_lines $info] \
        INCLUDES [ircap::deck::fill_each timing_include.sp $includes] \
        FIXTURES [join $fx \n\n] POINTS [join $blocks \n]]]
    return [dict create id $id name $deckname dir $dir text $text info $info expect $expect outputs $outputs \
        fixtures $fixtures points $plist vdd $vdd th $th levels $lv corner $corner view $view kit $kit \
        side [side_rule $opts]]
}

# The input edges of a fixture at a point: {dir t_start ramp} for edge 1
# and 2 (edge 1 leaves v_start).
proc ircap::timing::edges {f pt} {
    set d1 [expr {[dict get $f v_start] ? "fall" : "rise"}]
    set d2 [expr {$d1 eq "rise" ? "fall" : "rise"}]
    set r1 [dict get $pt [expr {$d1 eq "rise" ? "tr" : "tf"}]]
    set r2 [dict get $pt [expr {$d2 eq "rise" ? "tr" : "tf"}]]
    return [list [list $d1 [dict get $pt t1] $r1] [list $d2 [dict get $pt t3] $r2]]
}

# Time an ideal ramp crosses the input threshold of its direction.
proc ircap::timing::t_in {edge th} {
    lassign $edge dir t0 ramp
    if {$dir eq "rise"} {return [expr {$t0 + $ramp * [dict get $th in_rise]}]}
    return [expr {$t0 + $ramp * (1.0 - [dict get $th in_fall])}]
}

# Measurements of a node crossing each level (fractions of vdd) after td,
# from a template with NAME NODE LEVEL TD (and TO, the window's end, when
# to is given): {lines names}, the names prefix_0, prefix_1, ... in the
# order of the levels.
proc ircap::timing::level_meas {template prefix node lv vdd td {to ""}} {
    set lines {}
    set names {}
    set j 0
    foreach l $lv {
        set v [dict create NAME ${prefix}_$j NODE $node LEVEL [sp [expr {$l * $vdd}]] TD [sp $td]]
        if {$to ne ""} {dict set v TO [sp $to]}
        lappend lines [string trim [ircap::deck::fill [ircap::deck::template $template] $v]]
        lappend names ${prefix}_$j
        incr j
    }
    return [list $lines $names]
}

# The deck block of one point: the alterations that set it up and the
# measurements of every fixture.  Returns {text names}.
proc ircap::timing::point_text {pn pt fixtures vdd th lv} {
    set alters {}
    set meas {}
    set names {}
    foreach f $fixtures {
        set fid [dict get $f id]
        set node ${fid}_[dict get $f out]
        lassign [edges $f $pt] e1 e2
        set r1 [lindex $e1 2]; set r2 [lindex $e2 2]
        set pw [expr {[dict get $pt t3] - [dict get $pt t1] - $r1}]
        set per [expr {4.0 * [dict get $pt tstop]}]
        lappend alters [ircap::deck::fill [ircap::deck::template timing_alter_pulse.sp] [dict create ID $fid \
            V1 [sp [expr {[dict get $f v_start] * [dict get $f vin]}]] V2 [sp [expr {(1 - [dict get $f v_start]) * [dict get $f vin]}]] \
            TD [sp [dict get $pt t1]] TR [sp $r1] TF [sp $r2] PW [sp $pw] PER [sp $per]]]
        lappend alters [ircap::deck::fill [ircap::deck::template timing_alter.sp] \
            [dict create ELEMENT c$fid VALUE [sp [dict get $pt load]]]]
        if {[dict get $f pull] ne ""} {
            lappend alters [ircap::deck::fill [ircap::deck::template timing_alter.sp] \
                [dict create ELEMENT r$fid VALUE [sp [dict get $pt rpull $fid]]]]
        }
        set b ${pn}_$fid
        # the output level before each edge and at the end
        # (the last just inside the run: a time printed at tstop can round past it)
        set tend [expr {[dict get $pt t3] + 0.99 * ([dict get $pt tstop] - [dict get $pt t3])}]
        foreach {nm at} [list v0 [dict get $pt t1] v1 [dict get $pt t3] v2 $tend] {
            lappend meas [ircap::deck::fill [ircap::deck::template timing_meas_find.sp] \
                [dict create NAME ${b}_$nm NODE $node AT [sp $at]]]
            lappend names ${b}_$nm
        }
        # each output edge's crossings: the last of each level before the
        # next input edge (an edge that the input's coupling kicks through
        # a level and back is timed by its own crossing: SG13G2's tbuf_2
        # enable at 10 ps, 0.5 fF, ss dipped to 79.9 % of the swing first
        # and the first crossing made its fall_transition 143 ps for 61 ps)
        set windows [list [dict get $pt t1] [dict get $pt t3] [dict get $pt t3] $tend]
        switch -- [dict get $f kind] {
            comb - enable {
                set es [expr {[dict get $f kind] eq "comb" ? {1 2} : {1}}]
                foreach e $es {td to} $windows {
                    if {$e eq ""} continue
                    lassign [level_meas timing_meas_edge.sp ${b}_a$e $node $lv [dict get $f vout] $td $to] l n
                    lappend meas {*}$l
                    lappend names {*}$n
                }
            }
            disable {
                # the released output, pulled by the resistor, crossing
                # the output and slew thresholds
                lassign [level_meas timing_meas_edge.sp ${b}_a1 $node $lv [dict get $f vout] {*}[lrange $windows 0 1]] l n
                lappend meas {*}$l
                lappend names {*}$n
                # and the driver turning off (disable.tcl), where named
                if {[dict get $f gate] ne ""} {
                    lassign [gate_meas $f $b $pt] l n
                    lappend meas {*}$l
                    lappend names {*}$n
                }
            }
        }
    }
    # char_timing -ccs: the output current of every driven edge (ccs.tcl)
    if {[dict exists $pt ccs]} {
        lassign [ircap::ccs::point_lines $pn $fixtures] pre post
        lappend alters $pre
        lappend meas $post
    }
    set text [ircap::deck::fill [ircap::deck::template timing_point.sp] [dict create PT $pn \
        SLEW [sp [dict get $pt slew]] TRISE [sp [dict get $pt tr]] TFALL [sp [dict get $pt tf]] \
        LOAD [sp [dict get $pt load]] ALTERS [join $alters \n] \
        TMAX [sp [dict get $pt tmax]] TSTOP [sp [dict get $pt tstop]] MEASURES [join $meas \n]]]
    return [list $text $names]
}

# ---------------------------------------------------------------- collect

# The measured samples of a finished job: a list of
#   {tag T fixture F out O pin P type TYPE sense S table NAME value V states {STATE ...}}
# one a point and table of each arc and sense, the states' values made one
# by the job's side rule (side_reduce; raw 1: one sample a state, with
# its state);
# senses: {fixture F out O pin P type TYPE sense S in_edge E out_edge E} (the
# input edge that makes the output rise/fall, enable or disable it);
# errors: {tag T fixture F message M}.
proc ircap::timing::collect {job {raw 0}} {
    set values [dict get $job values]
    set errs [dict get $job errors]
    set vdd [dict get $job vdd]
    set th [dict get $job th]
    set idx [level_index [dict get $job levels] $th]
    set samples {}
    set senses {}
    set errors {}
    foreach pt [dict get $job points] {
        set pn [dict get $pt name]
        foreach f [dict get $job fixtures] {
            set b ${pn}_[dict get $f id]
            if {[catch {fixture_samples $f $pt $b $values $errs $vdd $th $idx} res]} {
                lappend errors [dict create tag [dict get $pt tag] fixture [dict get $f id] cell [dict get $f cell] \
                    pin [dict get $f pin] kind [dict get $f kind] message "$res (log: [dict get $job log])"]
                continue
            }
            lassign $res s sn
            foreach x $s {
                lappend samples [dict merge $x [dict create tag [dict get $pt tag] slew [dict get $pt slew] \
                    load [dict get $pt load] state [dict get $f state]]]
            }
            lappend senses {*}$sn
        }
    }
    if {!$raw} {
        set samples [side_reduce $samples [expr {[dict exists $job side] ? [dict get $job side] : "first"}]]
    }
    return [list $samples $senses $errors]
}

# The values of several states made one by a side rule: the first, the
# mean, or the worst (largest).
proc ircap::timing::side_value {rule vals} {
    switch -- $rule {
        first {return [lindex $vals 0]}
        mean {return [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]}
        worst {return [tcl::mathfunc::max {*}$vals]}
    }
    ircap::fail timing "unknown side rule '$rule', expected one of: first mean worst"
}

# The samples of several states of one arc, sense, table and point made one
# by a side rule: the first state's, the mean, or the worst (largest)
# value; each result names its states.  A state a fixture could not
# measure is an error of that fixture (collect), never left out of a mean.
proc ircap::timing::side_reduce {samples rule} {
    set by {}
    foreach s $samples {
        dict lappend by [lmap k {cell out pin type sense table tag} {dict get $s $k}] $s
    }
    set out {}
    dict for {k ss} $by {
        set v [side_value $rule [lmap s $ss {dict get $s value}]]
        set s [dict remove [lindex $ss 0] state fixture]
        if {$rule eq "first"} {set ss [lrange $ss 0 0]}
        lappend out [dict merge $s [dict create value $v states [lmap x $ss {dict get $x state}] \
            fixtures [lmap x $ss {dict get $x fixture}]]]
    }
    return $out
}

proc ircap::timing::val {values errs name} {
    if {[dict exists $values $name]} {return [dict get $values $name]}
    if {[dict exists $errs $name]} {ircap::fail timing "$name: [dict get $errs $name]"}
    ircap::fail timing "$name: not measured"
}

proc ircap::timing::fixture_samples {f pt b values errs vdd th idx} {
    # the output's own swing (a pad's iovdd); a job planned before fixtures
    # carried it: vdd
    if {[dict exists $f vout]} {set vdd [dict get $f vout]}
    set get [list ircap::timing::val $values $errs]
    set v0 [{*}$get ${b}_v0]; set v1 [{*}$get ${b}_v1]; set v2 [{*}$get ${b}_v2]
    lassign [edges $f $pt] e1 e2
    set o [dict get $f out]; set p [dict get $f pin]; set cell [dict get $f cell]
    set samples {}
    set senses {}
    set dirof [list apply {{a b vdd} {
        set d [expr {($b - $a) / $vdd}]
        if {$d > 0.5} {return rise}
        if {$d < -0.5} {return fall}
        return none
    }}]
    # a tri-state output is driven when it sits away from its bleeder's rail
    set driven [list apply {{v rail vdd} {expr {abs($v - $rail) > 0.5 * $vdd}}}]
    switch -- [dict get $f kind] {
        comb {
            foreach e {1 2} edge [list $e1 $e2] from [list $v0 $v1] to [list $v1 $v2] {
                set od [{*}$dirof $from $to $vdd]
                if {$od eq "none"} {ircap::fail timing "output $o did not switch on the [lindex $edge 0] edge of $p ([format %.3f $from] V -> [format %.3f $to] V)"}
                lassign [edge_numbers $get ${b}_a$e $edge $od $th $idx] d t
                set sn [expr {[lindex $edge 0] eq $od ? "positive_unate" : "negative_unate"}]
                add_edge $f combinational $sn [lindex $edge 0] $od $d $t
            }
        }
        enable {
            set rail [expr {[dict get $f pull] eq "0" ? 0.0 : $vdd}]
            if {[{*}$driven $v0 $rail $vdd] || ![{*}$driven $v1 $rail $vdd]} {
                ircap::fail timing "output $o was not enabled by the [lindex $e1 0] edge of $p ([format %.3f $v0] V -> [format %.3f $v1] V, bleeder at [format %.2f $rail] V)"
            }
            set od [{*}$dirof $v0 $v1 $vdd]
            lassign [edge_numbers $get ${b}_a1 $e1 $od $th $idx] d t
            add_edge $f three_state_enable [expr {[lindex $e1 0] eq "rise" ? "positive_unate" : "negative_unate"}] \
                [lindex $e1 0] $od $d $t
        }
        disable {
            set rail [expr {[dict get $f pull] eq "0" ? 0.0 : $vdd}]
            if {![{*}$driven $v0 $rail $vdd] || [{*}$driven $v1 $rail $vdd] || ![{*}$driven $v2 $rail $vdd]} {
                ircap::fail timing "output $o was not released by the [lindex $e1 0] edge of $p and driven again by the [lindex $e2 0] edge ([format %.3f $v0] V -> [format %.3f $v1] V -> [format %.3f $v2] V, pulled to [format %.2f $rail] V)"
            }
            # 1 -> Z is Liberty's cell_fall of a disable arc, 0 -> Z its cell_rise
            set od [expr {$v0 > $rail ? "fall" : "rise"}]
            lassign [edge_numbers $get ${b}_a1 $e1 $od $th $idx] d t
            add_edge $f three_state_disable [expr {[lindex $e1 0] eq "rise" ? "positive_unate" : "negative_unate"}] \
                [lindex $e1 0] $od $d $t
        }
    }
    return [list $samples $senses]
}

# One measured output edge of a fixture added to the caller's samples (its
# delay and transition tables) and senses (the input edge that made it).
proc ircap::timing::add_edge {f type sense in od d t} {
    upvar 1 samples samples senses senses
    set k [dict create fixture [dict get $f id] cell [dict get $f cell] out [dict get $f out] pin [dict get $f pin] \
        type $type sense $sense]
    lappend samples [dict merge $k [dict create table cell_$od value $d]] \
        [dict merge $k [dict create table ${od}_transition value $t]]
    lappend senses [dict merge $k [dict create in_edge $in out_edge $od]]
}

# Delay and transition of one output edge from its crossing times.
proc ircap::timing::edge_numbers {get base edge od th idx} {
    set tin [t_in $edge $th]
    set tc [{*}$get ${base}_[dict get $idx out_$od]]
    set tlo [{*}$get ${base}_[dict get $idx lo_$od]]
    set thi [{*}$get ${base}_[dict get $idx hi_$od]]
    set tr [expr {($od eq "rise" ? $thi - $tlo : $tlo - $thi) / [dict get $th derate]}]
    if {$tr <= 0} {ircap::fail timing "non-monotonic $od edge: slew thresholds crossed out of order"}
    return [list [expr {$tc - $tin}] $tr]
}

# The timing sense from the per-fixture responses of one arc:
# combinational: same direction in and out -> positive_unate, opposite ->
# negative_unate, both -> non_unate; enable/disable: the input edge that
# enables (disables) the output, rise -> positive_unate.
proc ircap::timing::sense_of {type pieces} {
    if {![llength $pieces]} {return ""}
    set s {}
    foreach pc $pieces {
        if {$type eq "combinational"} {
            lappend s [expr {[dict get $pc in_edge] eq [dict get $pc out_edge] ? "positive_unate" : "negative_unate"}]
        } else {
            lappend s [expr {[dict get $pc in_edge] eq "rise" ? "positive_unate" : "negative_unate"}]
        }
    }
    set s [lsort -unique $s]
    return [expr {[llength $s] == 1 ? [lindex $s 0] : "non_unate"}]
}

# The job of one cell at one corner over a list of {tag slew load} points
# (opts as plan_job's, and outs: the outputs whose arcs it measures, all
# when absent; arcs: only these {out pin type}; the header's thresholds
# also set the input ramps;
# ccs 1 also writes the output current of every point, ccs.tcl).
proc ircap::timing::cell_job {name corner view drive pts subdir {opts {}}} {
    set c [ircap::cell::get $name]
    set hd [expr {[dict exists $opts header] ? [dict get $opts header] : [header_of $c]}]
    set fx [fixtures $name f [side_rule $opts]]
    # outs: only the fixtures of these outputs, timed by their own drive
    # (an InOut pad's pad and p2c have tables at loads 40x apart)
    if {[dict exists $opts outs]} {
        set outs [dict get $opts outs]
        set fx [lmap f $fx {expr {[dict get $f out] in $outs ? $f : [continue]}}]
        if {![llength $fx]} {ircap::fail timing "cell '$name' has no arc to the outputs '$outs'"}
        set drive [drive_for $drive $outs]
    }
    # arcs: only the fixtures of these {out pin type} (an audit's later stage)
    if {[dict exists $opts arcs] && [llength [dict get $opts arcs]]} {
        set types {comb combinational enable three_state_enable disable three_state_disable}
        set fx [lmap f $fx {
            expr {[list [dict get $f out] [dict get $f pin] [dict get $types [dict get $f kind]]] in [dict get $opts arcs] ? $f : [continue]}
        }]
        if {![llength $fx]} {ircap::fail timing "cell '$name' has none of the arcs '[dict get $opts arcs]'"}
    }
    # the measured level nearest a rail sets how long a released output is watched
    lassign [levels [thresholds $hd] [expr {[dict exists $opts extra_levels] ? [dict get $opts extra_levels] : {}}]] lv
    set far [tcl::mathfunc::min {*}[lmap v $lv {expr {min($v, 1 - $v)}}]]
    set scale [expr {[dict exists $opts window] ? [dict get $opts window] : 1.0}]
    set points [lmap p $pts {point_timing {*}$p $drive $hd $fx $far $scale}]
    if {[dict exists $opts ccs] && [dict get $opts ccs]} {set points [lmap p $points {dict set p ccs 1}]}
    set dir [ircap::build_dir runs [dict get $c kit] $corner $view timing $subdir $name]
    return [plan_job "$name $corner" $fx $points $corner $view $dir "$name, $subdir" $opts]
}

