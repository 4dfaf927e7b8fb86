# ac.tcl -- the small-signal method (RF two-port extraction: the thesis
# "Contribution to on-wafer characterization of millimeterwave FD-SOI MOS transistors",
# sections 1.5 "Types of De-embedding" and 2.4 "Extraction of Small Signal
# Equivalent Circuit").  Port 1 is the input pin, port 2 the output,
# both held at DC; two excitations give the 2x2 Y matrix over frequency:
#   Cgg = -1 / (omega * imag(1/Y11))      Rin = real(1/Y11)
#   coupling to the output = -imag(Y12) / omega
# A Cgg is used only where it is flat (within flat_bound) over at least one
# decade; elsewhere the pin's result is an error that shows the spread.
# Port 2 is held, so the AC value is the output-held capacitance.

namespace eval ircap::ac {
    # Analysis band: fstart low enough to see slow nodes, fstop high enough
    # to pass every intrinsic pole.  1 Hz, in a run not reproduced by a
    # committed command, gave fa_1 and sdfxtp_1 a plateau where 1 kHz gives
    # none, moved no swept value by more than 1 %, and cost 50 % more points.
    variable fstart 1e3
    variable fstop 1e9
    # The value is read from a flat band that reaches f_dyn: the transient
    # windows last at most ~5 ns, so charge that moves slower than
    # 1/(2 pi f_dyn) = 16 ns (a floating node between two off transistors
    # equilibrating through leakage) belongs to neither method.
    variable f_dyn 1e7
    variable ppd 10            ;# points per decade
    variable flat_bound 0.01   ;# (max - min) / mean over the flat band
    variable min_decades 1.0   ;# the flat band must span at least this
    variable sweep_points 49   ;# first biases from 0 to VDD for -bias sweep
    # The sweep integrates Cgg over the swing.  An internal stage at its
    # switching point puts a peak in Cgg a few mV wide (4-20 fF on a2bb2o_1,
    # fa_1, sdfxtp_1 against 1.5-6 fF elsewhere) that 37.5 mV steps sample
    # but cannot integrate (+8 % on a2bb2o_1/A1_N).  So intervals are split
    # in further passes while |C(b) - C(a)| * h / 2, the bound on an
    # interval's trapezoid error, exceeds refine_tol of the swept mean
    # times the swing; never below refine_min.
    variable refine_tol 0.0005
    variable refine_min 1e-4
    variable refine_passes 9
    variable exclude_max 10e-3 ;# V: see refused_span
}

# Biases of the pin (volts, as strings ngspice gets verbatim).
proc ircap::ac::biases {mode vdd} {
    variable sweep_points
    switch -- $mode {
        low {return [list 0]}
        high {return [list [format %.6g $vdd]]}
        mid - threshold {return [list [format %.6g [expr {$vdd / 2.0}]]]}
        sweep {
            set out {}
            for {set i 0} {$i < $sweep_points} {incr i} {
                lappend out [format %.6g [expr {$vdd * $i / ($sweep_points - 1.0)}]]
            }
            return $out
        }
    }
    ircap::fail char_pincap "-bias '$mode' is not one of: low, high, mid, sweep"
}

# Port 2: the first output the state sensitises (a flop: its first output).
proc ircap::ac::port2 {c s} {
    set outs [ircap::cell::outputs $c]
    foreach o [dict get $s outputs] {if {$o in $outs} {return $o}}
    return [lindex $outs 0]
}

# The pins' swing: their own supply domain's (char_pincap plans a cell
# with pins in several domains as one job a domain).
proc ircap::ac::swing {c info pins} {
    set swings [lsort -unique [lmap p $pins {ircap::cell::pin_volts $c $info $p}]]
    if {[llength $swings] > 1} {
        ircap::fail char_pincap "cell '[dict get $c name]': pins [join $pins {, }] swing to [join $swings { and }] V: one AC job a supply domain"
    }
    return [lindex $swings 0]
}

