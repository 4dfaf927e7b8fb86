# drivewave.tcl -- which input waveform a kit's timing tables were made
# with: a cell's combinational tables measured with a linear ramp (the
# control: char_timing's PULSE source, as a piecewise-linear one) or with
# the output edge of a kit driving cell, normalised and scaled so that its
# slew-threshold time equals each point's input transition.
#
# As in timing.tcl: one deck per cell, corner, view and shape from
# templates/drivewave_*.sp, every point in one .control loop (each point
# alters the sources and loads: ngspice takes a PWL of any length in an
# alter), run by ircap::ngspice::run_all.  A loop, not one transient of an
# instance per point and fixture: on a2bb2o_1's seven diagonal points of
# the kit's index (tt, plain) the loop ran in 3.1 s and the one transient
# in 99 s (every instance at the smallest step over the longest window),
# their values within 0.08 % of each other (not reproduced by a committed
# command).  The gaps and time steps come from char_timing's drive probe (probe.tcl, the
# same cached probe as the arc audit's), so that a ramp point is the very
# run cell_job makes.  The driving cell's edges come from one more run per
# kit, corner and view (templates/drivewave_driver.sp).  A point whose
# run or measurement fails is an error, never a default.

namespace eval ircap::drivewave {
    # The driving cell of each kit: a buffer, two inverters, so that the
    # edge at its output is shaped by its own first stage and not by the
    # ideal ramp at its input.  In a run not reproduced by a committed command
    # (sky130 tt, plain, 2, 10 and 50 fF), buf_2's normalised edge moved by
    # at most 0.05 of its 20-80 % time between 20 ps and 200 ps input
    # ramps, inv_2's by up to 0.7 (its edge follows its input's).
    variable drivers {sky130A sky130_fd_sc_hd__buf_2}
    # Its load: about four inputs like its own (a fanout of four).  The
    # shape depends on it: 4 fF or 40 fF in its place moved a2bb2o_1's
    # values (tt, plain, the kit's 49 points) by up to 1.2 % and 3.0 %
    # (not reproduced by a committed command).
    variable driver_load 10e-15
    # The ideal ramp at the driver's input (20-80 %), the time each edge
    # has to settle, and the largest time step (buf_2's fastest edge at
    # 10 fF is 36 ps 20-80 %: 140 steps).  A 200 ps ramp in place of 20 ps
    # moved the values above by up to 0.44 % (not reproduced by a committed
    # command).
    variable driver_slew 20e-12
    variable driver_gap 2e-9
    variable driver_tmax 0.25e-12
    # Resampling: `levels` voltage levels, cosine-spaced (dense at the ends,
    # where the edge flattens and time runs fastest per volt), plus the
    # slew and input thresholds exactly; the first and last levels are
    # read at eps and 1 - eps of the swing and written as 0 and 1.  On the
    # values above, in runs not reproduced by a committed command, with the
    # deck at reltol 1e-4: 96 levels moved none by
    # more than 0.06 %, 24 levels 39 of 784 by more than 0.1 % (up to
    # 0.23 %), eps 1e-4 none by more than 0.08 %.  At ngspice's default
    # reltol (1e-3, the decks' own) 96 levels moved 2 of 784 by 0.10-0.13 %:
    # the simulator's tolerance, not the resampling.
    variable levels 48
    variable eps 1e-3
    # An input transition measured in the deck this far from the point's
    # slew fails the point.
    variable tol 0.01
    # The driving cell's edges, by {kit corner view}: {rise {ts vs} fall
    # {ts vs}}, vs as the fraction of the edge's swing.
    variable raw {}
}

proc ircap::drivewave::sp {x} {return [format %.6g $x]}
# PWL times: a 0.5 ps step at 20 ns needs more than 6 digits
proc ircap::drivewave::spt {x} {return [format %.10g $x]}

# ---------------------------------------------------------------- the driving cell

