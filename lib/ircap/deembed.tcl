# deembed.tcl -- open-short de-embedding of a two-port fixture (the RF
# device engineers' lumped model; the thesis
# "Contribution to on-wafer characterization of millimeterwave FD-SOI MOS transistors",
# section 1.5.1 "Short-Open De-embedding"):
#   Z'dut  = Zdut  - Zshort
#   Z'open = Zopen - Zshort
#   Ydev   = inv(Z'dut) - inv(Z'open)
# Subtracting the short's Z first removes a series element on the outer
# (probe) side, then the open's Y a shunt element on the inner (DUT) side;
# the formula is exact for that order only.  For a shunt pad outside a
# series line (the paper "Extending the Open-Short de-embedding frequency via metal-I on-wafer calibration approaches",
# section II, Fig. 1 b) the open comes first:
# ircap::cref::open_then_short (reports/cref_study.txt compares both).
# Matrices are 2x2 complex lists {y11 y12 y21 y22} (cmath.tcl).

namespace eval ircap::deembed {}

proc ircap::deembed::open_short {ydut yopen yshort} {
    set zs [ircap::cmath::y2z $yshort]
    set zd [ircap::cmath::sub2 [ircap::cmath::y2z $ydut] $zs]
    set zo [ircap::cmath::sub2 [ircap::cmath::y2z $yopen] $zs]
    return [ircap::cmath::sub2 [ircap::cmath::z2y $zd] [ircap::cmath::z2y $zo]]
}

# Open only (shunt part): Ydev = Ydut - Yopen.
proc ircap::deembed::open_only {ydut yopen} {
    return [ircap::cmath::sub2 $ydut $yopen]
}

# Short only (series part): Ydev = inv(Zdut - Zshort).  Leaves the
# fixture's shunt capacitance in the result.
proc ircap::deembed::short_only {ydut yshort} {
    set zd [ircap::cmath::sub2 [ircap::cmath::y2z $ydut] [ircap::cmath::y2z $yshort]]
    return [ircap::cmath::z2y $zd]
}

# ---------------------------------------------------------------- pin access

# char_deembed: a pin measured through its access routing (the DUT deck),
# the open and short dummies, the cell alone (its C-only extraction, and
# with its pin net's resistance), in one ngspice session (AC, the pin at
# its bias).  The fixture sits on port 1 only; port 2 (the cell's output,
# held) has none.  The I/O cells' extraction puts the route's capacitance
# on the pad node and its resistance between the pad and the cell: a
# shunt outside a series element (that paper's Fig. 1 b), for which the open
# comes first (cref::open_then_short, for a port-1 fixture):
#   Y1 = Ydut - [yopen 0; 0 0]
#   Ydev = inv(inv(Y1) - [inv(yshort - yopen) 0; 0 0])
# Measured on tbuf_2/A at 10 MHz: the short-first order gives a
# de-embedded Rin of 887 ohm, the open-first 932 ohm, the cell alone's
# 917 ohm (rxhys_1/A: 1398, 1417, 1410 ohm).  The short is the route
# alone (access.tcl), whose reference plane is the open's.  Rin is read
# at f_dyn (ac.tcl), which every flat band reaches, so that the rows of a
# pin compare at one frequency (at the top of each band they would not:
# tbuf_2/A's cell alone gives 887 ohm at 100 MHz, 763 ohm at 1 GHz).
# A user with no open or no short dummy gives none (-dut with -short, or
# with -open): the result is then the short step alone (row short_only) or
# the open step alone (open_only), judged by residual and residual_r, and
# missing_note says in one progress line what stays in it.
namespace eval ircap::deembed {
    # above this share of the pin's capacitance a fixture left in the
    # result is a finding, not a value (issue 6)
    variable residual_share 0.05
    # above this share of the cell's Rin a series resistance left in the
    # result is a finding: the bound within which the de-embedded Rin must
    # meet the cell's own (issue 14)
    variable residual_r_share 0.10
}

# Is a dummy an ideal short: its port tied to a ground port by a 0 V source?
proc ircap::deembed::ideal_short {file subckt} {
    set t [ircap::netlist::find_subckt [ircap::read_file $file] $subckt]
    if {[regexp -line {^\s*R} $t]} {return 0}
    return [regexp -nocase -line {^\s*V\S*\s+\S+\s+\S+\s+(dc\s+)?0(\.0*)?\s*$} $t]
}

