# spec.test -- the specification's values (issue 30, item 5).  No file in
# docs/, the README or the shared folder states them; the kits' own files
# are the specification, read from $PDK_ROOT when the test runs (no kit
# value is copied into this file):
#  (1) the header ircap writes for each corner of its corner table
#      (kit.tcl): char_timing's Liberty of the I/O cells (sky130A tt/ss/ff,
#      SG13G2 typ/slow/fast: the timed path's receiver and its first pad
#      driver, a 2 x 2 grid, plain netlists) and the header of a library of
#      a kit's own cells, each library of each kit: operating_conditions,
#      nom_*, voltage_map, the delay and slew thresholds and
#      default_max_transition against the kit's Liberty of that corner;
#  (2) max_capacitance and max_transition against the table index and the
#      rule that sets them (docs/TIMING.md, "Index values"), recomputed
#      here from the drive ircap's probe measured;
#  (3) each corner's model section (the kit's own comment above each .lib
#      section names its corner) in kit.tcl, in the decks char_timing ran
#      (with their temperature and supply) and in the I/O pads' model lines.
# spec2.test holds the RC extraction corner, the path's OpenSTA script and
# the proofs that each check fails on a planted fault.  The readers and
# checks are tests/cases/spec_read.tcl's.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch spec]
set env(IRCAP_QUIET) 1
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]
    && [file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]}]
set ::t_start [clock seconds]

source [file join [file dirname [info script]] cases spec_read.tcl]

# The I/O cells of a kit (iocells.tcl, iocells_sg13.tcl): the namespace.
set ::cellset {sky130A ircap::iocells ihp-sg13g2 ircap::iocells_sg13}