# The driving cell of a kit, defined from the kit's Liberty on first use.
proc ircap::drivewave::driver_cell {kit} {
    variable drivers
    if {![dict exists $drivers $kit]} {
        ircap::fail drivewave "kit '$kit' has no driving cell (drivers: [join [dict keys $drivers] {, }])"
    }
    set d [dict get $drivers $kit]
    if {$d ni [ircap::cell::names]} {ircap::define_cell -name $d -kit $kit -liberty kit}
    return $d
}

# The run of the driving cell: its input ramps up at t1 and down at t3,
# its output drives driver_load; wrdata writes the output.
proc ircap::drivewave::driver_job {kit corner view} {
    variable driver_load
    variable driver_slew
    variable driver_gap
    variable driver_tmax
    set d [driver_cell $kit]
    set c [ircap::cell::get $d]
    lassign [ircap::cell::inputs $c] pin
    lassign [ircap::cell::outputs $c] out
    set info [ircap::cell::corner_info $c $corner]
    set vdd [dict get $info vdd]
    set tr [ircap::tran::full_ramp $driver_slew [ircap::timing::header_of $c] rise]
    set t1 0.1e-9
    set t3 [expr {$t1 + $driver_gap}]
    set dir [ircap::build_dir runs $kit $corner $view drivewave driver]
    file mkdir $dir
    set nf [ircap::cell::netlist $d $view]
    file copy -force $nf [file join $dir [file tail $nf]]
    set ports [ircap::netlist::ports $nf [dict get $c subckt]]
    set deck driver.sp
    set text [ircap::deck::fill [ircap::deck::template drivewave_driver.sp] [dict create \
        KIT $kit CORNER $corner VDD $vdd TEMP [dict get $info temp] NETLIST_KIND $view CELL $d \
        PIN $pin OUT $out DECK $deck MODELS [ircap::kit::model_lines $info] FILE [file tail $nf] \
        T1 [sp $t1] T3 [sp $t3] TR [sp $tr] PW [sp [expr {$t3 - $t1 - $tr}]] PER [sp [expr {4 * $driver_gap}]] \
        CONNECT [join [ircap::pincap::connect $c $ports drv $pin {}]] SUBCKT [dict get $c subckt] \
        LOAD [sp $driver_load] TMAX [sp $driver_tmax] TSTOP [sp [expr {$t3 + $driver_gap}]] \
        HALF [sp [expr {$vdd / 2.0}]] WAVE driver.txt]]
    return [dict create id "drivewave driver $corner $view" name $deck dir $dir text $text info $info \
        expect {drv_1 drv_2} outputs driver.txt vdd $vdd t1 $t1 t3 $t3 gap $driver_gap cell $d]
}

# A value of a sampled waveform at time t (linear between samples).
proc ircap::drivewave::at {ts vs t} {
    set i [lsearch -sorted -real -bisect $ts $t]
    if {$i < 0} {return [lindex $vs 0]}
    if {$i >= [llength $ts] - 1} {return [lindex $vs end]}
    lassign [lrange $ts $i $i+1] ta tb
    lassign [lrange $vs $i $i+1] va vb
    return [expr {$tb == $ta ? $vb : $va + ($t - $ta) / ($tb - $ta) * ($vb - $va)}]
}

