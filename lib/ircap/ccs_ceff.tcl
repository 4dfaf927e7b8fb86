# ccs_ceff.tcl -- OpenSTA's ccs_ceff delay calculator as measured: why it
# misses the pad transition behind a resistive route (docs/CCS.md).
#
# ccs_ceff (OpenSTA 3.1, dcalc/CcsCeffDelayCalc.cc, after Garyfallou et al.,
# IEEE TVLSI 2021) builds the driver pin's waveform from the CCS vectors in
# regions (0, vl, vth, two steps to vh, vh, halfway to VDD, VDD), each region
# at its own effective capacitance, and the far end's waveform as the driver
# pin's piecewise-linear ramps through one pole at the load pin's Elmore
# delay.  Its ramp response is written with 2^(-t/tau) where one pole gives
# e^(-t/tau): the far end starts at 31 % of the ramp's slope instead of 0 and
# settles with a time constant of tau / ln 2.
#
#   * ramp_case: the minimal case that shows it.  A driver whose vectors are
#     the same exact ramp at every load, behind one resistor into one
#     capacitor, in OpenSTA and in ngspice (an ideal ramp behind R into C).
#   * model: the same calculation written from the algorithm (not from its
#     code), on ircap's vectors and the SPEF's pi model and Elmore delay, with
#     either exponential; with 2 it reproduces OpenSTA's numbers, with e it
#     says what the same calculator would give with one pole's response.

namespace eval ircap::ccs {
    # The minimal case: ramp T, supply, near-end capacitance, resistance, and
    # the far end's C as tau / T (tau = R C).
    variable ramp_case [dict create T 1e-9 t0 0.1e-9 ref 0.05e-9 vdd 1.8 cnear 10e-15 r 1000.0 \
        ratios {0.2 0.5 1 2}]
    # ccs_ceff's regions between vl and vh above vth (fractions of vh - vth)
    # and above vh (fraction of VDD - vh), and its iteration.
    variable region_steps {0.3 0.6}
    variable region_tail 0.5
    variable ceff_iterations 5
    # The vectors ended at this fraction of their charge (the model only,
    # to show what the end of a vector weighs in ccs_ceff's last region).
    variable trim_charge 0.99
}

# ---------------------------------------------------------------- one pole

# The far end of one pole (time constant tau, exponential base e or 2) to a
# ramp of slope s that starts at 0, at time t after its start.
proc ircap::ccs::pole_ramp {t s tau base} {
    if {$t <= 0} {return 0.0}
    set x [expr {$base eq "e" ? exp(-$t / $tau) : pow(2.0, -$t / $tau)}]
    return [expr {$s * ($t - $tau * (1.0 - $x))}]
}

# The far end at time t of piecewise-linear ramps {times volts} (from the
# first volt, 0) through the pole.
proc ircap::ccs::pole_pwl {t times volts tau base} {
    set v 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] v1 [lrange $volts 0 end-1] v2 [lrange $volts 1 end] {
        if {$t2 <= $t1} continue
        set s [expr {($v2 - $v1) / ($t2 - $t1)}]
        set v [expr {$v + [pole_ramp [expr {$t - $t1}] $s $tau $base] - [pole_ramp [expr {$t - $t2}] $s $tau $base]}]
    }
    return $v
}

# When the far end crosses x (bisection on [first time, last + 20 tau]).
proc ircap::ccs::pole_cross {x times volts tau base} {
    set lo [lindex $times 0]; set hi [expr {[lindex $times end] + 20.0 * $tau}]
    if {[pole_pwl $hi $times $volts $tau $base] < $x} {ircap::fail ccs "the far end never reaches [format %.4g $x] V"}
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[pole_pwl $m $times $volts $tau $base] < $x} {set lo $m} else {set hi $m}
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# ---------------------------------------------------------------- minimal case

# The vectors of the ramp cell: at every (transition, load) a constant
# current C VDD / T over T, from t0; reference time ref.
proc ircap::ccs::ramp_vectors {slews loads} {
    variable ramp_case
    dict with ramp_case {}
    set oc {}
    foreach dir {rise fall} sgn {1 -1} {
        set row {}
        foreach s $slews {
            foreach c $loads {
                set i [expr {$sgn * $c * $vdd / $T}]
                lappend row [dict create slew $s load $c ref $ref times [list $t0 [expr {$t0 + $T / 2}] [expr {$t0 + $T}]] \
                    currents [list $i $i $i]]
            }
        }
        dict set oc $dir $row
    }
    return $oc
}

