# ccs.tcl -- char_timing -ccs: Liberty CCS driver models (output_current_rise
# and output_current_fall) of the driven arcs, from the same grid runs as the
# NLDM tables.  Each point also writes, for every fixture whose output is
# driven (combinational and three_state_enable arcs), the output voltage at
# every time point of ngspice; one edge of it becomes one `vector`.  The
# load's current is C dv/dt, the central difference over the neighbouring
# time points (ngspice's own capacitor current, @c[i], rings from point to
# point under the trapezoidal rule on long steps: tbuf_4 at 40 pF, +5 uA /
# -1 uA alternating on a 4 uA tail, in a run not reproduced by a committed
# command).  The disable arcs have none: their output is released, and its
# current is the pull resistor's, not the cell's.
#
# The sampling rule (docs/CCS.md):
#   * window: from the last time point before the output's 50 % crossing at
#     which it has moved at most `eps` of its swing, or the first after the
#     last current of the wrong sign before that crossing (a coupling bump
#     of the input edge), whichever is later, to the first time point after
#     the crossing at which it is within `eps` of its final level, or the
#     last before a current of the wrong sign past `tail` of the swing;
#   * first samples: the window's ends and the first time point past each
#     fraction of `levels` of the swing;
#   * refinement: while an interval's trapezoid charge differs from
#     C x (its voltage step) by more than `tol_interval` of the vector's
#     charge, or the sum by more than `tol_total`, the time point in the
#     middle of the worst interval is added (at most `max_points`);
#   * the vector's charge (trapezoid, as OpenSTA integrates it) must match
#     the load's charge C x (v_end - v_start) within `charge_bound` (the
#     issue's 1 %), and the current must keep its sign at every time point
#     of the window (OpenSTA needs a monotonic voltage), else the point is
#     an error.
# Times are from the start of the input ramp; reference_time is the ramp's
# crossing of the input threshold (it depends on the input transition only,
# as OpenSTA keeps one reference time a row).
#
# While lib/ircap/claims.tcl leaves the vectors out (OpenSTA's ccs_ceff
# misses the path's bound with them), they are computed and kept in
# memory but written only to a study library (write_study); see Liberty
# below and docs/CCS.md.

namespace eval ircap::ccs {
    variable eps 0.001
    # A current of the wrong sign past this fraction of the swing ends the
    # window (a kink of input coupling where the input ramp ends: lrbuf_1,
    # 1.04 ns input, 0.5 fF, +0.07 mV at 99.4 %); earlier it is an error.
    variable tail 0.99
    variable levels {0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99}
    variable tol_interval 0.0005
    variable tol_total 0.001
    variable max_points 60
    variable charge_bound 0.01
    # the output_current_template of the vectors
    variable template ircap_ccs
}

proc ircap::ccs::driven {f} {expr {[dict get $f kind] in {comb enable}}}

# The deck lines of one point (timing::point_text): {before_tran after_tran}.
proc ircap::ccs::point_lines {pn fixtures} {
    set vecs {}
    foreach f $fixtures {
        if {![driven $f]} continue
        lappend vecs v([dict get $f id]_[dict get $f out])
    }
    set pre [string trim [ircap::deck::template ccs_wrset.sp]]
    set post [string trim [ircap::deck::fill [ircap::deck::template ccs_wrdata.sp] \
        [dict create FILE [wave_file $pn] VECTORS [join $vecs]]]]
    return [list $pre $post]
}

proc ircap::ccs::wave_file {pn} {return ccs_$pn.txt}

# A wrdata file (wr_singlescale, wr_vecnames): {time {col ...}} as lists.
# A file without a header of two columns or more and two rows, a row of
# another length, or a value that is not a finite number is an error
# (file and line): no vector is made of part of a waveform.
proc ircap::ccs::read_wave {file} {
    if {![file exists $file]} {ircap::fail ccs "no waveform file '$file' (the run did not reach this point)"}
    set lines [split [string trim [ircap::read_file $file]] \n]
    set n [llength [lindex $lines 0]]
    if {$n < 2 || [llength $lines] < 3} {
        ircap::fail ccs "$file: no waveform ([llength $lines] line(s), [llength [lindex $lines 0]] column name(s))"
    }
    set cols [lrepeat $n {}]
    set ln 1
    foreach l [lrange $lines 1 end] {
        incr ln
        if {![string is list $l] || [llength $l] != $n} {ircap::fail ccs "$file line $ln: a row of [llength $l] columns, not $n"}
        set k 0
        foreach x $l {
            if {![ircap::is_finite $x]} {ircap::fail ccs "$file line $ln: '$x' is not a finite number"}
            lset cols $k end+1 $x
            incr k
        }
    }
    return $cols
}

