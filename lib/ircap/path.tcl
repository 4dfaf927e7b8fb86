# path.tcl -- the timed path (receiver -> routed wire -> tri-state driver
# -> off-chip load): one transistor-level transient, and OpenSTA on the
# same path with Liberty + Verilog + SPEF, then SDF; the check of the path
# and of the playback against the transient (path_check, playback_check,
# on bound_check's numbers).  A path is a dict
# {rx cell load cell dir folder net name} (wire.tcl); the project's is
# ircap::iocells::path.

namespace eval ircap::timing {
    # The path (issue 8): off-chip load and input transition at the pad.
    variable path_load 1e-12
    variable path_slew 0.5e-9
    variable wire_sections 10
    # The path against ngspice (issue 8): OpenSTA's arrival at the pad
    # within 10 % of the transistor-level run's, every driver and edge; a
    # model played back in ngspice is held to the same (path_check,
    # playback_check).
    variable path_bound 0.10
}

# Connection of a cell's ports: rails by rail_of, pins by the map, an
# unmapped input to ground.
proc ircap::timing::connect_map {c ports map} {
    set out {}
    foreach p $ports {
        set r [ircap::cell::rail_of $c $p]
        if {$r ne ""} {lappend out $r; continue}
        if {[dict exists $map $p]} {lappend out [dict get $map $p]; continue}
        ircap::fail path "cell '[dict get $c name]': port '$p' is not connected"
    }
    return $out
}

# One transient with the path for every driver: ideal ramp on the pad
# input, receiver, the wire (n sections), driver (enabled), pad load.
# route, when given, is a wire between the driver and the pad load
# {wire W sections N tag T} (ccs_path.tcl); the pad node is then _z and the
# driver's output _d, measured too (the driver pin's delay and transition
# that OpenSTA reports beside the pad's).
proc ircap::timing::path_job {result path drivers corner {load ""} {slew ""} {route ""}} {
    variable path_load
    variable path_slew
    variable wire_sections
    variable tdiv
    if {$load eq ""} {set load $path_load}
    if {$slew eq ""} {set slew $path_slew}
    set view [dict get $result netlist]
    set rx [dict get $path rx]
    set crx [ircap::cell::get $rx]
    set info [ircap::kit::corner_info [dict get $crx kit] $corner]
    set vdd [dict get $info vdd]
    set hd [header_of $crx]
    set th [thresholds $hd]
    lassign [levels $th] lv
    set dir [ircap::build_dir runs [dict get $crx kit] $corner $view timing path]
    if {$route ne ""} {set dir [file join $dir [dict get $route tag]]}
    file mkdir $dir
    set w [wire $path $view]
    ircap::write_atomic [file join $dir path_wire.spice] [wire_spice $w $wire_sections ircap_path_wire]
    set includes [list [dict create FILE path_wire.spice]]
    set cpad $load
    if {$route ne ""} {
        set rw [dict get $route wire]
        ircap::write_atomic [file join $dir pad_route.spice] [wire_spice $rw [dict get $route sections] ircap_pad_route]
        lappend includes [dict create FILE pad_route.spice]
        set cpad [expr {$load + [dict get $rw c]}]
    }
    foreach cn [concat $rx $drivers] {
        set nf [ircap::cell::netlist $cn $view]
        file copy -force $nf [file join $dir [file tail $nf]]
        lappend includes [dict create FILE [file tail $nf]]
    }
    set tramp [ircap::tran::full_ramp $slew $hd rise]
    set tfall [ircap::tran::full_ramp $slew $hd fall]
    lassign [path_times [dict get $result drive $corner] $rx $drivers $cpad [dict get $w c] $tramp $tfall] t1 t3 tstop tfast
    set tmax [expr {max(0.2e-12, $tfast / $tdiv)}]
    set edges [list [list rise $t1 $tramp] [list fall $t3 $tfall]]
    set paths {}
    set meas {}
    set expect {}
    set nodes [expr {$route eq "" ? {y a z} : {y a d z}}]
    set k 0
    foreach tb $drivers {
        set id x[incr k]
        lappend paths [path_fixture $id $rx $tb $view $load [expr {$route ne ""}]]
        foreach node $nodes {
            foreach e {1 2} edge $edges {
                lassign [level_meas path_meas.sp ${id}_${node}$e ${id}_$node $lv $vdd [lindex $edge 1]] l n
                lappend meas {*}$l
                lappend expect {*}$n
            }
        }
    }
    set deckname path_$corner.sp
    set text [ircap::deck::fill [ircap::deck::template path_deck.sp] [dict create \
        TITLE "[join $drivers {, }] at $corner[expr {$route eq "" ? "" : ", [dict get $route tag]"}]" KIT [dict get $crx kit] CORNER $corner VDD $vdd \
        TEMP [dict get $info temp] NETLIST_KIND $view SLEW [sp $slew] TRAMP [sp $tramp] DECK $deckname \
        MODELS [ircap::kit::model_lines $info] INCLUDES [ircap::deck::fill_each timing_include.sp $includes] \
        T1 [sp $t1] T2 [sp [expr {$t1 + $tramp}]] T3 [sp $t3] T4 [sp [expr {$t3 + $tfall}]] \
        PATHS [join $paths \n] TMAX [sp $tmax] TSTOP [sp $tstop] MEASURES [join $meas \n]]]
    set id [expr {$route eq "" ? "path $corner" : "path $corner [dict get $route tag]"}]
    return [dict create id $id name $deckname dir $dir text $text info $info expect $expect \
        drivers $drivers edges $edges th $th vdd $vdd load $load slew $slew wire $w corner $corner \
        t1 $t1 t3 $t3 tramp $tramp tfall $tfall tstop $tstop tmax $tmax \
        view $view includes $includes path $path route $route nodes $nodes]
}