proc ircap::deembed::plan {cellname pin corner files opts} {
    set c [ircap::cell::get $cellname]
    set kit [dict get $c kit]
    set info [ircap::kit::corner_info $kit $corner]
    set vdd [dict get $info vdd]
    set bl [ircap::ac::biases [dict get $opts -bias] $vdd]
    set s [lindex [ircap::pincap::states_for $cellname $pin [dict merge $opts {-states chosen -when ""}]] 0]
    set st [dict get $s state]
    set out [ircap::ac::port2 $c $s]
    set vout [expr {[ircap::cell::output_level $c $out $pin $st 0] ? $vdd : 0}]
    set cellnet [ircap::cell::netlist $cellname extracted]
    set includes [list $cellnet]
    set fixtures {}
    set ones {}
    set vectors {}
    set meta {}
    # the cell alone, and the cell with its routing: two-ports
    set two [list cell $cellnet [dict get $c subckt] $pin]
    foreach {what port} [list cell_rc $pin dut ${pin}_PAD] {
        if {![dict exists $files $what]} continue
        lappend two $what [dict get $files $what] [file rootname [file rootname [file tail [dict get $files $what]]]] $port
    }
    set i 0
    foreach {what file sub portname} $two {
        set id f[incr i]
        if {$file ni $includes} {lappend includes $file}
        set ports [ircap::netlist::ports $file $sub]
        set ports [lmap p $ports {expr {$p eq $portname ? $pin : $p}}]
        set row [dict create ID $id PIN $pin OUT $out STATE "[ircap::cell::state_text $st] ($what)" \
            SUBCKT $sub VOUT $vout HOLD_A "" HOLD_B ""]
        foreach x {a b} {
            dict set row CONNECT_[string toupper $x] [join [ircap::pincap::connect $c $ports $id$x $pin $st]]
        }
        lappend fixtures $row
        lappend vectors "i(V${id}a_p)" "i(V${id}a_o)" "i(V${id}b_p)" "i(V${id}b_o)"
        dict set meta $what $id
    }
    # the dummies: one-ports at the route's far end
    foreach what {open short} {
        if {![dict exists $files $what]} continue
        set file [dict get $files $what]
        set sub [file rootname [file rootname [file tail $file]]]
        if {$what eq "short" && [ideal_short $file $sub]} {
            # an ideal short: its impedance is zero, and a 0 V source in a
            # loop with the port's source would not solve
            dict set meta short_ideal 1
            continue
        }
        set id f[incr i]
        lappend includes $file
        set conn {}
        foreach p [ircap::netlist::ports $file $sub] {
            if {$p eq "${pin}_PAD"} {lappend conn ${id}a_$p; continue}
            set r [ircap::cell::rail_of $c $p]
            if {$r eq ""} {ircap::fail char_deembed "$file: port '$p' is neither ${pin}_PAD nor a power pin"}
            lappend conn $r
        }
        lappend ones [dict create ID $id WHAT $what PORT ${pin}_PAD CONNECT [join $conn] SUBCKT $sub]
        lappend vectors "i(V${id}a_p)"
        dict set meta $what $id
    }
    set deckname ${cellname}__$pin.sp
    set inc [join [lmap f $includes {ircap::deck::fill [ircap::deck::template include.sp] [dict create FILE [file tail $f]]}] \n]
    set text [ircap::deck::fill [ircap::deck::template pincap_ac.sp] [dict create \
        CELL "$cellname pin $pin through its routing" NETLIST_KIND "extracted, routed" KIT $kit CORNER $corner \
        VDD $vdd TEMP [dict get $info temp] DECK $deckname MODELS [ircap::kit::model_lines $info] \
        INCLUDES $inc VBIAS0 [lindex $bl 0] \
        FIXTURES "[ircap::deck::fill_each pincap_ac_fixture.sp $fixtures]\n[ircap::deck::fill_each deembed_fixture_1port.sp $ones]" \
        BIASES [join $bl] PPD $ircap::ac::ppd FSTART $ircap::ac::fstart FSTOP $ircap::ac::fstop VECTORS [join $vectors]]]
    set dir [ircap::build_dir runs $kit $corner deembed-[dict get $opts -bias] ${cellname}__$pin]
    file mkdir $dir
    foreach f $includes {file copy -force $f [file join $dir [file tail $f]]}
    return [dict create id "$cellname/$pin $corner deembed" name $deckname dir $dir text $text info $info \
        outputs [lmap b $bl {string cat ac_ $b .txt}] \
        expect {ircap_ac_done} meta $meta cell $cellname pin $pin state [ircap::cell::state_text $st] \
        corner $corner kit $kit biases $bl vectors $vectors opts $opts files $files]
}

