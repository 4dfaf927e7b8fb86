# ccs_path.tcl -- the CCS driver models on the routed path: the path of
# path.tcl (pad input -> receiver -> routed wire -> driver) with a pad
# route between the driver and the pad load, in OpenSTA with its default
# delay calculator (NLDM tables) and with ccs_ceff (the output_current
# vectors of ccs.tcl), against one transistor-level ngspice run; and the
# CCS vectors played back in ngspice into the same route and load, beside
# the Thevenin source of playback.tcl; the path check on the rows
# (path_check).  Conventions: docs/CCS.md.

namespace eval ircap::ccs {
    # The pad route: the path's extracted met2 route (cells/path) times
    # these factors, R and C and sections alike; the pad loads.
    variable route_factors {1 5}
    variable pad_loads {1e-12 10e-12 30e-12}
    # OpenSTA's delay calculators: its default (NLDM tables, effective
    # capacitance on the pi model), the CCS one, and two more for the
    # resistive route: prima (the CCS vectors as a current source into the
    # reduced RC network, simulated) and arnoldi (the NLDM tables on an
    # Arnoldi reduction).
    variable calcs {dmp_ceff_elmore ccs_ceff prima arnoldi}
    # Voltage steps of an interpolated waveform (playback).
    variable steps 100
    # The routed path against ngspice (issue 18, path_check): ccs_ceff's
    # pad delay within 5 % and pad transition within 10 %; the CCS vectors
    # played back in ngspice, pad transition within 10 %.
    variable path_bounds {delay 0.05 transition 0.10 playback 0.10}
}

# The pad route k times the path's wire, for a pad load: {wire sections factor tag}.
proc ircap::ccs::route {path k load {view extracted}} {
    set w [ircap::timing::wire $path $view]
    set rw [dict create r [expr {$k * [dict get $w r]}] c [expr {$k * [dict get $w c]}]]
    return [dict create wire $rw sections [expr {$k * $ircap::timing::wire_sections}] factor $k \
        tag route${k}x_[format %g [expr {$load * 1e12}]]pF]
}

# ---------------------------------------------------------------- OpenSTA

# OpenSTA on the path with each driver and the pad route, delay calculator
# calc.  Returns per driver {rise {delay D trans T} fall {..} bad {lines}
# ccs N} (N: the driver arcs ccs_ceff timed from the vectors; the debug
# line ccs_dcalc names each).
proc ircap::ccs::path_sta {lib path drivers load slew route calc dir} {
    set u [ircap::liberty::units [ircap::liberty::read $lib]]
    set w [ircap::timing::wire $path]
    set rx [dict get $path rx]
    file mkdir $dir
    set out {}
    foreach tb $drivers {
        set pad [ircap::timing::spef_net out tb:Z "*I tb:Z O" out "*P out O" [dict get $route wire] [dict get $route sections]]
        lassign [ircap::timing::path_design $dir $rx $tb $w $pad] mod v spef
        set text [ircap::deck::fill [ircap::deck::template ccs_path_sta.tcl] [dict create \
            TITLE "$mod, [dict get $route tag]" LIBERTY $lib VERILOG $v MODULE $mod SPEF $spef CALC $calc \
            SLEW [format %.6g [expr {$slew / [dict get $u time]}]] \
            LOAD [format %.6g [expr {$load / [dict get $u cap]}]]]]
        lassign [ircap::tools::run_sta $text $dir ${mod}_$calc] log bad
        set res [pad_numbers $log [dict get $u time]]
        foreach e {rise fall} {
            if {![dict exists $res $e]} {ircap::fail sta "no $e path to the pad in [file join $dir ${mod}_$calc.log]"}
        }
        dict set res bad $bad
        dict set res ccs [llength [regexp -all -inline -line "^ccs_dcalc: $tb \[\\^v\]\$" $log]]
        # prima's fixed time step (its debug line, in the library's time unit)
        set steps [lmap {- x} [regexp -all -inline -line {^ccs_dcalc: time step ([0-9.eE+-]+)$} $log] {set x}]
        dict set res step [expr {[dict get $u time] * [tcl::mathfunc::max 0 {*}$steps]}]
        dict set out $tb $res
    }
    return $out
}

