# spec2.test -- the specification's values (issue 30, item 5), continued
# from spec.test (its head says where the values come from):
#  (5) each corner's RC extraction corner: the decks of every corner
#      include the one Magic extraction of a cell; the Magic style that
#      extraction ran with (asked of Magic with ircap's own script) is, by
#      the kit's tech file, the RC corner the kit's own flow pairs with
#      each Liberty corner;
#  (6) the path's OpenSTA script (set_input_transition, set_load) in the
#      units of the Liberty it reads against the path deck's ramp and load,
#      for each kit, with the cells' Liberty and with a copy ircap writes in
#      fF; no STA script of templates/ sets a clock;
#  (7) the checks of tests/cases/spec_read.tcl on copies of a header ircap
#      wrote with one planted fault each (one corner, one item): the
#      verdict names that item and no other; removed and garbled items, a
#      missing file and a missing section fail; the tolerances just inside
#      and just past.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch spec2]
set env(IRCAP_QUIET) 1
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]
    && [file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]}]
testConstraint magic [expr {[auto_execok magic] ne ""}]
source [file join [file dirname [info script]] cases spec_read.tcl]

set ::cellset {sky130A ircap::iocells ihp-sg13g2 ircap::iocells_sg13}

# The timed path's receiver and first driver of a kit, defined with the
# wire's load cell, and their drive at every corner from ircap's probe
# (one ngspice a corner): {rx tb ns drive}.
proc probed {kit} {
    if {[info exists ::probed($kit)]} {return $::probed($kit)}
    set ns [dict get $::cellset $kit]
    set rx [dict get [${ns}::path] rx]
    set tb [lindex [${ns}::path_drivers] 0]
    ${ns}::define [list $rx $tb [dict get [${ns}::path] load]]
    set d [ircap::timing::drives [list $rx $tb] [corners_of $kit] plain 2]
    set ::probed($kit) [dict create rx $rx tb $tb ns $ns drive $d]
    return $::probed($kit)
}

# ---------------------------------------------------------------- (5) RC extraction corner

# The RC corner each variant of the kit's Magic extraction style stands
# for, from the tech file's own comments after each `variants` line
# ("# Nominal capacitances", "# Maximum corner capacitances", "# High-end
# corner resistances" ...): nom (nominal C and R), max (maximum C, high R),
# min (minimum C, low R), else mixed.  Returns {style S variants {V class}}.
proc tech_rc {kit} {
    set rc [ircap::kit::path $kit magicrc]
    # the file's name ends the line (sky130: under $PDK_ROOT; SG13G2: beside the magicrc)
    if {![regexp -line {^\s*tech\s+load\s+(.*\S)\s*$} [ircap::read_file $rc] -> t]} {spec_fail "$rc: no tech load"}
    set dir [file dirname $rc]
    set text [ircap::read_file [file join $dir [file tail $t]]]
    # the tech file's includes, in place
    while {[regexp -line -indices {^include\s+(\S+)\s*$} $text m n]} {
        set inc [file join $dir [string range $text {*}$n]]
        if {![file exists $inc]} {append inc .tech}
        set text [string replace $text {*}$m [ircap::read_file $inc]]
    }
    if {![regexp {\nextract\s*\n(.*?)\nend\s*\n} $text -> ex]} {spec_fail "no extract section in the tech of $kit"}
    if {![regexp -line {^\s*style\s+(\S+)\s+variants\s+(\S+)} $ex -> style vs]} {spec_fail "no extract style in the tech of $kit"}
    set cap {}; set res {}
    set pending ""
    foreach line [split $ex \n] {
        if {[regexp {^\s*variants\s+(\S+)} $line -> v]} {set pending [split $v ,]; continue}
        if {[string trim $line] eq "" || $pending eq ""} continue
        foreach {re kind class} {{Nominal capacitances} cap nom {Maximum corner capacitances} cap max
                {Minimum corner capacitances} cap min {High-end corner resistances} res high {Low-end corner resistances} res low} {
            if {[regexp "^\\s*#\\s*$re" $line]} {foreach x $pending {dict lappend $kind $x $class}}
        }
        set pending ""
    }
    set out {}
    foreach v [split $vs ,] {
        set c [expr {[dict exists $cap $v] ? [dict get $cap $v] : {}}]
        set r [expr {[dict exists $res $v] ? [dict get $res $v] : {}}]
        dict set out $v [switch -- "$c/$r" {nom/ {string cat nom} max/high {string cat max} min/low {string cat min} default {string cat "mixed ($c/$r)"}}]
    }
    if {[lsearch [dict values $out] nom] < 0} {spec_fail "the tech of $kit names no nominal variant"}
    return [dict create style $style variants $out]
}

