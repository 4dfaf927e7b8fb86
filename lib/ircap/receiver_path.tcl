# receiver_path.tcl -- the timed path (path.tcl) with the receiver models:
# the drivers' input pin played back in ngspice as the NLDM pin
# capacitance and as Liberty's CCS receiver model (C1/C2), against the
# transistor-level path, at the wire end (the driver's input); OpenSTA on
# the same path with a library (or its variants: write_variant, c1_cells,
# no_range_cells) and a delay calculator (its default, or ccs_ceff with
# the receiver's CCS driver vectors), and OpenSTA's report_dcalc in a
# process of its own (dcalc_runs: under ccs_ceff it crashes OpenSTA 3.1);
# the path check with the receiver models (path_check).

namespace eval ircap::receiver {
    # The routed path with the receiver models against ngspice (issue 16,
    # path_check): OpenSTA's arrival at the driver input within 3 %, every
    # driver and edge, its worst |error| no larger than the NLDM-only
    # library's timed the same.
    variable path_bound 0.03
}

# The receiver model of a pin at the input transitions it sees and the
# load its cell drives: per edge {c c1 c2} from the arc-based tables
# (bilinear, as a reader interpolates them).  slews: {rise s fall s}.
proc ircap::receiver::pin_model {t slews load} {
    set out {}
    foreach edge {rise fall} {
        foreach q {c c1 c2} {
            dict set out $edge $q [model_value $t $edge $q arc [dict get $slews $edge] $load]
        }
    }
    return $out
}

