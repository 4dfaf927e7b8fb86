# kit.tcl -- process kits and corners.
#
# A kit names, relative to $PDK_ROOT, where its models, cell netlists,
# layouts and reference Liberty files lie; nothing is copied into the repo.
# Layouts are Magic views (magdir) or, where the kit ships none, its GDS
# (gds), which Magic reads with the kit's tech (magicrc) before extracting.
# postlayout {device-regexp parameters}: what an extracted netlist's
# devices take; SG13G2's MOS models have pre_layout=1 by default, whose
# overlap length holds the fringe an extraction adds itself (lov is 9 nm
# shorter with pre_layout=0), so an extraction without it counts that twice.
# A corner names the model section and the kit Liberty it is compared with;
# its supply and temperature are read from that Liberty's operating
# conditions, so a corner and its reference can never disagree.
#
# A kit may ship more than one model set (model_sets, set_kit -model_set):
# each names its model library files and ngspice init file (models,
# spiceinit), with the same corner sections.  sky130A has two: combined,
# the continuous models ircap has always used, and binned, the original
# s8 models (ngspice/sky130.lib.spice: many .model NAME.N bins, each with
# its lmin/lmax/wmin/wmax).  The first set listed is the kit's default;
# the set in force is named in every corner info (model_set), deck and
# model cache file, and in the Liberty ircap writes (liberty_write.tcl).
#
# A kit may ship more than one cell library (libraries): each overrides
# the kit's keys it names (libdir, netlist, gds, models, power, ground,
# corners).  SG13G2's I/O pads (sg13g2_io) have two supply domains (core
# vdd 1.2 V, pad iovdd 3.3 V, from the Liberty's voltage_map), thick-oxide
# devices, ESD diodes and poly resistors: four model files, each with its
# own section name per corner (sections, in the order of models), and two
# repairs of the kit's files (fixes, kitfix.tcl) without which ngspice
# cannot run these netlists.

namespace eval ircap::kit {
    variable kits {
        sky130A {
            model_sets {
                combined {models {sky130A/libs.tech/combined/sky130.lib.spice}
                          spiceinit sky130A/libs.tech/combined/spinit}
                binned   {models {sky130A/libs.tech/ngspice/sky130.lib.spice}
                          spiceinit sky130A/libs.tech/ngspice/spinit}
            }
            sourcepath  {}
            env         {}
            library     sky130_fd_sc_hd
            libdir      sky130A/libs.ref/sky130_fd_sc_hd/lib
            netlist     sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            magdir      sky130A/libs.ref/sky130_fd_sc_hd/mag
            gds         {}
            postlayout  {}
            magicrc     sky130A/libs.tech/magic/sky130A.magicrc
            netgen      sky130A/libs.tech/netgen/sky130A_setup.tcl
            power       {VPWR VPB KAPWR}
            ground      {VGND VNB}
            disable_gates {convention current}
            corners {
                tt {section tt liberty sky130_fd_sc_hd__tt_025C_1v80.lib}
                ss {section ss liberty sky130_fd_sc_hd__ss_100C_1v60.lib}
                ff {section ff liberty sky130_fd_sc_hd__ff_n40C_1v95.lib}
            }
        }
        ihp-sg13g2 {
            model_sets {
                default {models {ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
                         spiceinit ihp-sg13g2/libs.tech/ngspice/.spiceinit}
            }
            sourcepath  {ihp-sg13g2/libs.tech/ngspice/models}
            env         {PDK ihp-sg13g2}
            library     sg13g2_stdcell
            libdir      ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
            netlist     ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
            magdir      {}
            gds         ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
            magicrc     ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
            netgen      ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
            postlayout  {{sg13_(lv|hv)_[np]mos} pre_layout=0}
            power       {VDD}
            ground      {VSS}
            corners {
                tt {section mos_tt liberty sg13g2_stdcell_typ_1p20V_25C.lib}
                ss {section mos_ss liberty sg13g2_stdcell_slow_1p08V_125C.lib}
                ff {section mos_ff liberty sg13g2_stdcell_fast_1p32V_m40C.lib}
            }
            libraries {
                sg13g2_io {
                    models  {ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
                             ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib
                             ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib
                             ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib}
                    libdir  ihp-sg13g2/libs.ref/sg13g2_io/lib
                    netlist ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
                    gds     ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds
                    power   {vdd iovdd}
                    ground  {vss iovss}
                    fixes   {global_sub diode_breakdown floating_nodes}
                    gds_batch 1
                    extract_opts {{ext2spice short resistor}}
                    pull_factors {30 300}
                    probe {100e-12 {1e-12 4e-12} 10e-12}
                    disable_gates {0 ngate 1 pgate}
                    corners {
                        tt {sections {mos_tt mos_tt dio_tt res_typ} liberty sg13g2_io_typ_1p2V_3p3V_25C.lib}
                        ss {sections {mos_ss mos_ss dio_ss res_wcs} liberty sg13g2_io_slow_1p08V_3p0V_125C.lib}
                        ff {sections {mos_ff mos_ff dio_ff res_bcs} liberty sg13g2_io_fast_1p32V_3p6V_m40C.lib}
                    }
                }
            }
        }
    }
    variable current_kit sky130A
    variable model_set {}       ;# kit -> the model set set_kit -model_set chose
    variable model_override {}  ;# kit -> model files given by set_kit -models
    # subset: a deck loads only the devices it uses (models.tcl);
    # full: the whole corner section, for comparison (set_kit -models full,
    # or IRCAP_MODELS=full for a whole script or test run)
    variable model_mode [expr {[info exists ::env(IRCAP_MODELS)] && $::env(IRCAP_MODELS) eq "full" ? "full" : "subset"}]
    variable current_corner tt
    # the repairs of a library's kit files (kitfix.tcl): on (every repair
    # the library names) unless set_kit -fixes off, which lets a run show
    # what the kit does as shipped, or a list of the repairs to make
    variable fixes on
}

proc ircap::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ircap::fail kit "PDK_ROOT is not set: it must name the folder that holds sky130A and ihp-sg13g2"
    }
    return $::env(PDK_ROOT)
}

