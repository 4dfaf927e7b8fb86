# qs.tcl -- the quasi-static charge method, and the branches the small-signal
# sweep follows.
#
# The pin is driven by a slow rising ramp, held, then a slow falling ramp,
# with the outputs held at DC (the output-held condition of the AC and
# held transient methods).  The charge its source delivers between end
# states, divided by the swing, is the pin's capacitance:
#   rise = Q(rising ramp and hold) / VDD     fall = Q(falling ramp and hold) / VDD
#   cgg  = (rise + fall) / 2
# Two cells need it (issue 14):
#   * a Schmitt trigger (rxhys_1): its internal node jumps at the trip
#     point, and the pin's charge jumps with it (coupling to the flipping
#     node, the channel charge of the stacked devices).  Charge is a state
#     function, so the ramp's total is Q(VDD) - Q(0) whatever the rate,
#     jump included, while a small-signal Cgg integrated over the bias
#     sweep is dQ/dV along one branch and misses the jump.  The ramps also
#     give each branch: the internal nodes at every pin voltage going up
#     and going down, their hysteresis window, the jump's charge, and the
#     node voltages the AC sweep starts its operating points from
#     (-branch up|down, pincap_ac_branch.sp).
#   * a keeper on the pin (lrbuf_1): the keeper's conduction current
#     flows into the pin's source on one ramp and is given back on the
#     other, so the mean of rise and fall is the stored charge, and the
#     difference (conduction) is reported apart.
# A pin that both conducts and has hysteresis has no separable jump: its
# jump is left empty.

namespace eval ircap::qs {
    # Ramp time.  Slow enough that the charge no longer depends on it:
    # lrbuf_1/A (its keeper's current lags its inverter in a region a few
    # mV wide) gives 7.95, 10.16, 11.72, 12.49, 12.62, 12.53 fF at ramps of
    # 2 ns, 20 ns, 80 ns, 320 ns, 1.28 us, 5.12 us; its swept AC is 12.49 fF.
    # Faster than leakage: rxhys_1/A moves +0.6 % from 2 ns to 320 ns
    # (floating nodes that begin to follow).
    variable ramp 320e-9
    variable gap 20e-9       ;# hold after each ramp: the cell settles
    variable settle 2e-9     ;# before the first ramp
    variable steps 500       ;# time steps per ramp, at most
    variable grid 361        ;# pin voltages the branches are compared at
    # ramps of each finished fixture: "cell|corner|netlist|pin|state" ->
    # {file nets t1 t2 t3 t4 vdd}, for the AC sweep along a branch
    variable traj
    array set traj {}
}

# The nets of a subcircuit that are not its ports, from its element lines
# (R C L V I D: two nodes, M: four, X: all but the last word before the
# parameters).
proc ircap::qs::internal_nets {file subckt} {
    set t [ircap::netlist::find_subckt [ircap::read_file $file] $subckt]
    set ports [string tolower [ircap::netlist::ports_of $t]]
    set lines [ircap::netlist::body_lines $t]
    set nets {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} [string tolower $l]]
        switch -glob -- [lindex $w 0] {
            [rclvid]* {set n [lrange $w 1 2]}
            m* {set n [lrange $w 1 4]}
            x* {set n [lrange [lsearch -all -inline -not -glob $w *=*] 1 end-1]}
            default {continue}
        }
        foreach x $n {
            if {$x ni $ports && $x ni $nets && $x ne "0"} {lappend nets $x}
        }
    }
    return $nets
}

proc ircap::qs::times {} {
    variable ramp
    variable gap
    variable settle
    set t1 $settle
    set t2 [expr {$t1 + $ramp}]
    set t3 [expr {$t2 + $gap}]
    set t4 [expr {$t3 + $ramp}]
    return [list $t1 $t2 $t3 $t4 [expr {$t4 + $gap}]]
}