# Scalar admittance y -> the port-1-only fixture matrix {y 0 0 0}.
proc ircap::deembed::port1 {y} {
    set z [ircap::cmath::c 0.0]
    return [list $y $z $z $z]
}

# Collect one pin: raw (routed), de-embedded, cell alone, the fixture.
proc ircap::deembed::collect {job} {
    set m [dict get $job meta]
    set base [dict create cell [dict get $job cell] pin [dict get $job pin] kit [dict get $job kit] \
        corner [dict get $job corner] method ac state [dict get $job state] rank 0 output_mode held \
        bias [dict get $job opts -bias] slew "" load "" window ""]
    if {[dict get $job status] ne "ok"} {
        dict set base status error
        dict set base message "[dict get $job message] (log: [dict get $job log])"
        return [list [dict merge $base {netlist routed}]]
    }
    # data that cannot be read (no file, a word or NaN where a number
    # belongs) or that holds no frequency point has nothing to judge: an
    # error row, never an empty result
    set data ac_[lindex [dict get $job biases] 0].txt
    if {[catch {matrices $job} y]} {
        dict set base status error
        dict set base message "$data: $y (log: [dict get $job log])"
        return [list [dict merge $base {netlist routed}]]
    }
    set freqs [dict get $y freqs]
    if {![llength $freqs]} {
        dict set base status error
        dict set base message "ngspice wrote no frequency point to $data (log: [dict get $job log])"
        return [list [dict merge $base {netlist routed}]]
    }
    set zshort [dict get $y zshort]
    set rows {}
    set res {}
    # without a short the de-embedded result is the open step alone
    set noshort [expr {![dict exists $m short] && ![dict exists $m short_ideal]}]
    foreach name {extracted cell_rc routed short_only deembedded} {
        set ys [dict get $y $name]
        if {![llength $ys] || ($noshort && $name eq "short_only")} continue
        if {$noshort && $name eq "deembedded"} {set name open_only}
        set a [ircap::ac::analyse $freqs $ys]
        dict set res $name $a
        set r [dict merge $base [dict create netlist $name] [analysis_fields $a]]
        if {[lindex $a 0]} {dict set r rin [rin_at $freqs $ys $ircap::ac::f_dyn]}
        if {[llength [dict get $y cfix]]} {dict set r fixture_shunt [ircap::median [dict get $y cfix]]}
        # the short's series resistance, at the lowest frequency
        dict set r fixture_series [ircap::cmath::re [lindex $zshort 0]]
        lappend rows $r
    }
    if {![dict exists $m open]} {set rows [residual $rows $res]}
    if {$noshort} {set rows [residual_r $rows $res]}
    return $rows
}

# The Y matrices of a finished job at every frequency: the cell alone
# (extracted), the cell through its routing (routed), the routing's short
# taken off (short_only) and open-short de-embedded (deembedded, when
# there is an open), with the short's Z and the open's shunt C:
#   {freqs extracted routed short_only deembedded zshort cfix}
proc ircap::deembed::matrices {job} {
    set m [dict get $job meta]
    set b [lindex [dict get $job biases] 0]
    lassign [ircap::ac::read_data [file join [dict get $job dir] ac_$b.txt] [dict get $job vectors]] freqs cols
    set ydut [ircap::ac::ymatrix $cols [dict get $m dut]]
    set zero [ircap::cmath::c 0.0]
    set neg [ircap::cmath::c -1.0]
    set yopen {}
    if {[dict exists $m open]} {
        set yopen [lmap v [dict get $cols "i(V[dict get $m open]a_p)"] {ircap::cmath::mul $neg $v}]
    }
    set zshort {}
    for {set k 0} {$k < [llength $freqs]} {incr k} {
        if {[dict exists $m short]} {
            set ys [ircap::cmath::mul $neg [lindex [dict get $cols "i(V[dict get $m short]a_p)"] $k]]
            lappend zshort [ircap::cmath::inv $ys]
        } else {
            lappend zshort $zero
        }
    }
    set ydev {}; set yso {}; set cfix {}
    set pi 3.14159265358979
    foreach f $freqs yd $ydut zs $zshort yo [expr {[llength $yopen] ? $yopen : [lrepeat [llength $freqs] {}]}] {
        lappend yso [ircap::cmath::z2y [ircap::cmath::sub2 [ircap::cmath::y2z $yd] [list $zs $zero $zero $zero]]]
        if {$yo eq ""} continue
        # open first (the shunt at the pad), then the short with the
        # open's shunt taken off it (the series inside): open_then_short
        # for a fixture on port 1 only
        set y1 [ircap::cmath::sub2 $yd [port1 $yo]]
        if {[ircap::cmath::abs $zs] > 0} {
            set zsp [ircap::cmath::inv [ircap::cmath::sub [ircap::cmath::inv $zs] $yo]]
            set y1 [ircap::cmath::z2y [ircap::cmath::sub2 [ircap::cmath::y2z $y1] [list $zsp $zero $zero $zero]]]
        }
        lappend ydev $y1
        lappend cfix [expr {[ircap::cmath::im $yo] / (2 * $pi * $f)}]
    }
    set out [dict create freqs $freqs extracted [ircap::ac::ymatrix $cols [dict get $m cell]] routed $ydut \
        short_only $yso deembedded $ydev zshort $zshort cfix $cfix cell_rc {}]
    if {[dict exists $m cell_rc]} {dict set out cell_rc [ircap::ac::ymatrix $cols [dict get $m cell_rc]]}
    return $out
}