proc ircap::kit::names {} {variable kits; return [dict keys $kits]}

proc ircap::kit::get {kit {key ""} {library ""}} {
    variable kits
    if {![dict exists $kits $kit]} {
        ircap::fail set_kit "unknown kit '$kit', expected one of: [join [dict keys $kits] {, }]"
    }
    set d [dict get $kits $kit]
    # the model set in force gives the kit's models and init file; a cell
    # library with its own models (SG13G2's I/O pads) overrides them below
    set d [dict merge $d [dict get $d model_sets [model_set $kit]]]
    if {$library ne "" && $library ne [dict get $d library]} {
        if {![dict exists $d libraries $library]} {
            ircap::fail kit "kit '$kit' has no cell library '$library' (libraries: [join [libraries $kit] {, }])"
        }
        set d [dict merge $d [dict get $d libraries $library] [dict create library $library]]
    }
    if {$key eq ""} {return $d}
    if {![dict exists $d $key]} {return ""}
    return [dict get $d $key]
}

# The model set in force for a kit (the current kit by default): the one
# set_kit -model_set chose, else the kit's first.
proc ircap::kit::model_set {{kit ""}} {
    variable kits
    variable model_set
    if {$kit eq ""} {set kit [current]}
    if {[dict exists $model_set $kit]} {return [dict get $model_set $kit]}
    if {![dict exists $kits $kit]} {get $kit}
    return [lindex [dict keys [dict get $kits $kit model_sets]] 0]
}

# A kit's model sets, its default first.
proc ircap::kit::model_sets {kit} {
    get $kit
    variable kits
    return [dict keys [dict get $kits $kit model_sets]]
}

# The model library file(s) of the set in force, relative to $PDK_ROOT
# (one file for sky130A; the I/O library of SG13G2 has four).
proc ircap::kit::model_set_file {kit {library ""}} {
    return [get $kit models $library]
}

# What a written file says of the models behind its values: the set's
# name and its library files, relative to $PDK_ROOT; files given by
# set_kit -models in its place are named as given.
proc ircap::kit::model_set_text {kit {library ""}} {
    variable model_override
    set name [model_set $kit]
    if {[dict exists $model_override $kit]} {
        return "$name replaced by set_kit -models ([join [dict get $model_override $kit] {, }])"
    }
    return "$name ([join [model_set_file $kit $library] {, }])"
}

# A kit's cell libraries: its standard one first.
proc ircap::kit::libraries {kit} {
    set d [get $kit]
    set out [list [dict get $d library]]
    if {[dict exists $d libraries]} {lappend out {*}[dict keys [dict get $d libraries]]}
    return $out
}

# The library of a kit whose Liberty at a corner holds a cell ("" if none).
proc ircap::kit::library_of {kit corner cell} {
    foreach lib [libraries $kit] {
        set f [liberty_file $kit $corner $lib]
        if {[ircap::liberty::has_cell [ircap::liberty::open $f] $cell]} {return $lib}
    }
    return ""
}

# The library of a kit whose Liberty folder holds a file ("" if none: a
# Liberty of the user's, as the project's own I/O cells have).
proc ircap::kit::library_of_file {kit file} {
    set dir [file normalize [file dirname $file]]
    foreach lib [libraries $kit] {
        if {$dir eq [file normalize [file join [pdk_root] [get $kit libdir $lib]]]} {return $lib}
    }
    return ""
}