# The minimal case in dir: OpenSTA (ccs_ceff) and ngspice on every tau / T
# of ramp_case.  Returns {rows {{ratio tau ngspice {slew delay} sta {slew delay}
# e {slew delay} 2 {slew delay}} ...} bad {OpenSTA warnings} ccs N} (s; delay
# from the near end's 50 % to the far end's; ccs: the arcs ccs_ceff timed).
proc ircap::ccs::ramp_case {dir} {
    variable ramp_case
    dict with ramp_case {}
    file mkdir $dir
    set slews {0.01e-9 1e-9}; set loads {1e-15 1e-9}
    set u [dict create time 1e-9 cap 1e-12 current 1e-3]
    set mod ircap_ccs_ramp
    set lib [file join $dir ccs_ramp.lib]
    ircap::write_atomic $lib [ircap::deck::fill [ircap::deck::template ccs_ramp.lib] [dict create \
        VDD $vdd T0 [format %g [expr {$t0 / 1e-9}]] SLEWS [ircap::liberty::out_list $slews 1e-9] \
        LOADS [ircap::liberty::out_list $loads 1e-12] \
        DELAY [ircap::liberty::fmt [expr {($t0 + $T / 2 - $ref) / 1e-9}]] SLEW [ircap::liberty::fmt [expr {0.6 * $T / 1e-9}]] \
        OUTPUT_CURRENT [vector_groups [ramp_vectors $slews $loads] $u "        "]]]
    set cases {}; set outs {}
    set k 0
    foreach x $ratios {
        set cf [expr {$x * $T / $r}]
        lappend cases [dict create K [incr k] R [format %g $r] CNEAR [format %g [expr {$cnear / 1e-15}]] \
            CFAR [format %g [expr {$cf / 1e-15}]] CTOT [format %g [expr {($cnear + $cf) / 1e-15}]] \
            TAU [format %g [expr {$r * $cf}]]]
        lappend outs o$k
    }
    set v [file join $dir ccs_ramp.v]; set spef [file join $dir ccs_ramp.spef]
    ircap::write_atomic $v [ircap::deck::fill [ircap::deck::template ccs_ramp.v] [dict create MODULE $mod \
        OUTPUTS [join $outs {, }] INSTANCES [ircap::deck::fill_each ccs_ramp_inst.v $cases]]]
    ircap::write_atomic $spef [ircap::deck::fill [ircap::deck::template ccs_ramp.spef] [dict create MODULE $mod \
        VERSION $ircap::version NETS [ircap::deck::fill_each ccs_ramp_net.spef $cases]]]
    lassign [ircap::tools::run_sta [ircap::deck::fill [ircap::deck::template ccs_ramp_sta.tcl] [dict create \
        CALC ccs_ceff LIBERTY $lib VERILOG $v MODULE $mod SPEF $spef SLEW 0.5 OUTPUTS [join $outs]]] $dir ccs_ramp_sta] log bad
    set sta [ramp_sta_numbers $log]
    set ng [ramp_spice $dir $cases]
    set rows {}
    set ramp [list [list $t0 [expr {$t0 + $T}]] [list 0.0 $vdd]]
    foreach x $ratios c $cases o $outs {
        set tau [expr {$x * $T}]
        set row [dict create ratio $x tau $tau ngspice [dict get $ng [dict get $c K]] sta [dict get $sta $o]]
        foreach base {e 2} {
            set tl [pole_cross [expr {0.2 * $vdd}] {*}$ramp $tau $base]
            set tm [pole_cross [expr {0.5 * $vdd}] {*}$ramp $tau $base]
            set th [pole_cross [expr {0.8 * $vdd}] {*}$ramp $tau $base]
            dict set row $base [dict create slew [expr {$th - $tl}] delay [expr {$tm - $t0 - $T / 2}]]
        }
        lappend rows $row
    }
    return [dict create rows $rows bad $bad ccs [llength [regexp -all -inline -line {^ccs_dcalc: ircap_ramp \^$} $log]]]
}