# The path's edge times from the probe's drives drv: the slowest pad edge
# settles before the next input edge; the receiver's fastest edge into
# the wire sets the step.  Returns {t1 t3 tstop tfast}.
proc ircap::timing::path_times {drv rx drivers load cwire tramp tfall} {
    set tslow 0; set tfast Inf
    foreach tb $drivers {
        foreach e {rise fall} {
            set t [expr {[dict get $drv $tb $e t0] + [dict get $drv $tb $e k] * $load}]
            set tslow [expr {max($tslow, $t)}]
        }
    }
    foreach e {rise fall} {
        set t [expr {[dict get $drv $rx $e t0] + [dict get $drv $rx $e k] * $cwire}]
        set tfast [expr {min($tfast, $t)}]
    }
    set gap [expr {max($tramp, $tfall) + 2e-9 + 4 * $tslow}]
    set t1 0.1e-9
    set t3 [expr {$t1 + $tramp + $gap}]
    return [list $t1 $t3 [expr {$t3 + $tfall + $gap}] $tfast]
}

# The path of driver tb in fixture id: receiver, wire, the driver enabled
# (its enable at the comb arc's state), the pad load (behind the pad route
# ircap_pad_route when routed).
proc ircap::timing::path_fixture {id rx tb view load {routed 0}} {
    set crx [ircap::cell::get $rx]
    set ctb [ircap::cell::get $tb]
    set prx [ircap::netlist::ports [ircap::cell::netlist $rx $view] [dict get $crx subckt]]
    set ptb [ircap::netlist::ports [ircap::cell::netlist $tb $view] [dict get $ctb subckt]]
    set st [lindex [dict get [lindex [cell_arcs $tb] 0] states] 0]
    set m [dict create A ${id}_a Z [expr {$routed ? "${id}_d" : "${id}_z"}]]
    dict for {p v} $st {dict set m $p [expr {$v ? "vdd" : "0"}]}
    set tpl [expr {$routed ? "path_fixture_route.sp" : "path_fixture.sp"}]
    return [ircap::deck::fill [ircap::deck::template $tpl] [dict create ID $id \
        RX [dict get $crx subckt] TB [dict get $ctb subckt] TB_STATE [ircap::cell::state_text $st] \
        LOAD [sp $load] WIRE ircap_path_wire \
        RX_CONNECT [join [connect_map $crx $prx [dict create A in Y ${id}_y]]] \
        TB_CONNECT [join [connect_map $ctb $ptb $m]]]]
}