# The load's current C dv/dt at every time point: central differences,
# one-sided at the ends.
proc ircap::ccs::load_current {t v c} {
    set n [llength $t]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {max(0, $k - 1)}]; set b [expr {min($n - 1, $k + 1)}]
        lappend out [expr {$c * ([lindex $v $b] - [lindex $v $a]) / ([lindex $t $b] - [lindex $t $a])}]
    }
    return $out
}

# The sampled vector of one edge: t v i over the whole run, the edge's
# window [ta, tb) in time, its start t0 (input ramp), the load c.
# Returns {times currents charge q_load swing points} (times from t0).
proc ircap::ccs::edge_vector {t v i ta tb t0 c vdd} {
    variable eps
    variable tail
    set k0 [lsearch -sorted -real -bisect $t $ta]
    if {$k0 < 0} {set k0 0}
    set k1 [expr {[lsearch -sorted -real -bisect $t $tb] }]
    set vi [lindex $v $k0]; set ve [lindex $v $k1]
    set sw [expr {$ve - $vi}]
    if {abs($sw) < 0.5 * $vdd} {ircap::fail ccs "the output did not switch in the window ([format %.3f $vi] V -> [format %.3f $ve] V)"}
    set s [expr {$sw > 0 ? 1.0 : -1.0}]
    set p [list apply {{v vi sw} {expr {($v - $vi) / $sw}}}]
    set k50 -1
    for {set k $k0} {$k <= $k1} {incr k} {
        if {[{*}$p [lindex $v $k] $vi $sw] >= 0.5} {set k50 $k; break}
    }
    set a $k0
    for {set k $k50} {$k > $k0} {incr k -1} {
        if {[{*}$p [lindex $v $k] $vi $sw] <= $eps} {set a $k; break}
    }
    # after the last current of the wrong sign before the 50 % crossing
    # (a coupling bump of the input): OpenSTA needs a monotonic voltage
    for {set k $k50} {$k > $a} {incr k -1} {
        if {$s * [lindex $i $k] <= 0} {set a [expr {$k + 1}]; break}
    }
    set b $k1
    for {set k $k50} {$k <= $k1} {incr k} {
        if {[{*}$p [lindex $v $k] $vi $sw] >= 1.0 - $eps} {set b $k; break}
        # a coupling kink in the tail (the input ramp ends): the window ends before it
        if {$s * [lindex $i $k] <= 0 && [{*}$p [lindex $v $k] $vi $sw] >= $tail} {set b [expr {$k - 1}]; break}
    }
    for {set k $a} {$k <= $b} {incr k} {
        if {$s * [lindex $i $k] <= 0} {
            ircap::fail ccs "the load current changes sign inside the edge (at [format %.4g [expr {[lindex $t $k] - $t0}]] s)"
        }
    }
    set ks [first_samples $v $a $b $vi $sw]
    set ks [refine $t $v $i $ks $c]
    set q [expr {$c * ([lindex $v $b] - [lindex $v $a])}]
    set qs [trap_charge $t $i $ks]
    return [dict create times [lmap k $ks {expr {[lindex $t $k] - $t0}}] currents [lmap k $ks {lindex $i $k}] \
        charge $qs q_load $q swing [expr {abs([lindex $v $b] - [lindex $v $a]) / $vdd}] points [llength $ks]]
}

# The window's ends and the first time point past each level of the swing.
proc ircap::ccs::first_samples {v a b vi sw} {
    variable levels
    set ks [list $a $b]
    set k $a
    foreach l $levels {
        while {$k < $b && ([lindex $v $k] - $vi) / $sw < $l} {incr k}
        lappend ks $k
    }
    return [lsort -integer -unique $ks]
}

# Trapezoid charge over the samples ks.
proc ircap::ccs::trap_charge {t i ks} {
    set q 0.0
    foreach k1 [lrange $ks 0 end-1] k2 [lrange $ks 1 end] {
        set q [expr {$q + 0.5 * ([lindex $i $k1] + [lindex $i $k2]) * ([lindex $t $k2] - [lindex $t $k1])}]
    }
    return $q
}

