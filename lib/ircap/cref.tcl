# cref.tcl -- the 1.5 fF reference-capacitance study (issue 6, part 3):
# how far open-short de-embedding recovers a known capacitor C_Ref from a
# pad-and-line fixture, against frequency and fixture size (the paper
# "Extending the Open-Short de-embedding frequency via metal-I on-wafer calibration approaches",
# section II "LUMPED FIXTURE MODELLING"; equations: the thesis
# "Contribution to on-wafer characterization of millimeterwave FD-SOI MOS transistors",
# section 1.5.1 "Short-Open De-embedding", deembed.tcl).
#
# A fixture is a dict {id kind ...}:
#   kind padline: pad (square, side padlen) then access line (linelen), both
#                 lossy lines from ircap::cref::microstrip; values per metre
#   kind route:   one lossy line (an I/O cell's pin-access route)
#   kind lumped:  shunt C then series R-L (the model open-short assumes)
# One ngspice session (templates/cref_ac.sp) per fixture gives the Y
# matrices of the DUT (two readings), open and short at every frequency.

namespace eval ircap::cref {
    variable cref 1.5e-15
    variable c0 299792458.0
    variable eta0 376.730313668
    # substrate and line of the thesis' fixture (section 2.1 "Test
    # Structure Description": line LB over the M1+M2 ground plane, 3.68 um
    # apart, LB 2.11 um thick, 50 ohm line 5.1 um wide, 15 um access line;
    # section 2.2.2 "Pad Load": 0.3 ohm
    # for 17 um of line).  The oxide's permittivity is not given: SiO2.
    variable geom [dict create h 3.68e-6 t 2.11e-6 er 3.9 linew 5.1e-6 \
        linelen 15e-6 line_rpul [expr {0.3 / 17e-6}]]
    # the methods compared
    variable methods {raw open so os}
}

# --- line parameters --------------------------------------------------------

# Hammerstad-Jensen microstrip (1980) with the conductor-thickness
# correction: width w, height h, thickness t (m), relative permittivity er.
# Returns {z0 eeff c l}: characteristic impedance, effective permittivity,
# capacitance and inductance per metre.
proc ircap::cref::microstrip {w h t er} {
    variable c0
    variable eta0
    set pi [expr {acos(-1)}]
    set u [expr {$w / $h}]
    set th [expr {$t / $h}]
    set coth2 [expr {1.0 / pow(tanh(sqrt(6.517 * $u)), 2)}]
    set du1 [expr {$th / $pi * log(1 + 4 * exp(1) / ($th * $coth2))}]
    set dur [expr {0.5 * (1 + 1.0 / cosh(sqrt($er - 1))) * $du1}]
    set u1 [expr {$u + $du1}]
    set ur [expr {$u + $dur}]
    set z1 [z01 $u1]
    set zr [z01 $ur]
    set ee [eeff0 $ur $er]
    set z0 [expr {$zr / sqrt($ee)}]
    set eeff [expr {$ee * pow($z1 / $zr, 2)}]
    return [dict create z0 $z0 eeff $eeff \
        c [expr {sqrt($eeff) / ($c0 * $z0)}] l [expr {$z0 * sqrt($eeff) / $c0}]]
}
proc ircap::cref::z01 {u} {
    variable eta0
    set pi [expr {acos(-1)}]
    set f [expr {6 + (2*$pi - 6) * exp(-pow(30.666 / $u, 0.7528))}]
    return [expr {$eta0 / (2*$pi) * log($f / $u + sqrt(1 + 4.0 / ($u*$u)))}]
}
proc ircap::cref::eeff0 {u er} {
    set a [expr {1 + log((pow($u,4) + pow($u/52.0,2)) / (pow($u,4) + 0.432)) / 49.0 \
        + log(1 + pow($u/18.1, 3)) / 18.7}]
    set b [expr {0.564 * pow(($er - 0.9) / ($er + 3), 0.053)}]
    return [expr {($er + 1) / 2.0 + ($er - 1) / 2.0 * pow(1 + 10.0 / $u, -$a * $b)}]
}