# A kit path, absolute under $PDK_ROOT; checked to exist.
proc ircap::kit::path {kit key {library ""}} {
    set rel [get $kit $key $library]
    if {$rel eq ""} {ircap::fail kit "kit '$kit' has no $key"}
    set p [file join [pdk_root] $rel]
    if {![file exists $p]} {
        ircap::fail kit "kit '$kit': $key '$p' does not exist (is PDK_ROOT right?)"
    }
    return $p
}

proc ircap::kit::corners {kit} {return [dict keys [get $kit corners]]}

proc ircap::kit::check_corner {kit corner {library ""}} {
    set cs [get $kit corners $library]
    if {![dict exists $cs $corner]} {
        ircap::fail set_corner "unknown corner '$corner' of kit '$kit', expected one of: [join [dict keys $cs] {, }]"
    }
    return [dict get $cs $corner]
}

# The kit's reference Liberty for a corner (path).
proc ircap::kit::liberty_file {kit corner {library ""}} {
    set c [check_corner $kit $corner $library]
    set p [file join [path $kit libdir $library] [dict get $c liberty]]
    if {![file exists $p]} {ircap::fail kit "kit '$kit' corner '$corner': no Liberty '$p'"}
    return $p
}

# Read (once) a reference Liberty; returns its handle.
proc ircap::kit::liberty {kit corner {library ""}} {
    return [ircap::liberty::open [liberty_file $kit $corner $library]]
}

# Everything a deck needs to know of a corner:
#   kit library corner section sections models model_mode model_set vdd
#   temp liberty env spiceinit power ground domains fixes
# model_set names the set in force, so that two sets' decks and model
# cache files differ (model_lines, models.tcl).
# vdd is the library's operating voltage; domains maps each voltage_map
# name of the library to its volts (just vdd where it has none); sections
# holds one section a model file.
proc ircap::kit::corner_info {kit corner {library ""}} {
    set c [check_corner $kit $corner $library]
    set lib [liberty $kit $corner $library]
    set op [ircap::liberty::operating_point $lib]
    variable model_override
    if {[dict exists $model_override $kit]} {
        set models [dict get $model_override $kit]
    } else {
        set models [lmap m [get $kit models $library] {file join [pdk_root] $m}]
    }
    foreach m $models {
        if {![file exists $m]} {ircap::fail kit "kit '$kit': model file '$m' does not exist"}
    }
    if {[dict exists $c sections]} {
        set sections [dict get $c sections]
        if {[llength $sections] != [llength $models]} {
            ircap::fail kit "kit '$kit' library '$library' corner '$corner': [llength $sections] sections for [llength $models] model files"
        }
        set section [lindex $sections 0]
    } else {
        set section [dict get $c section]
        set sections [lrepeat [llength $models] $section]
    }
    set vdd [expr {double([dict get $op voltage])}]
    # a library whose non-zero domains all sit at vdd (sky130 hd's VPWR,
    # KAPWR, LOWLVPWR) has one domain: its decks keep the one supply
    set domains [ircap::liberty::voltage_map $lib]
    set levels [lsort -unique -real [lmap v [dict values $domains] {expr {$v == 0 ? [continue] : $v}}]]
    if {[llength $levels] < 2} {set domains [dict create vdd $vdd]}
    variable model_mode
    return [dict create kit $kit library [get $kit library $library] corner $corner section $section \
        sections $sections models $models model_mode $model_mode model_set [model_set $kit] \
        sourcepath [lmap d [get $kit sourcepath] {file join [pdk_root] $d}] vdd $vdd \
        temp [expr {double([dict get $op temperature])}] \
        liberty [liberty_file $kit $corner $library] env [get $kit env] \
        spiceinit [path $kit spiceinit] power [get $kit power $library] ground [get $kit ground $library] \
        domains $domains fixes [fixes_of $kit $library]]
}

# The repairs a library's decks get (set_kit -fixes).
proc ircap::kit::fixes_of {kit library} {
    variable fixes
    set all [get $kit fixes $library]
    switch -- $fixes {
        on {return $all}
        off {return {}}
    }
    return [lmap f $all {expr {$f in $fixes ? $f : [continue]}}]
}

# The node a supply domain's pins are tied to in a deck: 0 for a 0 V
# domain, vdd for the library's operating voltage domain named vdd, else
# the domain's own name (lower case: ngspice folds case).
proc ircap::kit::domain_node {info name} {
    set v [dict get $info domains $name]
    if {$v == 0} {return 0}
    return [string tolower $name]
}