proc ircap::ac::plan {cellname corner view opts} {
    variable fstart
    variable fstop
    variable ppd
    lassign [ircap::pincap::setup $cellname $corner $view $opts] c kit info netfile ports pins
    set vdd [dict get $info vdd]
    set swing [swing $c $info $pins]
    set mode [dict get $opts -bias]
    # a refinement pass: its own biases, in a folder of its own
    if {[dict exists $opts -bias_list]} {
        set bl [dict get $opts -bias_list]
    } else {
        set bl [biases $mode $swing]
    }
    set fixtures {}
    set vectors {}
    set meta {}
    set i 0
    foreach pin $pins {
        foreach s [ircap::pincap::states_for $cellname $pin $opts] {
            set id f[incr i]
            set st [dict get $s state]
            set out [port2 $c $s]
            # the output is held at its level with the pin low (a rail),
            # or with the pin high for -bias high
            set pinlev [expr {$mode eq "high"}]
            set row [dict create ID $id PIN $pin OUT $out STATE [ircap::cell::state_text $st] \
                SUBCKT [dict get $c subckt] VOUT [ircap::cell::held_volts $c $info $out $pin $st $pinlev]]
            foreach x {a b} {
                set conn [ircap::pincap::connect $c $ports $id$x $pin $st]
                set holds {}
                foreach p [ircap::cell::outputs $c] {
                    if {$p eq $out || $p eq $pin || $p ni $ports} continue
                    set vh [ircap::cell::held_volts $c $info $p $pin $st $pinlev]
                    lappend holds [ircap::deck::fill [ircap::deck::template load_held.sp] [dict create ID $id$x OUT $p VHOLD $vh]]
                }
                dict set row CONNECT_[string toupper $x] [join $conn]
                dict set row HOLD_[string toupper $x] [join $holds \n]
            }
            lappend fixtures $row
            lappend vectors "i(V${id}a_p)" "i(V${id}a_o)" "i(V${id}b_p)" "i(V${id}b_o)"
            dict set meta $id [dict create pin $pin state [ircap::cell::state_text $st] \
                kind [dict get $s kind] rank [dict get $s rank] out $out]
        }
    }
    set deckname [dict get $c name].sp
    set local [ircap::netlist::local_name $netfile $deckname]
    set values [dict create \
        CELL [dict get $c name] NETLIST_KIND $view KIT $kit CORNER $corner \
        VDD $vdd TEMP [dict get $info temp] DECK $deckname \
        MODELS [ircap::kit::model_lines $info] \
        INCLUDES [ircap::deck::fill [ircap::deck::template include.sp] [dict create FILE $local]] \
        VBIAS0 [lindex $bl 0] FIXTURES [ircap::deck::fill_each pincap_ac_fixture.sp $fixtures] \
        BIASES [join $bl] PPD $ppd FSTART $fstart FSTOP $fstop VECTORS [join $vectors]]
    # along a branch: each bias starts from the quasi-static ramp's nodes
    set tmpl pincap_ac.sp
    if {[branch $opts] ne "none"} {
        set tmpl pincap_ac_branch.sp
        set values [dict merge $values [ircap::qs::branch_fill $cellname $corner $view [branch $opts] $meta $bl $values]]
        append mode -[branch $opts]
    }
    set text [ircap::deck::fill [ircap::deck::template $tmpl] $values]
    set dir [ircap::build_dir runs $kit $corner $view ac-$mode [dict get $c name][ircap::pincap::part_tag $opts]]
    if {[dict exists $opts -pass]} {set dir [file join $dir r[dict get $opts -pass]]}
    if {![dict exists $opts -pass] && ![ircap::ngspice::reusing]} {
        # a fresh sweep: the folders of earlier refinement passes go (a
        # report going on with IRCAP_REUSE_RUNS may read them back)
        foreach d [glob -nocomplain -type d [file join $dir r*]] {file delete -force $d}
    }
    file mkdir $dir
    file copy -force $netfile [file join $dir $local]
    # outputs: the runner deletes them before a run, and reads a run back
    # only where they are all there
    return [dict create id "[dict get $c name] $corner $view ac" name $deckname dir $dir \
        outputs [lmap b $bl {string cat ac_ $b .txt}] \
        text $text info $info expect {ircap_ac_done} meta $meta cell [dict get $c name] \
        corner $corner netlist $view kit $kit vdd $vdd biases $bl opts $opts \
        vectors $vectors bias_dir [concat {*}[lmap b $bl {list $b $dir}]] passes 0]
}