# --- fixtures ----------------------------------------------------------------

# The paper's fixture with a square pad of side wpad (m).  The pad is a
# line section wpad wide and wpad long (its shunt C grows as wpad^2), the
# access line the thesis' 50 ohm line; the line's resistance per metre is
# the thesis figure, the pad's scales with 1/width.
proc ircap::cref::padline {wpad {linelen ""}} {
    variable geom
    foreach k {h t er linew line_rpul} {set $k [dict get $geom $k]}
    if {$linelen eq ""} {set linelen [dict get $geom linelen]}
    set pad [microstrip $wpad $h $t $er]
    set line [microstrip $linew $h $t $er]
    set id [format "pad%g" [expr {round($wpad * 1e7) / 10.0}]]
    return [dict create id $id kind padline padlen $wpad linelen $linelen \
        pad_r [expr {$line_rpul * $linew / $wpad}] pad_l [dict get $pad l] pad_c [dict get $pad c] \
        line_r $line_rpul line_l [dict get $line l] line_c [dict get $line c] \
        pad_z0 [dict get $pad z0] line_z0 [dict get $line z0] \
        cshunt [expr {[dict get $pad c] * $wpad + [dict get $line c] * $linelen}] \
        lseries [expr {[dict get $line l] * $linelen}]]
}

# An I/O cell's pin-access route as a line: total C from the extracted open
# dummy, total R from the dut RC deck (the resistor on the pad port), length
# from cells/README.md (2 um met1 + 40 um met2).  Extraction gives no
# inductance: L per metre is the TEM value in SiO2, er / (c^2 C'), which
# sets only the delay (R dominates the series part).
proc ircap::cref::route {id ctot rtot {len 42e-6}} {
    variable geom
    variable c0
    set cp [expr {$ctot / $len}]
    set lp [expr {[dict get $geom er] / ($c0 * $c0 * $cp)}]
    return [dict create id $id kind route linelen $len line_r [expr {$rtot / $len}] \
        line_l $lp line_c $cp cshunt $ctot lseries [expr {$lp * $len}] rseries $rtot]
}

