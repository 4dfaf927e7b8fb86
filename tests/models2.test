# models2.test -- model sets (issue 38): a kit's model set chosen by name
# (set_kit -model_set, kit.tcl), and the subset of sky130A's binned set
# (models.tcl, models_bins.tcl): the .param statements a subset keeps,
# instance sizes passed through wrapper subckts to the binned cards they
# select, and the error for a size no card covers; each written Liberty
# names its set.
#
# The made-up libraries of sections 3 and 4 are written into this file's
# scratch folder by the test (their first line says so); the faulted
# copies of sections 2 and 5 say in their first lines that they are
# deliberate test faults and what they plant.  No kit or checkout file is
# changed.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch models2]
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
set ::env(IRCAP_QUIET) 1
set_kit sky130A -models subset -model_set combined
set ::hd_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
testConstraint pdk [file exists $::hd_spice]

proc err_of {script} {
    if {[catch {uplevel 1 $script} m]} {return $m}
    return "no error: $m"
}
proc note {msg} {puts "  note: $msg"}

# ---------------------------------------------------------------- 1: the set by name

test models2-1.1 {a made-up model set name is refused naming the kit and its sets; the set in force is left as it was} -body {
    set_kit sky130A -model_set binned
    set a [err_of {set_kit sky130A -model_set nokit_set}]
    set after [ircap::kit::model_set sky130A]
    set b [err_of {set_kit ihp-sg13g2 -model_set binned}]
    set_kit sky130A -model_set combined
    list $a $after $b [ircap::kit::model_set sky130A]
} -result [list {set_kit: kit 'sky130A' has no model set 'nokit_set' (its model sets: combined, binned)} binned \
    {set_kit: kit 'ihp-sg13g2' has no model set 'binned' (its model sets: default)} combined]

test models2-1.2 {the set in force names its library, is in the corner info and in the deck's model lines; combined is the default and stays set when set_kit names no set} -constraints pdk -body {
    set out {}
    foreach s {combined binned} {
        set_kit sky130A -model_set $s
        # shipped::define sets the kit with no options: the set stays
        ircap::shipped::define sky130_fd_sc_hd__inv_1
        set info [ircap::kit::corner_info sky130A tt]
        lappend out [ircap::kit::model_set] [ircap::kit::model_set_file sky130A] [dict get $info model_set] \
            [string map [list $::env(PDK_ROOT)/ ""] [dict get $info models]] [file tail [file dirname [dict get $info spiceinit]]] \
            [string match "* model set $s of kit sky130A *" [ircap::kit::model_lines $info]]
    }
    set_kit sky130A -model_set combined
    set_kit ihp-sg13g2
    lappend out [ircap::kit::model_set] [ircap::kit::model_set_file ihp-sg13g2]
    set_kit sky130A
    set out
} -result {combined sky130A/libs.tech/combined/sky130.lib.spice combined sky130A/libs.tech/combined/sky130.lib.spice combined 1 binned sky130A/libs.tech/ngspice/sky130.lib.spice binned sky130A/libs.tech/ngspice/sky130.lib.spice ngspice 1 default ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}

test models2-1.3 {both sets' libraries hold every section ircap's corners name (tt, ss, ff)} -constraints pdk -body {
    set out {}
    foreach s {combined binned} {
        set_kit sky130A -model_set $s
        foreach corner [ircap::kit::corners sky130A] {
            set info [ircap::kit::corner_info sky130A $corner]
            lappend out $s $corner [expr {[llength [ircap::models::section_lines [lindex [dict get $info models] 0] [dict get $info section]]] > 0}]
        }
    }
    set_kit sky130A -model_set combined
    set out
} -result {combined tt 1 combined ss 1 combined ff 1 binned tt 1 binned ss 1 binned ff 1}