proc ircap::ac::branch {opts} {
    return [expr {[dict exists $opts -branch] ? [dict get $opts -branch] : "none"}]
}

# Read ac_<bias>.txt: {freqs {vector {re im} ...}} with wr_singlescale
# (frequency once, then re im per vector; no header: the decks do not set
# wr_vecnames).  A line that is not all finite numbers, or a file with no
# data line, is an error naming the file, never a pin whose "Cgg is not
# flat".
proc ircap::ac::read_data {file vectors} {
    set freqs {}
    set cols {}
    foreach v $vectors {dict set cols $v {}}
    set nv [llength $vectors]
    set ln 0
    foreach line [split [ircap::read_file $file] \n] {
        incr ln
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        if {[llength $w] != 1 + 2 * $nv} {
            ircap::fail ac "$file:$ln: expected [expr {1 + 2 * $nv}] columns, found [llength $w]"
        }
        foreach x $w {
            if {![ircap::is_finite $x]} {ircap::fail ac "$file:$ln: '$x' is not a finite number"}
        }
        lappend freqs [lindex $w 0]
        set k 1
        foreach v $vectors {
            dict lappend cols $v [list [lindex $w $k] [lindex $w [expr {$k + 1}]]]
            incr k 2
        }
    }
    if {![llength $freqs]} {ircap::fail ac "$file: no data line (expected one line a frequency, [expr {1 + 2 * $nv}] columns)"}
    return [list $freqs $cols]
}

# Y matrix of fixture id at every frequency: list of {y11 y12 y21 y22}.
# The port admittance is the current into the cell: minus the source's.
proc ircap::ac::ymatrix {cols id} {
    set neg [ircap::cmath::c -1.0]
    set out {}
    foreach ap [dict get $cols "i(V${id}a_p)"] ao [dict get $cols "i(V${id}a_o)"] \
            bp [dict get $cols "i(V${id}b_p)"] bo [dict get $cols "i(V${id}b_o)"] {
        lappend out [list [ircap::cmath::mul $neg $ap] [ircap::cmath::mul $neg $bp] \
            [ircap::cmath::mul $neg $ao] [ircap::cmath::mul $neg $bo]]
    }
    return $out
}

# Cgg, Rin and coupling over frequency from Y matrices, and the parallel
# form of the input: Cp = imag(Y11)/omega, G = real(Y11).
proc ircap::ac::extract {freqs ys} {
    set pi 3.14159265358979
    set cgg {}; set rin {}; set cpl {}; set cp {}; set g {}
    foreach f $freqs y $ys {
        set w [expr {2 * $pi * $f}]
        set z11 [ircap::cmath::inv [lindex $y 0]]
        set im [ircap::cmath::im $z11]
        lappend cgg [expr {$im == 0 ? Inf : -1.0 / ($w * $im)}]
        lappend rin [ircap::cmath::re $z11]
        lappend cpl [expr {-[ircap::cmath::im [lindex $y 1]] / $w}]
        lappend cp [expr {[ircap::cmath::im [lindex $y 0]] / $w}]
        lappend g [ircap::cmath::re [lindex $y 0]]
    }
    return [list $cgg $rin $cpl $cp $g]
}