# Play the input models of every driver's pin A back against the finished
# transistor-level path job pj (collected as ref): the receiver and the
# wire drive, per driver and edge, (nldm) the single capacitance a reader
# of the NLDM library takes (caps: {driver {rise C fall C}}) and (ccs) the
# receiver model of tables at the transition ref shows at the pin and the
# path's pad load.  Returns
#   {driver {rise {nldm {delay trans} ccs {..} ref {..} model {c c1 c2}} fall ..}}
proc ircap::receiver::playback {pj ref tables corner caps} {
    set view [dict get $pj view]
    set rx [dict get $pj path rx]
    set crx [ircap::cell::get $rx]
    set vdd [dict get $pj vdd]
    set th [dict get $pj th]
    lassign [ircap::timing::levels $th] lv idx
    set dir [ircap::build_dir runs [dict get $crx kit] $corner $view receiver playback]
    file mkdir $dir
    set includes {}
    foreach f [dict get $pj includes] {
        if {[dict get $f FILE] ni [list path_wire.spice [file tail [ircap::cell::netlist $rx $view]]]} continue
        file copy -force [file join [dict get $pj dir] [dict get $f FILE]] [file join $dir [dict get $f FILE]]
        lappend includes $f
    }
    set prx [ircap::netlist::ports [ircap::cell::netlist $rx $view] [dict get $crx subckt]]
    set models {}; set blocks {}; set meas {}; set expect {}; set plan {}; set out {}
    set k 0
    foreach tb [dict get $pj drivers] {
        set t [dict get $tables [list $corner $tb A]]
        set slews [dict create rise [dict get $ref $tb rise a trans] fall [dict get $ref $tb fall a trans]]
        set pm [pin_model $t $slews [dict get $pj load]]
        foreach edge {rise fall} edgedef [dict get $pj edges] {
            set vth [expr {[dict get $th in_$edge] * $vdd}]
            foreach kind {nldm ccs} {
                set id r[incr k]
                set name ircap_rcv_${kind}_$id
                if {$kind eq "nldm"} {
                    set c1 [dict get $caps $tb $edge]; set c2 $c1
                    set what "[ircap::eng $c1 F] at every voltage (the library's ${edge}_capacitance)"
                } else {
                    set c1 [dict get $pm $edge c1]; set c2 [dict get $pm $edge c2]
                    set what "C1 [ircap::eng $c1 F] on the near side of [ircap::eng $vth V], C2 [ircap::eng $c2 F] beyond"
                }
                lappend models [ircap::deck::fill [ircap::deck::template receiver_pin_model.sp] [dict create \
                    KIND [expr {$kind eq "nldm" ? "NLDM" : "CCS receiver"}] CELL $tb PIN A EDGE $edge \
                    NETLIST_KIND $view WHAT $what NAME $name CMP [expr {$edge eq "rise" ? "<" : ">"}] \
                    VTH [sp $vth] C1 [sp $c1] C2 [sp $c2]]]
                lappend blocks [ircap::deck::fill [ircap::deck::template timing_pin_path.sp] [dict create ID $id \
                    MODEL $name CELL $tb RX [dict get $crx subckt] WIRE ircap_path_wire \
                    RX_CONNECT [join [ircap::timing::connect_map $crx $prx [dict create A in Y ${id}_y]]]]]
                lassign [ircap::timing::level_meas path_meas.sp ${id}_a ${id}_a $lv $vdd [lindex $edgedef 1]] l n
                lappend meas {*}$l
                lappend expect {*}$n
                lappend plan [list $id $tb $edge $kind $edgedef]
            }
            dict set out $tb $edge model [dict get $pm $edge]
            dict set out $tb $edge ref [dict get $ref $tb $edge a]
        }
    }
    set info [dict get $pj info]
    set deckname receiver_playback_$corner.sp
    set text [ircap::deck::fill [ircap::deck::template receiver_playback.sp] [dict create \
        KIT [dict get $crx kit] CORNER $corner VDD $vdd TEMP [dict get $info temp] NETLIST_KIND $view \
        SLEW [sp [dict get $pj slew]] DECK $deckname MODELS [ircap::kit::model_lines $info] \
        INCLUDES [ircap::deck::fill_each timing_include.sp $includes] \
        T1 [sp [dict get $pj t1]] T2 [sp [expr {[dict get $pj t1] + [dict get $pj tramp]}]] \
        T3 [sp [dict get $pj t3]] T4 [sp [expr {[dict get $pj t3] + [dict get $pj tfall]}]] \
        MODELS_SUBCKT [join $models \n] BLOCKS [join $blocks \n] \
        TMAX [sp [dict get $pj tmax]] TSTOP [sp [dict get $pj tstop]] MEASURES [join $meas \n]]]
    set j [ircap::ngspice::run [dict create id "receiver playback $corner" name $deckname dir $dir \
        text $text info $info expect $expect]]
    if {[dict get $j status] ne "ok"} {ircap::fail receiver "receiver playback failed: [dict get $j message] (log: [dict get $j log])"}
    set get [list ircap::timing::val [dict get $j values] [dict get $j errors]]
    foreach p $plan {
        lassign $p id tb edge kind edgedef
        lassign [ircap::timing::edge_numbers $get ${id}_a $edgedef $edge $th $idx] d tr
        dict set out $tb $edge $kind [dict create delay $d trans $tr]
    }
    return $out
}

proc ircap::receiver::sp {x} {return [format %.6g $x]}

# OpenSTA on the path of each driver with libs (one or more Liberty files,
# units of the first), on min or max paths, with delay calculator calc
# (templates/receiver_sta.tcl; the Verilog and SPEF of the path written in
# dir, as path_sta writes them).  Returns
#   {driver {rise {out t a t} fall {..} slew_a {rise s fall s} net
#    {report_net's load line of the driver's A} ccs {cells whose arcs
#    ccs_ceff timed from their vectors} bad {warnings}}}
proc ircap::receiver::sta_paths {libs path drivers dir delay calc slew load} {
    set u [ircap::liberty::units [ircap::liberty::read [lindex $libs 0]]]
    set w [ircap::timing::wire $path]
    set read [join [lmap f $libs {string cat "read_liberty " $f}] \n]
    file mkdir $dir
    set out {}
    foreach tb $drivers {
        lassign [ircap::timing::path_design $dir [dict get $path rx] $tb $w] mod v spef
        set text [ircap::deck::fill [ircap::deck::template receiver_sta.tcl] [dict create \
            TITLE "$mod, $delay paths, $calc" READ_LIBERTY $read VERILOG $v MODULE $mod SPEF $spef DELAY $delay CALC $calc \
            SLEW [format %.6g [expr {$slew / [dict get $u time]}]] LOAD [format %.6g [expr {$load / [dict get $u cap]}]]]]
        lassign [ircap::tools::run_sta $text $dir ${mod}_${delay}_$calc] log bad
        set d [ircap::timing::sta_arrivals $log [dict get $u time]]
        foreach e {rise fall} {
            if {![dict exists $d $e a]} {ircap::fail sta "no $e arrival at tb/A in [file join $dir ${mod}_${delay}_$calc.log]"}
        }
        dict set d slew_a [sta_slews $log [dict get $u time]]
        dict set d net [string trim [lsearch -inline -regexp [split $log \n] {tb/A input}]]
        dict set d ccs [lsort -unique [lmap {- c} [regexp -all -inline -line {^ccs_dcalc: (\S+) [\^v]$} $log] {set c}]]
        dict set d bad $bad
        dict set out $tb $d
    }
    return $out
}