# The lines of a cell's subckt in the kit's hd netlist.
proc cell_body {cell} {
    set out {}
    foreach line [split [ircap::read_file $::hd_spice] \n] {
        if {![llength $out] && ![string match ".subckt $cell *" $line]} continue
        lappend out $line
        if {[string match .ends* $line]} break
    }
    if {![llength $out]} {error "no subckt $cell in $::hd_spice"}
    return $out
}
# The subset file a deck of a cell's plain netlist gets under a set.
proc subset_of {set cell {corner tt}} {
    set_kit sky130A -model_set $set
    set info [ircap::kit::corner_info sky130A $corner]
    set net [file join $::tmp $cell.spice]
    set body [cell_body $cell]
    ircap::write_atomic $net "* $cell, copied from the kit's netlist by tests/models2.test\n[join $body \n]\n"
    set deck "* $cell\n[ircap::kit::model_lines $info]\n.include \"$net\"\nX1 [lrange [lindex $body 0] 2 end] $cell\n.end\n"
    set text [ircap::models::subset_deck $deck $::tmp $info]
    set_kit sky130A -model_set combined
    if {![regexp {\.include "([^"]+)"} $text -> f]} {error "no subset in the deck: $text"}
    return $f
}

test models2-1.4 {two sets never share a model index or a subset file: each is named by its set} -constraints pdk -body {
    set c [subset_of combined sky130_fd_sc_hd__mux2i_1]
    set b [subset_of binned sky130_fd_sc_hd__mux2i_1]
    set ix [lmap f [glob -directory [ircap::build_dir models] *.index] {lindex [split [file tail $f] -] 0}]
    list [lindex [split [file tail $c] -] 0] [lindex [split [file tail $b] -] 0] [expr {"combined" in $ix && "binned" in $ix}] \
        [string match "*(model set binned)*" [ircap::read_file $b]] [string match "*ngspice/sky130.lib.spice*" [ircap::read_file $b]]
} -result {combined binned 1 1 1}

# ---------------------------------------------------------------- 2: a set's section missing

# A PDK_ROOT in the scratch folder: the kit's own files through symbolic
# links, but for the binned set's library, a copy with section tt removed.
proc fault_root {} {
    set root [file join $::tmp pdk]
    file delete -force $root
    set real $::env(PDK_ROOT)
    set tech [file join $root sky130A libs.tech]
    file mkdir [file join $tech ngspice]
    file link -symbolic [file join $root sky130A libs.ref] [file join $real sky130A libs.ref]
    foreach d [glob -directory [file join $real sky130A libs.tech] *] {
        if {[file tail $d] ne "ngspice"} {file link -symbolic [file join $tech [file tail $d]] $d}
    }
    foreach d [glob -directory [file join $real sky130A libs.tech ngspice] *] {
        if {[file tail $d] ne "sky130.lib.spice"} {file link -symbolic [file join $tech ngspice [file tail $d]] $d}
    }
    set text [ircap::read_file [file join $real sky130A libs.tech ngspice sky130.lib.spice]]
    set cut [regsub -line -- {^\.lib tt\s*$(.|\n)*?^\.endl tt\s*$} $text "* (section tt removed)" text]
    if {$cut != 1} {error "section tt not found once in the binned library"}
    ircap::write_atomic [file join $tech ngspice sky130.lib.spice] \
        "* DELIBERATE TEST FAULT (tests/models2.test): sky130A's binned library with its section tt\n* (.lib tt ... .endl tt) removed; every other line as the kit ships it\n$text"
    return $root
}

test models2-2.1 {the binned set's library without section tt: the subset and the whole section are each an error naming the file and the section} -constraints {pdk ngspice} -body {
    ircap::shipped::define sky130_fd_sc_hd__mux2i_1
    set root [fault_root]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set out {}
    try {
        set_kit sky130A -model_set binned
        foreach mode {subset full} {
            set_kit sky130A -models $mode
            set j [ircap::tran::plan sky130_fd_sc_hd__mux2i_1 tt plain [dict create -method tran \
                -slew_index [ircap::tran::default_slew_index] -load_index [ircap::tran::default_load_index] \
                -states chosen -when "" -output switching -bias low -pins S]]
            set r [lindex [ircap::ngspice::run_all [list $j] -jobs 1] 0]
            lappend out $mode [dict get $r status] \
                [string match "*$root/sky130A/libs.tech/ngspice/sky130.lib.spice: no section '.lib tt'*" [dict get $r message]]
        }
    } finally {
        set ::env(PDK_ROOT) $saved
        set_kit sky130A -models subset -model_set combined
    }
    set out
} -result {subset error 1 full error 1}

# ---------------------------------------------------------------- 3: bins and wrappers

# A made-up binned library: nokit_dev with three bins (W 1-2, 2-3, 3-4 um,
# L 0.15-1 um, scale 1u), reached directly, through nokit_wrap (passes l, w,
# nf) and through nokit_dbl (w = {w*2}, an expression); four .param
# statements, of which bin 1 names nokit_b (which names nokit_a).
proc fake_lib {{tag ""} {extra ""}} {
    set f [file join $::tmp nokit_bins$tag.lib]
    ircap::write_atomic $f [join [list \
        "* a made-up binned library, written by tests/models2.test (no kit's file)" \
        ".lib tt" ".option scale=1.0u" {*}$extra \
        ".param nokit_a = 1" ".param nokit_b = {nokit_a*2}" ".param nokit_unused = 5" \
        ".param nokit_c = 3 nokit_d = {nokit_c+1}" \
        ".subckt nokit_wrap d g s b" ".param l = 1 w = 1 nf = 1" \
        "xnokit_dev d g s b nokit_dev l = {l} w = {w} nf = {nf}" ".ends" \
        ".subckt nokit_dbl d g s b" ".param l = 1 w = 1 nf = 1" \
        "xnokit_dev d g s b nokit_dev l = {l} w = {w*2} nf = {nf}" ".ends" \
        ".subckt nokit_dev d g s b" ".param l = 1 w = 1 nf = 1" \
        "mnokit_dev d g s b nokit_dev__model l = {l} w = {w} nf = {nf}" \
        ".model nokit_dev__model.1 nmos lmin = 1.5e-07 lmax = 1.0e-06 wmin = 1.0e-06 wmax = 2.0e-06" \
        "+ vth0 = {nokit_b}" \
        ".model nokit_dev__model.2 nmos lmin = 1.5e-07 lmax = 1.0e-06 wmin = 2.0e-06 wmax = 3.0e-06 vth0 = 0.4" \
        ".model nokit_dev__model.3 nmos lmin = 1.5e-07 lmax = 1.0e-06 wmin = 3.0e-06 wmax = 4.0e-06 vth0 = 0.4" \
        ".ends" ".endl tt"] \n]\n
    return $f
}
# The subset of a deck of instance lines over the made-up library: {bins
# params} kept (bin numbers of nokit_dev, the .param names), or the error.
proc fake_subset {instances {lib ""}} {
    if {$lib eq ""} {set lib [fake_lib]}
    set deck ".lib \"$lib\" tt\n[join $instances \n]\n.end\n"
    if {[catch {ircap::models::subset_deck $deck $::tmp [dict create models [list $lib] fixes {}]} text]} {return $text}
    regexp {\.include "([^"]+)"} $text -> f
    set t [ircap::read_file $f]
    set bins [lmap {- n} [regexp -all -inline -line {^\.model nokit_dev__model\.([0-9]+) } $t] {set n}]
    set params [lmap {- n} [regexp -all -inline -line {^\.param (nokit_[a-z]+)} $t] {set n}]
    return [list $bins $params]
}