# The widest band (in decades) over which values stay within bound:
# {ok i j spread}.  ok when the band spans min_decades.
# reach: the band must reach this frequency (default f_dyn); from_start:
# the band must start at the first frequency; signed: values may be
# negative (the spread is then taken against |mean|).
proc ircap::ac::flat_band {freqs values {bound ""} {reach ""} {from_start 0} {signed 0}} {
    variable flat_bound
    variable min_decades
    variable f_dyn
    if {$bound eq ""} {set bound $flat_bound}
    if {$reach eq ""} {set reach $f_dyn}
    set n [llength $values]
    if {!$n || [llength $freqs] != $n} {
        ircap::fail ac "flat_band: [llength $freqs] frequencies and $n values: expected as many values as frequencies, at least one"
    }
    foreach f $freqs v $values {
        if {![ircap::is_finite $f] || $f <= 0} {ircap::fail ac "flat_band: frequency '$f' is not a positive number"}
        # Inf is extract's mark of no reading (imag(1/Y11) = 0): the band
        # ends there; NaN or a word is no value at all
        if {![ircap::is_finite $v] && ([catch {expr {abs($v) == Inf}} inf] || !$inf)} {
            ircap::fail ac "flat_band: value '$v' at [ircap::eng $f Hz] is not a number"
        }
    }
    set best {-1 -1 0.0}
    set bestdec -1.0
    set last [expr {$from_start ? 1 : $n}]
    for {set i 0} {$i < $last} {incr i} {
        set lo [lindex $values $i]; set hi $lo; set sum 0.0
        for {set j $i} {$j < $n} {incr j} {
            set v [lindex $values $j]
            if {abs($v) == Inf} break
            if {$v <= 0 && !$signed} break
            if {$v < $lo} {set lo $v}
            if {$v > $hi} {set hi $v}
            set sum [expr {$sum + $v}]
            set mean [expr {$sum / ($j - $i + 1)}]
            if {$mean == 0} break
            set spread [expr {($hi - $lo) / abs($mean)}]
            if {$spread > $bound} break
            if {[lindex $freqs $j] < $reach * 0.999} continue
            set dec [expr {log10([lindex $freqs $j] / [lindex $freqs $i])}]
            if {$dec > $bestdec} {set bestdec $dec; set best [list $i $j $spread]}
        }
    }
    lassign $best i j spread
    return [list [expr {$bestdec >= $min_decades - 1e-9}] $i $j $spread $bestdec]
}

proc ircap::ac::mean_range {values i j} {
    set s 0.0
    for {set k $i} {$k <= $j} {incr k} {set s [expr {$s + [lindex $values $k]}]}
    return [expr {$s / ($j - $i + 1)}]
}

# One bias: {ok cgg rin coupling fmin fmax spread message how}, how the
# value was read: band (the series form, a gate behind its resistance) or
# parallel.  A pin that conducts (a keeper on it: lrbuf_1/A from 0.72 V
# up, where real(Y11) reaches 25 uS against omega*C = 0.3 uS at f_dyn)
# makes the series form C (1 + (G/omega C)^2), which is flat nowhere
# (656 pF at 1 kHz); there the parallel form imag(Y11)/omega reads the
# charge per volt, G aside.  Where the pin does not conduct the two forms
# agree to (omega R C)^2, so the parallel form is used only where the
# series form is not flat and the conductance moves it beyond the
# flatness bound at the lowest frequency (conducts).
proc ircap::ac::analyse {freqs ys} {
    variable flat_bound
    variable f_dyn
    lassign [extract $freqs $ys] cgg rin cpl cp g
    lassign [flat_band $freqs $cgg] ok i j spread dec
    if {$ok} {
        return [list 1 [mean_range $cgg $i $j] [lindex $rin $j] [mean_range $cpl $i $j] \
            [lindex $freqs $i] [lindex $freqs $j] $spread "" band]
    }
    if {[conducts $freqs $cp $g]} {
        lassign [flat_band $freqs $cp "" "" 0 1] pok i j spread
        if {$pok} {
            return [list 1 [mean_range $cp $i $j] [lindex $rin $j] [mean_range $cpl $i $j] \
                [lindex $freqs $i] [lindex $freqs $j] $spread "" parallel]
        }
    }
    set good [lsearch -all -inline -not -regexp $cgg {[^-0-9.eE+]}]
    set lo [expr {[llength $good] ? [tcl::mathfunc::min {*}$good] : "n/a"}]
    set hi [expr {[llength $good] ? [tcl::mathfunc::max {*}$good] : "n/a"}]
    set msg [format "Cgg is not flat: no band of one decade within %.1f%% reaching %s Hz between %s and %s Hz; widest such band %.2f decades; over the sweep Cgg runs from %s to %s" \
        [expr {100 * $flat_bound}] [ircap::eng $f_dyn] [ircap::eng [lindex $freqs 0]] [ircap::eng [lindex $freqs end]] \
        [expr {max($dec, 0)}] [ircap::eng $lo F] [ircap::eng $hi F]]
    return [list 0 "" "" "" "" "" "" $msg none]
}