# The arrival time and the slew at the pad of both report_checks of a log:
# {rise {delay D trans T drv_delay D drv_trans T gate G wire W a_time T
# a_slew S} fall {..}} (SI; the report's slew is in the library's
# thresholds, as ngspice's transition is measured): the pad (out), the
# driver pin (tb/Z: arrival, slew, the arc's gate delay), the pad route's
# wire delay, and the driver's input (tb/A: arrival, slew).
proc ircap::ccs::pad_numbers {log unit} {
    set out {}
    set num {([-0-9.]+)\s+}
    foreach chunk [lrange [split [string map [list Startpoint: \x01] $log] \x01] 1 end] {
        if {![regexp {([\^v]) in \(in\)} $chunk -> e]} continue
        if {![regexp -line "${num}${num}${num}\[\\^v\] out \\(out\\)" $chunk -> sl w at]} continue
        set d [dict create delay [expr {$at * $unit}] trans [expr {$sl * $unit}] wire [expr {$w * $unit}]]
        if {[regexp -line "${num}${num}${num}\[\\^v\] tb/Z \\(" $chunk -> zs g zt]} {
            dict set d drv_delay [expr {$zt * $unit}]; dict set d drv_trans [expr {$zs * $unit}]
            dict set d gate [expr {$g * $unit}]
        }
        if {[regexp -line "${num}${num}${num}\[\\^v\] tb/A \\(" $chunk -> as - t]} {
            dict set d a_time [expr {$t * $unit}]; dict set d a_slew [expr {$as * $unit}]
        }
        dict set out [expr {$e eq "^" ? "rise" : "fall"}] $d
    }
    return $out
}

# ---------------------------------------------------------------- playback

# The voltage of a vector as OpenSTA integrates it: 0 at the first sample,
# then the trapezoid of |i| / C, the last sample at vdd.
proc ircap::ccs::vector_volts {vec vdd} {
    set c [dict get $vec load]
    set ts [dict get $vec times]; set is [dict get $vec currents]
    set v 0.0
    set out [list $v]
    foreach t1 [lrange $ts 0 end-1] t2 [lrange $ts 1 end] i1 [lrange $is 0 end-1] i2 [lrange $is 1 end] {
        set v [expr {$v + abs($i1 + $i2) / 2.0 * ($t2 - $t1) / $c}]
        lappend out $v
    }
    lset out end $vdd
    return $out
}

# Time and current of a vector at voltage x, linear between its samples.
proc ircap::ccs::at_volt {ts is vs x} {
    set n [llength $vs]
    set k 0
    while {$k < $n - 2 && [lindex $vs [expr {$k + 1}]] < $x} {incr k}
    set v0 [lindex $vs $k]; set v1 [lindex $vs [expr {$k + 1}]]
    set f [expr {$v1 > $v0 ? ($x - $v0) / ($v1 - $v0) : 0.0}]
    set f [expr {min(1.0, max(0.0, $f))}]
    set t [expr {[lindex $ts $k] + $f * ([lindex $ts [expr {$k + 1}]] - [lindex $ts $k])}]
    set i [expr {[lindex $is $k] + $f * ([lindex $is [expr {$k + 1}]] - [lindex $is $k])}]
    return [list $t $i]
}

# An arc's waveform at input transition s and load c, as OpenSTA
# interpolates its vectors (bilinear in transition and load of the time and
# the current at each voltage step): {ref R times {..} currents {..} volts {..}}.
proc ircap::ccs::waveform {arc dir s c vdd} {
    variable steps
    set i1 [dict get $arc index_1]; set i2 [dict get $arc index_2]
    lassign [ircap::timing::axis_pos $i1 $s] a fa
    lassign [ircap::timing::axis_pos $i2 $c] b fb
    set vecs [dict get $arc output_current $dir]
    set n2 [llength $i2]
    set corners {}
    foreach {da db w} [list 0 0 [expr {(1-$fa)*(1-$fb)}] 0 1 [expr {(1-$fa)*$fb}] \
            1 0 [expr {$fa*(1-$fb)}] 1 1 [expr {$fa*$fb}]] {
        set vec [lindex $vecs [expr {($a + $da) * $n2 + $b + $db}]]
        lappend corners [list [dict get $vec times] [dict get $vec currents] [vector_volts $vec $vdd] $w]
    }
    set ref [expr {(1-$fa) * [dict get [lindex $vecs [expr {$a * $n2}]] ref] \
        + $fa * [dict get [lindex $vecs [expr {($a + 1) * $n2}]] ref]}]
    set ts {}; set is {}; set vs {}
    for {set m 0} {$m <= $steps} {incr m} {
        set x [expr {$m * $vdd / $steps}]
        set t 0.0; set i 0.0
        foreach cn $corners {
            lassign $cn cts cis cvs w
            lassign [at_volt $cts $cis $cvs $x] tk ik
            set t [expr {$t + $w * $tk}]; set i [expr {$i + $w * $ik}]
        }
        lappend ts $t; lappend is $i; lappend vs $x
    }
    return [dict create ref $ref times $ts currents $is volts $vs]
}