# Add the middle time point of the interval whose trapezoid charge is
# furthest from C x its voltage step until every interval and the sum are
# within tolerance (an interval of two adjacent time points is ngspice's own).
proc ircap::ccs::refine {t v i ks c} {
    variable tol_interval
    variable tol_total
    variable max_points
    set a [lindex $ks 0]; set b [lindex $ks end]
    set q [expr {abs($c * ([lindex $v $b] - [lindex $v $a]))}]
    while {[llength $ks] < $max_points} {
        set worst -1; set we 0.0; set sum 0.0
        set n 0
        foreach k1 [lrange $ks 0 end-1] k2 [lrange $ks 1 end] {
            set tr [expr {0.5 * ([lindex $i $k1] + [lindex $i $k2]) * ([lindex $t $k2] - [lindex $t $k1])}]
            set ex [expr {$c * ([lindex $v $k2] - [lindex $v $k1])}]
            set sum [expr {$sum + $tr}]
            set e [expr {abs($tr - $ex)}]
            if {$k2 - $k1 > 1 && $e > $we} {set we $e; set worst $n}
            incr n
        }
        set total [expr {abs(abs($sum) - $q)}]
        if {$worst < 0 || ($we <= $tol_interval * $q && $total <= $tol_total * $q)} break
        set k1 [lindex $ks $worst]; set k2 [lindex $ks [expr {$worst + 1}]]
        set ks [linsert $ks [expr {$worst + 1}] [expr {($k1 + $k2) / 2}]]
    }
    return $ks
}

# ---------------------------------------------------------------- collect

# The vectors of a finished grid job:
#   {{out pin type dir} {tag vector}} with vector {slew load ref times currents ...}
# and the errors {tag fixture message} (the charge check's with dir).
proc ircap::ccs::collect {job} {
    set vdd [dict get $job vdd]
    set th [dict get $job th]
    set out {}
    set errors {}
    set got {}
    foreach pt [dict get $job points] {
        set file [file join [dict get $job dir] [wave_file [dict get $pt name]]]
        if {[catch {read_wave $file} cols]} {
            lappend errors [dict create tag [dict get $pt tag] fixture "" message $cols]
            continue
        }
        set t [lindex $cols 0]
        set col 1
        foreach f [dict get $job fixtures] {
            if {![driven $f]} continue
            set v [lindex $cols $col]
            set i [load_current $t $v [dict get $pt load]]
            incr col
            lassign [ircap::timing::edges $f $pt] e1 e2
            set wins [list [list $e1 [dict get $pt t1] [dict get $pt t3]]]
            if {[dict get $f kind] eq "comb"} {lappend wins [list $e2 [dict get $pt t3] [dict get $pt tstop]]}
            set type [expr {[dict get $f kind] eq "comb" ? "combinational" : "three_state_enable"}]
            foreach w $wins {
                lassign $w edge ta tb
                if {[catch {edge_vector $t $v $i $ta $tb $ta [dict get $pt load] $vdd} vec]} {
                    lappend errors [dict create tag [dict get $pt tag] fixture [dict get $f id] message "$vec ($file)"]
                    continue
                }
                dict set vec slew [dict get $pt slew]
                dict set vec load [dict get $pt load]
                dict set vec ref [expr {[ircap::timing::t_in $edge $th] - $ta}]
                set dir [expr {[lindex [dict get $vec currents] 0] > 0 ? "rise" : "fall"}]
                lappend got [dict create tag [dict get $pt tag] fixture [dict get $f id] dir $dir file $file \
                    key [list [dict get $f out] [dict get $f pin] $type $dir] vec $vec]
            }
        }
    }
    if {[llength $got]} {
        lassign [charge_checks $got] passed missed
        lappend errors {*}$missed
        foreach g $passed {dict set out [dict get $g key] [dict get $g tag] [dict get $g vec]}
    }
    return [list $out $errors]
}

# The charge check over vectors (items {tag T fixture F dir rise|fall file
# P vec V ...}): {passed errors}, passed the items whose vector meets it
# (charge_error set in vec), errors {tag fixture dir message} for each
# that misses or cannot be judged, the message naming the output edge and
# the file.  No item is an error: a check over nothing passes nothing.
proc ircap::ccs::charge_checks {items} {
    if {![llength $items]} {ircap::fail ccs "charge check: no vector to check"}
    set passed {}
    set errors {}
    foreach g $items {
        set vec [dict get $g vec]
        if {[catch {charge_error [dict get $vec charge] [dict get $vec q_load]} err]} {
            lappend errors [dict create tag [dict get $g tag] fixture [dict get $g fixture] dir [dict get $g dir] \
                message "$err ([dict get $g dir] edge, [dict get $g file])"]
            continue
        }
        dict set vec charge_error $err
        dict set g vec $vec
        lappend passed $g
    }
    return [list $passed $errors]
}

