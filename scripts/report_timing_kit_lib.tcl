# report_timing_kit_lib.tcl -- sections 4 and 5 of
# scripts/report_timing_kit.tcl (sourced by it): the kit's own tt library
# audited as a user's would be (qa_compare -liberty -timing), each table
# it calls wrong set beside ircap's measured agreement with the kit; and
# the Liberty of the claimed arcs at the kit's index points, read by
# OpenSTA and mapped by Yosys.

# 4. The audit of the kit's tt library: how many tables it calls wrong,
# with which causes; each is a false alarm (the kit is the reference),
# set beside ircap's own agreement with the kit on that table (its median
# |error| at tt on the extracted netlist, section 3) and arcjudge's
# tolerance, which is never widened to silence it.
proc audit_section {} {
    global kit cells jobs
    set lib [dict get [ircap::kit::corner_info $kit tt] liberty]
    set acells [concat $cells [ircap::shipped::define sky130_fd_sc_hd__nor2_1]]
    set found [qa_compare -liberty $lib -cells $acells -corner tt -netlist extracted -timing -jobs $jobs]
    set tf [lmap f $found {expr {[dict exists $f tables] ? $f : [continue]}}]
    set td [ircap::findings::tol delay]; set tt [ircap::findings::tol transition]
    set out "4. The audit of the kit's own tt library (qa_compare -liberty [file tail $lib] -cells {[join [lmap c $acells {short $c}]]}\n"
    append out "   -corner tt -netlist extracted -timing): a table is called wrong when its worst point is beyond arcjudge's\n"
    append out [format "   tolerance (delay %g %%, transition %g %%).  The kit's tables are the reference, so every table called\n" [expr {100 * $td}] [expr {100 * $tt}]]
    append out "   wrong here is a false alarm; where ircap's own agreement with the kit (the table's median |error|) is wider\n"
    append out "   than the tolerance, the tolerance cannot tell a wrong table from ircap's own distance to the kit:\n"
    set n 0; set nwrong 0; set wider 0; set counts {}; set lines ""
    foreach f $tf {
        dict for {tn t} [dict get $f tables] {
            incr n
            if {[dict get $t status] ne "ok"} {append lines [format "     %-9s %-40s %-16s not judged: %s\n" [short [dict get $f cell]] [ircap::kitarcs::arc_name $f] $tn [dict get $t message]]; continue}
            if {![dict get $t wrong]} continue
            incr nwrong
            set cs [lmap c [dict get $t causes] {lindex $c 0}]
            foreach c $cs {dict incr counts $c}
            set tol [ircap::arcjudge::tol $tn]
            if {[dict get $t median] > $tol} {incr wider}
            append lines [format "     %-9s %-40s %-16s worst %7s median %5s %%  %s  | %s\n" [short [dict get $f cell]] \
                [ircap::kitarcs::arc_name $f] $tn [ircap::arcjudge::pct [dict get $t worst]] [pc [dict get $t median]] \
                [expr {[dict get $t median] > $tol ? "median wider than the tolerance" : "median within the tolerance"}] [join $cs ", "]]
        }
    }
    append out "   $nwrong of $n tables called wrong; $wider of them with ircap's median |error| wider than the tolerance\n"
    append out "   causes named (a table may have several):"
    dict for {c k} $counts {append out " $c $k;"}
    append out "\n   each false alarm (cell, arc, table, ircap's worst and median error against the kit, causes):\n$lines\n"
    return $out
}

# 5. The Liberty of the claimed arcs on the extracted netlists at each
# corner, at the kit's index points (kitarcs::claimed_arcs; input
# capacitances from ircap's transient runs), read by OpenSTA and mapped by
# Yosys.
proc library_section {} {
    global corners kit cells jobs M
    set out "5. The Liberty of the claimed arcs (extracted netlists, the kit's index points; input capacitance:\n"
    append out "   char_pincap -method tran on the same netlists):\n"
    set dir [ircap::build_dir timing_kit]
    file mkdir $dir
    foreach corner $corners {
        lassign [judged $corner extracted] arcs st found
        set ca [ircap::kitarcs::claimed_arcs $kit $arcs $found $st $corner extracted]
        set rows [char_pincap -cells $cells -corners $corner -netlists extracted -method tran -jobs $jobs]
        set name ircap_hd_timing__[ircap::timing::oc_name $kit $corner]
        set f [file join $dir $name.lib]
        ircap::kitarcs::write_library $name $corner $ca $rows $f
        lassign [ircap::tools::sta_read $f [file join $dir sta]] log bad
        lassign [ircap::kitarcs::yosys_map $f [file join $dir yosys_$corner]] ylog ycells
        append out [format "   %-2s build/timing_kit/%s.lib: %d of %d arcs; OpenSTA read_liberty: %d warnings or errors; Yosys maps %s\n" \
            $corner $name [llength $ca] [llength $found] [llength $bad] \
            [join [lmap {c k} $ycells {string cat "[short $c] x$k"}] ", "]]
        foreach b $bad {append out "      $b\n"}
    }
    return $out
}