# Play the CCS vectors (and the Thevenin fit) of every driver back into
# the pad route and load of the finished routed path job pj (its numbers
# ref, path_collect).  Returns {driver {edge {ccs {delay trans} thevenin
# {..} ref_delay D ref_trans T}}}, delays from the driver input's crossing.
proc ircap::ccs::playback {result pj ref} {
    set corner [dict get $pj corner]
    set route [dict get $pj route]
    set th [dict get $pj th]
    set vdd [dict get $pj vdd]
    lassign [ircap::timing::levels $th] lv
    set dir [ircap::build_dir runs [dict get [ircap::cell::get [dict get $pj path rx]] kit] $corner [dict get $pj view] timing playback_ccs [dict get $route tag]]
    file mkdir $dir
    file copy -force [file join [dict get $pj dir] pad_route.spice] [file join $dir pad_route.spice]
    set ctot [expr {[dict get $pj load] + [dict get $route wire c]}]
    set blocks {}; set meas {}; set expect {}; set at {}
    set k 0
    foreach tb [dict get $pj drivers] {
        set arc [ircap::timing::find_arc [dict get $result arcs] $tb $corner Z A combinational]
        foreach edge {rise fall} edgedef [dict get $pj edges] {
            set ta [expr {[ircap::timing::t_in $edgedef $th] + [dict get $ref $tb $edge a delay]}]
            set s [dict get $ref $tb $edge a trans]
            incr k
            dict set at $tb $edge $ta
            lappend blocks [source_block c$k $tb $arc $edge $s $ctot $ta $vdd [dict get $pj load]]
            lappend blocks [thevenin_block h$k $tb $arc $edge $s $ctot $ta $vdd $th [dict get $pj load]]
            foreach id [list c$k h$k] {
                lassign [ircap::timing::level_meas path_meas.sp ${id}_z ${id}_z $lv $vdd [lindex $edgedef 1]] l n
                lappend meas {*}$l
                lappend expect {*}$n
            }
        }
    }
    set deck playback_ccs.sp
    set text [ircap::deck::fill [ircap::deck::template ccs_playback.sp] [dict create \
        TITLE "[join [dict get $pj drivers] {, }], [dict get $route tag]" DECK $deck \
        BLOCKS [join $blocks \n\n] TMAX [ircap::timing::sp [dict get $pj tmax]] \
        TSTOP [ircap::timing::sp [dict get $pj tstop]] MEASURES [join $meas \n]]]
    set j [ircap::ngspice::run [dict create id "playback ccs [dict get $route tag]" name $deck dir $dir \
        text $text info [ircap::kit::no_kit] expect $expect]]
    return [playback_numbers $j $pj $ref $at]
}

proc ircap::ccs::pwl_pairs {xs ys} {
    return [join [lmap x $xs y $ys {format %.9g,%.9g $x $y}] ", "]
}

# One CCS source block: the arc's waveform at (s, ctot) as a current
# source controlled by the near end's voltage (the waveform's
# voltage-to-current relation: into the lumped ctot it gives back the
# waveform itself; behind a route's resistance the near end runs ahead and
# draws the current the driver gives at that voltage), switched on at the
# waveform's first sample, its time axis placed so that its reference time
# falls on the input crossing ta.
proc ircap::ccs::source_block {id tb arc edge s ctot ta vdd load} {
    set wf [waveform $arc $edge $s $ctot $vdd]
    # no current at the final level
    set is [lreplace [dict get $wf currents] end end 0]
    set node ${id}_d
    set progress [expr {$edge eq "rise" ? "v($node)" : "($vdd - v($node))"}]
    return [ircap::deck::fill [ircap::deck::template ccs_source.sp] [dict create ID $id CELL $tb EDGE $edge \
        SLEW [ircap::timing::sp $s] CREF [ircap::timing::sp $ctot] VDD $vdd PROGRESS $progress \
        V0 [expr {$edge eq "rise" ? 0 : $vdd}] \
        OFFSET [format %.9g [expr {$ta - [dict get $wf ref]}]] T0 [format %.9g [lindex [dict get $wf times] 0]] \
        VI [string map {", " ",\n+ "} [pwl_pairs [dict get $wf volts] $is]] LOAD [ircap::timing::sp $load]]]
}

# One Thevenin block (playback.tcl's fit at the total load) into the route.
proc ircap::ccs::thevenin_block {id tb arc edge s ctot ta vdd th load} {
    set fit [ircap::timing::thevenin_fit $arc $edge $s $th $ctot]
    set tA [expr {$ta + [dict get $fit mid] - [dict get $fit ramp] / 2}]
    set sp ircap::timing::sp
    return [ircap::deck::fill [ircap::deck::template ccs_thevenin.sp] [dict create ID $id CELL $tb EDGE $edge \
        SLEW [$sp $s] CREF [$sp $ctot] D [$sp [dict get $fit ramp]] R [$sp [dict get $fit r]] \
        V0 [expr {$edge eq "rise" ? 0 : $vdd}] V1 [expr {$edge eq "rise" ? $vdd : 0}] \
        TA [$sp $tA] TB [$sp [expr {$tA + [dict get $fit ramp]}]] LOAD [$sp $load]]]
}