# The charge of one vector against the load's: (its trapezoid charge /
# C x (v_end - v_start)) - 1, returned; beyond charge_bound either way it
# is an error, and so is a charge that is not a finite number or a load's
# charge of 0.
proc ircap::ccs::charge_error {charge q_load} {
    variable charge_bound
    foreach {what x} [list "sampled charge" $charge "load's charge" $q_load] {
        if {![ircap::is_finite $x]} {ircap::fail ccs "$what '$x' is not a finite number"}
    }
    if {$q_load == 0} {ircap::fail ccs "the load's charge is 0: no edge to match"}
    set err [expr {double($charge) / $q_load - 1}]
    if {abs($err) > $charge_bound} {
        ircap::fail ccs "sampled charge [format %+.2f [expr {100 * $err}]] % from the load's"
    }
    return $err
}

# The arcs of char_timing with output_current {rise {vector ..} fall {..}}
# on every driven arc; a missing vector is an error (no library).
proc ircap::ccs::attach {arcs done} {
    set by {}
    set bad {}
    foreach j $done {
        set cell [lindex [dict get $j id] 0]
        lassign [collect $j] vecs errors
        foreach e $errors {lappend bad "$cell point [dict get $e tag] [dict get $e fixture]: [dict get $e message]"}
        dict set by [list $cell [dict get $j corner]] $vecs
    }
    set out {}
    foreach a $arcs {
        if {[dict get $a type] ni {combinational three_state_enable}} {lappend out $a; continue}
        set vecs [dict get $by [list [dict get $a cell] [dict get $a corner]]]
        set oc {}
        foreach dir {rise fall} {
            set k [list [dict get $a out] [dict get $a pin] [dict get $a type] $dir]
            set row {}
            for {set i 0} {$i < [llength [dict get $a index_1]]} {incr i} {
                for {set j 0} {$j < [llength [dict get $a index_2]]} {incr j} {
                    if {![dict exists $vecs $k [list $i $j]]} {
                        lappend bad "[dict get $a cell] [dict get $a pin]->[dict get $a out] [dict get $a type] $dir: no vector at point $i $j"
                        continue
                    }
                    lappend row [dict get $vecs $k [list $i $j]]
                }
            }
            dict set oc $dir $row
        }
        dict set a output_current $oc
        lappend out $a
    }
    if {[llength $bad]} {
        ircap::fail char_timing "[llength $bad] CCS vectors failed, no library written:\n[join [lrange $bad 0 9] \n]"
    }
    return $out
}

# ---------------------------------------------------------------- Liberty

# Whether ircap claims the vectors: lib/ircap/claims.tcl is the switch.
# While its list leaves them out (OpenSTA's ccs_ceff misses the path's
# bound with them, reports/ccs.txt), they are computed, kept in memory,
# played back and written to study libraries only (write_study); every
# other Liberty gets the line `why` where they would stand.
proc ircap::ccs::claimed {} {expr {![ircap::claims::left_out format ccs_output_current]}}
proc ircap::ccs::why {} {ircap::claims::why format ccs_output_current}

namespace eval ircap::ccs {
    # 1 while write_study writes: the vectors go in whatever the claim
    variable study 0
}

# The header a CCS library needs: the output_current_template, and a
# voltage_map VDD (OpenSTA's ccs_ceff takes the supply from it) at the
# supply of the positive rails.  Nothing while the vectors are not
# claimed (study: the study library's copy gets them all the same).
proc ircap::ccs::header {h {study 0}} {
    variable template
    if {![claimed] && !$study} return
    ircap::liberty::set_template $h $template [dict create group output_current_template \
        variable_1 input_net_transition variable_2 total_output_net_capacitance variable_3 time]
    set hd [ircap::liberty::header $h]
    if {![dict exists $hd nom_voltage]} {ircap::fail ccs "the library has no nom_voltage for its VDD"}
    set have 0
    foreach c [dict get $hd complex] {if {[lindex $c 0] eq "voltage_map" && [lindex $c 1 0] eq "VDD"} {set have 1}}
    if {!$have} {ircap::liberty::set_header_attr $h voltage_map [list {"VDD"} [ircap::liberty::fmt [dict get $hd nom_voltage]]] -complex}
}