# The driver's two output edges from its finished run, each as the
# fraction of its own swing (0 before, 1 settled after): {rise {ts vs}
# fall {ts vs}}.  An edge that does not swing the rail or has not settled
# by the next input edge is an error.
proc ircap::drivewave::driver_edges {job} {
    variable eps
    if {[dict get $job status] ne "ok"} {
        ircap::fail drivewave "the driving cell's run failed: [dict get $job message] (log: [dict get $job log])"
    }
    lassign [ircap::ccs::read_wave [file join [dict get $job dir] driver.txt]] ts vs
    set vdd [dict get $job vdd]
    set t1 [dict get $job t1]; set t3 [dict get $job t3]; set gap [dict get $job gap]
    set out {}
    foreach ta [list $t1 $t3] tb [list $t3 [lindex $ts end]] {
        set v0 [at $ts $vs $ta]
        set v1 [at $ts $vs $tb]
        # settled: the last quarter of the gap moves the output by less
        # than a tenth of eps
        set vq [at $ts $vs [expr {$tb - $gap / 4.0}]]
        if {abs($v1 - $vq) > 0.1 * $eps * $vdd} {
            ircap::fail drivewave "the driving cell's output had not settled [sp $gap] s after its edge ([sp $vq] V, then [sp $v1] V): [dict get $job log]"
        }
        if {abs($v1 - $v0) < 0.9 * $vdd} {
            ircap::fail drivewave "the driving cell's output swung [sp $v0] V -> [sp $v1] V, not rail to rail: [dict get $job log]"
        }
        set et {}; set ev {}
        foreach t $ts v $vs {
            if {$t < $ta || $t > $tb} continue
            lappend et $t
            lappend ev [expr {($v - $v0) / ($v1 - $v0)}]
        }
        dict set out [expr {$v1 > $v0 ? "rise" : "fall"}] [list $et $ev]
    }
    if {[dict size $out] != 2} {ircap::fail drivewave "the driving cell's output made two edges of one direction: [dict get $job log]"}
    return $out
}

# The driving cell's edges at a kit, corner and view, run once a session.
proc ircap::drivewave::raw_edges {kit corner view jobs} {
    variable raw
    set key [list $kit $corner $view]
    if {![dict exists $raw $key]} {
        set j [lindex [ircap::ngspice::run_all [list [driver_job $kit $corner $view]] -jobs $jobs -label "drivewave driver"] 0]
        dict set raw $key [driver_edges $j]
    }
    return [dict get $raw $key]
}

# ---------------------------------------------------------------- shapes

# Times an edge (ts, vs rising from 0 to 1) crosses each level (sorted
# ascending): a level up to 1/2 at its last crossing before the edge
# first reaches 1/2, a level above at its first crossing after, so that
# the times ascend with the levels even where the edge dips first (the
# coupling kick of the driver's output stage) or rings.
proc ircap::drivewave::crossings {ts vs levels} {
    set n [llength $vs]
    set i50 0
    while {$i50 < $n && [lindex $vs $i50] < 0.5} {incr i50}
    if {$i50 == 0 || $i50 >= $n} {ircap::fail drivewave "an edge that does not cross half its swing"}
    set lo [lmap x $levels {expr {$x <= 0.5 ? $x : [continue]}}]
    set hi [lmap x $levels {expr {$x > 0.5 ? $x : [continue]}}]
    set out {}
    set i $i50
    foreach x [lreverse $lo] {
        while {$i > 0 && !([lindex $vs $i-1] < $x && [lindex $vs $i] >= $x)} {incr i -1}
        if {$i == 0} {ircap::fail drivewave "the edge never rose through [sp $x] of its swing before its middle"}
        set out [linsert $out 0 [lerp $ts $vs [expr {$i - 1}] $x]]
    }
    set i [expr {$i50 - 1}]
    foreach x $hi {
        while {$i < $n - 1 && !([lindex $vs $i] < $x && [lindex $vs $i+1] >= $x)} {incr i}
        if {$i >= $n - 1} {ircap::fail drivewave "the edge never reached [sp $x] of its swing"}
        lappend out [lerp $ts $vs $i $x]
    }
    return $out
}
proc ircap::drivewave::lerp {ts vs i x} {
    lassign [lrange $ts $i $i+1] ta tb
    lassign [lrange $vs $i $i+1] va vb
    return [expr {$ta + ($x - $va) / ($vb - $va) * ($tb - $ta)}]
}