# Slew and wire delay at each output of the ramp case's report_checks: {out {slew delay}}.
proc ircap::ccs::ramp_sta_numbers {log} {
    set out {}
    foreach chunk [lrange [split [string map [list Startpoint: \x01] $log] \x01] 1 end] {
        if {![regexp -line {^\s*([-0-9.]+)\s+([-0-9.]+)\s+[-0-9.]+\s+\^ (o\d+) \(out\)} $chunk -> sl d o]} continue
        dict set out $o [dict create slew [expr {$sl * 1e-9}] delay [expr {$d * 1e-9}]]
    }
    return $out
}

# The ramp case in ngspice: {K {slew delay}} of every case.
proc ircap::ccs::ramp_spice {dir cases} {
    variable ramp_case
    dict with ramp_case {}
    set sp ircap::timing::sp
    set blocks {}; set meas {}; set expect {}
    foreach c $cases {
        set k [dict get $c K]
        lappend blocks [dict create K $k TAU [dict get $c TAU] T0 [$sp $t0] T1 [$sp [expr {$t0 + $T}]] VDD $vdd \
            CNEAR [$sp $cnear] R [dict get $c R] CFAR [$sp [expr {[dict get $c CFAR] * 1e-15}]]]
        foreach {name node l} [list n$k n$k 0.5 l$k f$k 0.2 m$k f$k 0.5 h$k f$k 0.8] {
            lassign [ircap::timing::level_meas path_meas.sp $name $node [list $l] $vdd 0] ls ns
            lappend meas {*}$ls; lappend expect {*}$ns
        }
    }
    set tstop [expr {$t0 + $T + 20.0 * [tcl::mathfunc::max {*}$ratios] * $T}]
    set text [ircap::deck::fill [ircap::deck::template ccs_ramp.sp] [dict create VDD $vdd T [$sp $T] DECK ccs_ramp.sp \
        BLOCKS [ircap::deck::fill_each ccs_ramp_block.sp $blocks] TMAX [$sp [expr {$T / 1000}]] TSTOP [$sp $tstop] \
        MEASURES [join $meas \n]]]
    set j [ircap::ngspice::run [dict create id "ccs ramp case" name ccs_ramp.sp dir $dir text $text \
        info [ircap::kit::no_kit] expect $expect]]
    if {[dict get $j status] ne "ok"} {ircap::fail ccs "ramp case: [dict get $j message]"}
    set get [list ircap::timing::val [dict get $j values] [dict get $j errors]]
    set out {}
    foreach c $cases {
        set k [dict get $c K]
        dict set out $k [dict create slew [expr {[{*}$get h${k}_0] - [{*}$get l${k}_0]}] \
            delay [expr {[{*}$get m${k}_0] - [{*}$get n${k}_0]}]]
    }
    return $out
}

# ---------------------------------------------------------------- the net

# The pi model (O'Brien-Savarino, from the first three moments of the
# driving-point admittance) and the Elmore delay to the far end of a ladder
# (timing::ladder) with the load cl at its far node: {c2 near rpi r c1 far elmore e}.
proc ircap::ccs::pi_elmore {ladder cl} {
    set caps [dict get $ladder caps]
    set r [dict get $ladder r]
    lset caps end [expr {[lindex $caps end] + $cl}]
    set y1 [lindex $caps end]; set y2 0.0; set y3 0.0
    set elmore 0.0
    for {set k [expr {[llength $caps] - 2}]} {$k >= 0} {incr k -1} {
        # through the resistor: Y / (1 + r Y), to the third order
        set elmore [expr {$elmore + $r * $y1}]
        set y3 [expr {$y3 - 2.0 * $r * $y1 * $y2 + $r * $r * $y1 * $y1 * $y1}]
        set y2 [expr {$y2 - $r * $y1 * $y1}]
        set y1 [expr {$y1 + [lindex $caps $k]}]
    }
    set c1 [expr {$y2 * $y2 / $y3}]
    return [dict create near [expr {$y1 - $c1}] r [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}] far $c1 elmore $elmore]
}

# ---------------------------------------------------------------- the model

