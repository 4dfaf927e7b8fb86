# report_timing_kit.tcl -- the shipped sky130 cells' timing arcs against the
# kit's own tables (reports/timing_kit_sky130.txt, docs/TIMING.md):
#   1. every combinational and three-state arc of ebufn_2, mux2i_1,
#      a2bb2o_1, fa_1 and clkbuf_8 measured at every point of the kit's
#      tables, tt/ss/ff, plain and extracted netlists, every sensitising
#      state of the side inputs kept (lib/ircap/kitarcs.tcl);
#   2. the kit's conventions found by measurement, each chosen on the
#      choice cells and reported on the others as well;
#   3. per cell, arc, table kind, corner and netlist the median and worst
#      |error| against the kit, a histogram, the medians per table kind
#      against the bounds, and the gate (lib/ircap/claims.tcl);
#   4. the audit of the kit's own tt library with -timing (qa_compare);
#   5. the Liberty of the claimed arcs, read by OpenSTA and mapped by Yosys.
# usage: bin/ircap run scripts/report_timing_kit.tcl ?-out FILE? ?-jobs N? ?-corners LIST? ?-views LIST?
#   (default reports/timing_kit_sky130.txt, tt ss ff, extracted plain; the
#   conventions are chosen at tt on the extracted netlists, so the lists must hold them)
set opt [dict create -out [file join [ircap::root] reports timing_kit_sky130.txt] -jobs [ircap::ngspice::cores] \
    -corners {tt ss ff} -views {extracted plain}]
foreach {k v} $argv {
    if {![dict exists $opt $k]} {
        ircap::fail report_timing_kit "unknown argument '$k' (usage: ?-out FILE? ?-jobs N? ?-corners LIST? ?-views LIST?)"
    }
    dict set opt $k $v
}
set jobs [dict get $opt -jobs]
set corners [dict get $opt -corners]
set views [dict get $opt -views]
if {"tt" ni $corners || "extracted" ni $views} {
    ircap::fail report_timing_kit "-corners '$corners' -views '$views': the conventions are chosen at tt on the extracted netlists"
}
set kit sky130A
set cells [ircap::shipped::define $ircap::shipped::timing_cells]
set choice $ircap::shipped::timing_choice
set held [lmap c $cells {expr {$c in $choice ? [continue] : $c}}]
proc short {c} {regsub {^sky130_fd_sc_hd__} $c ""}
proc pc {x} {expr {$x eq "" ? "-" : [format %.1f [expr {100.0 * $x}]]}}
set t0 [clock seconds]

# --- 1. the runs
set M {}
foreach corner $corners {
    set lib [dict get [ircap::kit::corner_info $kit $corner] liberty]
    foreach view $views {
        dict set M $corner $view [ircap::kitarcs::measure $lib $corner $view $cells $jobs]
    }
}
set tsim [expr {[clock seconds] - $t0}]

set out "ircap on the kit's own standard cells: sky130_fd_sc_hd timing arcs against the kit's tables\n"
append out "cells: [join [lmap c $cells {short $c}] {, }] (sdfxtp_1's sequential arcs: not timed here, docs/NOT_MET.md)\n"
append out "every combinational and three-state arc at every point of the kit's own tables (7 x 7 each), tt/ss/ff\n"
append out "(the kit Liberty of each corner: [join [lmap c $corners {file tail [dict get [ircap::kit::corner_info $kit $c] liberty]}] {, }]),\n"
append out "the kit's plain netlists and ircap's Magic extraction; one ngspice process a cell, corner, netlist and output\n"
append out "runs its points (lib/ircap/kitarcs.tcl through the audit's runs, arcfind::measure); error = (kit - ircap) / ircap.\n"
append out "Written by bin/ircap run scripts/report_timing_kit.tcl; the runs took $tsim s on $jobs workers.\n"
append out "Conventions are chosen on [join [lmap c $choice {short $c}] { and }] and reported on\n"
append out "[join [lmap c $held {short $c}] {, }] as well (never used to choose).\n\n"

# --- 2. conventions
source [file join [file dirname [info script]] report_timing_kit_conv.tcl]
append out [conventions_section]

# --- 3. the figures
source [file join [file dirname [info script]] report_timing_kit_figs.tcl]
append out [figures_section]

# --- 4. the audit and 5. the library
source [file join [file dirname [info script]] report_timing_kit_lib.tcl]
append out [audit_section]
append out [library_section]

append out "\nwall time: [expr {[clock seconds] - $t0}] s\n"
puts $out
ircap::write_atomic [dict get $opt -out] $out report_timing_kit