# An edge's thresholds as fractions of its own swing: {in lo hi} (a
# falling edge's 80 % of VDD is 20 % of its swing).
proc ircap::drivewave::edge_levels {th edge} {
    if {$edge eq "rise"} {return [list [dict get $th in_rise] [dict get $th lo_rise] [dict get $th hi_rise]]}
    return [list [expr {1.0 - [dict get $th in_fall]}] [expr {1.0 - [dict get $th hi_fall]}] [expr {1.0 - [dict get $th lo_fall]}]]
}

# An edge normalised: {{t v} ...}, v from 0 to 1 (fraction of the swing),
# t in units of its slew-threshold time from its input threshold.
proc ircap::drivewave::normalise {ts vs th edge} {
    variable levels
    variable eps
    lassign [edge_levels $th $edge] lin llo lhi
    set pi [expr {acos(-1.0)}]
    set lv [lmap x [list $lin $llo $lhi] {format %.9g $x}]
    for {set k 0} {$k <= $levels} {incr k} {
        lappend lv [format %.9g [expr {$eps + (1.0 - 2 * $eps) * (1.0 - cos($pi * $k / $levels)) / 2.0}]]
    }
    set lv [lsort -real -unique $lv]
    set tc [crossings $ts $vs $lv]
    foreach n {tlo tin thi} x [list $llo $lin $lhi] {set $n [crossings $ts $vs [list [format %.9g $x]]]}
    set unit [expr {$thi - $tlo}]
    set out {}
    foreach t $tc v $lv {lappend out [list [expr {($t - $tin) / $unit}] $v]}
    # the end levels stand for the rails
    lset out 0 1 0.0
    lset out end 1 1.0
    return $out
}

# The linear ramp of the same thresholds, normalised as above.
proc ircap::drivewave::ramp_wave {th edge} {
    lassign [edge_levels $th $edge] lin llo lhi
    set u [expr {$lhi - $llo}]
    return [list [list [expr {-$lin / $u}] 0.0] [list [expr {(1.0 - $lin) / $u}] 1.0]]
}

# The normalised edge of the current kit's driving cell at a corner:
# {{t v} ...} (t in units of its 20-80 % time (the library's slew
# thresholds), 0 at its input threshold; v 0..1), to print beside the
# kit's normalized_driver_waveform.
proc ircap::drivewave::shape {corner {view plain} {edge rise}} {
    ircap::check_oneof drivewave view $view {plain extracted}
    ircap::check_oneof drivewave edge $edge {rise fall}
    set kit [ircap::kit::current]
    set d [driver_cell $kit]
    ircap::kit::corner_info $kit $corner
    set th [ircap::timing::thresholds [ircap::timing::header_of [ircap::cell::get $d]]]
    lassign [dict get [raw_edges $kit $corner $view [ircap::ngspice::cores]] $edge] ts vs
    return [normalise $ts $vs $th $edge]
}

# Both edges of a shape under a header's thresholds: {rise W fall W}.
proc ircap::drivewave::waves {shape kit corner view th jobs} {
    set out {}
    foreach e {rise fall} {
        if {$shape eq "ramp"} {
            dict set out $e [ramp_wave $th $e]
        } else {
            lassign [dict get [raw_edges $kit $corner $view $jobs] $e] ts vs
            dict set out $e [normalise $ts $vs $th $e]
        }
    }
    return $out
}

# ---------------------------------------------------------------- the deck

# The input levels a deck measures (fractions of VDD, unique) and each
# role's index: {levels {in_rise i in_fall i lo_rise i ...}}.
proc ircap::drivewave::in_levels {th} {
    set lv {}
    set idx {}
    foreach k {in_rise in_fall lo_rise hi_rise lo_fall hi_fall} {
        set v [format %.6g [dict get $th $k]]
        if {$v ni $lv} {lappend lv $v}
        dict set idx $k [lsearch -exact $lv $v]
    }
    return [list $lv $idx]
}

