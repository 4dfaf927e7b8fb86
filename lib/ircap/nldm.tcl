# nldm.tcl -- the tables of char_timing: index choice, assembly of the
# measured samples into NLDM tables, bilinear lookup as OpenSTA does it,
# the off-grid check, the Liberty library built from the tables, and the
# timing-sense check against a library.

namespace eval ircap::timing {
    # Index choice (docs/TIMING.md): input transitions from slew_min to the
    # library's default_max_transition, spaced by a power law (spaced);
    # loads geometric from load_min to the load at which the cell's slower
    # output edge reaches its transition limit (the drive, measured by the
    # probe); points of each index by default.
    variable slew_min 10e-12
    variable slew_power 2.0
    variable load_min 0.5e-15
    # Transition limit of a pad driver (a cell with a three_state output):
    # 20-80 % edges of at most 20 ns off-chip; other cells use the
    # library's default_max_transition.
    variable pad_tlim 20e-9
    variable points 7
}

# ---------------------------------------------------------------- indices

proc ircap::timing::geometric {a b n} {
    if {$n < 2} {return [list $a]}
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {double([format %.3g [expr {$a * pow($b / $a, double($i) / ($n - 1))}]])}]
    }
    return $out
}

# Input transitions: s_i = a + (b - a) * (i / (n - 1))^slew_power.  Delay
# bends most with the input transition where the output switches while the
# input is still moving (large transitions); a power law keeps the last
# intervals narrower than a geometric series does (off-grid check).
proc ircap::timing::spaced {a b n} {
    variable slew_power
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {double([format %.3g [expr {$a + ($b - $a) * pow(double($i) / ($n - 1), $slew_power)}]])}]
    }
    return $out
}

# Index values of a cell: {index_1 slews index_2 loads cmax C tlim T
# max_transition M}.  M, the outputs' max_transition, is the limit C is
# set at (T).  pad_cmax, when given, is a pad driver's last load in place
# of the one its transition limit sets (char_timing -pad_cmax: pads at
# tens of pF); M is then the transition the slower edge reaches there.
proc ircap::timing::indices {name drive n1 n2 {pad_cmax ""}} {
    variable slew_min
    variable load_min
    variable pad_tlim
    set c [ircap::cell::get $name]
    set hd [header_of $c]
    set smax [dict get [dict get $hd attrs] default_max_transition]
    set smax [expr {$smax * [dict get $hd units time]}]
    set pad 0
    dict for {p d} [dict get $c pins] {if {[dict exists $d three_state]} {set pad 1}}
    set tlim [expr {$pad ? $pad_tlim : $smax}]
    set cmax Inf
    foreach e {rise fall} {
        set k [dict get $drive $e k]; set t0 [dict get $drive $e t0]
        set cmax [expr {min($cmax, ($tlim - $t0) / $k)}]
    }
    set cmax [expr {double([format %.3g $cmax])}]
    set mtran $tlim
    if {$pad && $pad_cmax ne ""} {
        set cmax $pad_cmax
        set mtran [tcl::mathfunc::max {*}[lmap e {rise fall} {
            expr {[dict get $drive $e t0] + [dict get $drive $e k] * $cmax}}]]
    }
    return [dict create index_1 [spaced $slew_min $smax $n1] index_2 [geometric $load_min $cmax $n2] \
        cmax $cmax tlim $tlim max_transition $mtran]
}

# ---------------------------------------------------------------- tables