# The distinct pin-access routes of the project's I/O cells, read from
# cells/*/access/: one fixture per distinct (C open, R route) pair, named
# after the pins that share it; cells: a glob of the cells (one kit's set,
# scripts/cref_study.tcl names it); root: the folder holding cells/ (the
# checkout's by default).  A route the study cannot read is an error naming
# the file: no cells, an open deck without its dut RC deck, or an RC deck
# with no resistor on the pad net (a route of 0 ohm would look ideal), an
# open deck with no capacitance on it.
proc ircap::cref::io_routes {cells {root ""}} {
    if {$root eq ""} {set root [ircap::root]}
    set pattern [file join $root cells $cells access *_open.pex.spice]
    set opens [lsort [glob -nocomplain $pattern]]
    if {![llength $opens]} {ircap::fail cref "no pin-access open deck matches '$pattern'"}
    set seen {}
    foreach open $opens {
        if {![regexp {^(.*)__(.*)_open\.pex\.spice$} [file tail $open] -> cell pin]} {
            ircap::fail cref "'$open' is not named CELL__PIN_open.pex.spice"
        }
        set rc [file join [file dirname $open] ${cell}__${pin}_dut.rc.spice]
        if {![file exists $rc]} {ircap::fail cref "route $cell/$pin: no RC deck '$rc' beside '[file tail $open]'"}
        set c [ircap::netlist::net_cap $open ${pin}_PAD]
        if {$c <= 0} {ircap::fail cref "route $cell/$pin: '$open' has no capacitance on ${pin}_PAD"}
        set r 0.0
        set nr 0
        foreach line [split [ircap::read_file $rc] \n] {
            if {[regexp -nocase {^\s*R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]
                && ($a eq "${pin}_PAD" || $b eq "${pin}_PAD")} {
                set r [expr {$r + [ircap::spice_number $v]}]
                incr nr
            }
        }
        if {!$nr} {ircap::fail cref "route $cell/$pin: '$rc' has no resistor on ${pin}_PAD"}
        set key [format "%.3f/%.2f" [expr {$c / [ircap::units::cap ff]}] $r]
        dict lappend seen $key [list [regsub {^.*__} $cell ""] $pin $c $r]
    }
    set out {}
    dict for {key users} $seen {
        lassign [lindex $users 0] - pin c r
        set id [format "io_%s_%.1fohm" $pin $r]
        # two routes that round alike keep apart (one run folder each)
        set n 1
        while {$id in [lmap d $out {dict get $d id}]} {set id [format "io_%s_%.1fohm_%d" $pin $r [incr n]]}
        set d [route $id $c $r]
        dict set d users [lmap u $users {format %s/%s {*}[lrange $u 0 1]}]
        lappend out $d
    }
    return $out
}

# The study's fixture on a kit's own metals, from its interconnect
# technology file (ITF: layers top to bottom, THICKNESS in um, ER, RPSQ):
# the pad and line on conductor `line` over a ground plane whose top is
# conductor `ground`.  h is every layer between them as listed, er their
# thickness-weighted permittivity (the metal levels in between are no
# planes: they count at the dielectrics' mean), t the line's thickness, the
# line's width the 50 ohm width (as the thesis' line) on that stack, its
# resistance per metre RPSQ / width.  Sets the geometry padline uses;
# returns it with the layer names.
proc ircap::cref::use_itf {file line ground {z0 50.0}} {
    variable geom
    set layers {}
    foreach l [split [ircap::read_file $file] \n] {
        if {[regexp {^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^\}]*)\}} $l -> kind name attrs]} {
            set a [dict create kind $kind name $name]
            foreach {- k v} [regexp -all -inline {(\w+)=([-0-9.eE+]+)} $attrs] {dict set a $k $v}
            lappend layers $a
        }
    }
    set names [lmap a $layers {dict get $a name}]
    set il [lsearch -exact $names $line]
    set ig [lsearch -exact $names $ground]
    if {$il < 0 || $ig < 0 || $il >= $ig} {
        ircap::fail cref "$file: no conductor '$line' above conductor '$ground'"
    }
    set h 0.0; set ed 0.0; set td 0.0
    foreach a [lrange $layers [expr {$il + 1}] [expr {$ig - 1}]] {
        set h [expr {$h + [dict get $a THICKNESS]}]
        if {[dict get $a kind] eq "DIELECTRIC"} {
            set ed [expr {$ed + [dict get $a ER] * [dict get $a THICKNESS]}]
            set td [expr {$td + [dict get $a THICKNESS]}]
        }
    }
    set la [lindex $layers $il]
    set h [expr {$h * 1e-6}]
    set t [expr {[dict get $la THICKNESS] * 1e-6}]
    set er [expr {$ed / $td}]
    # the 50 ohm width: Z0 falls as the width grows (bisection in log w)
    set lo [expr {$h / 100.0}]; set hi [expr {$h * 100.0}]
    for {set i 0} {$i < 60} {incr i} {
        set w [expr {sqrt($lo * $hi)}]
        if {[dict get [microstrip $w $h $t $er] z0] > $z0} {set lo $w} else {set hi $w}
    }
    set geom [dict create h $h t $t er $er linew $w linelen [dict get $geom linelen] \
        line_rpul [expr {[dict get $la RPSQ] / $w}]]
    return [dict merge $geom [dict create line $line ground $ground file $file]]
}

# Ideal lumped fixtures: order ps = shunt C at the pad then series R-L (the
# paper's Fig. 1 b)); order sp = series R-L then shunt C at the DUT plane
# (the thesis' Fig. 1.15).
proc ircap::cref::lumped {id cpad rser lser {order ps}} {
    ircap::check_oneof cref order $order {ps sp}
    return [dict create id $id kind lumped order $order cpad $cpad rser $rser lser $lser \
        cshunt $cpad lseries $lser]
}

# --- decks and runs -----------------------------------------------------------