# Rin = real(1/Y11) at the frequency nearest f.
proc ircap::deembed::rin_at {freqs ys f} {
    set k 0
    foreach x $freqs {
        if {abs(log($x / $f)) < abs(log([lindex $freqs $k] / $f))} {set k [lsearch -exact $freqs $x]}
    }
    return [ircap::cmath::re [ircap::cmath::inv [lindex $ys $k 0]]]
}

# The result fields of one analyse list: the value, or the error.
proc ircap::deembed::analysis_fields {a} {
    if {![lindex $a 0]} {return [dict create status error message [lindex $a 7]]}
    lassign $a - cgg rin cpl fmin fmax spread
    return [dict create cgg $cgg rise_capacitance $cgg fall_capacitance $cgg rin $rin coupling $cpl \
        flat_fmin $fmin flat_fmax $fmax flat_spread $spread status ok message ""]
}

# Without the open, the short-only value keeps the fixture's shunt
# capacitance: a residue (short-only less the cell alone) beyond
# residual_share of the pin's capacitance, either sign, is a finding, and
# the short-only row loses its value.  A fixture only adds capacitance, so
# a residue below the cell alone's by as much is no pin's value either.
# A residue that cannot be formed (the cell alone or the short-only
# result without a finite value) makes the row an error: an unjudged
# value is never passed on.
proc ircap::deembed::residual {rows res} {
    variable residual_share
    set k [lsearch -exact [lmap r $rows {dict get $r netlist}] short_only]
    if {$k < 0} {
        ircap::fail char_deembed "no open dummy and no series-only result: the residual fixture cannot be judged"
    }
    set r [lindex $rows $k]
    # its own analysis failed: the row is an error already
    if {[dict get $r status] ne "ok"} {return $rows}
    set why [unjudged $res extracted "the cell alone's Cgg" 1]
    if {$why eq ""} {set why [unjudged $res short_only "the series-only Cgg" 0]}
    if {$why ne ""} {
        set r [dict remove $r cgg rise_capacitance fall_capacitance]
        dict set r status error
        dict set r message "no open dummy: the residual fixture cannot be judged: $why"
        lset rows $k $r
        return $rows
    }
    set cell [lindex [dict get $res extracted] 1]
    set so [lindex [dict get $res short_only] 1]
    set residue [expr {$so - $cell}]
    dict set r residue $residue
    if {abs($residue) > $residual_share * $cell} {
        dict set r status "residual fixture"
        if {$residue > 0} {
            dict set r message [format "no open dummy: the series-only result keeps the fixture's shunt capacitance, %s over the cell alone (%s), %.1f%% of the pin, above the %.0f%% tolerance" \
                [ircap::eng $residue F] [ircap::eng $cell F] [expr {100 * $residue / $cell}] [expr {100 * $residual_share}]]
        } else {
            dict set r message [format "no open dummy: the series-only result is %s below the cell alone (%s), %.1f%% of the pin, beyond the %.0f%% tolerance: a fixture adds capacitance, so this is no value of the pin" \
                [ircap::eng [expr {-$residue}] F] [ircap::eng $cell F] [expr {100 * $residue / $cell}] [expr {100 * $residual_share}]]
        }
        set r [dict remove $r cgg rise_capacitance fall_capacitance]
    }
    lset rows $k $r
    return $rows
}