proc ircap::ccs::playback_numbers {j pj ref at} {
    set th [dict get $pj th]
    lassign [ircap::timing::levels $th] lv idx
    set get [list ircap::timing::val [dict get $j values] [dict get $j errors]]
    set out {}
    set k 0
    foreach tb [dict get $pj drivers] {
        foreach edge {rise fall} {
            incr k
            set r [dict create ref_delay [expr {[dict get $ref $tb $edge z delay] - [dict get $ref $tb $edge a delay]}] \
                ref_trans [dict get $ref $tb $edge z trans]]
            foreach {kind id} [list ccs c$k thevenin h$k] {
                set tc [{*}$get ${id}_z_[dict get $idx out_$edge]]
                set tlo [{*}$get ${id}_z_[dict get $idx lo_$edge]]
                set thi [{*}$get ${id}_z_[dict get $idx hi_$edge]]
                dict set r $kind [dict create delay [expr {$tc - [dict get $at $tb $edge]}] \
                    trans [expr {abs($thi - $tlo) / [dict get $th derate]}]]
            }
            dict set out $tb $edge $r
        }
    }
    return $out
}

# ---------------------------------------------------------------- comparison

# The finished routed path job pj (path_job with a route) against OpenSTA
# with each delay calculator and against the playback: one row a driver
# and edge, times in s:
#   {driver D edge E route K load C ref {delay trans} ref_drv {delay trans}
#    sta {calc {delay trans ccs N step S ...}} bad {lines} playback {ccs {..} thevenin {..}}
#    model {2 {..} e {..} trim {..}}}
# delay is the pad's arrival from the input's crossing, trans the pad's;
# ref_drv the driver pin's (ngspice); model: ccs_ceff's calculation redone
# (ccs_ceff.tcl).
proc ircap::ccs::compare {result lib pj dir} {
    variable calcs
    if {[dict get $pj status] ne "ok"} {ircap::fail ccs "path run [dict get $pj id] failed: [dict get $pj message]"}
    set ref [ircap::timing::path_collect $pj]
    set route [dict get $pj route]
    set sta {}
    foreach calc $calcs {
        dict set sta $calc [path_sta $lib [dict get $pj path] [dict get $pj drivers] [dict get $pj load] \
            [dict get $pj slew] $route $calc [file join $dir [dict get $route tag]]]
    }
    set pb [playback $result $pj $ref]
    set rows {}
    foreach tb [dict get $pj drivers] {
        foreach edge {rise fall} {
            set r [dict create driver $tb edge $edge route [dict get $route factor] load [dict get $pj load] \
                ref [dict get $ref $tb $edge z] ref_drv [dict get $ref $tb $edge d] playback [dict get $pb $tb $edge] bad {}]
            foreach calc $calcs {
                set s [dict get $sta $calc $tb]
                dict set r sta $calc [dict merge [dict get $s $edge] [dict create ccs [dict get $s ccs] step [dict get $s step]]]
                dict lappend r bad {*}[dict get $s bad]
            }
            dict set r model [model_row $result $pj $tb $edge [dict get $sta ccs_ceff $tb $edge]]
            lappend rows $r
        }
    }
    return $rows
}

# compare's rows judged, each term with its bound of path_bounds: delay
# and transition, ccs_ceff's pad figures against ngspice's; playback, the
# CCS playback's pad transition against ngspice's (timing::bound_check
# each).  Returns {delay CHECK transition CHECK playback CHECK ok 0|1
# failed {{key why} ...}}, key {driver route load edge term}.
proc ircap::ccs::path_check {rows} {
    variable path_bounds
    set fig ircap::timing::figure
    set items [dict create delay {} transition {} playback {}]
    foreach x $rows {
        set key [lmap k {driver route load edge} {$fig $x $k}]
        dict lappend items delay [list $key [$fig $x sta ccs_ceff delay] [$fig $x ref delay]]
        dict lappend items transition [list $key [$fig $x sta ccs_ceff trans] [$fig $x ref trans]]
        dict lappend items playback [list $key [$fig $x playback ccs trans] [$fig $x playback ref_trans]]
    }
    set out [dict create ok 1 failed {}]
    dict for {term its} $items {
        set c [ircap::timing::bound_check [dict get $path_bounds $term] $its]
        dict set out $term $c
        if {![dict get $c ok]} {dict set out ok 0}
        foreach f [dict get $c failed] {dict lappend out failed [list [concat [lindex $f 0] $term] [lindex $f 1]]}
    }
    return $out
}