# The filled port subcircuit of a fixture (templates/cref_port_*.sp).
proc ircap::cref::port_text {fx name} {
    switch -- [dict get $fx kind] {
        padline {
            set v [dict create NAME $name PADLEN [num [dict get $fx padlen]] LINELEN [num [dict get $fx linelen]]]
            foreach k {pad_r pad_l pad_c line_r line_l line_c} {dict set v [string toupper $k] [num [dict get $fx $k]]}
            return [ircap::deck::fill [ircap::deck::template cref_port_padline.sp] $v]
        }
        route {
            set v [dict create NAME $name LINELEN [num [dict get $fx linelen]]]
            foreach k {line_r line_l line_c} {dict set v [string toupper $k] [num [dict get $fx $k]]}
            return [ircap::deck::fill [ircap::deck::template cref_port_route.sp] $v]
        }
        lumped {
            set t [expr {[dict get $fx order] eq "ps" ? "cref_port_lumped.sp" : "cref_port_lumped_sp.sp"}]
            return [ircap::deck::fill [ircap::deck::template $t] \
                [dict create NAME $name CPAD [num [dict get $fx cpad]] RSER [num [dict get $fx rser]] LSER [num [dict get $fx lser]]]]
        }
        default {ircap::fail cref "unknown fixture kind '[dict get $fx kind]'"}
    }
}
proc ircap::cref::num {x} {return [format %.10g $x]}

# Frequency sweep: {fstart fstop ppd} (log, points per decade).
proc ircap::cref::job {fx dir sweep} {
    variable cref
    lassign $sweep f1 f2 ppd
    set id [dict get $fx id]
    set name cref_$id.sp
    set text [ircap::deck::fill [ircap::deck::template cref_ac.sp] [dict create \
        ID $id PORT [port_text $fx fx_[string tolower $id]] PORTNAME fx_[string tolower $id] \
        CREF [num $cref] PPD $ppd FSTART [num $f1] FSTOP [num $f2] DATA y.data]]
    return [dict create id $id name $name dir [file join $dir $id] text $text outputs {y.data} \
        info [ircap::kit::no_kit] expect {cref_points} fixture $fx]
}

# Run one ngspice session per fixture; returns, per fixture, a dict
# {id fixture freq {..} Y {structure {matrix per frequency}}}.
proc ircap::cref::simulate {fixtures dir {sweep {1e9 1e12 40}} {label cref}} {
    set jobs [lmap fx $fixtures {job $fx $dir $sweep}]
    set done [ircap::ngspice::run_all $jobs -label $label]
    set out {}
    foreach j $done {
        if {[dict get $j status] ne "ok"} {
            ircap::fail cref "[dict get $j id]: [dict get $j message] (log [dict get $j log])"
        }
        set r [read_data [file join [dict get $j dir] y.data]]
        dict set r id [dict get $j id]
        dict set r fixture [dict get $j fixture]
        dict set r seconds [dict get $j seconds]
        lappend out $r
    }
    return $out
}

# Parse the wrdata file (single scale, vector names on the first line, each
# complex vector as re im columns) into {freq {...} Y {ser {...} sh .. op .. sc ..}}
# with one 2x2 matrix {y11 y12 y21 y22} per frequency per structure.  A
# header naming too few vectors, a row that is not as many finite numbers
# as the header has names, or no row at all is an error naming the file
# (and line): a study of no frequency checks nothing.
proc ircap::cref::read_data {path} {
    set lines [split [string trim [ircap::read_file $path]] \n]
    set head [lindex $lines 0]
    if {![string match *frequency* $head]} {ircap::fail cref "$path: no vector-name header"}
    # column of each vector's real part: the header names a complex vector
    # twice (re, im) after the scale
    set col {}
    set i 0
    foreach n $head {
        if {$i > 0 && ![dict exists $col $n]} {dict set col $n $i}
        incr i
    }
    foreach s {ser sh op sc} {
        foreach ij {11 12 21 22} {
            if {![dict exists $col ${s}_$ij]} {ircap::fail cref "$path: the header names no vector ${s}_$ij"}
        }
    }
    set ncol [llength $head]
    set freq {}
    set Y {}
    foreach s {ser sh op sc} {dict set Y $s {}}
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        if {[string trim $line] eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != $ncol} {ircap::fail cref "$path:$ln: expected $ncol columns as the header names, found [llength $w]"}
        foreach x $w {
            if {![ircap::is_finite $x]} {ircap::fail cref "$path:$ln: '$x' is not a finite number"}
        }
        set f [lindex $w 0]
        lappend freq $f
        foreach s {ser sh op sc} {
            set m {}
            foreach ij {11 12 21 22} {
                set k [dict get $col ${s}_$ij]
                lappend m [list [lindex $w $k] [lindex $w [expr {$k + 1}]]]
            }
            dict lappend Y $s $m
        }
    }
    if {![llength $freq]} {ircap::fail cref "$path: a header and no data row (expected one row a frequency)"}
    return [dict create freq $freq Y $Y]
}