# Why the Cgg of analysis name in res (ac::analyse's list) cannot be
# judged: "" when it is there and finite and, for a reference (positive
# 1), above zero.
proc ircap::deembed::unjudged {res name what positive} {
    if {![dict exists $res $name]} {return "$what was not measured"}
    set a [dict get $res $name]
    if {![lindex $a 0]} {return "$what has no value ([lindex $a 7])"}
    return [bad_value [lindex $a 1] $what $positive]
}

# "" when v is a finite number (above zero when positive is 1), else why not.
proc ircap::deembed::bad_value {v what positive} {
    if {![ircap::is_finite $v]} {return "$what is not a finite number ('$v')"}
    if {$positive && $v <= 0} {return "$what is not above zero ($v)"}
    return ""
}

# Without the short, the open-only result keeps the fixture's series
# resistance in its Rin: a residue (open-only Rin less the cell's own)
# beyond residual_r_share of the cell's Rin, either sign, is a finding (its
# Cgg is kept: the series step does not move it, 0.00 % on every I/O pin
# in reports/deembed.txt).  A route left in only adds resistance, so a Rin
# below the cell's own by as much is a finding too.  A residue that cannot
# be formed (either Rin missing or not a finite number) makes the row an
# error.
proc ircap::deembed::residual_r {rows res} {
    variable residual_r_share
    set names [lmap r $rows {dict get $r netlist}]
    set k [lsearch -exact $names open_only]
    if {$k < 0} {
        ircap::fail char_deembed "no short dummy and no open-only result: the residual series resistance cannot be judged"
    }
    set r [lindex $rows $k]
    if {[dict get $r status] ne "ok"} {return $rows}
    # the cell's own Rin: with its pin net's resistance when extracted so
    set ref [expr {[dict exists $res cell_rc] ? "cell_rc" : "extracted"}]
    set kr [lsearch -exact $names $ref]
    set c [lindex $rows $kr]
    if {$kr < 0} {
        set why "the cell alone ($ref) was not measured"
    } elseif {[dict get $c status] ne "ok"} {
        set why "the cell alone ($ref) has no value ([dict get $c message])"
    } elseif {![dict exists $c rin]} {
        set why "the cell alone ($ref) has no Rin"
    } else {
        set why [bad_value [dict get $c rin] "the cell alone's Rin ($ref)" 1]
    }
    if {$why eq ""} {
        set why [expr {[dict exists $r rin] ? [bad_value [dict get $r rin] "the open-only Rin" 0] : "the open-only result has no Rin"}]
    }
    if {$why ne ""} {
        set r [dict remove $r cgg rise_capacitance fall_capacitance rin]
        dict set r status error
        dict set r message "no short dummy: the residual series resistance cannot be judged: $why"
        lset rows $k $r
        return $rows
    }
    set cell [dict get $c rin]
    set oo [dict get $r rin]
    dict set r residue [expr {$oo - $cell}]
    if {abs($oo - $cell) > $residual_r_share * $cell} {
        dict set r status "residual series resistance"
        set pct [format %.0f [expr {100 * $residual_r_share}]]
        if {$oo > $cell} {
            set tail "above the $pct% tolerance): the routing's resistance is left in"
        } else {
            set tail "beyond the $pct% tolerance): a route left in adds resistance, so this is no Rin of the pin"
        }
        dict set r message [format "no short dummy: Rin %.1f ohm against the cell alone's %.1f ohm, %+.1f ohm (%.1f%% of Rin, %s" \
            $oo $cell [expr {$oo - $cell}] [expr {100 * ($oo - $cell) / $cell}] $tail]
    }
    lset rows $k $r
    return $rows
}

# The decks of an I/O cell's pin: the dut with its routing's resistance,
# the open, the short taken from the dut's and the cell's RC extractions
# (access.tcl says why), and the cell alone with its pin net's resistance.
proc ircap::deembed::iocell_files {cell pin} {
    set rc [ircap::iocells::access $cell $pin dut_rc]
    set crc [ircap::iocells::access $cell $pin cell_rc]
    set short [ircap::access::short_from_rc [list $rc [file rootname [file rootname [file tail $rc]]] ${pin}_PAD] \
        [list $crc [file rootname [file rootname [file tail $crc]]] $pin] \
        [ircap::build_dir access $cell ${cell}__${pin}_short.r.spice] \
        [lindex [ircap::kit::get [dict get [ircap::cell::get $cell] kit] ground] 0]]
    return [dict create dut $rc open [ircap::iocells::access $cell $pin open] short [lindex $short 0] cell_rc $crc]
}

