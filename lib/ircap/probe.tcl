# probe.tcl -- char_timing's drive probe and the timing of each point
# from it: one run per corner gives every cell's drive (transition slope,
# intrinsic delay, resistance), which sizes the load index, the gaps, the
# time steps and the tri-state fixtures' resistors (timing.tcl plans and
# collects; conventions in docs/TIMING.md).

namespace eval ircap::timing {}

# ---------------------------------------------------------------- probe

# One ngspice per corner for all cells: the first arc of every output at
# one fast input transition and two loads.  For each cell and output edge
# the 20-80 % transition is t0 + k*C and the delay d0 at the smaller load:
# the drive that sizes the load index, the time steps and the resistors.
proc ircap::timing::probe {cells corner view} {
    lassign [probe_points [lindex $cells 0]] probe_slew probe_loads probe_tmax
    set fixtures {}
    set n 0
    foreach cn $cells {
        foreach f [fixtures $cn q[incr n]_] {
            if {[dict get $f kind] ne "comb"} continue
            lappend fixtures $f
        }
    }
    set c0 [ircap::cell::get [lindex $cells 0]]
    set hd [header_of $c0]
    set points {}
    set k 0
    foreach l $probe_loads {
        # generous fixed timing: 20 ns per edge, 2 ps steps
        lappend points [dict create tag [incr k] slew $probe_slew load $l \
            tr [ircap::tran::full_ramp $probe_slew $hd rise] tf [ircap::tran::full_ramp $probe_slew $hd fall] \
            t1 0.1e-9 t3 20.1e-9 tstop 40.1e-9 tmax $probe_tmax rpull {}]
    }
    set dir [ircap::build_dir runs [dict get $c0 kit] $corner $view timing probe]
    set job [plan_job "probe $corner" $fixtures $points $corner $view $dir "drive probe, $corner"]
    return $job
}

# A timing convention of a cell: its kit library's own value where the
# library's entry names it (kit.tcl), else the default.
#   probe         {slew loads step}: the pads' transition barely moves
#                 between 5 and 50 fF, so the fitted slope and resistance
#                 came out 20x off, and their falling pad edge after 20 ns
#                 stopped ngspice ("timestep too small") at 2 ps steps, not
#                 at 10 ps
#   pull_factors  {pull bleeder}: a pad driver's DC resistance is above the
#                 probe's, so 10x left the pulled low level above the 10 %
#                 slew threshold (SG13G2's TriOut16mA at 0.87 V of 3.3 V;
#                 30x keeps it under 6 %)
#   disable_gates {level net ...}: the driver's gate net by the level it
#                 drives, or {convention gate|current}: the disable
#                 convention of disable.tcl
proc ircap::timing::kit_param {cell key default} {
    set c [ircap::cell::get $cell]
    set own [ircap::kit::get [dict get $c kit] $key [dict get $c library]]
    return [expr {$own ne "" ? $own : $default}]
}
proc ircap::timing::probe_points {cell} {
    variable probe_slew
    variable probe_loads
    return [kit_param $cell probe [list $probe_slew $probe_loads 2e-12]]
}
proc ircap::timing::pull_factors {cell} {
    variable pull_k
    variable bleed_k
    return [kit_param $cell pull_factors [list $pull_k $bleed_k]]
}

proc ircap::timing::probe_result {job} {
    lassign [collect $job] samples senses errors
    if {[llength $errors]} {
        set e [lindex $errors 0]
        ircap::fail char_timing "drive probe failed for [dict get $e cell]/[dict get $e pin]: [dict get $e message]"
    }
    lassign [lsort -real -unique [lmap p [dict get $job points] {dict get $p load}]] ca cb
    set out {}
    foreach s $samples {
        dict set by [dict get $s cell] [dict get $s out] [dict get $s table] [dict get $s tag] [dict get $s value]
    }
    dict for {cell bo} $by {
        # each output's own drive under outs; the cell's drive is its last
        # output's (the one every job of the cell's outputs together is
        # timed by, as before outputs had their own)
        set outs {}
        dict for {o t} $bo {
            set d [probe_fit $cell $o $t $ca $cb]
            dict set outs $o $d
        }
        dict set d outs $outs
        dict set out $cell $d
    }
    return $out
}