proc ircap::qs::plan {cellname corner view opts} {
    variable ramp
    variable steps
    lassign [ircap::pincap::setup $cellname $corner $view $opts] c kit info netfile ports pins
    set vdd [dict get $info vdd]
    lassign [times] t1 t2 t3 t4 tend
    set nets [internal_nets $netfile [dict get $c subckt]]
    set fixtures {}
    set writes {}
    set meta {}
    set expect {ircap_qs_done}
    set i 0
    foreach pin $pins {
        # the pin swings to its own supply domain's rail (a pad's iovdd), as
        # in the transient method
        set swing [ircap::cell::pin_volts $c $info $pin]
        foreach s [ircap::pincap::states_for $cellname $pin $opts] {
            set id f[incr i]
            set st [dict get $s state]
            set outs {}
            foreach p [ircap::cell::outputs $c] {
                # a bidirectional pad measured as an input is not held too
                # (its ramp source and a hold would short)
                if {$p ni $ports || $p eq $pin} continue
                set vh [ircap::cell::held_volts $c $info $p $pin $st 0]
                lappend outs [ircap::deck::fill [ircap::deck::template load_held.sp] [dict create ID $id OUT $p VHOLD $vh]]
            }
            lappend fixtures [dict create ID $id PIN $pin STATE [ircap::cell::state_text $st] \
                TRAMP [ircap::tran::sp $ramp] VDD $swing T1 [ircap::tran::sp $t1] T2 [ircap::tran::sp $t2] \
                T3 [ircap::tran::sp $t3] T4 [ircap::tran::sp $t4] TEND [ircap::tran::sp $tend] \
                CONNECT [join [ircap::pincap::connect $c $ports $id $pin $st]] \
                SUBCKT [dict get $c subckt] OUTPUTS [join $outs \n]]
            lappend writes [dict create ID $id PIN $pin NODES [join [lmap n $nets {string cat "v(x$id.$n)"}]]]
            lappend expect ${id}_qu ${id}_qd
            dict set meta $id [dict create pin $pin state [ircap::cell::state_text $st] \
                kind [dict get $s kind] rank [dict get $s rank] swing $swing]
        }
    }
    set deckname [dict get $c name].sp
    set local [ircap::netlist::local_name $netfile $deckname]
    set dt [ircap::tran::sp [expr {$ramp / $steps}]]
    set text [ircap::deck::fill [ircap::deck::template pincap_qs.sp] [dict create \
        CELL [dict get $c name] NETLIST_KIND $view KIT $kit CORNER $corner \
        VDD $vdd TEMP [dict get $info temp] DECK $deckname TRAMP [ircap::eng $ramp s] \
        MODELS [ircap::kit::model_lines $info] NETLIST_FILE $local \
        FIXTURES [ircap::deck::fill_each pincap_qs_fixture.sp $fixtures] \
        WRITES [ircap::deck::fill_each pincap_qs_write.sp $writes] \
        TSTEP $dt TSTOP [ircap::tran::sp $tend] TMAX $dt]]
    set dir [ircap::build_dir runs $kit $corner $view qs-[format %.4gns [expr {$ramp * 1e9}]] \
        [dict get $c name][ircap::pincap::part_tag $opts]]
    file mkdir $dir
    file copy -force $netfile [file join $dir $local]
    return [dict create id "[dict get $c name] $corner $view qs" name $deckname dir $dir \
        outputs [lmap w $writes {string cat qs_ [dict get $w ID] .txt}] \
        text $text info $info expect $expect meta $meta cell [dict get $c name] \
        corner $corner netlist $view kit $kit vdd $vdd opts $opts nets $nets]
}

proc ircap::qs::key {cell corner view pin state} {return [join [list $cell $corner $view $pin $state] |]}

proc ircap::qs::collect {job} {
    variable traj
    set rows {}
    foreach k {values errors} {set $k [dict get $job $k]}
    dict for {id m} [dict get $job meta] {
        # the fixture's own swing (a job planned before fixtures had one: vdd)
        set vdd [expr {[dict exists $m swing] ? [dict get $m swing] : [dict get $job vdd]}]
        set r [dict create cell [dict get $job cell] pin [dict get $m pin] kit [dict get $job kit] \
            corner [dict get $job corner] netlist [dict get $job netlist] method qs \
            state [dict get $m state] rank [dict get $m rank] sense_kind [dict get $m kind] \
            output_mode held slew "" load "" window settle bias ""]
        set bad [lmap k {qu qd} {expr {[dict exists $errors ${id}_$k] ? [dict get $errors ${id}_$k] : [continue]}}]
        # a failed run takes every value away (ngspice::finish), so a
        # fixture with both charges is whole; one without them is refused
        # with the job's message, never read as 0
        if {![llength $bad]} {
            foreach k {qu qd} {
                if {![dict exists $values ${id}_$k]} {
                    lappend bad [expr {[dict get $job status] ne "ok" ? [dict get $job message] : "no value ${id}_$k"}]
                    break
                }
            }
        }
        if {![llength $bad]} {
            set rise [expr {-[dict get $values ${id}_qu] / $vdd}]
            set fall [expr {[dict get $values ${id}_qd] / $vdd}]
            set cgg [expr {($rise + $fall) / 2.0}]
            set why [ircap::pincap::insane "quasi-static charge" $cgg]
            if {$why ne ""} {lappend bad $why}
        }
        if {[llength $bad]} {
            dict set r status error
            dict set r message "pin [dict get $m pin]: [lindex $bad 0] (log: [dict get $job log])"
            lappend rows $r
            continue
        }
        set file [file join [dict get $job dir] qs_$id.txt]
        if {[catch {branches $file [llength [dict get $job nets]] $vdd} br]} {
            dict set r status error
            dict set r message "pin [dict get $m pin]: $br"
            lappend rows $r
            continue
        }
        set traj([key [dict get $job cell] [dict get $job corner] [dict get $job netlist] [dict get $m pin] [dict get $m state]]) \
            [dict merge [dict create file $file nets [dict get $job nets] vdd $vdd] $br]
        # rise_settle, fall_settle: each ramp's charge; with a keeper they
        # hold its conduction, which the mean (the stored charge) cancels
        lappend rows [dict merge $r [dict create rise_capacitance $cgg fall_capacitance $cgg \
            rise_settle $rise fall_settle $fall cgg $cgg conduction [expr {($rise - $fall) / 2.0}] \
            status ok message ""] $br]
    }
    return $rows
}