# A fixture's input at a point, as PWL pairs: v_start from 0, then each
# edge of its shape from the edge's start (t1, t3), stretched so that its
# slew-threshold time is slew x derate.
proc ircap::drivewave::pwl {f pt waves derate} {
    set s [expr {[dict get $pt slew] * $derate}]
    set a [expr {[dict get $f v_start] * [dict get $f vin]}]
    set b [expr {(1 - [dict get $f v_start]) * [dict get $f vin]}]
    set out [list 0 [sp $a]]
    foreach e [ircap::timing::edges $f $pt] from [list $a $b] to [list $b $a] {
        lassign $e dir t0
        set w [dict get $waves $dir]
        set tau0 [lindex $w 0 0]
        foreach p $w {
            lassign $p tau v
            lappend out [spt [expr {$t0 + ($tau - $tau0) * $s}]] [sp [expr {$from + $v * ($to - $from)}]]
        }
    }
    return [join $out]
}

# How long an edge of a shape lasts, in units of its slew-threshold time.
proc ircap::drivewave::span {waves dir} {
    set w [dict get $waves $dir]
    return [expr {[lindex $w end 0] - [lindex $w 0 0]}]
}

# The timing of a point: char_timing's (probe.tcl), each gap made longer
# by what the shaped edge lasts beyond the linear ramp (its tail), so the
# output settles as long after the input does.
proc ircap::drivewave::point {tag slew load drive hd fx far waves} {
    set pt [ircap::timing::point_timing $tag $slew $load $drive $hd $fx $far]
    set s [expr {$slew * [dict get $hd slew_derate_from_library]}]
    set dur [expr {max([span $waves rise], [span $waves fall]) * $s}]
    set extra [expr {$dur - max([dict get $pt tr], [dict get $pt tf])}]
    # (a linear ramp lasts its ramp: no change, not even a rounding)
    if {$extra > 1e-6 * $dur} {
        set gap [expr {[dict get $pt t3] - [dict get $pt t1] + $extra}]
        dict set pt t3 [expr {[dict get $pt t1] + $gap}]
        dict set pt tstop [expr {[dict get $pt t3] + $gap}]
    }
    return $pt
}

# The deck block of one point: the sources and loads it alters, and the
# crossings of every fixture's input and output.  Returns {text names}.
proc ircap::drivewave::point_text {pt fixtures waves th lv ilv} {
    set pn [dict get $pt name]
    set alters {}
    set meas {}
    set names {}
    # the last find just inside the run: a time printed at tstop can round past it
    set tend [expr {[dict get $pt t3] + 0.99 * ([dict get $pt tstop] - [dict get $pt t3])}]
    set windows [list [dict get $pt t1] [dict get $pt t3] [dict get $pt t3] $tend]
    foreach f $fixtures {
        # the input's windows change over where it is flat, half way from
        # the end of its first edge to t3: a window from t3 printed to 6
        # digits can start past the sample at t3 and miss a 10 ps edge's
        # first level (a2bb2o_1 extracted, 1.58e-13 F: out of interval)
        set d1 [expr {[span $waves [lindex [ircap::timing::edges $f $pt] 0 0]] * [dict get $pt slew] * [dict get $th derate]}]
        set tm [expr {[dict get $pt t3] - 0.5 * ([dict get $pt t3] - [dict get $pt t1] - $d1)}]
        set iwin [list [expr {0.5 * [dict get $pt t1]}] $tm $tm $tend]
        set fid [dict get $f id]
        set b ${pn}_$fid
        lappend alters [ircap::deck::fill [ircap::deck::template drivewave_alter_pwl.sp] \
            [dict create ID $fid PWL [pwl $f $pt $waves [dict get $th derate]]]]
        lappend alters [ircap::deck::fill [ircap::deck::template timing_alter.sp] \
            [dict create ELEMENT c$fid VALUE [sp [dict get $pt load]]]]
        set onode ${fid}_[dict get $f out]
        foreach {nm at} [list v0 [dict get $pt t1] v1 [dict get $pt t3] v2 $tend] {
            lappend meas [ircap::deck::fill [ircap::deck::template timing_meas_find.sp] \
                [dict create NAME ${b}_$nm NODE $onode AT [sp $at]]]
            lappend names ${b}_$nm
        }
        # each edge's crossings, the input's and the output's, the last of
        # each level before the next input edge
        foreach e {1 2} {td to} $windows {ti tj} $iwin {
            foreach {pre node levels volts a z} [list ${b}_a$e $onode $lv [dict get $f vout] $td $to \
                    ${b}_i$e ${fid}_[dict get $f pin] $ilv [dict get $f vin] $ti $tj] {
                lassign [ircap::timing::level_meas timing_meas_edge.sp $pre $node $levels $volts $a $z] l n
                lappend meas {*}$l
                lappend names {*}$n
            }
        }
    }
    set text [ircap::deck::fill [ircap::deck::template drivewave_point.sp] [dict create PT $pn \
        SLEW [sp [dict get $pt slew]] LOAD [sp [dict get $pt load]] ALTERS [join $alters \n] \
        TMAX [sp [dict get $pt tmax]] TSTOP [sp [dict get $pt tstop]] MEASURES [join $meas \n]]]
    return [list $text $names]
}