# Does the pin conduct enough to spoil the series form: at the lowest
# frequency, |real(Y11)| above sqrt(flat_bound) omega |Cp|, where the
# series form C (1 + (G/omega C)^2) leaves the parallel one by more than
# flat_bound?  On sky130 a gate's leakage stays two decades below
# omega C (rxhys_1/A: 0.2 pS against 50 pS at 1 kHz).  SG13G2's thin
# gate oxide leaks more: its rxhys_1/A, whose pin holds only gates, has
# 51 pS against omega C = 60 pS at 1 kHz at 0.25 V (tt), the
# series form reads 16.5 fF there against a parallel form flat at
# 9.48 fF from 1 kHz to 1 MHz, and with the conductance outweighing
# omega C as the test, 18 biases over 55 mV of its swing had no reading.
# On sky130 the two tests read every bias alike (0 of 8376 fixture
# biases of reports/ac_miller.txt's runs).
proc ircap::ac::conducts {freqs cp g} {
    variable flat_bound
    set wc [expr {2 * 3.14159265358979 * [lindex $freqs 0] * abs([lindex $cp 0])}]
    return [expr {abs([lindex $g 0]) > sqrt($flat_bound) * $wc}]
}

# One bias of a sweep: analyse's list, its last element how the value was
# read (band, parallel, plateau).  The sweep integrates the charge per
# volt that the settled transient moves, a quasi-static quantity.  Where no flat band reaches
# f_dyn (an internal stage at its switching point: its Miller gain rolls
# off at that stage's own pole, a few MHz), the low-frequency plateau is
# used: flat within flat_bound over >= 1 decade from fstart.  It may be
# negative (an internal node with positive gain coupled back to the pin).
# Neither: the bias is refused, and with it the pin.
proc ircap::ac::analyse_sweep {freqs ys} {
    set res [analyse $freqs $ys]
    if {[lindex $res 0]} {return $res}
    lassign [extract $freqs $ys] cgg rin cpl cp g
    # a conducting pin's plateau is read in the parallel form (lrbuf_1/A
    # at 0.73-0.75 V: flat within 0.3 % from 1 kHz to 1 MHz, 1.1 % low at
    # 10 MHz where its inverter's pole begins)
    set v [expr {[conducts $freqs $cp $g] ? $cp : $cgg}]
    lassign [flat_band $freqs $v "" 0 1 1] ok i j spread
    if {!$ok} {return $res}
    return [list 1 [mean_range $v $i $j] [lindex $rin $j] [mean_range $cpl $i $j] \
        [lindex $freqs $i] [lindex $freqs $j] $spread "" plateau]
}

# Per fixture of a job: {biases bl per {analyse_sweep ...} refused
# {bias message ...}}: bl and per hold the usable biases only.  Reads every
# bias file the passes wrote.
proc ircap::ac::sweep_values {job} {
    set bl [lsort -real [dict get $job biases]]
    set data {}
    foreach b $bl {
        set f [file join [dict get $job bias_dir $b] ac_$b.txt]
        if {![file exists $f]} {ircap::fail ac "ngspice wrote no $f"}
        dict set data $b [read_data $f [dict get $job vectors]]
    }
    set out {}
    dict for {id m} [dict get $job meta] {
        set good {}
        set per {}
        set refused {}
        foreach b $bl {
            lassign [dict get $data $b] freqs cols
            set res [analyse_sweep $freqs [ymatrix $cols $id]]
            if {[lindex $res 0]} {
                lappend good $b
                lappend per $res
            } else {
                dict set refused $b [lindex $res 7]
            }
        }
        dict set out $id [dict create biases $good per $per refused $refused]
    }
    return $out
}

