# tran.tcl -- the transient method: a ramp on the pin from an ideal source,
# the charge it delivers over a window, divided by the swing.
#
# The charge is a charge meter's (the source's current integrated by
# ngspice into 1 fF, templates/pincap_tran_fixture.sp), read at the
# window ends.  Two windows are measured in every run:
#   ramp   -- the input ramp alone (0 to 100 % of the ramp);
#   settle -- from the ramp's start until just before the next edge.
# With full settling the net charge depends only on the end states, so rise
# and fall come out equal by construction; the ramp window keeps the
# charge that flows while the input moves, which is what a delay
# calculator sees.  rise_capacitance/fall_capacitance report the ramp
# window (the choice is measured: bench/tran_window.tcl).

namespace eval ircap::tran {
    # Default points of the kit's delay-table indices: the slew point
    # nearest 100 ps (sky130 hd: index 3, 122 ps, reports/tran_window.txt;
    # IHP sg13g2: index 1, 97 ps, reports/ihp_sg13g2.txt) and the load
    # point 3 (the middle of seven; the load moves the result by under
    # 1 %, reports/tran_window.txt).
    variable slew_index auto
    variable slew_target 100e-12
    variable load_index 3
    variable load_target {}
    variable settle 2e-9      ;# before the first edge: the .op state settles
    variable gap 5e-9         ;# after each ramp: the cell settles
    # The step: fine (a ramp / 20) only while a ramp moves and for
    # step_window after it, where the Miller charge flows; elsewhere the
    # truncation-error control of ngspice, up to step_max.  A step of
    # ramp / 20 everywhere spent 97 % of the time points on the flat
    # settle windows (bench/tran_step.tcl measures both against a
    # reference at ramp / 80; docs/SPEED.md).
    # windows | everywhere (the old step, ramp / 20 throughout) | reference
    # (ramp / 80 throughout: the bench's yardstick)
    variable step_control windows
    variable step_window 0.2e-9
    variable step_max 1e-9
}

proc ircap::tran::default_slew_index {} {variable slew_index; return $slew_index}
proc ircap::tran::default_load_index {} {variable load_index; return $load_index}

# Liberty transition (table value) -> the full 0-100 % linear ramp time:
# the time between the slew thresholds is the table value times
# slew_derate_from_library.
proc ircap::tran::full_ramp {slew hd edge} {
    set lo [dict get $hd slew_lower_threshold_pct_$edge]
    set hi [dict get $hd slew_upper_threshold_pct_$edge]
    set d [dict get $hd slew_derate_from_library]
    return [expr {$slew * $d / (($hi - $lo) / 100.0)}]
}

proc ircap::tran::sp {x} {return [format %.6g $x]}

# The largest step of a deck whose fastest ramp is tmin.
proc ircap::tran::tmax {tmin} {
    variable step_control
    variable step_max
    switch -- $step_control {
        everywhere {return [expr {min($tmin / 20.0, 20e-12)}]}
        reference {return [expr {$tmin / 80.0}]}
        windows {return $step_max}
        default {ircap::fail tran "step_control '$step_control' is none of windows, everywhere, reference"}
    }
}

# The step-control source of a deck: a breakpoint every ramp / 20 over
# each ramp and step_window after it (ngspice never steps over a
# breakpoint), none elsewhere.  fine: {start end ramp} per ramp.  Empty
# with step_control everywhere, where TMAX alone holds the step.
proc ircap::tran::step_lines {fine} {
    variable step_control
    variable step_window
    if {$step_control ne "windows"} {return "* step: TMAX alone (step_control $step_control)"}
    set ts {}
    foreach f $fine {
        lassign $f a b tramp
        set h [expr {$tramp / 20.0}]
        set n [expr {int(ceil(($b + $step_window - $a) / $h))}]
        for {set k 0} {$k <= $n} {incr k} {lappend ts [expr {$a + $k * $h}]}
    }
    # one point where two windows' points fall within a femtosecond
    set pts {}
    set last -Inf
    foreach t [lsort -real $ts] {
        if {$t - $last < 1e-15} continue
        lappend pts $t
        set last $t
    }
    set lines {}
    set line "Vsteps steps 0 PWL(0 0"
    set v 0
    foreach t $pts {
        set v [expr {1e-3 - $v}]
        append line " [sp $t] [sp $v]"
        if {[string length $line] > 200} {lappend lines $line; set line "+"}
    }
    lappend lines "$line)" "Rsteps steps 0 1k"
    return [join $lines \n]
}