# A cell's combinational fixtures (timing.tcl), each with its input's and
# output's swing (their own supply domains).
proc ircap::drivewave::comb_fixtures {c info} {
    set out {}
    foreach f [ircap::timing::fixtures [dict get $c name] f] {
        if {[dict get $f kind] ne "comb"} continue
        dict set f vin [ircap::cell::pin_volts $c $info [dict get $f pin]]
        dict set f vout [ircap::kit::node_volts $info [ircap::cell::pin_node $c [dict get $f out]]]
        lappend out $f
    }
    if {![llength $out]} {ircap::fail drivewave "cell '[dict get $c name]' has no combinational arc"}
    return $out
}

# The job of one cell, corner, view and shape over points {{slew load} ...}
# (waves: the shape's edges, drive: the probe's drive of the cell).
proc ircap::drivewave::plan {cell corner view pts shape waves drive} {
    set c [ircap::cell::get $cell]
    set kit [dict get $c kit]
    set info [ircap::cell::corner_info $c $corner]
    set vdd [dict get $info vdd]
    set hd [ircap::timing::header_of $c]
    set th [ircap::timing::thresholds $hd]
    lassign [ircap::timing::levels $th] lv
    lassign [in_levels $th] ilv
    set far [tcl::mathfunc::min {*}[lmap v $lv {expr {min($v, 1 - $v)}}]]
    set fx [comb_fixtures $c $info]
    set dir [ircap::build_dir runs $kit $corner $view drivewave $shape $cell]
    file mkdir $dir
    set nf [ircap::cell::netlist $cell $view]
    file copy -force $nf [file join $dir [file tail $nf]]
    set ports [ircap::netlist::ports $nf [dict get $c subckt]]
    set rows [lmap f $fx {
        dict create ID [dict get $f id] PIN [dict get $f pin] OUT [dict get $f out] CELL $cell \
            STATE [ircap::cell::state_text [dict get $f state]] V1 [sp [expr {[dict get $f v_start] * [dict get $f vin]}]] \
            CONNECT [join [ircap::pincap::connect $c $ports [dict get $f id] [dict get $f pin] [dict get $f state]]] \
            SUBCKT [dict get $c subckt]
    }]
    set points {}
    set blocks {}
    set expect {}
    set k 0
    foreach p $pts {
        lassign $p slew load
        set pt [point [incr k] $slew $load $drive $hd $fx $far $waves]
        dict set pt name p$k
        lassign [point_text $pt $fx $waves $th $lv $ilv] text names
        lappend blocks $text
        lappend expect {*}$names
        lappend points $pt
    }
    set deck drivewave_$shape.sp
    set text [ircap::deck::fill [ircap::deck::template drivewave_deck.sp] [dict create \
        TITLE "$cell, $shape" KIT $kit CORNER $corner VDD $vdd TEMP [dict get $info temp] NETLIST_KIND $view \
        SHAPE [expr {$shape eq "ramp" ? "a linear ramp" : "the edge of [driver_cell $kit]"}] DECK $deck \
        MODELS [ircap::kit::model_lines $info] INCLUDES [ircap::deck::fill_each timing_include.sp [list [dict create FILE [file tail $nf]]]] \
        FIXTURES [ircap::deck::fill_each drivewave_fixture.sp $rows] POINTS [join $blocks \n]]]
    return [dict create id "drivewave $cell $corner $view $shape" name $deck dir $dir text $text info $info \
        expect $expect cell $cell shape $shape fixtures $fx points $points th $th levels $lv ilevels $ilv vdd $vdd]
}