# Refused biases of a sweep: at the very switching point of an internal
# stage whose gain, multiplied through a second stage, runs into the
# thousands, its pole falls below fstart and Cgg has no plateau at all
# (fa_1/CIN: -270 fF to 3 pF over the band, over 4-5 mV of the swing;
# sdfxtp_1/SCE 2 mV).  Such biases are left out of the integral, their
# interval bridged by the trapezoid, only if none is a rail and all
# bridged intervals together span at most exclude_max (0.55 % of 1.8 V);
# wider, the pin is refused.  The bound is measured, not assumed: from
# 1 Hz these regions have a plateau, and the sweep read through them
# agreed with the transient within 1 % (fa_1, sdfxtp_1); the bridged
# sweep's agreement is in reports/ac_miller.txt.  Returns {ok width message};
# the message names the refused bias at a rail, or every bridged interval.
# No bias at all, or a bias that is not a number, is an error: a bias
# compared as a string would bridge anything.
proc ircap::ac::refused_span {good refused} {
    variable exclude_max
    if {![llength $good] && ![dict size $refused]} {
        ircap::fail ac "refused_span: no bias, usable or refused: expected the biases of a sweep"
    }
    foreach b [concat $good [dict keys $refused]] {
        if {![ircap::is_finite $b]} {ircap::fail ac "refused_span: bias '$b' is not a number"}
    }
    set spans {}
    dict for {r msg} $refused {
        set a ""; set b ""
        foreach g $good {
            if {$g < $r} {set a $g} elseif {$g > $r && $b eq ""} {set b $g}
        }
        if {$a eq "" || $b eq ""} {
            return [list 0 0 "at bias $r V, with no usable bias between it and the rail: $msg"]
        }
        dict set spans $a $b
    }
    set width 0.0
    dict for {a b} $spans {set width [expr {$width + $b - $a}]}
    if {$width > $exclude_max} {
        set r [lindex [dict keys $refused] 0]
        set ivs [lmap {a b} $spans {format "%s-%s V" $a $b}]
        return [list 0 $width [format "%d biases refused over %.3g mV (more than %.3g mV may be bridged), bridged %s; first at bias %s V: %s" \
            [dict size $refused] [expr {$width * 1e3}] [expr {$exclude_max * 1e3}] [join $ivs {, }] $r [dict get $refused $r]]]
    }
    return [list 1 $width ""]
}

# The trapezoid error bound of each interval, as a share of |mean| times
# the swing: {{k bound} ...}, and their sum.
proc ircap::ac::interval_bounds {bl values} {
    set m [expr {abs([bias_mean $bl $values])}]
    set span [expr {[lindex $bl end] - [lindex $bl 0]}]
    set out {}
    set sum 0.0
    for {set k 1} {$k < [llength $bl]} {incr k} {
        set h [expr {[lindex $bl $k] - [lindex $bl [expr {$k - 1}]]}]
        set e [expr {abs([lindex $values $k] - [lindex $values [expr {$k - 1}]]) * $h / 2.0 / $span / max($m, 1e-30)}]
        lappend out [list $k $e]
        set sum [expr {$sum + $e}]
    }
    return [list $out $sum]
}

# The midpoints of the intervals to split next: where the error bound is
# too large, and either side of a refused bias.
proc ircap::ac::split_points {bl values {refused {}}} {
    variable refine_tol
    variable refine_min
    set out {}
    if {[llength $bl] >= 2} {
        foreach ke [lindex [interval_bounds $bl $values] 0] {
            lassign $ke k e
            set a [lindex $bl [expr {$k - 1}]]
            set b [lindex $bl $k]
            if {$e > $refine_tol && $b - $a >= 2 * $refine_min} {
                lappend out [format %.7g [expr {($a + $b) / 2.0}]]
            }
        }
    }
    set all [lsort -real [concat $bl [dict keys $refused]]]
    foreach r [dict keys $refused] {
        set k [lsearch -exact -real $all $r]
        foreach n [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$n < 0 || $n >= [llength $all]} continue
            set g [lindex $all $n]
            # only at a cluster's edge, so a refused region adds at most
            # two biases a pass
            if {$g ni $bl} continue
            if {abs($g - $r) >= 2 * $refine_min} {lappend out [format %.7g [expr {($g + $r) / 2.0}]]}
        }
    }
    return $out
}