# The input transition OpenSTA reports at the driver's A (tb/A) in both
# report_checks of a log: {rise s fall s} (SI; the edge is the path
# input's, the path being non-inverting).
proc ircap::receiver::sta_slews {log unit} {
    set out {}
    foreach chunk [lrange [split [string map [list Startpoint: \x01] $log] \x01] 1 end] {
        if {![regexp {([\^v]) in \(in\)} $chunk -> e]} continue
        # an input pin's line: slew, incremental delay, arrival, edge, pin
        if {![regexp -line {^\s*([-0-9.]+)\s+[-0-9.]+\s+[-0-9.]+\s+[\^v] tb/A \(} $chunk -> s]} continue
        dict set out [expr {$e eq "^" ? "rise" : "fall"}] [expr {$s * $unit}]
    }
    return $out
}

# A variant of library h written to file under name: the cells of changes
# ({cell celldict}) in place of h's own, h left as it was.  study: {arcs
# corner} of char_timing -ccs to write it as a study library with those
# CCS vectors (ccs::write_study), for OpenSTA's ccs_ceff.
proc ircap::receiver::write_variant {h file name changes {study {}}} {
    set saved {}
    dict for {c lc} $changes {
        dict set saved $c [ircap::liberty::cell $h $c]
        ircap::liberty::set_cell $h $c $lc
    }
    if {[llength $study]} {
        set rc [catch {ircap::ccs::write_study $file $h {*}$study $name} err opts]
    } else {
        set rc [catch {ircap::liberty::write $file $h -name $name} err opts]
    }
    dict for {c lc} $saved {ircap::liberty::set_cell $h $c $lc}
    if {$rc} {return -options $opts $err}
    return $file
}

# The drivers' cells of h with the capacitance of pin A that a CCS
# receiver-model calculator takes for the delay to the receiver's
# threshold: C1 of the arc-based tables at the transition at A (slews:
# {driver {rise s fall s}}) and the path's load, as A's
# rise/fall_capacitance, with no range and no receiver groups (OpenSTA
# would take a range in place of them).  Returns {cell celldict}, for
# write_variant.
proc ircap::receiver::c1_cells {h tables corner drivers slews load} {
    set out {}
    foreach tb $drivers {
        set lc [ircap::liberty::cell $h $tb]
        set pm [pin_model [dict get $tables [list $corner $tb A]] [dict get $slews $tb] $load]
        set p [dict remove [dict get $lc pins A] rise_capacitance_range fall_capacitance_range receiver]
        foreach e {rise fall} {dict set p ${e}_capacitance [dict get $pm $e c1]}
        dict set p capacitance [expr {([dict get $pm rise c1] + [dict get $pm fall c1]) / 2.0}]
        dict set lc pins A $p
        dict for {pn q} [dict get $lc pins] {
            set tg {}
            foreach tm [dict get $q timing] {
                if {[dict exists $tm tables]} {
                    set kept [dict filter [dict get $tm tables] script {k -} {expr {![string match receiver_capacitance* $k]}}]
                    dict set tm tables $kept
                }
                lappend tg $tm
            }
            dict set lc pins $pn timing $tg
        }
        dict set out $tb $lc
    }
    return $out
}

# OpenSTA's report_dcalc of one arc under each calculator of calcs, each
# in a process of its own (templates/receiver_dcalc.tcl).  design: {title T
# libs {files} verilog F module M annotate {line} from PIN to PIN}.
# Returns {calc {crashed 0|1 line L}}, line the log's line that names the
# signal, or the arc's delay when it ran.
proc ircap::receiver::dcalc_runs {design calcs dir name} {
    set out {}
    foreach calc $calcs {
        set text [ircap::deck::fill [ircap::deck::template receiver_dcalc.tcl] [dict create \
            TITLE [dict get $design title] CALC $calc VERILOG [dict get $design verilog] \
            READ_LIBERTY [join [lmap f [dict get $design libs] {string cat "read_liberty " $f}] \n] \
            MODULE [dict get $design module] ANNOTATE [dict get $design annotate] \
            FROM [dict get $design from] TO [dict get $design to]]]
        # the crash is what this measures: recorded, not raised (any other
        # failure of sta still raises)
        set log [lindex [ircap::tools::run_sta $text $dir ${name}_$calc -crash record] 0]
        set sig [lsearch -inline -regexp [split $log \n] {(?i)child killed|segmentation|abort}]
        set line [expr {$sig ne "" ? $sig : [lsearch -inline -regexp [split $log \n] {^\s*Delay = }]}]
        if {$line eq ""} {
            ircap::fail receiver "OpenSTA ($calc) neither crashed nor printed the arc's delay: [file join $dir ${name}_$calc.log]"
        }
        dict set out $calc [dict create crashed [expr {$sig ne ""}] line [string trim $line]]
    }
    return $out
}

# The cells of h with every pin's capacitance range dropped, the receiver
# tables kept: {cell celldict}, for write_variant (does OpenSTA take
# anything else of the receiver library?).
proc ircap::receiver::no_range_cells {h cells} {
    set out {}
    foreach c $cells {
        set lc [ircap::liberty::cell $h $c]
        dict for {pn p} [dict get $lc pins] {
            dict set lc pins $pn [dict remove $p rise_capacitance_range fall_capacitance_range]
        }
        dict set out $c $lc
    }
    return $out
}

# The path check with the receiver models: items {{key receiver nldm
# reference} ...}, OpenSTA's arrival at the driver input with the
# receiver library and with the NLDM-only one beside ngspice's.  The
# receiver library's figures within path_bound (timing::bound_check), and
# their worst |error| not above the NLDM library's worst (1e-12 of slack:
# equal figures are not worse); a figure not measured fails either term.
# Returns {ok 0|1 receiver CHECK nldm CHECK worse 0|1 failed {{key why} ...}}.
proc ircap::receiver::path_check {items} {
    variable path_bound
    set r [ircap::timing::bound_check $path_bound [lmap it $items {list [lindex $it 0] [lindex $it 1] [lindex $it 3]}]]
    set n [ircap::timing::bound_check Inf [lmap it $items {list [lindex $it 0] [lindex $it 2] [lindex $it 3]}]]
    set failed [dict get $r failed]
    foreach f [dict get $n failed] {lappend failed [list [lindex $f 0] "NLDM: [lindex $f 1]"]}
    set worse 0
    # over every item or not at all: a worst of some items compares nothing
    if {[llength [dict get $r errors]] == [llength $items] && [llength [dict get $n errors]] == [llength $items]
            && [llength $items]} {
        lassign [dict get $r worst] wk wr
        set wn [lindex [dict get $n worst] 1]
        if {abs($wr) > abs($wn) + 1e-12} {
            set worse 1
            lappend failed [list $wk [format "worst %.2f %% above the NLDM library's %.2f %%" [expr {100 * abs($wr)}] [expr {100 * abs($wn)}]]]
        }
    }
    return [dict create ok [expr {![llength $failed]}] receiver $r nldm $n worse $worse failed $failed]
}