# Arcs with full tables from the samples of grid jobs: one dict per arc
# and sense (a non-unate input, a mux's select, is two arcs, as Liberty
# writes it: one timing group a sense)
#   {cell corner out pin type sense index_1 index_2 tables {NAME rows} pieces}
# A table with a missing point is an error for the arc (never filled).
proc ircap::timing::assemble {cell corner ix samples senses errors} {
    set i1 [dict get $ix index_1]
    set i2 [dict get $ix index_2]
    set arcs {}
    set by {}
    foreach s $samples {
        dict set by [lmap k {out pin type sense} {dict get $s $k}] [dict get $s table] [dict get $s tag] [dict get $s value]
    }
    set sp {}
    foreach s $senses {dict lappend sp [lmap k {out pin type sense} {dict get $s $k}] $s}
    # every arc the cell has (so that an arc with no sample at all is
    # seen): each sense measured, else the function's
    set keys {}
    foreach a [cell_arcs $cell] {
        set types [expr {[dict get $a kind] eq "comb" ? "combinational" : {three_state_enable three_state_disable}}]
        foreach type $types {
            set k [list [dict get $a out] [dict get $a pin] $type]
            set ss [lsort -unique [lmap x [dict keys $sp] {expr {[lrange $x 0 2] eq $k ? [lindex $x 3] : [continue]}}]]
            if {![llength $ss]} {set ss [expr {$type eq "combinational" ? [lsort -unique [dict get $a senses]] : {""}}]}
            foreach sn $ss {lappend keys [list {*}$k $sn]}
        }
    }
    foreach key $keys {
        lassign $key out pin type sn
        set names {cell_rise cell_fall rise_transition fall_transition}
        set tables {}
        set missing {}
        foreach tn $names {
            set rows {}
            for {set i 0} {$i < [llength $i1]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $i2]} {incr j} {
                    if {[dict exists $by $key $tn [list $i $j]]} {
                        lappend row [dict get $by $key $tn [list $i $j]]
                    } else {
                        lappend row ""
                        lappend missing [list $tn $i $j]
                    }
                }
                lappend rows $row
            }
            dict set tables $tn $rows
        }
        set pieces [expr {[dict exists $sp $key] ? [dict get $sp $key] : {}}]
        set errs [lmap e $errors {
            if {[dict get $e pin] ne $pin} continue
            if {$type eq "three_state_enable" && [dict get $e kind] ne "enable"} continue
            if {$type eq "three_state_disable" && [dict get $e kind] ne "disable"} continue
            if {$type eq "combinational" && [dict get $e kind] ne "comb"} continue
            set e
        }]
        lappend arcs [dict create cell $cell corner $corner out $out pin $pin type $type \
            sense [sense_of $type $pieces] index_1 $i1 index_2 $i2 tables $tables \
            missing $missing errors $errs pieces $pieces]
    }
    return $arcs
}

# Samples tagged by their place in an index ({i j} of their input
# transition and load; -1 off it): a refined index moves the places.
proc ircap::timing::retag {samples ix} {
    lmap s $samples {
        dict set s tag [list [index_of [dict get $ix index_1] [dict get $s slew]] \
            [index_of [dict get $ix index_2] [dict get $s load]]]
    }
}

# Bilinear interpolation in a table, as OpenSTA's Table2 does it: the
# interval is found on each axis (clamped to the first or last one, so a
# point beyond the index is extrapolated), then linear in each axis.
proc ircap::timing::lookup {i1 i2 rows x y} {
    lassign [axis_pos $i1 $x] a fa
    lassign [axis_pos $i2 $y] b fb
    set v00 [lindex $rows $a $b];         set v01 [lindex $rows $a [expr {$b+1}]]
    set v10 [lindex $rows [expr {$a+1}] $b]; set v11 [lindex $rows [expr {$a+1}] [expr {$b+1}]]
    return [expr {(1-$fa)*(1-$fb)*$v00 + (1-$fa)*$fb*$v01 + $fa*(1-$fb)*$v10 + $fa*$fb*$v11}]
}

proc ircap::timing::axis_pos {axis x} {
    set n [llength $axis]
    set i 0
    while {$i < $n - 2 && $x >= [lindex $axis [expr {$i + 1}]]} {incr i}
    set x0 [lindex $axis $i]; set x1 [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {($x - $x0) / double($x1 - $x0)}]]
}

# ---------------------------------------------------------------- Liberty