test models2-3.1 {sizes pass through a wrapper to the bins they select: W 2.5 um through nokit_wrap keeps bin 2 only, W 1.5 um direct bin 1 only, both bins 1 and 2; an expression (w*2) keeps every bin} -body {
    list [lindex [fake_subset {{X1 d g s b nokit_wrap w=2.5 l=0.5}}] 0] \
        [lindex [fake_subset {{X1 d g s b nokit_dev w=1.5 l=0.5}}] 0] \
        [lindex [fake_subset {{X1 d g s b nokit_wrap w=2.5 l=0.5} {X2 d g s b nokit_dev w=1.5 l=0.5}}] 0] \
        [lindex [fake_subset {{X1 d g s b nokit_dbl w=1.5 l=0.5}}] 0]
} -result {2 1 {1 2} {1 2 3}}

test models2-3.2 {a size no bin covers, reached through a wrapper, is an error naming the device, W, L and the wrapper} -body {
    fake_subset {{X1 d g s b nokit_wrap w=5 l=0.5}}
} -result {kit: device nokit_dev (reached through nokit_wrap): no model bin covers W = 5 um, L = 0.5 um (nf 1; instance w = 5, l = 0.5 times .option scale 1e-06): ngspice could pick no model for it}

# Each bound of the cards' union, 5 % inside and 5 % outside: widest W
# 4 um (bin 3), narrowest 1 um (bin 1), longest L 1 um, shortest 0.15 um.
foreach {n what w l bin} {
    3 {W 5 % above the widest bin's wmax (4 um)} 4.2 0.5 {}
    4 {W 5 % below the widest bin's wmax}        3.8 0.5 3
    5 {W 5 % below the narrowest bin's wmin (1 um)} 0.95 0.5 {}
    6 {W 5 % above the narrowest bin's wmin}      1.05 0.5 1
    7 {L 5 % above lmax (1 um)}                   1.5 1.05 {}
    8 {L 5 % below lmax}                          1.5 0.95 1
    9 {L 5 % below lmin (0.15 um)}                1.5 0.1425 {}
    10 {L 5 % above lmin}                         1.5 0.1575 1
} {
    if {$bin eq ""} {
        set want [format "kit: device nokit_dev: no model bin covers W = %s um, L = %s um (nf 1; instance w = %s, l = %s times .option scale 1e-06): ngspice could pick no model for it" \
            [format %.4g $w] [format %.4g $l] [format %g $w] [format %g $l]]
        set what "$what: an error naming the device, W and L"
    } else {
        set want [list $bin [expr {$bin == 1 ? {nokit_a nokit_b} : {}}]]
        set what "$what: bin $bin kept, no error"
    }
    test models2-3.$n $what -body [list fake_subset [list "X1 d g s b nokit_dev w=$w l=$l"]] -result $want
}

test models2-3.11 {W is taken as w/nf as well: w 7 um in 2 fingers (3.5 um each) keeps bin 3; w 9 um in 2 fingers (4.5 um) is an error} -body {
    list [fake_subset {{X1 d g s b nokit_dev w=7 l=0.5 nf=2}}] \
        [string match "*device nokit_dev: no model bin covers W = 9 um, L = 0.5 um (nf 2;*" [fake_subset {{X1 d g s b nokit_dev w=9 l=0.5 nf=2}}]]
} -result {{3 {}} 1}

# ---------------------------------------------------------------- 4: the .param statements kept

test models2-4.1 {the .param statements kept are those the kept cards name, closed under their own mentions: bin 1 names nokit_b, which names nokit_a; nokit_unused and nokit_c/nokit_d are left out, and the file says so} -body {
    set lib [fake_lib]
    set deck ".lib \"$lib\" tt\nX1 d g s b nokit_dev w=1.5 l=0.5\n.end\n"
    regexp {\.include "([^"]+)"} [ircap::models::subset_deck $deck $::tmp [dict create models [list $lib] fixes {}]] -> f
    list [fake_subset {{X1 d g s b nokit_dev w=1.5 l=0.5}}] [string match "*2 of the section's 4 .param statements*" [ircap::read_file $f]]
} -result {{1 {nokit_a nokit_b}} 1}

test models2-4.2 {bin 2 names no parameter: none of the four statements is kept} -body {
    fake_subset {{X1 d g s b nokit_dev w=2.5 l=0.5}}
} -result {2 {}}

test models2-4.3 {a name the deck mentions keeps its statement (and the statement's own mentions)} -body {
    fake_subset {{X1 d g s b nokit_dev w=2.5 l=0.5} {R1 d 0 {nokit_d}}}
} -result {2 nokit_c}

test models2-4.4 {a section with an .if among its globals keeps every .param statement} -body {
    fake_subset {{X1 d g s b nokit_dev w=2.5 l=0.5}} [fake_lib _if {".if (1)" ".param nokit_e = 1" ".endif"}]
} -result {2 {nokit_e nokit_a nokit_b nokit_unused nokit_c}}

test models2-4.5 {the whole section written out (subset_deck all, as a library's kit repairs need it) keeps every .param statement} -body {
    set lib [fake_lib]
    set deck ".lib \"$lib\" tt\nX1 d g s b nokit_dev w=2.5 l=0.5\n.end\n"
    regexp {\.include "([^"]+)"} [ircap::models::subset_deck $deck $::tmp [dict create models [list $lib] fixes {}] 1] -> f
    lmap {- n} [regexp -all -inline -line {^\.param (nokit_[a-z]+)} [ircap::read_file $f]] {set n}
} -result {nokit_a nokit_b nokit_unused nokit_c}

# ---------------------------------------------------------------- 5: sky130A's binned set

# The kit netlist's instances of a cell: {device w l} (metres; the hd
# netlist's numbers times the section's scale, 1u, read from the kit's
# library by the test: .option scale=1.0u).
proc instances {cell} {
    set body [join [cell_body $cell] \n]
    set out {}
    foreach {- dev w l} [regexp -all -inline -line {^X\S+ \S+ \S+ \S+ \S+ (\S+) w=(\S+) l=(\S+)} $body] {
        lappend out [list $dev [expr {[ircap::spice_number $w] * 1e-6}] [expr {[ircap::spice_number $l] * 1e-6}]]
    }
    return $out
}
# Does a subset file hold, for each instance, a card that covers its size?
# A wrapper in the subset (a subckt whose body instantiates another with
# l = {l} w = {w}) leads to the device it instantiates.  Returns the
# instances no card covers (none: the subset keeps what each needs).
proc uncovered {f insts} {
    set t [ircap::read_file $f]
    set wraps {}
    set in ""
    foreach line [split $t \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> in]} continue
        if {[string match .ends* $line]} {set in ""; continue}
        if {$in ne "" && [regexp {^x\S+ \S+ \S+ \S+ \S+ (\S+) l = \{l\} w = \{w\}} $line -> b]} {dict set wraps $in $b}
    }
    set cards {}
    foreach {- dev rest} [regexp -all -inline -line {^\.model (\S+)__model\.[0-9]+ \S+\n((?:[*+][^\n]*\n)*?\+ lmin[^\n]*)} $t] {
        regexp {lmin = (\S+) lmax = (\S+) wmin = (\S+) wmax = (\S+)} $rest -> l0 l1 w0 w1
        dict lappend cards $dev [list $l0 $l1 $w0 $w1]
    }
    set miss {}
    foreach i $insts {
        lassign $i dev w l
        if {[dict exists $wraps $dev]} {set dev [dict get $wraps $dev]}
        set ok 0
        if {[dict exists $cards $dev]} {
            foreach c [dict get $cards $dev] {
                lassign $c l0 l1 w0 w1
                if {$l >= $l0 - 1e-12 && $l <= $l1 + 1e-12 && $w >= $w0 - 1e-12 && $w <= $w1 + 1e-12} {set ok 1}
            }
        }
        if {!$ok} {lappend miss $i}
    }
    return [list [llength $insts] $miss]
}

test models2-5.1 {the binned subset of mux2i_1 and sdfxtp_1 holds, for each instance (sdfxtp_1's w=0.36 through special_nfet_01v8), a card that covers its W and L} -constraints pdk -body {
    set out {}
    foreach cell {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__sdfxtp_1} {
        set f [subset_of binned $cell]
        lassign [uncovered $f [instances $cell]] n miss
        lappend out [expr {$n >= 10}] $miss
    }
    set out
} -result {1 {} 1 {}}

test models2-5.2 {sdfxtp_1 pin capacitance, tt, plain, binned set: every row a value, no error; pin D alone as the whole section gives it within 1e-6} -constraints {pdk ngspice} -body {
    ircap::shipped::define sky130_fd_sc_hd__sdfxtp_1
    set_kit sky130A -model_set binned
    try {
        set rows [char_pincap -cells sky130_fd_sc_hd__sdfxtp_1 -netlists plain -corners tt -jobs 2]
        # pin D alone, subset and whole section: the same deck but for its
        # models (a deck of every pin's fixtures steps differently)
        set sub [char_pincap -cells sky130_fd_sc_hd__sdfxtp_1 -pins D -netlists plain -corners tt -jobs 2]
        set_kit sky130A -models full
        set full [char_pincap -cells sky130_fd_sc_hd__sdfxtp_1 -pins D -netlists plain -corners tt -jobs 2]
    } finally {
        set_kit sky130A -models subset -model_set combined
    }
    set bad [lmap r $rows {expr {[dict get $r status] eq "ok" && [dict get $r rise_capacitance] > 0 && [dict get $r fall_capacitance] > 0 ? [continue] : $r}}]
    set worst 0.0
    set n 0
    foreach a $sub b $full {
        foreach k {rise_capacitance fall_capacitance} {
            set d [expr {abs([dict get $a $k] - [dict get $b $k]) / abs([dict get $b $k])}]
            if {$d > $worst} {set worst $d}
            incr n
        }
    }
    note [format "sdfxtp_1 binned: %d rows; pin D subset against the whole section over %d values: largest relative difference %.3g" [llength $rows] $n $worst]
    list [expr {[llength $rows] >= 4}] $bad [lsort -unique [lmap r $rows {dict get $r pin}]] [expr {$n >= 2 && [llength $sub] == [llength $full]}] \
        [lsort -unique [lmap r [concat $sub $full] {dict get $r status}]] [expr {$worst <= 1e-6}]
} -result {1 {} {CLK D SCD SCE} 1 ok 1}

test models2-5.3 {a copy of sdfxtp_1's netlist with w=100u on X2 (a special_nfet_01v8): its job is an error naming nfet_01v8, the wrapper, W and L} -constraints {pdk ngspice} -body {
    ircap::shipped::define sky130_fd_sc_hd__sdfxtp_1
    set_kit sky130A -model_set binned
    try {
        set j [ircap::tran::plan sky130_fd_sc_hd__sdfxtp_1 tt plain [dict create -method tran \
            -slew_index [ircap::tran::default_slew_index] -load_index [ircap::tran::default_load_index] \
            -states chosen -when "" -output switching -bias low -pins D]]
        set net [glob [file join [dict get $j dir] *.spice]]
        set t [ircap::read_file $net]
        set n [regsub -line {^(X2 \S+ \S+ \S+ \S+ sky130_fd_pr__special_nfet_01v8) w=\S+} $t {\1 w=100u} t]
        ircap::write_atomic $net "* DELIBERATE TEST FAULT (tests/models2.test): X2 (sky130_fd_pr__special_nfet_01v8) given w=100u, a width no bin of nfet_01v8 covers\n$t"
        set r [lindex [ircap::ngspice::run_all [list $j] -jobs 1] 0]
    } finally {
        set_kit sky130A -model_set combined
    }
    list $n [dict get $r status] [string match "*device sky130_fd_pr__nfet_01v8 (reached through sky130_fd_pr__special_nfet_01v8): no model bin covers W = 0.0001 um, L = 0.15 um (nf 1; instance w = 0.0001, l = 0.15 times .option scale 1e-06)*" [dict get $r message]]
} -result {1 error 1}

# ---------------------------------------------------------------- 6: Liberty

test models2-6.1 {a Liberty written under each set names it in its first line and reads back; one of cells ircap never defined names none} -constraints pdk -body {
    ircap::shipped::define sky130_fd_sc_hd__mux2i_1
    set h [read_liberty [kitlib tt_025C_1v80]]
    set out {}
    foreach s {combined binned} {
        set_kit sky130A -model_set $s
        set f [file join $::tmp written_$s.lib]
        write_liberty $f -from $h -cells sky130_fd_sc_hd__mux2i_1
        set first [lindex [split [ircap::read_file $f] \n] 0]
        set back [read_liberty $f]
        lappend out $first [expr {"sky130_fd_sc_hd__mux2i_1" in [ircap::liberty::cells $back]}]
    }
    set_kit sky130A -model_set combined
    set f [file join $::tmp written_undefined.lib]
    write_liberty $f -from $h -cells sky130_fd_sc_hd__o21ai_0
    lappend out [string match "library (*" [lindex [split [ircap::read_file $f] \n] 0]]
} -result [list {/* ircap model set: combined (sky130A/libs.tech/combined/sky130.lib.spice) */} 1 \
    {/* ircap model set: binned (sky130A/libs.tech/ngspice/sky130.lib.spice) */} 1 1]

if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
cleanupTests