# The volts of a deck node that domain_node gave (vdd, 0, iovdd ...).
proc ircap::kit::node_volts {info node} {
    if {$node eq "0"} {return 0.0}
    if {$node eq "vdd"} {return [dict get $info vdd]}
    dict for {name v} [dict get $info domains] {
        if {[string tolower $name] eq $node} {return $v}
    }
    ircap::fail kit "no supply domain for node '$node' (domains: [dict keys [dict get $info domains]])"
}

# The model lines of a deck: the kit's library files and sections.  In
# subset mode the runner replaces them with the devices the deck uses
# (ngspice::prepare, models.tcl); the deck as filled names the section.
# Then the kit's repairs the library needs (kitfix.tcl) and a source for
# every supply domain beyond vdd and 0 (the templates hold Vvdd).
proc ircap::kit::model_lines {info} {
    set out {}
    if {[dict exists $info model_set]} {
        lappend out "* model set [dict get $info model_set] of kit [dict get $info kit] (set_kit -model_set)"
    }
    set secs [expr {[dict exists $info sections] ? [dict get $info sections] : {}}]
    set i 0
    foreach m [dict get $info models] {
        set sec [expr {[llength $secs] ? [lindex $secs $i] : [dict get $info section]}]
        lappend out ".lib \"$m\" $sec"
        incr i
    }
    if {[dict exists $info fixes]} {lappend out {*}[ircap::kitfix::deck_lines $info]}
    if {[dict exists $info domains]} {
        set seen {vdd 1 0 1}
        dict for {name v} [dict get $info domains] {
            set n [domain_node $info $name]
            if {[dict exists $seen $n]} continue
            dict set seen $n 1
            lappend out "* supply domain $name (the library's voltage_map)" "V$n $n 0 [format %.6g $v]"
        }
    }
    return [join $out \n]
}

# A run folder gets the kit's ngspice init file as .spiceinit.
# A deck with no kit (ideal elements only) gets none.
proc ircap::kit::prepare_rundir {info dir} {
    file mkdir $dir
    if {[dict exists $info spiceinit] && [dict get $info spiceinit] ne ""} {
        file copy -force [dict get $info spiceinit] [file join $dir .spiceinit]
    }
}

# The corner info of a deck that uses no kit: ideal elements only.  Its
# kit is named nokit, the one made-up kit name the project uses, which no
# kit command accepts (kit::get refuses it); it has no corner.
proc ircap::kit::no_kit {} {
    return [dict create kit nokit corner none env {} spiceinit "" vdd 0 temp 27]
}

# --- user commands

ircap::define_cmd_args set_kit {name [-model_set name] [-models subset|full|files] [-fixes on|off|list]}
proc ircap::set_kit {args} {
    parse_key_args set_kit args o {-models -fixes -model_set}
    check_argc set_kit $args 1
    set k [lindex $args 0]
    kit::get $k
    if {[info exists o(-model_set)]} {
        set sets [kit::model_sets $k]
        if {$o(-model_set) ni $sets} {
            fail set_kit "kit '$k' has no model set '$o(-model_set)' (its model sets: [join $sets {, }])"
        }
    }
    if {[info exists o(-fixes)]} {
        if {$o(-fixes) ni {on off}} {
            foreach f $o(-fixes) {
                if {$f ni $kitfix::known} {
                    fail set_kit "-fixes '$f': expected on, off or a list of: [join $kitfix::known {, }]"
                }
            }
        }
        set kit::fixes $o(-fixes)
    }
    if {[info exists o(-model_set)]} {
        # kept for the kit until set again, as -fixes and subset|full are
        # (shipped::define sets the kit with no options)
        dict set kit::model_set $k $o(-model_set)
    }
    if {[info exists o(-models)] && $o(-models) in {subset full}} {
        # subset (the default): each deck loads only the devices it uses;
        # full: every deck loads the whole corner section
        set kit::model_mode $o(-models)
        dict unset kit::model_override $k
    } elseif {[info exists o(-models)]} {
        # the user's own model files in place of the kit's (same sections)
        set ms [lmap m $o(-models) {file normalize $m}]
        foreach m $ms {
            if {![file exists $m]} {fail set_kit "-models '$m' does not exist"}
        }
        dict set kit::model_override $k $ms
    } else {
        dict unset kit::model_override $k
    }
    set kit::current_kit $k
    if {$kit::current_corner ni [kit::corners $k]} {set kit::current_corner [lindex [kit::corners $k] 0]}
    return $k
}

ircap::define_cmd_args set_corner {name}
proc ircap::set_corner {args} {
    check_argc set_corner $args 1
    kit::check_corner $kit::current_kit [lindex $args 0]
    set kit::current_corner [lindex $args 0]
}

proc ircap::kit::current {} {variable current_kit; return $current_kit}
proc ircap::kit::current_corner {} {variable current_corner; return $current_corner}