# The frequencies of a simulated fixture, none being an error naming it.
proc ircap::cref::freqs {sim} {
    set f [dict get $sim freq]
    if {![llength $f]} {
        ircap::fail cref "fixture '[expr {[dict exists $sim id] ? [dict get $sim id] : "?"}]': no frequency to judge"
    }
    return $f
}

# --- de-embedding ------------------------------------------------------------

# Open-short in the order of the paper's reference [1] (Koolen 1991) and
# its Fig. 1 b): the open gives the shunt element at the pad (outer side),
# open and short together the series element towards the DUT (inner side):
#   Ydev = inv( inv(Ydut - Yopen) - inv(Yshort - Yopen) )
# computed as  Ydev = (Yshort - Yopen) inv(Yshort - Ydut) (Ydut - Yopen),
# the same algebra without inverting Ydut - Yopen, which is singular when the
# DUT has no path to ground (a series C_Ref; an empty port).
# ircap::deembed::open_short (the thesis, section 1.5.1 "Short-Open De-embedding") is exact for the
# other order, series outer and shunt inner.
proc ircap::cref::open_then_short {ydut yopen yshort} {
    set a [ircap::cmath::sub2 $ydut $yopen]
    set b [ircap::cmath::sub2 $yshort $yopen]
    set bma [ircap::cmath::sub2 $yshort $ydut]
    return [mul2 [mul2 $b [ircap::cmath::inv2 $bma]] $a]
}

# --- extraction ---------------------------------------------------------------

# C_Ref from a de-embedded 2x2 Y at angular frequency w, for a reading:
#   ser: C between the ports:     C = -imag(Y12) / w
#   sh:  C from port 1 to ground: C =  imag(Y11) / w
proc ircap::cref::cvalue {y w reading} {
    if {$reading eq "ser"} {return [expr {-[ircap::cmath::im [lindex $y 1]] / $w}]}
    return [expr {[ircap::cmath::im [lindex $y 0]] / $w}]
}

# Relative C_Ref error (fraction) per frequency, for reading ser|sh and
# method raw (no de-embedding) | open (open only) | os (open-short, Koolen
# order, open_then_short) | so (ircap::deembed::open_short, the thesis'
# short-open order).
proc ircap::cref::errors {sim reading method} {
    variable cref
    set pi [expr {acos(-1)}]
    set out {}
    foreach f [freqs $sim] yd [dict get $sim Y $reading] yo [dict get $sim Y op] ys [dict get $sim Y sc] {
        switch -- $method {
            raw  {set y $yd}
            open {set y [ircap::deembed::open_only $yd $yo]}
            so   {set y [ircap::deembed::open_short $yd $yo $ys]}
            os   {set y [open_then_short $yd $yo $ys]}
            default {ircap::fail cref "unknown method '$method'"}
        }
        lappend out [ircap::relerr [cvalue $y [expr {2*$pi*$f}] $reading] $cref]
    }
    return $out
}