# A library of the characterised cells at one corner: the header of the
# cells' own Liberty, an input of estimates (retarget_header: operating
# point and rails of the corner's kit Liberty of their library), every
# cell's pins and functions from it, the measured arcs, input capacitances
# from char_pincap rows, max_capacitance from the load index (cmax: cell
# -> C).  mtran: cell -> the transition limit its C is set at, each
# output's max_transition; a cell not in it (the kit's index points,
# kitarcs.tcl, set no C at a limit) keeps its Liberty's max_transition.
# A pg_pin on a rail the corner does not declare is an error.
proc ircap::timing::build_library {name corner arcs pincap cmax {mtran {}}} {
    set cells [lsort -unique [lmap a $arcs {dict get $a cell}]]
    set c0 [ircap::cell::get [lindex $cells 0]]
    set src [ircap::cell::liberty_handle [dict get $c0 liberty]]
    set h [ircap::liberty::create $name $src]
    retarget_header $h [dict get $c0 kit] $corner
    set rails [ircap::liberty::voltage_map $h]
    set u [ircap::liberty::units $h]
    set tpls {}
    set ccs 0
    foreach cell $cells {
        set lc [ircap::liberty::cell $src $cell]
        set pins {}
        dict for {pn p} [dict get $lc pins] {
            dict set p timing {}
            if {[dict get $p direction] eq "input"} {
                set k [list $cell $pn]
                if {![dict exists $pincap $k]} {
                    ircap::fail char_timing "no input capacitance measured for $cell/$pn"
                }
                lassign [dict get $pincap $k] cr cf
                dict set p capacitance [expr {($cr + $cf) / 2.0}]
                dict set p rise_capacitance $cr
                dict set p fall_capacitance $cf
            } else {
                # the output's own capacitance is in its tables, not a load
                set p [dict remove $p capacitance rise_capacitance fall_capacitance]
                dict set p max_capacitance [dict get $cmax $cell]
                if {[dict exists $mtran $cell]} {dict set p max_transition [dict get $mtran $cell]}
                set tg {}
                foreach a $arcs {
                    if {[dict get $a cell] ne $cell || [dict get $a out] ne $pn} continue
                    set n1 [llength [dict get $a index_1]]; set n2 [llength [dict get $a index_2]]
                    set tpl ircap_del_${n1}x${n2}
                    dict set tpls $tpl [list $n1 $n2]
                    set t [dict create related_pin [dict get $a pin] timing_sense [dict get $a sense] \
                        timing_type [dict get $a type] tables {}]
                    dict for {tn rows} [dict get $a tables] {
                        dict set t tables $tn [dict create template $tpl index_1 [dict get $a index_1] \
                            index_2 [dict get $a index_2] values $rows]
                    }
                    # char_timing -ccs: the output current vectors (ccs.tcl)
                    if {[dict exists $a output_current]} {
                        dict set t output_current [dict get $a output_current]
                        set ccs 1
                    }
                    lappend tg $t
                }
                dict set p timing $tg
            }
            dict set pins $pn $p
        }
        dict set lc pins $pins
        dict for {pg d} [dict get $lc pg_pins] {
            if {[dict exists $d voltage_name] && ![dict exists $rails [dict get $d voltage_name]]} {
                ircap::fail char_timing "$cell pg_pin $pg: voltage_name '[dict get $d voltage_name]' is not a rail of the $corner corner's kit Liberty ([join [dict keys $rails] {, }])"
            }
        }
        ircap::liberty::set_cell $h $cell $lc
    }
    dict for {tpl n} $tpls {
        lassign $n n1 n2
        set a {}; set b {}
        for {set i 1} {$i <= $n1} {incr i} {lappend a [expr {$i * [dict get $u time]}]}
        for {set i 1} {$i <= $n2} {incr i} {lappend b [expr {$i * [dict get $u cap]}]}
        ircap::liberty::set_template $h $tpl [dict create variable_1 input_net_transition \
            variable_2 total_output_net_capacitance index_1 $a index_2 $b]
    }
    if {$ccs} {ircap::ccs::header $h}
    return $h
}

# Build and write the library of every corner: {corner {handle file name}}.
# left: the tables the off-grid check leaves out (leave_out), taken out of
# the library and named in a comment in their cell.
proc ircap::timing::write_libraries {cells corners arcs pincap ixs dir {left {}}} {
    set libs {}
    foreach corner $corners {
        set c0 [ircap::cell::get [lindex $cells 0]]
        set kit [dict get $c0 kit]
        set name [library_name $kit $corner [ircap::kit::library_of_file $kit [dict get $c0 liberty]]]
        set cmax {}; set mtran {}
        foreach c $cells {
            dict set cmax $c [dict get $ixs $corner $c cmax]
            dict set mtran $c [dict get $ixs $corner $c max_transition]
        }
        set lc [lmap l $left {if {[dict get $l corner] ne $corner} continue; set l}]
        set ca [written_arcs [lmap a $arcs {if {[dict get $a corner] ne $corner} continue; set a}] $lc]
        set pc {}
        dict for {key v} $pincap {if {[lindex $key 0] eq $corner} {dict set pc [lrange $key 1 2] $v}}
        set h [build_library $name $corner $ca $pc $cmax $mtran]
        set f [file join $dir $name.lib]
        ircap::liberty::write $f $h
        if {[llength $lc]} {mark_left_out $f $lc}
        dict set libs $corner [dict create handle $h file $f name $name]
    }
    return $libs
}

# The arcs as the Liberty has them: the tables left out (leave_out) taken
# out of their arcs, an arc with no table left dropped whole.
proc ircap::timing::written_arcs {arcs left} {
    set gone {}
    foreach l $left {dict set gone [arc_key $l] [dict get $l table] 1}
    lmap a $arcs {
        set k [arc_key $a]
        if {[dict exists $gone $k]} {
            foreach t [dict keys [dict get $gone $k]] {dict unset a tables $t}
            if {![dict size [dict get $a tables]]} continue
        }
        set a
    }
}

# A comment at the head of each cell that lost tables, one line a table
# (left_text: its measured worst error), and a progress line each.
proc ircap::timing::mark_left_out {file left} {
    set text [ircap::read_file $file]
    set by {}
    foreach l $left {
        ircap::progress "char_timing: [file tail $file]: left out [left_text $l]"
        dict lappend by [dict get $l cell] "        /* ircap: left out [left_text $l] */\n"
    }
    dict for {c lines} $by {
        set head "    cell (\"$c\") \{\n"
        set at [string first $head $text]
        if {$at < 0} {ircap::fail char_timing "cell '$c' not found in [file tail $file] to mark its left-out tables"}
        set at [expr {$at + [string length $head]}]
        set text [string range $text 0 [expr {$at - 1}]][join $lines ""][string range $text $at end]
    }
    ircap::write_atomic $file $text char_timing
}