proc ircap::tran::plan {cellname corner view opts} {
    lassign [ircap::pincap::setup $cellname $corner $view $opts] c kit info netfile ports pins
    set cond [ircap::pincap::conditions $cellname $corner $opts]
    set hd [ircap::liberty::header [ircap::kit::liberty $kit $corner [dict get $c library]]]
    set ref [ircap::pincap::reference_liberty $c $corner]
    if {$ref ne ""} {set hd [ircap::liberty::header $ref]}
    variable settle
    variable gap
    set vdd [dict get $info vdd]
    set fixtures {}
    set meta {}
    set expect {}
    set i 0
    set t1 $settle
    set tstop 0    ;# the last window's end; the run goes a little past it, so
                   ;# that the meter's read at the end is inside the run
    set tmin Inf
    set fine {}
    foreach pin $pins {
        # the pin's own conditions (its first arc's index, or the cell's)
        set pc [ircap::pincap::conditions $cellname $corner $opts $pin]
        set slew [dict get $pc slew]
        set load [dict get $pc load]
        # the same ramp for both edges unless the library's thresholds differ
        set tramp [full_ramp $slew $hd rise]
        set t2 [expr {$t1 + $tramp}]
        set t3 [expr {$t2 + $gap}]
        set t4 [expr {$t3 + $tramp}]
        set tend [expr {$t4 + $gap}]
        set tstop [expr {max($tstop, $tend)}]
        set tmin [expr {min($tmin, $tramp)}]
        lappend fine [list $t1 $t2 $tramp] [list $t3 $t4 $tramp]
        # the pin swings to its own supply domain's rail (a pad's iovdd)
        set swing [ircap::cell::pin_volts $c $info $pin]
        foreach s [ircap::pincap::states_for $cellname $pin $opts] {
            set id f[incr i]
            set st [dict get $s state]
            set outs {}
            foreach p $ports {
                if {$p eq $pin} continue
                if {[dict exists $c pins $p] && [dict get $c pins $p direction] in {output inout}} {
                    if {[dict get $opts -output] eq "held"} {
                        set vh [ircap::cell::held_volts $c $info $p $pin $st 0]
                        lappend outs [ircap::deck::fill [ircap::deck::template load_held.sp] [dict create ID $id OUT $p VHOLD $vh]]
                    } else {
                        lappend outs [ircap::deck::fill [ircap::deck::template load_cap.sp] [dict create ID $id OUT $p LOAD [sp $load]]]
                    }
                }
            }
            lappend fixtures [dict create ID $id PIN $pin STATE [ircap::cell::state_text $st] \
                SLEW [sp $slew] TRAMP [sp $tramp] OUTMODE [dict get $opts -output] VDD [sp $swing] \
                T1 [sp $t1] T2 [sp $t2] T3 [sp $t3] T4 [sp $t4] TEND [sp $tend] \
                CONNECT [join [ircap::pincap::connect $c $ports $id $pin $st]] \
                SUBCKT [dict get $c subckt] OUTPUTS [join $outs \n]]
            lappend expect ${id}_rr ${id}_fr ${id}_rs ${id}_fs
            dict set meta $id [dict create pin $pin state [ircap::cell::state_text $st] kind [dict get $s kind] rank [dict get $s rank] swing $swing slew $slew load $load]
        }
    }
    set deckname [dict get $c name].sp
    set local [ircap::netlist::local_name $netfile $deckname]
    set text [ircap::deck::fill [ircap::deck::template pincap_tran.sp] [dict create \
        CELL [dict get $c name] NETLIST_KIND $view KIT $kit CORNER $corner \
        VDD $vdd TEMP [dict get $info temp] DECK $deckname \
        MODELS [ircap::kit::model_lines $info] NETLIST_FILE $local \
        FIXTURES [ircap::deck::fill_each pincap_tran_fixture.sp $fixtures] \
        STEPS [step_lines $fine] \
        TSTEP [sp [expr {min($tmin / 20.0, 10e-12)}]] TSTOP [sp [expr {$tstop + $gap / 100}]] \
        TMAX [sp [tmax $tmin]]]]
    # one folder per set of conditions, so runs with other conditions
    # never share a deck
    set dir [ircap::build_dir runs $kit $corner $view \
        tran-[dict get $opts -output]-[ircap::pincap::cond_tag $cond] [dict get $c name][ircap::pincap::part_tag $opts]]
    file mkdir $dir
    file copy -force $netfile [file join $dir $local]
    return [dict create id "[dict get $c name] $corner $view" name $deckname dir $dir \
        text $text info $info expect $expect meta $meta cell [dict get $c name] \
        corner $corner netlist $view kit $kit vdd $vdd cond $cond opts $opts]
}


proc ircap::tran::collect {job} {
    set rows {}
    set values [dict get $job values]
    set errors [dict get $job errors]
    set cond [dict get $job cond]
    set opts [dict get $job opts]
    dict for {id m} [dict get $job meta] {
        set r [dict create cell [dict get $job cell] pin [dict get $m pin] kit [dict get $job kit] \
            corner [dict get $job corner] netlist [dict get $job netlist] method tran \
            state [dict get $m state] rank [dict get $m rank] sense_kind [dict get $m kind] output_mode [dict get $opts -output] \
            slew [dict get $m slew] load [dict get $m load] window ramp bias ""]
        set bad {}
        foreach k {rr fr rs fs} {
            if {[dict exists $errors ${id}_$k]} {lappend bad [dict get $errors ${id}_$k]}
        }
        if {[llength $bad]} {
            dict set r status error
            dict set r message "pin [dict get $m pin]: [lindex $bad 0] (log: [dict get $job log])"
        } else {
            # the source delivers charge on a rising edge (negative current)
            # and takes it back on a falling one; the pin's own swing
            set vdd [expr {[dict exists $m swing] ? [dict get $m swing] : [dict get $job vdd]}]
            set rr [expr {-[dict get $values ${id}_rr] / $vdd}]
            set fr [expr {[dict get $values ${id}_fr] / $vdd}]
            set rs [expr {-[dict get $values ${id}_rs] / $vdd}]
            set fs [expr {[dict get $values ${id}_fs] / $vdd}]
            # a value no pin can have is refused, never written
            set why ""
            foreach {what v} [list "rising ramp" $rr "falling ramp" $fr "rise, settled" $rs "fall, settled" $fs] {
                set why [ircap::pincap::insane $what $v]
                if {$why ne ""} break
            }
            if {$why ne ""} {
                dict set r status error
                dict set r message "pin [dict get $m pin]: $why (log: [dict get $job log])"
                lappend rows $r
                continue
            }
            dict set r rise_ramp $rr
            dict set r fall_ramp $fr
            dict set r rise_settle $rs
            dict set r fall_settle $fs
            dict set r rise_capacitance $rr
            dict set r fall_capacitance $fr
            dict set r status ok
            dict set r message ""
        }
        lappend rows $r
    }
    return $rows
}