# Refinement passes of -bias sweep jobs: one ngspice run per job and pass
# on the new biases only (its own folder r<pass>), until no interval needs
# splitting.  A pass that fails makes the job an error.
proc ircap::ac::refine {jobs workers launcher} {
    variable refine_passes
    for {set pass 1} {$pass <= $refine_passes} {incr pass} {
        set more {}
        set idx {}
        set npts 0
        set k -1
        foreach j $jobs {
            incr k
            if {[dict get $j status] ne "ok"} continue
            set pts {}
            # converged in an earlier pass: its values are kept, not re-read
            if {[dict exists $j sweep]} continue
            if {[catch {sweep_values $j} sv]} continue
            dict for {id fx} $sv {
                lappend pts {*}[split_points [dict get $fx biases] [lmap p [dict get $fx per] {lindex $p 1}] [dict get $fx refused]]
            }
            set pts [lsort -unique -real $pts]
            if {![llength $pts]} {
                dict set j sweep $sv
                lset jobs $k $j
                continue
            }
            set o [dict merge [dict get $j opts] [list -bias_list $pts -pass $pass]]
            lappend more [plan [dict get $j cell] [dict get $j corner] [dict get $j netlist] $o]
            lappend idx $k
            incr npts [llength $pts]
        }
        if {![llength $more]} break
        ircap::progress "char_pincap: sweep refinement pass $pass: $npts new biases in [llength $more] jobs"
        set res [ircap::ngspice::run_all $more -jobs $workers -label "char_pincap refine $pass" -launcher $launcher]
        foreach k $idx r $res {
            set j [lindex $jobs $k]
            if {[dict get $r status] ne "ok"} {
                dict set j status [dict get $r status]
                dict set j message "refinement pass $pass: [dict get $r message]"
                dict set j log [dict get $r log]
            } else {
                foreach b [dict get $r biases] {dict set j bias_dir $b [dict get $r dir]}
                dict set j biases [lsort -real -unique [concat [dict get $j biases] [dict get $r biases]]]
                dict set j passes $pass
            }
            lset jobs $k $j
        }
    }
    return $jobs
}

# Trapezoid mean over the biases: the charge per volt over the swing,
# which is what the transient method integrates.
proc ircap::ac::bias_mean {bl values} {
    if {[llength $values] == 1} {return [lindex $values 0]}
    set s 0.0
    for {set k 1} {$k < [llength $bl]} {incr k} {
        set dv [expr {[lindex $bl $k] - [lindex $bl [expr {$k-1}]]}]
        set s [expr {$s + $dv * ([lindex $values $k] + [lindex $values [expr {$k-1}]]) / 2.0}]
    }
    return [expr {$s / ([lindex $bl end] - [lindex $bl 0])}]
}

proc ircap::ac::collect {job} {
    set rows {}
    set opts [dict get $job opts]
    set sweep [expr {[dict get $opts -bias] eq "sweep"}]
    lassign [job_values $job $sweep] sv readerr
    dict for {id m} [dict get $job meta] {
        set r [dict create cell [dict get $job cell] pin [dict get $m pin] kit [dict get $job kit] \
            corner [dict get $job corner] netlist [dict get $job netlist] method ac \
            state [dict get $m state] rank [dict get $m rank] sense_kind [dict get $m kind] \
            output_mode held slew "" load "" window "" \
            bias [dict get $opts -bias][expr {[branch $opts] ne "none" ? "-[branch $opts]" : ""}]]
        if {[dict get $job status] ne "ok" || $readerr ne ""} {
            dict set r status error
            set msg [expr {$readerr ne "" ? $readerr : [dict get $job message]}]
            dict set r message "pin [dict get $m pin]: $msg (log: [dict get $job log])"
            lappend rows $r
            continue
        }
        set fx [dict get $sv $id]
        set refused [dict get $fx refused]
        set bridged 0.0
        if {[dict size $refused]} {
            if {$sweep} {
                lassign [refused_span [dict get $fx biases] $refused] ok bridged msg
            } else {
                set b [lindex [dict keys $refused] 0]
                lassign [list 0 0 "at bias $b V: [dict get $refused $b]"] ok bridged msg
            }
            if {!$ok} {
                dict set r status error
                dict set r message $msg
                lappend rows $r
                continue
            }
        }
        dict set r refused_points [dict size $refused]
        dict set r bridged $bridged
        set f [sweep_fields [dict get $fx biases] [dict get $fx per]]
        # a value no pin can have is refused, never written
        set why [ircap::pincap::insane Cgg [dict get $f cgg]]
        if {$why ne ""} {
            dict set r status error
            dict set r message "pin [dict get $m pin]: $why (log: [dict get $job log])"
            lappend rows $r
            continue
        }
        dict set r passes [dict get $job passes]
        # along a branch: the jump the sweep cannot see, from the ramps
        if {[branch $opts] ne "none"} {
            dict set f jump [ircap::qs::jump_of [dict get $job cell] [dict get $job corner] \
                [dict get $job netlist] [dict get $m pin] [dict get $m state] [branch $opts]]
        }
        lappend rows [dict merge $r $f {status ok message ""}]
    }
    return $rows
}