# First frequency where |error| reaches the level, interpolated on log f
# between the two points around it; "" when it never does.
proc ircap::cref::crossing {freq errs {level 0.10}} {
    set pf ""; set pe ""
    foreach f $freq e $errs {
        set a [expr {abs($e)}]
        if {$a >= $level} {
            if {$pf eq "" || $pe >= $level} {return $f}
            set x [expr {($level - $pe) / ($a - $pe)}]
            return [expr {exp(log($pf) + $x * (log($f) - log($pf)))}]
        }
        set pf $f; set pe $a
    }
    return ""
}

# Error at a frequency, interpolated on log f.
proc ircap::cref::at {freq errs f0} {
    set pf ""; set pe ""
    foreach f $freq e $errs {
        if {$f >= $f0} {
            if {$pf eq "" || $f == $f0} {return $e}
            set x [expr {(log($f0) - log($pf)) / (log($f) - log($pf))}]
            return [expr {$pe + $x * ($e - $pe)}]
        }
        set pf $f; set pe $e
    }
    return ""
}

# --- the checks over a sweep ----------------------------------------------------

# One curve against a bound: {n N worst W at F past {F ...}}: n points
# judged, the worst |value| and its frequency, the frequencies where
# |value| reaches the bound.  No point, a curve not as long as the sweep,
# or a value that is not a finite number is an error naming what: a curve
# of nothing never passes.
proc ircap::cref::worst {what freq values bound} {
    if {![llength $freq]} {ircap::fail cref "$what: no frequency to judge"}
    if {[llength $values] != [llength $freq]} {
        ircap::fail cref "$what: [llength $values] values for [llength $freq] frequencies"
    }
    set w -1.0; set at ""; set past {}
    foreach f $freq v $values {
        if {![ircap::is_finite $v]} {ircap::fail cref "$what: value '$v' at [ircap::eng $f Hz] is not a finite number"}
        if {abs($v) > $w} {set w [expr {abs($v)}]; set at $f}
        if {abs($v) >= $bound} {lappend past $f}
    }
    return [dict create n [llength $freq] worst $w at $at past $past]
}

# Does |value| grow with frequency up to fmax: {n N falls {F ...}}, n the
# points judged (those at or below fmax), falls the frequencies where
# |value| is not above the one before.  Fewer than two points at or below
# fmax, or a value that is not a finite number, is an error naming what.
proc ircap::cref::growth {what freq values fmax} {
    if {[llength $values] != [llength $freq]} {
        ircap::fail cref "$what: [llength $values] values for [llength $freq] frequencies"
    }
    set n 0; set prev ""; set falls {}
    foreach f $freq v $values {
        if {![ircap::is_finite $v]} {ircap::fail cref "$what: value '$v' at [ircap::eng $f Hz] is not a finite number"}
        if {$f > $fmax} break
        incr n
        if {$prev ne "" && abs($v) <= $prev} {lappend falls $f}
        set prev [expr {abs($v)}]
    }
    if {$n < 2} {ircap::fail cref "$what: $n frequencies at or below [ircap::eng $fmax Hz]: growth needs two"}
    return [dict create n $n falls $falls]
}

# --- closed-form check of the simulated lines ---------------------------------