# ---------------------------------------------------------------- collect

# The samples and errors of a finished job: samples {cell out pin type
# table slew load value state input_transition fixture tag ?sense?}, one a
# table value; errors {tag slew load fixture cell pin message}.
proc ircap::drivewave::collect {job} {
    set samples {}
    set errors {}
    foreach pt [dict get $job points] {
        foreach f [dict get $job fixtures] {
            if {[catch {fixture_samples $job $f $pt} res]} {
                lappend errors [dict create tag [dict get $pt tag] slew [dict get $pt slew] load [dict get $pt load] \
                    fixture [dict get $f id] cell [dict get $f cell] pin [dict get $f pin] \
                    message "$res (log: [dict get $job log])"]
                continue
            }
            lappend samples {*}$res
        }
    }
    return [list $samples $errors]
}

# One fixture's four table values at one point: each edge's delay from the
# input's own input-threshold crossing, measured in the deck, to the
# output's, and the output's transition; the input's transition measured
# too, and the point failed where it is more than tol off the slew.
proc ircap::drivewave::fixture_samples {job f pt} {
    variable tol
    set get [list ircap::timing::val [dict get $job values] [dict get $job errors]]
    set th [dict get $job th]
    set oidx [ircap::timing::level_index [dict get $job levels] $th]
    set iidx [lindex [in_levels $th] 1]
    set b [dict get $pt name]_[dict get $f id]
    set vs [lmap n {v0 v1 v2} {{*}$get ${b}_$n}]
    set slew [dict get $pt slew]
    set base [dict create cell [dict get $f cell] out [dict get $f out] pin [dict get $f pin] type combinational \
        slew $slew load [dict get $pt load] state [dict get $f state] fixture [dict get $f id] tag [dict get $pt tag]]
    if {[dict exists $f sense]} {dict set base sense [dict get $f sense]}
    set out {}
    foreach e {1 2} edge [ircap::timing::edges $f $pt] {
        set din [lindex $edge 0]
        set swing [expr {([lindex $vs $e] - [lindex $vs $e-1]) / [dict get $f vout]}]
        if {abs($swing) < 0.5} {
            ircap::fail drivewave "output [dict get $f out] did not switch on the $din edge of [dict get $f pin] ([format %.3f [lindex $vs $e-1]] V -> [format %.3f [lindex $vs $e]] V)"
        }
        set od [expr {$swing > 0 ? "rise" : "fall"}]
        lassign [crossing_times $get ${b}_i$e $iidx in_$din lo_$din hi_$din] tin tlo thi
        set tin_tr [transition $din $tlo $thi $th]
        if {abs($tin_tr - $slew) > $tol * $slew} {
            ircap::fail drivewave "the $din input's transition [sp $tin_tr] s is [format %.2f [expr {100 * ($tin_tr / $slew - 1)}]] % off the slew [sp $slew] s"
        }
        lassign [crossing_times $get ${b}_a$e $oidx out_$od lo_$od hi_$od] tout tlo thi
        set d [dict merge $base [dict create input_transition $tin_tr]]
        lappend out [dict merge $d [dict create table cell_$od value [expr {$tout - $tin}]]]
        lappend out [dict merge $d [dict create table ${od}_transition value [transition $od $tlo $thi $th]]]
    }
    return $out
}