# ---------------------------------------------------------------- the ramps

# The two ramps of a fixture's qs_<id>.txt: {up down}, each a dict of
# lists v (the pin, rising), q (charge delivered so far) and n0 n1 ...
# (internal nodes), in the order of v.
proc ircap::qs::ramps {file nnets} {
    lassign [times] t1 t2 t3 t4
    set up {}; set dn {}
    foreach line [split [ircap::read_file $file] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 3 + $nnets || ![string is double -strict [lindex $w 0]]} continue
        set t [lindex $w 0]
        if {$t >= $t1 && $t <= $t2} {lappend up [lrange $w 1 end]} elseif {$t >= $t3 && $t <= $t4} {lappend dn [lrange $w 1 end]}
    }
    if {[llength $up] < 3 || [llength $dn] < 3} {ircap::fail qs "$file: no ramps in the data"}
    set out {}
    foreach rows [list $up [lreverse $dn]] {
        set d [dict create v [lmap r $rows {lindex $r 0}] q [lmap r $rows {lindex $r 1}]]
        for {set k 0} {$k < $nnets} {incr k} {dict set d n$k [lmap r $rows {lindex $r [expr {2 + $k}]}]}
        lappend out $d
    }
    return $out
}

# ys at x, linear between the samples of an increasing xs (ties: the last).
proc ircap::qs::at {xs ys x} {
    set lo 0
    set hi [expr {[llength $xs] - 1}]
    if {$x <= [lindex $xs 0]} {return [lindex $ys 0]}
    if {$x >= [lindex $xs end]} {return [lindex $ys end]}
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $xs $mid] <= $x} {set lo $mid} else {set hi $mid}
    }
    set xa [lindex $xs $lo]
    set xb [lindex $xs $hi]
    if {$xb == $xa} {return [lindex $ys $hi]}
    return [expr {[lindex $ys $lo] + ([lindex $ys $hi] - [lindex $ys $lo]) * ($x - $xa) / ($xb - $xa)}]
}

# Hysteresis and jumps of a fixture: {hyst_lo hyst_hi jump_up jump_down}
# (V, C; all "" without hysteresis).  The window is where some internal
# node differs between the rising and the falling ramp by more than half
# the supply, on a grid of the pin voltage.  Inside it the two branches'
# charge difference at the same pin voltage is smooth (rxhys_1/A: 4.37 fC
# at 0.65 V to 4.17 fC at 1.10 V); at its edges the ramp is still moving
# from one branch to the other (a slow passage past the fold: at a 320 ns
# ramp rxhys_1's node X completes its fall 50 mV past the 10 us ramp's
# trip point).  So the jump's charge is the straight line fitted to the
# difference over the window's middle half, taken at the window's edge.
proc ircap::qs::branches {file nnets vdd} {
    variable grid
    lassign [ramps $file $nnets] up dn
    set h [expr {$vdd / ($grid - 1.0)}]
    set in {}
    for {set g 1} {$g < $grid - 1} {incr g} {
        set v [expr {$g * $h}]
        for {set k 0} {$k < $nnets} {incr k} {
            if {abs([at [dict get $up v] [dict get $up n$k] $v] - [at [dict get $dn v] [dict get $dn n$k] $v]) > $vdd / 2.0} {
                lappend in $v
                break
            }
        }
    }
    set out [dict create hyst_lo "" hyst_hi "" jump_up "" jump_down ""]
    if {![llength $in]} {return $out}
    set lo [lindex $in 0]
    set hi [lindex $in end]
    set xs {}; set ys {}
    foreach v $in {
        if {$v < $lo + ($hi - $lo) / 4.0 || $v > $hi - ($hi - $lo) / 4.0} continue
        lappend xs $v
        lappend ys [gap_at $up $dn $v]
    }
    if {[llength $xs] < 2} {
        ircap::fail qs "$file: a hysteresis window of [ircap::eng [expr {$hi - $lo}] V] is too narrow to read its jump"
    }
    lassign [line $xs $ys] a b
    return [dict create hyst_lo [format %.4g $lo] hyst_hi [format %.4g $hi] \
        jump_up [expr {$a + $b * $hi}] jump_down [expr {$a + $b * $lo}]]
}