# Input admittance of a fixture port with its DUT plane open, from the
# closed-form ABCD of its line sections: Y = C/A of the cascade.
proc ircap::cref::yopen_exact {fx f} {
    set w [expr {2 * acos(-1) * $f}]
    switch -- [dict get $fx kind] {
        padline {set secs [list [list pad_r pad_l pad_c padlen] [list line_r line_l line_c linelen]]}
        route {set secs [list [list line_r line_l line_c linelen]]}
        default {ircap::fail cref "yopen_exact: no line in a [dict get $fx kind] fixture"}
    }
    set m [list [ircap::cmath::c 1] [ircap::cmath::c 0] [ircap::cmath::c 0] [ircap::cmath::c 1]]
    foreach s $secs {
        lassign [lmap k $s {dict get $fx $k}] r l c len
        set z [ircap::cmath::c $r [expr {$w * $l}]]
        set y [ircap::cmath::c 0 [expr {$w * $c}]]
        set zc [::math::complexnumbers::sqrt [ircap::cmath::div $z $y]]
        set gl [ircap::cmath::mul [::math::complexnumbers::sqrt [ircap::cmath::mul $z $y]] [ircap::cmath::c $len]]
        set ep [::math::complexnumbers::exp $gl]
        set em [::math::complexnumbers::exp [ircap::cmath::mul [ircap::cmath::c -1] $gl]]
        set ch [ircap::cmath::mul [ircap::cmath::add $ep $em] [ircap::cmath::c 0.5]]
        set sh [ircap::cmath::mul [ircap::cmath::sub $ep $em] [ircap::cmath::c 0.5]]
        set s2 [list $ch [ircap::cmath::mul $zc $sh] [ircap::cmath::div $sh $zc] $ch]
        set m [mul2 $m $s2]
    }
    return [ircap::cmath::div [lindex $m 2] [lindex $m 0]]
}
proc ircap::cref::mul2 {a b} {
    lassign $a a11 a12 a21 a22
    lassign $b b11 b12 b21 b22
    set M ircap::cmath::mul
    set A ircap::cmath::add
    return [list [$A [$M $a11 $b11] [$M $a12 $b21]] [$A [$M $a11 $b12] [$M $a12 $b22]] \
        [$A [$M $a21 $b11] [$M $a22 $b21]] [$A [$M $a21 $b12] [$M $a22 $b22]]]
}

# Largest relative difference between the simulated open-dummy Y11 and the
# closed form, over the sweep.
proc ircap::cref::line_check {sim} {
    set worst 0.0
    foreach f [freqs $sim] y [dict get $sim Y op] {
        set ex [yopen_exact [dict get $sim fixture] $f]
        set d [expr {[ircap::cmath::abs [ircap::cmath::sub [lindex $y 0] $ex]] / [ircap::cmath::abs $ex]}]
        if {$d > $worst} {set worst $d}
    }
    return $worst
}

# --- plot ---------------------------------------------------------------------

# Write an ASCII ngspice rawfile: scale "frequency" and real vectors.
proc ircap::cref::write_raw {path freq vecs} {
    set names [dict keys $vecs]
    set t "Title: ircap cref\nDate: -\nPlotname: AC Analysis\nFlags: real\n"
    append t "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: [llength $freq]\nVariables:\n"
    append t "\t0\tfrequency\tfrequency\n"
    set i 1
    foreach n $names {append t "\t$i\t$n\tnotype\n"; incr i}
    append t "Values:\n"
    set k 0
    foreach f $freq {
        append t "$k\t[format %.10e $f]\n"
        foreach n $names {append t "\t[format %.10e [lindex [dict get $vecs $n] $k]]\n"}
        incr k
    }
    ircap::write_atomic $path $t
}

# Plot |error| in percent of named curves by ngspice's
# gnuplot command (templates/cref_plot.sp) into dir/out.png.
# Values are clipped to [ymin, clip]; the axis runs to ymax, so the legend
# (top right) sits above the curves.
proc ircap::cref::plot {dir out freq curves title {ymin 1e-3} {clip 1e3} {ymax 1e7}} {
    set vecs {}
    dict for {n errs} $curves {
        dict set vecs $n [lmap e $errs {expr {min($clip, max($ymin, 100.0 * abs($e)))}}]
    }
    write_raw [file join $dir $out.raw] $freq $vecs
    set text [ircap::deck::fill [ircap::deck::template cref_plot.sp] [dict create \
        ID $out RAW $out.raw OUT $out VECS [join [dict keys $vecs]] NVECS [dict size $vecs] \
        XMIN [num [lindex $freq 0]] XMAX [num [lindex $freq end]] YMIN [num $ymin] YMAX [num $ymax] \
        TITLE $title]]
    set j [ircap::ngspice::run [dict create id plot_$out name plot_$out.sp dir $dir text $text \
        info [ircap::kit::no_kit] expect {cref_plotted}]]
    set png [file join $dir $out.png]
    if {[dict get $j status] ne "ok" || ![file exists $png]} {
        ircap::fail cref "plot $out: no PNG ([dict get $j message]; log [dict get $j log])"
    }
    return $png
}