# One output's drive from its probe tables (transition at loads ca and
# cb, tags 1 and 2): {rise {k t0 d0 r} fall {...}}.
proc ircap::timing::probe_fit {cell o t ca cb} {
    set d {}
    foreach e {rise fall} {
        set ta [dict get $t ${e}_transition 1]
        set tb [dict get $t ${e}_transition 2]
        set kk [expr {($tb - $ta) / ($cb - $ca)}]
        if {$kk <= 0} {ircap::fail char_timing "drive probe of $cell/$o: the $e transition does not grow with the load"}
        dict set d $e [dict create k $kk t0 [expr {$ta - $kk * $ca}] d0 [dict get $t cell_$e 1] \
            r [expr {$kk / log(4.0)}]]
    }
    return $d
}

# The drive that times a job of some of a cell's outputs: the output's own
# where the job has one output, else the cell's.
proc ircap::timing::drive_for {drive outs} {
    if {[llength $outs] == 1 && [dict exists $drive outs [lindex $outs 0]]} {
        return [dict get $drive outs [lindex $outs 0]]
    }
    return $drive
}

# Timing of one point from the probe's drive: gaps long enough for the
# slowest output (and the disable's pull resistor) to settle, steps short
# enough for the fastest output edge.  far: the output level nearest a rail
# that the deck measures, as a fraction of the swing from that rail (0.2
# for 20-80 % slews; 0.1 where the library or an audit's candidate
# thresholds measure 10-90 %); scale: every gap times this.
proc ircap::timing::point_timing {tag slew load drive hd fixtures {far 0.2} {scale 1.0}} {
    variable tdiv
    variable t1
    set tr [ircap::tran::full_ramp $slew $hd rise]
    set tf [ircap::tran::full_ramp $slew $hd fall]
    set ramp [expr {max($tr, $tf)}]
    set tslow 0; set tfast Inf; set d0 0
    foreach e {rise fall} {
        set t [expr {[dict get $drive $e t0] + [dict get $drive $e k] * $load}]
        set tslow [expr {max($tslow, $t)}]
        set tfast [expr {min($tfast, $t)}]
        set d0 [expr {max($d0, abs([dict get $drive $e d0]))}]
    }
    # 4 edges of 20-80 % is 5.5 time constants: settled to 0.4 %
    set gap [expr {$ramp + 2 * $d0 + 4 * $tslow}]
    set rpull {}
    foreach f $fixtures {
        if {[dict get $f pull] eq ""} continue
        # the driver's resistance for the edge that fights the resistor
        set e [expr {[dict get $f driven] ? "rise" : "fall"}]
        set r [dict get $drive $e r]
        lassign [pull_factors [dict get $f cell]] pull_k bleed_k
        set k [expr {[dict get $f kind] eq "disable" ? $pull_k : $bleed_k}]
        dict set rpull [dict get $f id] [expr {double([format %.3g [expr {$k * $r}]])}]
        if {[dict get $f kind] eq "disable"} {
            # the released output, held at k/(k+1) of its swing against the
            # pull resistor, must pass the far level: ln((k/(k+1))/far)
            # time constants (20 % from 91 %: 1.5), with 30 % to spare for
            # the pad's own capacitance, which the probe's intercept only
            # estimates; never under 2.2.  2.2 flat left SG13G2's InOut pads
            # short of 10 % (they need 2.27 from 97 %): their disable arcs
            # measured nothing at the audit's 10-90 % levels.
            set tau [expr {$k * $r * ($load + [dict get $drive $e t0] / [dict get $drive $e k])}]
            set n [expr {max(2.2, 1.3 * log($k / ($k + 1.0) / $far))}]
            set gap [expr {max($gap, $ramp + 2 * $d0 + $n * $tau)}]
        }
    }
    # scale: a window found short by a run before (arcfind::run_watched)
    set gap [expr {$gap * $scale}]
    set tmax [expr {max(0.2e-12, $tfast / $tdiv)}]
    set t3 [expr {$t1 + $gap}]
    return [dict create tag $tag slew $slew load $load tr $tr tf $tf t1 $t1 t3 $t3 \
        tstop [expr {$t3 + $gap}] tmax $tmax rpull $rpull]
}