# The header's operating point of a corner, from the kit's Liberty of that
# corner and of the cells' own library (the kit library whose folder holds
# the Liberty the header was made from, liberty::origin; the kit's
# standard library for a Liberty of the user's): one operating_conditions
# group of the kit's name (voltage, temperature, process), made the
# default, nom_* and that Liberty's voltage_map, each rail at its own
# voltage (liberty::set_operating_conditions).
proc ircap::timing::retarget_header {h kit corner} {
    set lib [ircap::kit::library_of_file $kit [ircap::liberty::origin $h]]
    set kl [ircap::kit::liberty $kit $corner $lib]
    ircap::liberty::set_operating_conditions $h [oc_name $kit $corner $lib] [ircap::liberty::operating_point $kl] \
        [ircap::liberty::voltage_map $kl]
}

# The kit's name of a corner's operating conditions (its default) in a
# library of the kit ("": its standard cells), else the corner's.
proc ircap::timing::oc_name {kit corner {library ""}} {
    set khd [ircap::liberty::header [ircap::kit::liberty $kit $corner $library]]
    return [expr {[dict exists $khd default_operating_conditions] ? [dict get $khd default_operating_conditions] : $corner}]
}

# Library name of a corner: ircap_io_timing__<kit operating conditions>.
proc ircap::timing::library_name {kit corner {library ""}} {
    return ircap_io_timing__[oc_name $kit $corner $library]
}

# ---------------------------------------------------------------- sense check

# Compare the library's timing_sense of every arc of a cell with the
# measured one.  measured: arcs as char_timing returns them (dicts with
# cell out pin type sense; a non-unate input one a sense).  An arc may be
# one group a sense or one non_unate group, in either.  Returns findings,
# one per disagreement or arc missing on either side:
#   {cell pin related_pin timing_type library_sense measured_sense}
proc ircap::timing::check_sense {lib cell measured} {
    set found {}
    set lc [ircap::liberty::cell $lib $cell]
    set have {}
    dict for {pn p} [dict get $lc pins] {
        foreach t [dict get $p timing] {
            set ty [expr {[dict exists $t timing_type] ? [dict get $t timing_type] : "combinational"}]
            set ls [expr {[dict exists $t timing_sense] ? [dict get $t timing_sense] : ""}]
            dict lappend have [list $pn [dict get $t related_pin] $ty] $ls
        }
    }
    set meas {}
    foreach a $measured {
        if {[dict get $a cell] ne $cell} continue
        dict lappend meas [list [dict get $a out] [dict get $a pin] [dict get $a type]] [dict get $a sense]
    }
    dict for {k ms} $meas {
        set ls [expr {[dict exists $have $k] ? [dict get $have $k] : {}}]
        if {[unate_set $ls] eq [unate_set $ms]} continue
        lassign $k out pin ty
        lappend found [dict create cell $cell pin $out related_pin $pin timing_type $ty \
            library_sense [expr {[llength $ls] ? [join $ls /] : "(none)"}] measured_sense [join $ms /]]
    }
    dict for {k ls} $have {
        if {[dict exists $meas $k]} continue
        lassign $k out pin ty
        lappend found [dict create cell $cell pin $out related_pin $pin timing_type $ty \
            library_sense [join $ls /] measured_sense "(not measured)"]
    }
    return $found
}

# The unate senses a list of timing senses stands for (non_unate: both).
proc ircap::timing::unate_set {senses} {
    set out {}
    foreach s $senses {
        if {$s eq "non_unate"} {lappend out negative_unate positive_unate} else {lappend out $s}
    }
    return [lsort -unique $out]
}

# Input capacitances from char_pincap rows: {corner cell pin} -> {rise fall},
# the mean over the measured states.  A failed row is an error.
proc ircap::timing::pin_caps {rows} {
    set acc {}
    foreach r $rows {
        set k [list [dict get $r corner] [dict get $r cell] [dict get $r pin]]
        if {[dict get $r status] ne "ok"} {
            ircap::fail char_timing "input capacitance of [dict get $r cell]/[dict get $r pin] ([dict get $r corner]) failed: [dict get $r message]"
        }
        dict lappend acc $k [list [dict get $r rise_capacitance] [dict get $r fall_capacitance]]
    }
    set out {}
    dict for {k l} $acc {
        set n [llength $l]
        set r 0.0; set f 0.0
        foreach x $l {set r [expr {$r + [lindex $x 0]}]; set f [expr {$f + [lindex $x 1]}]}
        dict set out $k [list [expr {$r / $n}] [expr {$f / $n}]]
    }
    return $out
}