# The swept values of every fixture of a finished job, as sweep_values
# gives them, and the error that kept them from being read ("" if none).
# One bias takes the strict rule, a band reaching f_dyn.
proc ircap::ac::job_values {job sweep} {
    set sv {}
    if {[dict get $job status] ne "ok"} {return [list $sv ""]}
    if {$sweep} {
        if {[dict exists $job sweep]} {return [list [dict get $job sweep] ""]}
        if {[catch {sweep_values $job} sv]} {return [list {} $sv]}
        return [list $sv ""]
    }
    set b [lindex [dict get $job biases] 0]
    set f [file join [dict get $job dir] ac_$b.txt]
    if {![file exists $f]} {return [list {} "ngspice wrote no $f"]}
    if {[catch {read_data $f [dict get $job vectors]} data]} {return [list {} $data]}
    lassign $data freqs cols
    dict for {id m} [dict get $job meta] {
        set res [analyse $freqs [ymatrix $cols $id]]
        if {[lindex $res 0]} {
            dict set sv $id [dict create biases [list $b] per [list $res] refused {}]
        } else {
            dict set sv $id [dict create biases {} per {} refused [list $b [lindex $res 7]]]
        }
    }
    return [list $sv ""]
}

# A pin's result fields from its usable biases bl and their analyse_sweep
# lists per: the trapezoid means over the swing, where Cgg peaks (kept for
# reports, not in the CSV), the narrowest flat band and the worst spread.
proc ircap::ac::sweep_fields {bl per} {
    set values [lmap p $per {lindex $p 1}]
    set cgg [bias_mean $bl $values]
    set k [lindex [lsort -real -decreasing -indices $values] 0]
    set narrow [lindex [lsort -real -index 0 [lmap p $per {
        list [expr {log10([lindex $p 5] / [lindex $p 4])}] [lindex $p 4] [lindex $p 5]}]] 0]
    set kmin [lindex [lsort -real -increasing -indices $values] 0]
    return [dict create peak_cgg [lindex $values $k] peak_bias [lindex $bl $k] \
        min_cgg [lindex $values $kmin] min_bias [lindex $bl $kmin] \
        cgg $cgg rise_capacitance $cgg fall_capacitance $cgg \
        rin [bias_mean $bl [lmap p $per {lindex $p 2}]] coupling [bias_mean $bl [lmap p $per {lindex $p 3}]] \
        bias_points [llength $bl] plateau_points [llength [lsearch -all -exact [lmap p $per {lindex $p 8}] plateau]] \
        parallel_points [llength [lsearch -all -exact [lmap p $per {lindex $p 8}] parallel]] \
        sweep_resid [lindex [interval_bounds $bl $values] 1] \
        flat_fmin [lindex $narrow 1] flat_fmax [lindex $narrow 2] \
        flat_spread [tcl::mathfunc::max {*}[lmap p $per {lindex $p 6}]]]
}