# char_timing at every corner of the kit's table, once a kit: the
# receiver of the timed path and its first pad driver, a 2 x 2 grid on
# the plain netlists (the header, the limits and the rule do not depend on
# the grid's size or the view).  The path's wire load cell is defined too.
proc timed {kit} {
    if {[info exists ::timed($kit)]} {return $::timed($kit)}
    set ns [dict get $::cellset $kit]
    set rx [dict get [${ns}::path] rx]
    set tb [lindex [${ns}::path_drivers] 0]
    ${ns}::define [list $rx $tb [dict get [${ns}::path] load]]
    set t0 [clock milliseconds]
    set r [char_timing -cells [list $rx $tb] -corners [corners_of $kit] -netlist plain \
        -slew_points 2 -load_points 2 -jobs 2 -liberty_dir [file join $::tmp lib_$kit]]
    puts [format "spec: char_timing %s %s, 2x2, plain, corners %s: %.1f s" $kit [list $rx $tb] \
        [corners_of $kit] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    dict set r cells [list $rx $tb]
    set ::timed($kit) $r
    return $r
}
proc written {kit corner} {dict get [timed $kit] libraries $corner file}

# One check over every corner of a kit's table: the problems of each.
proc each_corner {kit check} {
    set out {}
    foreach corner [corners_of $kit] {
        set w [lib_header [written $kit $corner]]
        set k [lib_header [kit_lib $kit $corner]]
        lappend out {*}[$check $w $k $corner]
    }
    return $out
}

# ---------------------------------------------------------------- (1) char_timing's Liberty

foreach kit {sky130A ihp-sg13g2} {
    test spec-1.1.$kit "$kit: char_timing's operating_conditions at each corner are the kit's Liberty's" -constraints {pdk ngspice} -body {
        each_corner $kit oc_problems
    } -result {}
    test spec-1.2.$kit "$kit: nom_process, nom_voltage, nom_temperature at each corner are the kit's" -constraints {pdk ngspice} -body {
        each_corner $kit nom_problems
    } -result {}
    test spec-1.3.$kit "$kit: each voltage_map rail written has the kit's value at each corner; the cells' pg_pins are on it" -constraints {pdk ngspice} -body {
        set out [each_corner $kit vmap_problems]
        foreach corner [corners_of $kit] {
            set f [written $kit $corner]
            lappend out {*}[pg_problems [lib_header $f] [lib_cells $f] $corner]
        }
        set out
    } -result {}
    test spec-1.4.$kit "$kit: each voltage_map rail written is one the kit's Liberty of the corner declares" -constraints {pdk ngspice} -body {
        each_corner $kit vname_problems
    } -result {}
    test spec-1.5.$kit "$kit: the delay and slew thresholds and the slew derate at each corner are the kit's" -constraints {pdk ngspice} -body {
        each_corner $kit threshold_problems
    } -result {}
    test spec-1.6.$kit "$kit: default_max_transition (the transition limit of the index rule) at each corner is the kit's" -constraints {pdk ngspice} -body {
        each_corner $kit limit_problems
    } -result {}
}

# ---------------------------------------------------------------- (1) a kit library's header

# Each library of each kit (kit_header: liberty::create and
# retarget_header, the header of char_timing's and char_receiver's library
# of the kit's own cells, written with no cell).
foreach kit {sky130A ihp-sg13g2} {
    foreach library [ircap::kit::libraries $kit] {
        foreach {n check what} {1 oc_problems operating_conditions 2 nom_problems nom_* 3 vmap_problems "voltage_map values"
                4 vname_problems "voltage_map rails" 5 threshold_problems thresholds 6 limit_problems default_max_transition} {
            test spec-2.$n.$library "$library: $what of the header ircap writes for its cells at each corner are the kit's" -constraints pdk -body {
                set lib [expr {$library eq [ircap::kit::get $kit library] ? "" : $library}]
                set out {}
                foreach corner [corners_of $kit $lib] {
                    lappend out {*}[$check [lib_header [kit_header $kit $lib $corner]] [lib_header [kit_lib $kit $corner $lib]] $corner]
                }
                set out
            } -result {}
        }
    }
}

# ---------------------------------------------------------------- (2) limits and the index rule

# The index rule (docs/TIMING.md, "Index values"): the load index ends at
# C_max, the load at which the slower output edge reaches the transition
# limit: 20 ns for a cell with a three_state output (a pad driver), the
# library's default_max_transition otherwise; the input transitions end
# at default_max_transition.  The probe gives each edge's transition
# t0 + k C, so C_max = min over the edges of (limit - t0) / k; index
# values are rounded to three significant digits (nldm.tcl).
set ::pad_tlim 20e-9
proc tlim_of {cell w tu} {
    set pad 0
    dict for {pn p} [dict get $cell pins] {if {[dict exists $p attrs three_state]} {set pad 1}}
    lassign [pick $w attrs default_max_transition] st dmt
    if {$st ne "ok"} {spec_fail "default_max_transition $st"}
    return [expr {$pad ? $::pad_tlim : $dmt * $tu}]
}
proc round3 {x} {expr {double([format %.3g $x])}}
proc last_of {p key} {
    set ix [dict get $p $key]
    if {![llength $ix]} {return ""}
    if {[llength [lsort -unique $ix]] != 1} {return "differ"}
    return [lindex $ix 0 end]
}
# One numeric attribute of a pin in SI, or a problem text.
proc pin_si {p key scale} {
    if {![dict exists $p attrs $key]} {return [list "no $key"]}
    set v [dict get $p attrs $key]
    if {[llength $v] != 1 || ![string is double -strict [lindex $v 0]]} {return [list "$key '$v'"]}
    return [list ok [expr {[lindex $v 0] * $scale}]]
}

# max_capacitance of every output: the load index's last value and the
# rule recomputed from ircap's probe; {outputs-checked problems}.
proc cmax_problems {kit corner} {
    set f [written $kit $corner]
    set w [lib_header $f]
    set tu [unit_of $w time_unit]; set cu [cap_unit_of $f]
    set r [timed $kit]
    set n 0; set out {}
    dict for {c cell} [lib_cells $f] {
        set tlim [tlim_of $cell $w $tu]
        dict for {pn p} [dict get $cell pins] {
            if {[lindex [dict get $p attrs direction] 0] ne "output"} continue
            incr n
            lassign [pin_si $p max_capacitance $cu] st mc
            if {$st ne "ok"} {lappend out "$corner $c/$pn: $st"; continue}
            set l2 [last_of $p index_2]
            if {![string is double -strict $l2]} {lappend out "$corner $c/$pn: load index '$l2'"; continue}
            set d [dict get $r drive $corner $c]
            set rule [round3 [tcl::mathfunc::min {*}[lmap e {rise fall} {expr {($tlim - [dict get $d $e t0]) / [dict get $d $e k]}}]]]
            if {![same_num $mc [expr {$l2 * $cu}]]} {lappend out "$corner $c/$pn: max_capacitance $mc F, last load [expr {$l2 * $cu}] F"}
            if {![same_num $mc $rule]} {lappend out "$corner $c/$pn: max_capacitance $mc F, rule $rule F (limit $tlim s)"}
        }
    }
    return [list $n $out]
}

# max_transition: an input's is default_max_transition, within the input
# transition index, whose last value is the rule's; an output's is the
# transition limit its max_capacitance is set at.  dir: input|output.
proc tran_problems {kit corner dir} {
    set f [written $kit $corner]
    set w [lib_header $f]
    set tu [unit_of $w time_unit]
    set dmt [expr {[lindex [pick $w attrs default_max_transition] 1] * $tu}]
    set n 0; set out {}
    dict for {c cell} [lib_cells $f] {
        set tlim [tlim_of $cell $w $tu]
        set l1 [lsort -unique [lmap {pn p} [dict get $cell pins] {last_of $p index_1}]]
        set l1 [lsearch -all -inline -not -exact $l1 ""]
        dict for {pn p} [dict get $cell pins] {
            if {[lindex [dict get $p attrs direction] 0] ne $dir} continue
            incr n
            lassign [pin_si $p max_transition $tu] st mt
            if {$st ne "ok"} {lappend out "$corner $c/$pn: $st"; continue}
            if {$dir eq "output"} {
                if {![same_num $mt $tlim]} {lappend out "$corner $c/$pn: max_transition $mt s, the limit its max_capacitance is set at $tlim s"}
                continue
            }
            if {[llength $l1] != 1 || ![string is double -strict $l1]} {lappend out "$corner $c/$pn: input transition index '$l1'"; continue}
            set last [expr {$l1 * $tu}]
            if {![same_num $mt $dmt]} {lappend out "$corner $c/$pn: max_transition $mt s, default_max_transition $dmt s"}
            if {![same_num $last [round3 $dmt]]} {lappend out "$corner $c/$pn: last input transition $last s, rule [round3 $dmt] s"}
            if {$mt > $last * (1 + $::num_tol)} {lappend out "$corner $c/$pn: max_transition $mt s beyond the index's last $last s"}
        }
    }
    return [list $n $out]
}

foreach kit {sky130A ihp-sg13g2} {
    test spec-3.1.$kit "$kit: each output's max_capacitance is its last load and the index rule's, every corner" -constraints {pdk ngspice} -body {
        set n 0; set out {}
        foreach corner [corners_of $kit] {lassign [cmax_problems $kit $corner] k p; incr n $k; lappend out {*}$p}
        list [expr {$n == 2 * [llength [corners_of $kit]]}] $out
    } -result {1 {}}
    test spec-3.2.$kit "$kit: each input's max_transition is default_max_transition, within the index that ends at the rule's value" -constraints {pdk ngspice} -body {
        set n 0; set out {}
        foreach corner [corners_of $kit] {lassign [tran_problems $kit $corner input] k p; incr n $k; lappend out {*}$p}
        list [expr {$n >= 2 * [llength [corners_of $kit]]}] $out
    } -result {1 {}}
    test spec-3.3.$kit "$kit: each output's max_transition is the transition limit its max_capacitance is set at (20 ns a pad driver)" -constraints {pdk ngspice} -body {
        set n 0; set out {}
        foreach corner [corners_of $kit] {lassign [tran_problems $kit $corner output] k p; incr n $k; lappend out {*}$p}
        list [expr {$n == 2 * [llength [corners_of $kit]]}] $out
    } -result {1 {}}
}

# kit.tcl's sections of a library's corner against the kit's: problems.
proc table_section_problems {kit library} {
    set out {}
    foreach corner [corners_of $kit $library] {
        set class [corner_class [lib_header [kit_lib $kit $corner $library]]]
        set info [ircap::kit::corner_info $kit $corner $library]
        foreach m [dict get $info models] sec [dict get $info sections] {
            set want [kit_section $m $class]
            if {$sec ne $want} {lappend out "$corner ([file tail [kit_lib $kit $corner $library]], $class): [file tail $m] $sec, the kit's $class section $want"}
        }
    }
    return $out
}

foreach kit {sky130A ihp-sg13g2} {
    foreach library [ircap::kit::libraries $kit] {
        test spec-4.1.$library "$library: each corner's model section in kit.tcl is the one the kit names for its Liberty's corner" -constraints pdk -body {
            table_section_problems $kit [expr {$library eq [ircap::kit::get $kit library] ? "" : $library}]
        } -result {}
    }
}

# The decks char_timing ran at each corner (grid runs, this session's):
# the .lib line of the models block (commented when the subset replaced
# it) and the subset's own first line name the kit's section of the
# corner; .temp and the vdd source are the kit Liberty's operating point.
proc deck_problems {kit corner cell} {
    set d [ircap::build_dir runs $kit $corner plain timing grid-2x2 $cell ${cell}_$corner.sp]
    if {![file isfile $d] || [file mtime $d] < $::t_start} {return [list "$corner $cell: no deck of this run ($d)"]}
    set t [ircap::read_file $d]
    set k [lib_header [kit_lib $kit $corner]]
    set kg [lindex [dict get $k oc [lindex [dict get $k attrs default_operating_conditions] 0]] 0]
    set out {}
    set libs [regexp -all -inline -line {^\*?\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} $t]
    if {![llength $libs]} {lappend out "$corner $cell: no .lib line"}
    foreach {- f sec} $libs {
        set want [kit_section $f [corner_class $k]]
        if {$sec ne $want} {lappend out "$corner $cell: [file tail $f] $sec, the kit's [corner_class $k] section $want"}
    }
    # a .lib line the subset replaced (commented) has its subset file
    set subsets 0
    foreach {- inc} [regexp -all -inline -line {^\.include\s+"([^"]+)"} $t] {
        set head [lindex [split [ircap::read_file [file join [file dirname $d] $inc]] \n] 0]
        # the subset's first line names the model set it was written under (kit.tcl)
        if {[regexp {^\* ircap model subset of \.lib "([^"]+)" (\S+)(?: \(model set (\S+)\))?$} $head -> f sec set]} {
            if {$set ne [ircap::kit::model_set $kit]} {lappend out "$corner $cell: subset written under model set '$set', the kit's is [ircap::kit::model_set $kit]"}
            incr subsets
            set want [kit_section [file join $::env(PDK_ROOT) [regsub {^\$PDK_ROOT/} $f ""]] [corner_class $k]]
            if {$sec ne $want} {lappend out "$corner $cell: subset of [file tail $f] $sec, the kit's $want"}
        }
    }
    set replaced [llength [regexp -all -inline -line {^\*\s*\.lib\s} $t]]
    if {$subsets != $replaced} {lappend out "$corner $cell: $replaced .lib lines replaced, $subsets subset files"}
    foreach {re key what} {{^\.temp\s+(\S+)$} temperature .temp {^Vvdd\s+vdd\s+0\s+(\S+)$} voltage Vvdd} {
        if {![regexp -line $re $t -> v]} {lappend out "$corner $cell: no $what line"; continue}
        set kv [lindex [dict get $kg $key] 0]
        if {![same_num $v $kv]} {lappend out "$corner $cell: $what $v, the kit's $key $kv"}
    }
    return $out
}