# What a de-embedding without one of its dummies leaves in the value, in
# one line (char_deembed prints it before the runs): "" when both are given.
# files: the dict char_deembed plans with (dut open short cell_rc).
proc ircap::deembed::missing_note {files} {
    set open [dict exists $files open]
    set short [dict exists $files short]
    if {$open && $short} {return ""}
    if {!$open} {
        return [format "no -open: the short step alone removes the series impedance the short dummy holds (the route's resistance and inductance), not the pad's and route's shunt capacitance, which stays in the value (the residual fixture: a finding above %.0f %% of the pin)" \
            [expr {100 * $ircap::deembed::residual_share}]]
    }
    return [format "no -short: the open step alone removes the pad's and route's shunt capacitance, not the route's series resistance and inductance, which stay in Rin (a finding above %.0f %% of the cell's Rin; the row keeps its Cgg)" \
        [expr {100 * $ircap::deembed::residual_r_share}]]
}

# The files of a pin: given (-dut, with -open, -short, -cell_rc as the user
# has them: a dummy not given is not used) or the I/O cell's own.
proc ircap::deembed::files_of {o cell pin} {
    if {![dict exists $o -dut]} {return [iocell_files $cell $pin]}
    set files [dict create dut [dict get $o -dut]]
    foreach w {open short cell_rc} {if {[dict exists $o -$w]} {dict set files $w [dict get $o -$w]}}
    return $files
}

ircap::define_cmd_args char_deembed {-cells list [-pins list] [-corners list] [-bias low|high|mid]
    [-dut file [-open file] [-short file] [-cell_rc file]] [-jobs n] [-csv file]}
proc ircap::char_deembed {args} {
    parse_key_args char_deembed args k {-cells -pins -corners -bias -dut -open -short -cell_rc -jobs -csv} \
        -required {-cells} -defaults [dict create -corners [kit::current_corner] -bias low \
        -jobs [ngspice::cores] -csv "" -pins ""]
    check_argc char_deembed $args 0
    set o [array get k]
    foreach key {-cells -corners} {check_unique char_deembed $key [check_nonempty char_deembed $key [dict get $o $key]]}
    check_integer char_deembed -jobs [dict get $o -jobs] 1
    check_oneof char_deembed -bias [dict get $o -bias] {low high mid}
    if {![dict exists $o -dut]} {
        foreach w {-open -short -cell_rc} {
            if {[dict exists $o $w]} {fail char_deembed "$w is a file of the dut's fixture: give it with -dut"}
        }
    } elseif {![dict exists $o -open] && ![dict exists $o -short]} {
        fail char_deembed "-dut without -open or -short: nothing to de-embed (give the open dummy, the short dummy, or both)"
    }
    set csv [results::check_target char_deembed [dict get $o -csv]]
    set todo {}
    foreach cell [dict get $o -cells] {
        set pins [dict get $o -pins]
        if {$pins eq ""} {set pins [cell::inputs [cell::get $cell]]}
        foreach pin $pins {lappend todo $cell $pin}
    }
    if {[dict exists $o -dut] && [llength $todo] > 2} {
        fail char_deembed "-dut is one pin's fixture, given for [expr {[llength $todo] / 2}] pins ([join [lmap {c p} $todo {string cat $c/$p}] {, }]): give one cell and -pins with one pin"
    }
    set jobs {}
    set notes {}
    foreach {cell pin} $todo {
        set files [deembed::files_of $o $cell $pin]
        foreach w [dict keys $files] {
            if {![file exists [dict get $files $w]]} {fail char_deembed "-$w '[dict get $files $w]' does not exist"}
        }
        set n [deembed::missing_note $files]
        if {$n ne "" && $n ni $notes} {lappend notes $n}
        foreach corner [dict get $o -corners] {
            lappend jobs [deembed::plan $cell $pin $corner $files $o]
        }
    }
    foreach n $notes {progress "char_deembed: $n"}
    set done [ngspice::run_all $jobs -jobs [dict get $o -jobs] -label char_deembed]
    set rows {}
    foreach j $done {lappend rows {*}[deembed::collect $j]}
    results::write $rows $csv char_deembed
    results::summarize char_deembed $rows $csv
    return $rows
}
