# write_arc_faults.tcl -- the second user library of the arc audit's tests:
# the tri-state drivers x2, x4 and x8 timed by ircap at a 2x2 table of
# chosen points (tt, extracted), written twice into tests/cases/:
#   arc_clean.lib   ircap's own tables (the audit must find nothing);
#   arc_faults.lib  the same with one planted fault of every kind of issue 15
#                   on every driver (the list: arc_faults.txt).
# Every number is ircap's: the planted tables are ircap's own measurements
# made under the fault's condition (the ss corner, 10-90 % slew thresholds,
# 30 % delay thresholds) or ircap's values transformed as the fault says.
# arc_faults.lib's first line says that it is a deliberate test fault and
# what it plants (tests/faults.tcl: mark_fault).
# usage: bin/ircap run scripts/write_arc_faults.tcl ?-out DIR?   (default tests/cases)
source [file join [ircap::root] tests faults.tcl]
set outdir [expr {[lindex $argv 0] eq "-out" ? [lindex $argv 1] : [file join [ircap::root] tests cases]}]
set cells {ircap_io__tbuf_2 ircap_io__tbuf_4 ircap_io__tbuf_8}
ircap::iocells::define $cells
set corner tt
set view extracted
set jobs [ircap::ngspice::cores]
# the points: a fast and a slow input, an on-chip and an off-chip load
set slews {20e-12 400e-12}
set loads {5e-15 200e-15}
set pts {}
foreach s $slews {foreach l $loads {lappend pts [list $s $l]}}

# the measurements: the library's own conditions (with the 30 % delay
# thresholds as extra levels), the 10-90 % slew thresholds, the ss corner
set hd [ircap::liberty::header [ircap::cell::liberty_handle [ircap::iocells::liberty]]]
set h1090 $hd
foreach e {rise fall} {dict set h1090 slew_lower_threshold_pct_$e 10; dict set h1090 slew_upper_threshold_pct_$e 90}
set reqs {}
foreach c $cells {
    lappend reqs [ircap::arcfind::request head $c $corner $hd $pts 1.0 {0.3}]
    lappend reqs [ircap::arcfind::request slew:10/90 $c $corner $h1090 $pts 1.0]
    lappend reqs [ircap::arcfind::request corner:ss $c ss $hd $pts 1.0]
}
set store [ircap::arcfind::measure $reqs $view $jobs]

# one arc's table under a condition, rows over the slews
proc table {store cond a tn} {
    global slews loads
    lmap s $slews {
        lmap l $loads {
            lassign [ircap::arcfind::value $store $cond $a $tn $s $l] v why
            if {$v eq ""} {error "[dict get $a cell] [dict get $a pin]->[dict get $a out] [dict get $a type] $tn ($cond): $why"}
            set v
        }
    }
}
set arcs {}
foreach c $cells {
    foreach ca [ircap::timing::cell_arcs $c] {
        set types [expr {[dict get $ca kind] eq "comb" ? "combinational" : "three_state_enable three_state_disable"}]
        foreach ty $types {
            set a [dict create cell $c corner $corner out [dict get $ca out] pin [dict get $ca pin] type $ty \
                index_1 $slews index_2 $loads tables {}]
            # the measured sense (measured_sense's first element; its second
            # says whether a library's sense differs: the library is being
            # written, so the placeholder sense it compares with is not used)
            set ms [lindex [ircap::arcjudge::measured_sense $store [dict merge $a {sense positive_unate}]] 0]
            if {$ms ni {positive_unate negative_unate non_unate}} {error "$c [dict get $a pin]->[dict get $a out] $ty: sense $ms"}
            dict set a sense $ms
            foreach tn $ircap::arcfind::tables {dict set a tables $tn [table $store head $a $tn]}
            lappend arcs $a
        }
    }
}

# input capacitances: the transient method at the middle points
set rows [char_pincap -cells $cells -corners $corner -netlists $view -method tran -slew [lindex $slews 1] \
    -load [lindex $loads 0] -states all -jobs $jobs -csv [ircap::build_dir tests arc_faults_pincap.csv]]
set pincap {}
dict for {k v} [ircap::timing::pin_caps $rows] {dict set pincap [lrange $k 1 2] $v}
set cmax {}
foreach c $cells {dict set cmax $c [lindex $loads end]}