foreach kit {sky130A ihp-sg13g2} {
    test spec-4.2.$kit "$kit: the decks char_timing ran at each corner load the kit's section of the corner at its temperature and supply" -constraints {pdk ngspice} -body {
        set out {}
        foreach corner [corners_of $kit] {
            foreach cell [dict get [timed $kit] cells] {lappend out {*}[deck_problems $kit $corner $cell]}
        }
        set out
    } -result {}
}

# The I/O pads' model lines (kit.tcl model_lines, a pad deck's models
# block): at each corner, each of the four model files with the kit's
# section of the corner, and a source for each supply rail beyond vdd at
# the kit I/O Liberty's voltage_map value.
test spec-4.3 {sg13g2_io: each corner's deck model lines name the kit's section of every model file and each rail at the kit's voltage_map value} -constraints pdk -body {
    set out {}
    foreach corner [corners_of ihp-sg13g2 sg13g2_io] {
        set k [lib_header [kit_lib ihp-sg13g2 $corner sg13g2_io]]
        set class [corner_class $k]
        set info [ircap::kit::corner_info ihp-sg13g2 $corner sg13g2_io]
        set t [ircap::kit::model_lines $info]
        set libs [regexp -all -inline -line {^\.lib\s+"([^"]+)"\s+(\S+)$} $t]
        if {[llength $libs] / 3 != [llength [dict get $info models]]} {lappend out "$corner: [expr {[llength $libs] / 3}] .lib lines for [llength [dict get $info models]] model files"}
        foreach {- f sec} $libs {
            set want [kit_section $f $class]
            if {$sec ne $want} {lappend out "$corner: [file tail $f] $sec, the kit's $class section $want"}
        }
        set srcs [regexp -all -inline -line {^V(\S+)\s+(\S+)\s+0\s+(\S+)$} $t]
        set rails 0
        dict for {nm vs} [dict get $k vmap] {
            set v [lindex $vs 0]
            if {$v == 0 || [string tolower $nm] eq "vdd"} continue
            incr rails
            set got [lmap {- n node x} $srcs {expr {$node eq [string tolower $nm] ? $x : [continue]}}]
            if {[llength $got] != 1 || ![same_num [lindex $got 0] $v]} {lappend out "$corner: rail $nm: source [expr {[llength $got] ? $got : "none"}], the kit's $v"}
        }
        if {!$rails} {lappend out "$corner: the kit's Liberty has no rail beyond vdd"}
    }
    set out
} -result {}

cleanupTests