# The times of a node's crossings of the levels of three threshold roles.
proc ircap::drivewave::crossing_times {get prefix idx args} {
    lmap k $args {{*}$get ${prefix}_[dict get $idx $k]}
}

# A transition from its slew-threshold crossings (derated).
proc ircap::drivewave::transition {dir tlo thi th} {
    set t [expr {($dir eq "rise" ? $thi - $tlo : $tlo - $thi) / [dict get $th derate]}]
    if {$t <= 0} {ircap::fail drivewave "non-monotonic $dir edge: slew thresholds crossed out of order"}
    return $t
}

# ---------------------------------------------------------------- measure

# The checks before anything runs: a defined cell with a Liberty, a known
# corner, view and shape, points {slew load} of sane positive numbers.
# Returns the points in SI.
proc ircap::drivewave::check {cell corner view points shape} {
    ircap::check_oneof drivewave shape $shape {ramp cell}
    ircap::check_oneof drivewave view $view {plain extracted}
    if {$cell ni [ircap::cell::names]} {
        ircap::fail drivewave "no cell '$cell' defined (ircap::shipped::define or define_cell -name $cell ...)"
    }
    set c [ircap::cell::get $cell]
    ircap::timing::header_of $c
    ircap::cell::corner_info $c $corner
    if {![llength $points]} {ircap::fail drivewave "no points: give {{slew load} ...} in s and F"}
    set k 0
    lmap p $points {
        incr k
        if {[llength $p] != 2} {ircap::fail drivewave "point $k '$p' is not {slew load}"}
        lassign $p s l
        list [ircap::check_quantity drivewave "point $k slew" $s transition] \
            [ircap::check_quantity drivewave "point $k load" $l capacitance]
    }
}

# Measure a cell's combinational tables at points {{slew load} ...} (SI)
# with input edges of a shape: ramp (linear, 20-80 % = slew) or cell (the
# edge of the kit's driving cell, its 20-80 % time = slew).  Returns
# {samples errors} (collect).
proc ircap::drivewave::run {cell corner view points shape {jobs ""}} {
    if {$jobs eq ""} {set jobs [ircap::ngspice::cores]}
    ircap::check_integer drivewave jobs $jobs 1
    set pts [check $cell $corner $view $points $shape]
    set c [ircap::cell::get $cell]
    set th [ircap::timing::thresholds [ircap::timing::header_of $c]]
    set waves [waves $shape [dict get $c kit] $corner $view $th $jobs]
    set drive [dict get [ircap::arcfind::drive_of [dict create $corner [list $cell]] $view $jobs] $corner $cell]
    set job [plan $cell $corner $view $pts $shape $waves $drive]
    set done [lindex [ircap::ngspice::run_all [list $job] -jobs $jobs -label "drivewave $shape"] 0]
    return [collect $done]
}

# As run, but every point must be measured: returns the samples, one a
# table value {cell out pin type table slew load value state
# input_transition fixture tag ?sense?}; a failed point is an error.
proc ircap::drivewave::measure {cell corner view points shape {jobs ""}} {
    lassign [run $cell $corner $view $points $shape $jobs] samples errors
    if {[llength $errors]} {
        set e [lindex $errors 0]
        ircap::fail drivewave "$cell $corner $view $shape: [llength $errors] fixture points failed; first: [dict get $e pin] at slew [sp [dict get $e slew]] s, load [sp [dict get $e load]] F: [dict get $e message]"
    }
    return $samples
}