# The time at which an arc's waveform (edge dir) reaches v (rising frame, 0
# to vdd) at input transition s and load c: the time of each of the four
# vectors around (s, c) at v, bilinear (extrapolated past the axes), as
# OpenSTA interpolates them.
proc ircap::ccs::volt_time {arc dir s c v vdd} {
    variable vcache
    lassign [ircap::timing::axis_pos [dict get $arc index_1] $s] a fa
    lassign [ircap::timing::axis_pos [dict get $arc index_2] $c] b fb
    set n2 [llength [dict get $arc index_2]]
    set t 0.0
    foreach {da db w} [list 0 0 [expr {(1-$fa)*(1-$fb)}] 0 1 [expr {(1-$fa)*$fb}] 1 0 [expr {$fa*(1-$fb)}] 1 1 [expr {$fa*$fb}]] {
        set k [expr {($a + $da) * $n2 + $b + $db}]
        set vec [lindex [dict get $arc output_current $dir] $k]
        # keyed by all that vector_volts reads (supply, load, samples): a
        # cell's arcs at two corners share cell, pin and place, not vectors
        set key [list $vdd [dict get $vec load] [dict get $vec times] [dict get $vec currents]]
        if {![info exists vcache($key)]} {set vcache($key) [vector_volts $vec $vdd]}
        set t [expr {$t + $w * [lindex [at_volt [dict get $vec times] [dict get $vec currents] $vcache($key) $v] 0]}]
    }
    return $t
}

# The region boundaries (rising frame) of an edge: {volts vl_index vth_index vh_index}.
proc ircap::ccs::regions {dir th vdd} {
    variable region_steps
    variable region_tail
    set vth [expr {[dict get $th out_$dir] * $vdd}]
    if {$dir eq "rise"} {
        set vl [expr {[dict get $th lo_rise] * $vdd}]; set vh [expr {[dict get $th hi_rise] * $vdd}]
    } else {
        set vl [expr {(1 - [dict get $th hi_fall]) * $vdd}]; set vh [expr {(1 - [dict get $th lo_fall]) * $vdd}]
    }
    set vs [list 0.0 $vl $vth]
    foreach f $region_steps {lappend vs [expr {$vth + $f * ($vh - $vth)}]}
    lappend vs $vh [expr {$vh + $region_tail * ($vdd - $vh)}] $vdd
    return [list $vs 1 2 [expr {[llength $vs] - 3}]]
}

# The driver pin's waveform, region by region, each region the arc's
# waveform at its own effective capacitance, put end to end: the times of
# the region boundaries.
proc ircap::ccs::stitch {arc dir s ceffs vs vdd} {
    set ts [list [volt_time $arc $dir $s [lindex $ceffs 0] 0.0 $vdd]]
    foreach c $ceffs v1 [lrange $vs 0 end-1] v2 [lrange $vs 1 end] {
        lappend ts [expr {[lindex $ts end] + [volt_time $arc $dir $s $c $v2 $vdd] - [volt_time $arc $dir $s $c $v1 $vdd]}]
    }
    return $ts
}

# ccs_ceff's calculation for one arc and edge at input transition s on a
# net of pi model pi and far-end Elmore delay (pi_elmore), the ramp
# response's exponential base e or 2.  Returns {gate D drvr_slew S wire W
# load_slew L} (s): gate delay from the reference time to the driver pin's
# vth, wire delay from there to the far end's vth.
proc ircap::ccs::model {arc dir s pi vdd th base} {
    variable ceff_iterations
    lassign [regions $dir $th $vdd] vs il im ih
    set c1 [dict get $pi far]; set c2 [dict get $pi near]
    set tau [expr {[dict get $pi r] * $c1}]
    set ceffs [lrepeat [expr {[llength $vs] - 1}] [expr {$c1 + $c2}]]
    set ts [stitch $arc $dir $s $ceffs $vs $vdd]
    set slew [expr {[lindex $ts $ih] - [lindex $ts $il]}]
    for {set it 0} {$it < $ceff_iterations} {incr it} {
        # each region's charge on the near C and, through the pi's R, the far C
        set ceffs {}
        foreach t1 [lrange $ts 0 end-1] t2 [lrange $ts 1 end] v1 [lrange $vs 0 end-1] v2 [lrange $vs 1 end] {
            set q1 [expr {$v1 * $c2 + [pole_pwl $t1 $ts $vs $tau $base] * $c1}]
            set q2 [expr {$v2 * $c2 + [pole_pwl $t2 $ts $vs $tau $base] * $c1}]
            lappend ceffs [expr {($q2 - $q1) / ($v2 - $v1)}]
        }
        set ts [stitch $arc $dir $s $ceffs $vs $vdd]
        set prev $slew
        set slew [expr {[lindex $ts $ih] - [lindex $ts $il]}]
        if {abs($slew - $prev) < 0.01 * $prev} break
    }
    set e [dict get $pi elmore]
    set tl [pole_cross [lindex $vs $il] $ts $vs $e $base]
    set tm [pole_cross [lindex $vs $im] $ts $vs $e $base]
    set th_ [pole_cross [lindex $vs $ih] $ts $vs $e $base]
    set ref [ref_time $arc $dir $s]
    return [dict create gate [expr {[lindex $ts $im] - $ref}] drvr_slew $slew \
        wire [expr {$tm - [lindex $ts $im]}] load_slew [expr {$th_ - $tl}]]
}