# The RC corners the kit's own flow pairs with a Liberty corner: SG13G2's
# librelane STA_CORNERS (<rc>_<corner>, the corner whose LIB holds the
# Liberty file); sky130's OpenLane configuration names one RC rule set its
# STA extracts with (RCX_RULES; _MIN and _MAX beside it pair with no
# Liberty corner).
proc kit_rc {kit libfile} {
    set ll [file join $::env(PDK_ROOT) $kit libs.tech librelane config.tcl]
    set ol [file join $::env(PDK_ROOT) $kit libs.tech openlane config.tcl]
    if {[file exists $ll]} {
        set t [join [lsearch -all -inline -not -regexp [split [ircap::read_file $ll] \n] {^\s*#}] \n]
        regsub -all {\\\n} $t " " t
        if {![regexp {set ::env\(STA_CORNERS\)\s+"([^"]*)"} $t -> sc]} {spec_fail "$ll: no STA_CORNERS"}
        set out {}
        foreach {- pat files} [regexp -all -inline {dict set ::env\(LIB\)\s+"([^"]+)"\s+"([^"]*)"} $t] {
            if {[lsearch -exact [lmap f [regexp -all -inline {\S+} $files] {file tail $f}] [file tail $libfile]] < 0} continue
            foreach c [regexp -all -inline {\S+} $sc] {if {[string match $pat $c]} {lappend out [lindex [split $c _] 0]}}
        }
        if {![llength $out]} {spec_fail "$ll: no STA corner of [file tail $libfile]"}
        return [lsort -unique $out]
    }
    if {[file exists $ol]} {
        if {![regexp {set ::env\(RCX_RULES\)\s+"[^"]*\.(nom|min|max)\.[^"]*"} [ircap::read_file $ol] -> rc]} {spec_fail "$ol: no RCX_RULES"}
        return $rc
    }
    spec_fail "$kit: no flow configuration pairs its corners with an RC corner"
}

# The extract style Magic runs ircap's extraction script with: the
# script's lines up to its `extract all` (its output folder moved to the
# scratch folder), then `extract style`, which prints the current one.
# script "" asks for Magic's default (a script that sets none).
proc magic_style {kit script name} {
    set lines {}
    if {$script ne ""} {
        foreach l [split [ircap::read_file $script] \n] {
            if {[regexp {^\s*extract\s+all} $l]} break
            if {[regexp {^\s*extract\s+path\s} $l]} {set l "extract path [file join $::tmp $name]"}
            lappend lines $l
        }
        if {![llength $lines]} {spec_fail "$script: nothing before 'extract all'"}
    }
    file mkdir [file join $::tmp $name]
    set q [file join $::tmp $name style.tcl]
    ircap::write_atomic $q "[join $lines \n]\nextract style\nquit -noprompt\n"
    set log [ircap::tools::run magic [list -dnull -noconsole -rcfile [ircap::kit::path $kit magicrc] $q] \
        -dir [file join $::tmp $name] -log magic.log -prefix $::safety_net]
    if {![regexp {The current style is "([^"]+)"} $log -> s]} {spec_fail "Magic named no extract style (log [file join $::tmp $name magic.log])"}
    return $s
}

# The RC corner of a style name "ngspice(hrhc)" by the tech's variants.
proc style_rc {tech s} {
    if {![regexp {^([^(]+)(\(.*\))$} $s -> st v]} {return "style '$s'"}
    if {$st ne [dict get $tech style] || ![dict exists $tech variants $v]} {return "style '$s' not of the tech"}
    return [dict get $tech variants $v]
}

foreach kit {sky130A ihp-sg13g2} {
    test spec-5.1.$kit "$kit: each corner's deck includes the one Magic extraction, run with the RC corner the kit's flow pairs with the corner" -constraints {pdk ngspice magic} -body {
        set p [probed $kit]
        set rx [dict get $p rx]
        set nf [ircap::cell::netlist $rx extracted]
        set script [file join [file dirname $nf] $rx extract.tcl]
        set tech [tech_rc $kit]
        set style [magic_style $kit $script style_$kit]
        set used [style_rc $tech $style]
        puts "spec2: $kit: $rx extracted with Magic style $style ([dict get $tech style] variants: [dict get $tech variants]): RC corner $used"
        set out {}
        if {![string match "\\* $rx: extracted by Magic from *" [lindex [split [ircap::read_file $nf] \n] 0]]} {lappend out "[file tail $nf]: not Magic's extraction"}
        foreach corner [corners_of $kit] {
            set j [ircap::timing::cell_job $rx $corner extracted [dict get $p drive $corner $rx] \
                [list [list {0 0} $ircap::timing::slew_min $ircap::timing::load_min]] spec-rc]
            set inc [regexp -all -inline -line {^\.include\s+"([^"]+)"} [dict get $j text]]
            if {[llength $inc] != 2} {lappend out "$corner: [expr {[llength $inc] / 2}] netlists included"; continue}
            set copy [file join [dict get $j dir] [lindex $inc 1]]
            if {[ircap::read_file $copy] ne [ircap::read_file $nf]} {lappend out "$corner: the deck's netlist is not the extraction"}
            set want [kit_rc $kit [kit_lib $kit $corner]]
            if {$want ne $used} {lappend out "$corner: extracted at $used, the kit's flow pairs [file tail [kit_lib $kit $corner]] with $want"}
        }
        set out
    } -result {}
    test spec-5.2.$kit "$kit: every extraction template and library option of kit.tcl extracts at the paired RC corner" -constraints {pdk magic} -body {
        set tech [tech_rc $kit]
        set default [style_rc $tech [magic_style $kit "" default_$kit]]
        set want [lsort -unique [lmap c [corners_of $kit] {kit_rc $kit [kit_lib $kit $c]}]]
        set out {}
        set n 0
        foreach t [glob -directory [file join $::repo templates] magic_extract*.tcl] {
            incr n
            set ss [regexp -all -inline -line {^\s*extract\s+style\s+(\S+)} [ircap::read_file $t]]
            set got [expr {[llength $ss] ? [lmap {- s} $ss {style_rc $tech $s}] : [list $default]}]
            if {[lsort -unique $got] ne $want} {lappend out "[file tail $t]: $got, the kit pairs $want"}
        }
        foreach lib [ircap::kit::libraries $kit] {
            set l [expr {$lib eq [ircap::kit::get $kit library] ? "" : $lib}]
            if {[regexp {extract\s+style} [ircap::kit::get $kit extract_opts $l]]} {lappend out "$lib: extract_opts set a style"}
        }
        list [expr {$n > 0}] $out
    } -result {1 {}}
}

# ---------------------------------------------------------------- (6) the path's OpenSTA script

# Half a unit in the sixth significant digit of x: the rounding of a
# number written %.6g, as path.tcl writes the deck's times and loads and
# the script's values.
proc half6 {x} {
    if {$x == 0} {return 0.0}
    expr {0.5 * pow(10, floor(log10(abs($x))) - 5)}
}

# The path deck's input ramps (Vin's PWL: 0 0 T1 0 T2 V T3 V T4 0) and
# pad loads (C<id> <id>_z 0 C), each with the rounding its written
# numbers carry: {rise {R tol} fall {F tol} loads {{C tol} ..}}, s and F.
# A ramp is the difference of two absolute times, each written with six
# digits: late in the run (T3 is tens of ns) that is 1e-13 s of a ramp
# of 1e-9 s.
proc deck_stimulus {text} {
    if {![regexp -line {^Vin\s+in\s+0\s+PWL\(([^)]*)\)} $text -> pwl]} {spec_fail "the path deck has no Vin PWL"}
    set p [regexp -all -inline {\S+} $pwl]
    if {[llength $p] != 10 || [lsearch -not -regexp $p {^[-+0-9.eE]+$}] >= 0} {spec_fail "Vin PWL '$pwl' is not two ramps"}
    set out {}
    foreach e {rise fall} a {2 6} b {4 8} {
        set ta [lindex $p $a]; set tb [lindex $p $b]
        dict set out $e [list [expr {$tb - $ta}] [expr {[half6 $ta] + [half6 $tb]}]]
    }
    set loads [lmap {- c} [regexp -all -inline -line {^C\S+\s+\S+_z\s+0\s+(\S+)$} $text] {list $c [half6 $c]}]
    if {![llength $loads]} {spec_fail "the path deck has no pad load"}
    dict set out loads $loads
    return $out
}

# The OpenSTA script's Liberty, input transition and load.
proc sta_values {file} {
    set t [text_of $file]
    foreach {k re} {lib {^read_liberty\s+(\S+)} slew {^set_input_transition\s+(\S+)\s+\[get_ports in\]} load {^set_load\s+(\S+)\s+\[get_ports out\]}} {
        if {![regexp -line $re $t -> v]} {spec_fail "[file tail $file]: no $k"}
        dict set out $k $v
    }
    return $out
}

# A script value (in SI) against the deck's: they agree within the
# roundings both carry (the deck's tol, half6 of the script's number in
# its unit), nothing more.
proc agree {v unit deck tol} {
    if {![string is double -strict $v] || ![string is double -strict $deck]} {return 0}
    expr {abs($v * $unit - $deck) <= $tol + [half6 $v] * $unit}
}

# The script against the deck: the input transition, in the Liberty's
# time unit, is each ramp's slew between that Liberty's slew thresholds
# (derated); the load, in its capacitive unit, each pad load.
proc sdc_problems {script deck tag} {
    set s [sta_values $script]
    set d [deck_stimulus $deck]
    set hd [lib_header [dict get $s lib]]
    set tu [unit_of $hd time_unit]; set cu [cap_unit_of [dict get $s lib]]
    set out {}
    foreach e {rise fall} {
        foreach k [list slew_lower_threshold_pct_$e slew_upper_threshold_pct_$e slew_derate_from_library] {
            lassign [pick $hd attrs $k] st v
            if {$st ne "ok" || ![string is double -strict $v]} {return [list "$tag: $k $st"]}
            set th($k) $v
        }
        set f [expr {($th(slew_upper_threshold_pct_$e) - $th(slew_lower_threshold_pct_$e)) / 100.0 / $th(slew_derate_from_library)}]
        lassign [dict get $d $e] ramp tol
        set slew [expr {$ramp * $f}]
        if {![agree [dict get $s slew] $tu $slew [expr {$tol * $f}]]} {lappend out "$tag: set_input_transition [dict get $s slew] x $tu s, the deck's $e slew $slew s"}
    }
    foreach c [dict get $d loads] {
        if {![agree [dict get $s load] $cu {*}$c]} {lappend out "$tag: set_load [dict get $s load] x $cu F, the deck's load [lindex $c 0] F"}
    }
    return $out
}

foreach kit {sky130A ihp-sg13g2} {
    test spec-6.1.$kit "$kit: the path's OpenSTA scripts set the deck's input transition and load, in the units of the Liberty each reads (pF and fF)" -constraints {pdk ngspice sta} -body {
        set p [probed $kit]
        set corner [lindex [corners_of $kit] 0]
        set path [[dict get $p ns]::path]
        set drivers [list [dict get $p tb]]
        set j [ircap::timing::path_job [dict create netlist plain drive [dict get $p drive]] $path $drivers $corner]
        set est [[dict get $p ns]::liberty]
        set ff [file join $::tmp [file rootname [file tail $est]]_ff.lib]
        write_liberty $ff -from [read_liberty $est] -capacitive_load_unit ff
        set out {}
        set n 0
        foreach lib [list $est $ff] tag {pf ff} {
            set dir [file join $::tmp sta_${kit}_$tag]
            file delete -force $dir
            ircap::timing::path_sta $lib $path $drivers "" "" $dir
            foreach s [glob -nocomplain -directory $dir *.tcl] {
                incr n
                lappend out {*}[sdc_problems $s [dict get $j text] "$tag [file tail $s]"]
                set v [sta_values $s]
                puts "spec2: $kit [file tail $s] ($tag): set_input_transition [dict get $v slew], set_load [dict get $v load]; deck [deck_stimulus [dict get $j text]]"
            }
        }
        list $n $out
    } -result {4 {}}
}

test spec-6.2 {no OpenSTA script of templates/ sets a clock, so no clock is left unchecked} -body {
    set out {}
    set n 0
    foreach t [glob -directory [file join $::repo templates] *sta*.tcl] {
        incr n
        foreach {- c} [regexp -all -inline -line {^\s*(create_clock|create_generated_clock|set_input_delay|set_output_delay)\M} [ircap::read_file $t]] {
            lappend out "[file tail $t]: $c"
        }
    }
    list [expr {$n > 0}] $out
} -result {1 {}}

# ---------------------------------------------------------------- (7) the checks fail on a planted fault

# A header ircap wrote for each corner (kit_header: sky130 hd's cells) and
# the kit's Liberty of each corner.
proc base {corner} {
    if {![info exists ::base($corner)]} {set ::base($corner) [kit_header sky130A "" $corner]}
    return $::base($corner)
}

# A copy of a file with one deliberate test fault: its first line says
# so and what it plants; the substitution must take.
proc plant {file re sub what} {
    set t [ircap::read_file $file]
    if {![regsub -line $re $t $sub t]} {spec_fail "could not plant $what"}
    set f [file join $::tmp planted_[incr ::planted].lib]
    ircap::write_atomic $f "/* DELIBERATE TEST FAULT: $what */\n$t"
    return $f
}

# A check over the three corners, the copy in place of one corner's
# written file: the problems.
proc with_copy {check corner copy} {
    set out {}
    foreach c [corners_of sky130A] {
        set f [expr {$c eq $corner ? $copy : [base $c]}]
        lappend out {*}[$check [lib_header $f] [lib_header [kit_lib sky130A $c]] $c]
    }
    return $out
}

test spec-7.0 {the three unplanted headers pass every check the proofs use} -constraints pdk -body {
    lmap check {oc_problems nom_problems vmap_problems threshold_problems limit_problems} {
        with_copy $check tt [base tt]
    }
} -result {{} {} {} {} {}}

foreach {n check corner re sub what} {
    1 nom_problems tt {^(\s*nom_temperature :) \S+;} {\1 26.0;} "tt nom_temperature 26"
    2 oc_problems ss {^(\s*voltage :) \S+;} {\1 1.7;} "ss operating_conditions voltage 1.7"
    3 oc_problems ff {^(\s*temperature :) \S+;} {\1 -39.0;} "ff operating_conditions temperature -39"
    4 oc_problems tt {^(\s*operating_conditions \()"tt_025C_1v80"} {\1"tt_025C_1v81"} "tt operating_conditions named tt_025C_1v81"
    5 vmap_problems ff {^(\s*voltage_map\("VPWR",) \S+\);} {\1 1.9);} "ff voltage_map VPWR 1.9"
    6 threshold_problems tt {^(\s*slew_upper_threshold_pct_fall :) \S+;} {\1 70.0;} "tt slew_upper_threshold_pct_fall 70"
    7 limit_problems ss {^(\s*default_max_transition :) \S+;} {\1 1.6;} "ss default_max_transition 1.6"
} {
    test spec-7.$n "a planted fault ($what) is the one problem, named" -constraints pdk -body {
        set p [with_copy $check $corner [plant [base $corner] $re $sub $what]]
        list [llength $p] [string match "$corner *" [lindex $p 0]]
    } -result {1 1}
}

# Removed or garbled, in the tt copy: re (an advanced regexp, matched
# across lines: every match is replaced) by sub.
foreach {n check re sub what want} {
    1 oc_problems {\n\s*operating_conditions \("tt_025C_1v80"\) \{[^{}]*\}} "" "no operating_conditions group" "tt operating_conditions: written (), kit (tt_025C_1v80)"
    2 nom_problems {\n\s*nom_voltage : [^;\n]*;} "" "no nom_voltage" "tt nom_voltage: missing"
    3 vmap_problems {\n\s*voltage_map\([^;\n]*\);} "" "no voltage_map" "tt voltage_map: none written*"
    4 threshold_problems {\n\s*input_threshold_pct_rise : [^;\n]*;} "" "no input_threshold_pct_rise" "tt input_threshold_pct_rise: missing"
    5 nom_problems {(\n\s*nom_voltage :) [^;\n]*;} {\1 abc;} "nom_voltage garbled" "tt nom_voltage: written 'abc' is not a number"
    6 nom_problems {(\n\s*nom_voltage : [^;\n]*;)} {\1\1} "nom_voltage written twice" "tt nom_voltage: written 2 times"
} {
    test spec-7.1$n "removed or garbled: $what is a problem" -constraints pdk -body {
        set t [ircap::read_file [base tt]]
        if {![regsub -all $re $t $sub t]} {spec_fail "could not plant $what"}
        set f [file join $::tmp removed_$n.lib]
        ircap::write_atomic $f "/* DELIBERATE TEST FAULT: $what */\n$t"
        set p [with_copy $check tt $f]
        list [llength $p] [string match $want [lindex $p 0]]
    } -result {1 1}
}

test spec-7.20 {a missing or empty written file is an error, not an empty reading} -body {
    set e [file join $::tmp empty.lib]
    ircap::write_atomic $e ""
    list [catch {lib_header [file join $::tmp no_such.lib]} m1] $m1 [catch {lib_header $e} m2] [string match "*is empty" $m2]
} -result [list 1 "spec: no file '[file join $::tmp no_such.lib]'" 1 1]

test spec-7.21 {a kit model file with no section of the corner, or two, is an error} -constraints pdk -body {
    set m [lindex [dict get [ircap::kit::corner_info sky130A ss] models] 0]
    set t [ircap::read_file $m]
    set a [file join $::tmp model_no_ss.lib]; set b [file join $::tmp model_two_ss.lib]
    regsub -line {^\* Slow-Slow corner \(ss\)$} $t {* (deliberate test fault: the ss comment removed)} ta
    regsub -line {^\* Fast-Fast corner \(ff\)$} $t {* Slow-Slow corner (ff)} tb
    ircap::write_atomic $a "* DELIBERATE TEST FAULT: the comment naming the ss section removed\n$ta"
    ircap::write_atomic $b "* DELIBERATE TEST FAULT: the ff section's comment names it slow\n$tb"
    list [kit_section $m slow] [catch {kit_section $a slow} e1] $e1 [catch {kit_section $b slow} e2] $e2
} -result {ss 1 {spec: model_no_ss.lib: 0 sections named slow ()} 1 {spec: model_two_ss.lib: 2 sections named slow (ff, ss)}}

# The tolerances, just inside and just past: a header value within 1e-9
# of the kit's agrees (ten significant digits), beyond it not, above and
# below; a script value within 1e-5 of the deck's (two %.6g roundings).
test spec-7.30 {nom_voltage 0.95e-9 above and below the kit's agrees, 1.05e-9 above or below does not} -constraints pdk -body {
    set kv [lindex [dict get [lib_header [kit_lib sky130A tt]] attrs nom_voltage] 0]
    lmap e {0.95e-9 -0.95e-9 1.05e-9 -1.05e-9} {
        set f [plant [base tt] {^(\s*nom_voltage :) \S+;} "\\1 [format %.15g [expr {$kv * (1 + $e)}]];" "tt nom_voltage $e off"]
        llength [with_copy nom_problems tt $f]
    }
} -result {0 0 1 1}

test spec-7.31 {a script value 0.95 of the roundings off the deck's agrees, 1.05 off (above or below) does not} -body {
    # a deck ramp of 8.33333e-10 s between times 4.31e-8 and 4.39333e-8 s,
    # the script's value 0.5 (ns): the bound is the three roundings
    set d [deck_stimulus "Vin in 0 PWL(0 0 1e-10 0 9.33333e-10 1.8 4.31e-08 1.8 4.39333e-08 0)\nCx1 x1_z 0 1e-12"]
    lassign [dict get $d fall] ramp tol
    set b [expr {$tol + [half6 0.5] * 1e-9}]
    lmap k {0.95 -0.95 1.05 -1.05} {agree [expr {($ramp + $k * $b) / 1e-9}] 1e-9 $ramp $tol}
} -result {1 1 0 0}

test spec-7.32 {the script check names a set_load or set_input_transition planted off the deck's} -constraints {pdk ngspice sta} -body {
    set p [probed sky130A]
    set path [[dict get $p ns]::path]
    set j [ircap::timing::path_job [dict create netlist plain drive [dict get $p drive]] $path [list [dict get $p tb]] tt]
    set s [lindex [glob -directory [file join $::tmp sta_sky130A_pf] *_spef.tcl] 0]
    set t [ircap::read_file $s]
    set out {}
    foreach {re what} {{^(set_load) (\S+)} "set_load x 1.1" {^(set_input_transition) (\S+)} "set_input_transition x 1.1"} {
        regexp -line $re $t -> - v
        regsub -line $re $t "\\1 [expr {1.1 * $v}]" t2
        set f [file join $::tmp planted_sta_[incr ::planted].tcl]
        ircap::write_atomic $f "# DELIBERATE TEST FAULT: $what\n$t2"
        set pr [sdc_problems $f [dict get $j text] x]
        lappend out [llength $pr] [string match "x: [lindex $what 0] *" [lindex $pr 0]]
    }
    set out
} -result {1 1 2 1}

test spec-7.33 {a script with no set_load, or a deck with no input ramp or no pad load, is an error, not a pass} -body {
    set f [file join $::tmp no_load.tcl]
    ircap::write_atomic $f "# DELIBERATE TEST FAULT: set_load removed\nread_liberty x.lib\nset_input_transition 0.5 \[get_ports in\]\n"
    set deck "Vin in 0 PWL(0 0 1e-10 0 9e-10 1.8 4e-08 1.8 4.1e-08 0)\nCx1 x1_z 0 1e-12"
    list [catch {sta_values $f} e1] $e1 \
        [catch {deck_stimulus [regsub {Vin[^\n]*\n} $deck ""]} e2] $e2 \
        [catch {deck_stimulus [regsub {\nC.*$} $deck ""]} e3] $e3 \
        [catch {deck_stimulus [regsub {4.1e-08 0} $deck "x 0"]} e4] $e4
} -result {1 {spec: no_load.tcl: no load} 1 {spec: the path deck has no Vin PWL} 1 {spec: the path deck has no pad load} 1 {spec: Vin PWL '0 0 1e-10 0 9e-10 1.8 4e-08 1.8 x 0' is not two ramps}}

cleanupTests