# the planted faults: {cell pin type table cause how}
proc planted {cell} {
    return [list \
        [list $cell A combinational cell_rise "rise/fall swap" "cell_rise and cell_fall exchanged"] \
        [list $cell A combinational cell_fall "rise/fall swap" "cell_rise and cell_fall exchanged"] \
        [list $cell A combinational rise_transition "time unit" "values x1000 (written in ps)"] \
        [list $cell A combinational fall_transition "index transposed" "values transposed"] \
        [list $cell TE_B three_state_enable cell_rise thresholds "made at 30 % delay thresholds"] \
        [list $cell TE_B three_state_enable cell_fall "delay/transition swap" "cell_fall and fall_transition exchanged"] \
        [list $cell TE_B three_state_enable fall_transition "delay/transition swap" "cell_fall and fall_transition exchanged"] \
        [list $cell TE_B three_state_enable rise_transition "load unit" "index_2 1000x too large (written in fF in a pf library)"] \
        [list $cell TE_B three_state_disable cell_rise corner "made at ss"] \
        [list $cell TE_B three_state_disable cell_fall "value (no cause found)" "values x1.3, x1.25 (fast input), x0.75, x0.8 (slow input)"] \
        [list $cell TE_B three_state_disable rise_transition thresholds "made at 10-90 % slew thresholds"] \
        [list $cell TE_B three_state_disable timing_sense timing_sense "the sense inverted"]]
}
proc transpose {m} {
    set out {}
    for {set j 0} {$j < [llength [lindex $m 0]]} {incr j} {lappend out [lmap r $m {lindex $r $j}]}
    return $out
}
proc scale {m fs} {
    set k -1
    lmap r $m {lmap v $r {expr {$v * [lindex $fs [expr {[incr k] % [llength $fs]}]]}}}
}
proc plant {a store} {
    set t [dict get $a tables]
    set key [list [dict get $a pin] [dict get $a type]]
    switch -- $key {
        {A combinational} {
            lassign [list [dict get $t cell_fall] [dict get $t cell_rise]] r f
            dict set t cell_rise $r
            dict set t cell_fall $f
            dict set t rise_transition [scale [dict get $t rise_transition] 1000.0]
            dict set t fall_transition [transpose [dict get $t fall_transition]]
        }
        {TE_B three_state_enable} {
            dict set t cell_rise [table $store delay:30 $a cell_rise]
            lassign [list [dict get $t fall_transition] [dict get $t cell_fall]] d x
            dict set t cell_fall $d
            dict set t fall_transition $x
        }
        {TE_B three_state_disable} {
            dict set t cell_rise [table $store corner:ss $a cell_rise]
            dict set t cell_fall [scale [dict get $t cell_fall] {1.3 1.25 0.75 0.8}]
            dict set t rise_transition [table $store slew:10/90 $a rise_transition]
            dict set a sense [expr {[dict get $a sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
        }
    }
    dict set a tables $t
    return $a
}

# write a library of these arcs; the load-unit fault edits one table's index
proc write_lib {name file arcs pincap cmax} {
    set h [ircap::timing::build_library $name tt $arcs $pincap $cmax]
    foreach c [ircap::liberty::cells $h] {
        set lc [ircap::liberty::cell $h $c]
        set tg {}
        foreach t [dict get $lc pins Z timing] {
            if {[string match *_faults $name] && [dict get $t timing_type] eq "three_state_enable"} {
                dict set t tables rise_transition index_2 [lmap l [dict get $t tables rise_transition index_2] {expr {$l * 1000.0}}]
            }
            lappend tg $t
        }
        dict set lc pins Z timing $tg
        ircap::liberty::set_cell $h $c $lc
    }
    ircap::liberty::write $file $h
    puts "wrote [ircap::relpath $file]"
}
write_lib ircap_arc_clean [file join $outdir arc_clean.lib] $arcs $pincap $cmax
write_lib ircap_arc_faults [file join $outdir arc_faults.lib] [lmap a $arcs {plant $a $store}] $pincap $cmax
set causes [lsort -unique [lmap p [planted [lindex $cells 0]] {lindex $p 4}]]
mark_fault [file join $outdir arc_faults.lib] scripts/write_arc_faults.tcl \
    "ircap's own tables of [join $cells {, }] ($corner, $view) at a 2x2 table, with one fault of each kind planted on every driver ([join $causes {, }]), [llength [planted [lindex $cells 0]]] a driver, listed in arc_faults.txt"
set txt "# arc_faults.txt -- the deliberate test faults planted in arc_faults.lib (scripts/write_arc_faults.tcl):\n# cell related_pin timing_type table cause how\n"
foreach c $cells {foreach p [planted $c] {append txt [join [lmap x $p {expr {[llength $x] > 1 ? "{$x}" : $x}}] " "] \n}}
ircap::write_atomic [file join $outdir arc_faults.txt] $txt
puts "wrote [ircap::relpath [file join $outdir arc_faults.txt]]"