# The arc's reference time at input transition s (linear in the transition).
proc ircap::ccs::ref_time {arc dir s} {
    lassign [ircap::timing::axis_pos [dict get $arc index_1] $s] a fa
    set n2 [llength [dict get $arc index_2]]
    set vecs [dict get $arc output_current $dir]
    return [expr {(1 - $fa) * [dict get [lindex $vecs [expr {$a * $n2}]] ref] \
        + $fa * [dict get [lindex $vecs [expr {($a + 1) * $n2}]] ref]}]
}

# An arc whose vectors end at the first sample past frac of their charge
# (OpenSTA draws its last region, halfway from vh to VDD, as one ramp to a
# vector's last sample, so where a vector ends moves the far end).
proc ircap::ccs::trim_arc {arc frac} {
    set oc {}
    dict for {dir vecs} [dict get $arc output_current] {
        set row {}
        foreach vec $vecs {
            set ts [dict get $vec times]; set is [dict get $vec currents]
            set qs [list 0.0]
            foreach t1 [lrange $ts 0 end-1] t2 [lrange $ts 1 end] i1 [lrange $is 0 end-1] i2 [lrange $is 1 end] {
                lappend qs [expr {[lindex $qs end] + abs($i1 + $i2) / 2.0 * ($t2 - $t1)}]
            }
            set b 0
            while {[lindex $qs $b] < $frac * [lindex $qs end]} {incr b}
            dict set vec times [lrange $ts 0 $b]; dict set vec currents [lrange $is 0 $b]
            lappend row $vec
        }
        dict set oc $dir $row
    }
    dict set arc output_current $oc
    return $arc
}

# ccs_ceff's calculation of a driver's arc on the routed path job pj, at the
# input transition and arrival OpenSTA's ccs_ceff gives the driver's input
# (sta: pad_numbers of its log, one edge): {2 {delay trans gate drvr_slew}
# e {..} trim {..} trim2 {..}} (s): 2^(-t/tau) as OpenSTA, e^(-t/tau), and
# with the vectors ended at trim_charge e^(-t/tau) and 2^(-t/tau); delay is
# the pad's arrival.
proc ircap::ccs::model_row {result pj tb edge sta} {
    variable trim_charge
    set route [dict get $pj route]
    set pi [pi_elmore [ircap::timing::ladder [dict get $route wire] [dict get $route sections]] [dict get $pj load]]
    set arc [ircap::timing::find_arc [dict get $result arcs] $tb [dict get $pj corner] Z A combinational]
    set out {}
    set trimmed [trim_arc $arc $trim_charge]
    foreach {key a base} [list 2 $arc 2 e $arc e trim $trimmed e trim2 $trimmed 2] {
        set m [model $a $edge [dict get $sta a_slew] $pi [dict get $pj vdd] [dict get $pj th] $base]
        dict set out $key [dict create delay [expr {[dict get $sta a_time] + [dict get $m gate] + [dict get $m wire]}] \
            trans [dict get $m load_slew] gate [dict get $m gate] drvr_slew [dict get $m drvr_slew] wire [dict get $m wire]]
    }
    return $out
}