# Delays (input threshold to the node's output threshold) and transitions
# at y (receiver out), a (wire end), z (pad) and, routed, d (the driver's
# output) per driver and input edge:
#   {driver {rise {y {delay t trans t} a ... z ...} fall {...}}}
proc ircap::timing::path_collect {job} {
    set th [dict get $job th]
    lassign [levels $th] lv idx
    set values [dict get $job values]
    set errs [dict get $job errors]
    set get [list ircap::timing::val $values $errs]
    set out {}
    set k 0
    foreach tb [dict get $job drivers] {
        set id x[incr k]
        foreach e {1 2} edge [dict get $job edges] {
            set dir [lindex $edge 0]
            foreach node [dict get $job nodes] {
                # the path is non-inverting: every node follows the input
                lassign [edge_numbers $get ${id}_${node}$e $edge $dir $th $idx] d t
                dict set out $tb $dir $node [dict create delay $d trans $t]
            }
        }
    }
    return $out
}

# The arrival times at the pad output (and at the wire end, the driver's
# A pin) of both report_checks of a log: {rise {out t a t} fall {...}}.
proc ircap::timing::sta_arrivals {log unit} {
    set out {}
    set parts [regexp -all -inline -indices {Startpoint:} $log]
    set k 0
    foreach p $parts {
        set s [lindex $p 0]
        set next [lindex $parts [expr {$k + 1}] 0]
        set e [expr {$next eq "" ? [string length $log] : $next - 1}]
        set chunk [string range $log $s $e]
        incr k
        # the first data-path line with the input's edge names it
        if {![regexp {\n\s*[-0-9.]+\s+[-0-9.]+\s+([-0-9.]+)\s+([\^v])\s+in \(in\)} $chunk -> - edge]} {
            if {![regexp {([-0-9.]+)\s+([\^v])\s+in \(in\)} $chunk -> - edge]} continue
        }
        set dir [expr {$edge eq "^" ? "rise" : "fall"}]
        foreach {key pat} {out {out \(out\)} a {tb/A \(}} {
            set t ""
            foreach line [split $chunk \n] {
                if {[regexp $pat $line] && [regexp {([-0-9.]+)\s+[\^v]\s} $line -> t]} break
            }
            if {$t ne ""} {dict set out $dir $key [expr {$t * $unit}]}
        }
    }
    return $out
}

# The timed path's design for OpenSTA, one driver: its Verilog and SPEF in
# dir (the receiver's wire; extra: more SPEF nets, the pad route).  Returns
# {module verilog spef}; the module is the driver without its library
# prefix (path_tbuf_4).
proc ircap::timing::path_design {dir rx tb w {extra ""}} {
    variable wire_sections
    set mod path_[regsub {^.*__} $tb ""]
    set v [file join $dir $mod.v]
    set spef [file join $dir $mod.spef]
    ircap::write_atomic $v [ircap::deck::fill [ircap::deck::template path_netlist.v] \
        [dict create MODULE $mod NET wire_y RX $rx TB $tb]]
    write_spef $spef $mod wire_y rx:Y tb:A $w $wire_sections $extra
    return [list $mod $v $spef]
}

# OpenSTA on the path with each driver: Liberty + Verilog + SPEF, the same
# input transition and pad load as the ngspice run; write_sdf, then a
# second run with read_sdf in place of read_spef.  Returns per driver
#   {spef {rise {out a} fall ..} sdf {...} logs {..} bad {..} files {..}}
proc ircap::timing::path_sta {lib path drivers {load ""} {slew ""} {dir ""}} {
    variable path_load
    variable path_slew
    variable wire_sections
    if {$load eq ""} {set load $path_load}
    if {$slew eq ""} {set slew $path_slew}
    set h [ircap::liberty::read $lib]
    set u [ircap::liberty::units $h]
    set rx [dict get $path rx]
    if {$dir eq ""} {set dir [ircap::build_dir timing sta [file rootname [file tail $lib]]]}
    file mkdir $dir
    set w [wire $path]
    set out {}
    foreach tb $drivers {
        lassign [path_design $dir $rx $tb $w] mod v spef
        set sdf [file join $dir $mod.sdf]
        set common [dict create LIBERTY $lib VERILOG $v MODULE $mod \
            SLEW [format %.6g [expr {$slew / [dict get $u time]}]] \
            LOAD [format %.6g [expr {$load / [dict get $u cap]}]]]
        set runs [dict create \
            spef [dict create TITLE "$mod with the wire's SPEF" ANNOTATE "read_spef $spef" AFTER "write_sdf -digits 6 $sdf"] \
            sdf [dict create TITLE "$mod with the SDF written by the first run" ANNOTATE "read_sdf $sdf" AFTER ""]]
        set res [dict create bad {} logs {} files [list $v $spef $sdf]]
        dict for {kind values} $runs {
            set text [ircap::deck::fill [ircap::deck::template path_sta.tcl] [dict merge $common $values]]
            lassign [ircap::tools::run_sta $text $dir ${mod}_$kind] log bad
            dict set res $kind [sta_arrivals $log [dict get $u time]]
            dict lappend res bad {*}$bad
            dict lappend res logs [file join $dir ${mod}_$kind.log]
        }
        dict set out $tb $res
    }
    return $out
}


# ---------------------------------------------------------------- checks

# A figure of a nested dict, "" where a key is missing or the value is
# not a dict (a figure not measured).
proc ircap::timing::figure {d args} {
    if {[catch {dict get $d {*}$args} v]} {return ""}
    return $v
}

# Figures judged against a bound: items {{key value reference} ...},
# error value / reference - 1.  An item whose value or reference is not a
# finite number, or whose reference is not above zero, is not measured
# and fails; no item at all fails (nothing judged).  Returns {ok 0|1
# worst {key error} errors {{key error} ...} failed {{key why} ...}}: worst
# the measured item of largest |error| (the first of equals), failed
# every item beyond the bound or not measured, in the items' order.
proc ircap::timing::bound_check {bound items} {
    set errors {}; set failed {}; set worst {}
    foreach it $items {
        lassign $it key v r
        if {![ircap::is_finite $v] || ![ircap::is_finite $r] || $r <= 0} {
            lappend failed [list $key "not measured ('$v' against '$r')"]
            continue
        }
        set e [expr {double($v) / $r - 1}]
        lappend errors [list $key $e]
        if {![llength $worst] || abs($e) > abs([lindex $worst 1])} {set worst [list $key $e]}
        if {abs($e) > $bound} {
            lappend failed [list $key [format "%+.2f %% beyond %g %%" [expr {100 * $e}] [expr {100 * $bound}]]]
        }
    }
    if {![llength $items]} {lappend failed [list {} "nothing judged"]}
    return [dict create ok [expr {![llength $failed]}] worst $worst errors $errors failed $failed]
}

# The path check: OpenSTA's arrival at the pad with the SPEF (path_sta)
# against the transistor-level run's (path_collect), every driver and
# edge, keys {driver edge}, bound path_bound (bound_check).
proc ircap::timing::path_check {sta ref drivers} {
    variable path_bound
    set items {}
    foreach tb $drivers {
        foreach e {rise fall} {
            lappend items [list [list $tb $e] [figure $sta $tb spef $e out] [figure $ref $tb $e z delay]]
        }
    }
    return [bound_check $path_bound $items]
}

# The playback (playback.tcl) judged against the transistor-level path,
# bound path_bound: the input model (the pin's Rin and the Cin ircap
# writes) at the wire end, keys {pin edge delay|trans}, and the Thevenin
# fit at the pad, keys {driver edge delay|trans}.  Returns {pin CHECK
# thevenin CHECK} (bound_check).
proc ircap::timing::playback_check {pb drivers} {
    variable path_bound
    set pin {}
    foreach e {rise fall} {
        foreach k {delay trans} {lappend pin [list [list pin $e $k] [figure $pb pin $e $k] [figure $pb pin $e ref_$k]]}
    }
    set th {}
    foreach tb $drivers {
        foreach e {rise fall} {
            foreach k {delay trans} {
                lappend th [list [list $tb $e $k] [figure $pb thevenin $tb $e $k] [figure $pb thevenin $tb $e ref_$k]]
            }
        }
    }
    return [dict create pin [bound_check $path_bound $pin] thevenin [bound_check $path_bound $th]]
}