# What the Liberty writer puts in a timing group that holds vectors
# (liberty_write.tcl): the groups where ircap claims them or a study
# library is written, else a comment with the line `why`.
proc ircap::ccs::liberty_groups {oc u ind} {
    variable study
    if {$study || [claimed]} {return [vector_groups $oc $u $ind]}
    return "$ind/* output_current_rise/fall left out: [why] */\n"
}

# The output_current_rise/fall groups of a timing group, in library units u.
proc ircap::ccs::vector_groups {oc u ind} {
    variable template
    set out ""
    set fmt ircap::liberty::fmt
    dict for {dir vecs} $oc {
        append out "${ind}output_current_$dir () \{\n"
        foreach vec $vecs {
            append out "$ind    vector (\"$template\") \{\n"
            append out "$ind        reference_time : [$fmt [expr {[dict get $vec ref] / [dict get $u time]}]];\n"
            append out "$ind        index_1(\"[$fmt [expr {[dict get $vec slew] / [dict get $u time]}]]\");\n"
            append out "$ind        index_2(\"[$fmt [expr {[dict get $vec load] / [dict get $u cap]}]]\");\n"
            append out "$ind        index_3(\"[ircap::liberty::out_list [dict get $vec times] [dict get $u time]]\");\n"
            append out "$ind        values(\"[ircap::liberty::out_list [dict get $vec currents] [dict get $u current]]\");\n"
            append out "$ind    \}\n"
        }
        append out "$ind\}\n"
    }
    return $out
}

# After each file liberty::write writes (text): one progress line when the
# vectors of some timing groups were left out (liberty_groups' comments),
# so that a command writing a library (char_timing -ccs, char_receiver
# -ccs, write_liberty) says so once a file.
proc ircap::ccs::announce {file text} {
    set n [regexp -all {output_current_rise/fall left out: } $text]
    if {!$n} return
    ircap::progress "[ircap::relpath $file]: CCS driver vectors of $n timing group(s) left out, [why]"
}

# ---------------------------------------------------------------- study library

# A study library: library h (built or read) with the vectors of arcs
# (char_timing's, corner's only) in the timing groups they belong to and
# the CCS header, written to file whatever the claim, its first line
# saying what it is.  The reports' OpenSTA ccs_ceff runs read it; no user
# command writes one.  h is left as it was.  Returns file.
proc ircap::ccs::write_study {file h arcs corner {name ""}} {
    variable study
    set vecs {}
    foreach a $arcs {
        if {[dict get $a corner] ne $corner || ![dict exists $a output_current]} continue
        dict set vecs [list [dict get $a cell] [dict get $a out] [dict get $a pin] [dict get $a type]] [dict get $a output_current]
    }
    if {$name eq ""} {set name [dict get [ircap::liberty::header $h] name]}
    set s [ircap::liberty::create $name $h]
    set placed {}
    foreach c [ircap::liberty::cells $h] {
        set lc [ircap::liberty::cell $h $c]
        dict for {pn p} [dict get $lc pins] {
            if {![dict exists $p timing]} continue
            set tg {}
            foreach tm [dict get $p timing] {
                set type [expr {[dict exists $tm timing_type] ? [dict get $tm timing_type] : "combinational"}]
                set rp [expr {[dict exists $tm related_pin] ? [dict get $tm related_pin] : ""}]
                set k [list $c $pn $rp $type]
                if {[dict exists $vecs $k]} {
                    dict set tm output_current [dict get $vecs $k]
                    lappend placed $k
                }
                lappend tg $tm
            }
            dict set lc pins $pn timing $tg
        }
        ircap::liberty::set_cell $s $c $lc
    }
    foreach k [dict keys $vecs] {
        if {$k ni $placed} {ircap::fail ccs "study library: no timing group in '$name' for the vectors of [join $k { }]"}
    }
    header $s 1
    set study 1
    try {
        ircap::liberty::write $file $s -name $name
    } finally {
        set study 0
    }
    set first "/* ircap: a study library for the report (OpenSTA's ccs_ceff on ircap's CCS driver vectors), not a model ircap claims"
    if {[why] ne ""} {append first " ([why])"}
    ircap::write_atomic $file "$first */\n[ircap::read_file $file]"
    return $file
}