# Least-squares straight line through xs ys: {intercept slope}.
proc ircap::qs::line {xs ys} {
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxy 0.0; set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    set b [expr {$sxy / $sxx}]
    return [list [expr {$my - $b * $mx}] $b]
}

# The charge of the falling ramp's branch less the rising one's at pin
# voltage v.
proc ircap::qs::gap_at {up dn v} {
    return [expr {[at [dict get $dn v] [dict get $dn q] $v] - [at [dict get $up v] [dict get $up q] $v]}]
}

# ---------------------------------------------------------------- AC along a branch

# Run the quasi-static ramps of char_pincap's options o (same cells, pins,
# states, corners, netlists), so that ac::plan finds each fixture's
# branch.  A ramp that fails fails the command: the AC sweep has no
# branch to follow.
proc ircap::qs::prerun {o} {
    set jobs {}
    foreach cell [dict get $o -cells] {
        foreach corner [dict get $o -corners] {
            foreach nl [dict get $o -netlists] {
                lassign [ircap::pincap::port_check $cell $corner $nl qs $o] pins bad
                if {![llength $pins]} continue
                lappend jobs [plan $cell $corner $nl [dict merge $o [list -pins $pins]]]
            }
        }
    }
    set done [ircap::ngspice::run_all $jobs -jobs [dict get $o -jobs] -label "char_pincap branches"]
    foreach j $done {
        foreach r [collect $j] {
            if {[dict get $r status] ne "ok"} {
                ircap::fail char_pincap "-branch: the quasi-static ramp of [dict get $r cell]/[dict get $r pin] ([dict get $r state]) failed: [dict get $r message]"
            }
        }
    }
}

# The jump a fixture's branch makes (up: at the top of the hysteresis
# window, down: at its bottom), as charge per volt of swing: what an AC
# sweep along that branch leaves out.  0 without hysteresis.
proc ircap::qs::jump_of {cell corner view pin state branch} {
    variable traj
    set k [key $cell $corner $view $pin $state]
    if {![info exists traj($k)]} {ircap::fail qs "$cell/$pin ($state): no quasi-static ramp"}
    set j [dict get $traj($k) jump_[expr {$branch eq "up" ? "up" : "down"}]]
    return [expr {$j eq "" ? 0.0 : $j / [dict get $traj($k) vdd]}]
}

# The placeholders of pincap_ac_branch.sp for an AC job: NODESETS (one
# parameter per internal node of each fixture, both copies), STEPS (one
# block per bias setting them from the branch) and BRANCH.
proc ircap::qs::branch_fill {cell corner view branch meta biases values} {
    variable traj
    set sets {}
    set alters [dict create]
    dict for {id m} $meta {
        set k [key $cell $corner $view [dict get $m pin] [dict get $m state]]
        if {![info exists traj($k)]} {
            ircap::fail char_pincap "$cell/[dict get $m pin] ([dict get $m state]): no quasi-static ramp to take the $branch branch from"
        }
        set e $traj($k)
        lassign [ramps [dict get $e file] [llength [dict get $e nets]]] up dn
        set r [expr {$branch eq "up" ? $up : $dn}]
        set j 0
        foreach net [dict get $e nets] {
            set p ns_${id}_$j
            lappend sets [dict create PARAM $p VALUE [format %.6g [at [dict get $r v] [dict get $r n$j] [lindex $biases 0]]] ID $id NET $net]
            foreach b $biases {
                dict lappend alters $b "alterparam $p = [format %.6g [at [dict get $r v] [dict get $r n$j] $b]]"
            }
            incr j
        }
    }
    set steps [lmap b $biases {
        dict create BIAS $b ALTERS [join [expr {[dict exists $alters $b] ? [dict get $alters $b] : {}}] \n] \
            PPD [dict get $values PPD] FSTART [dict get $values FSTART] FSTOP [dict get $values FSTOP] \
            VECTORS [dict get $values VECTORS]
    }]
    return [dict create BRANCH $branch NODESETS [ircap::deck::fill_each pincap_ac_nodeset.sp $sets] \
        STEPS [ircap::deck::fill_each pincap_ac_step.sp $steps]]
}
