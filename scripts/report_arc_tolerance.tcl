# report_arc_tolerance.tcl -- the measured reasons of the arc audit's table
# tolerances (lib/ircap/findings.tcl: delay, transition).  The audit runs
# every table at the library's own points, so what is left between a right
# table and ircap's run is:
#   1. run-to-run: the same point measured again in a deck of other
#      points (another order and neighbours), and with the time step
#      halved (the step sets the numerical error); every run has one
#      thread (ngspice.tcl), so a thread count is no variant;
#   2. off-grid interpolation: a right library whose tables were
#      interpolated from a characterisation grid to these points carries
#      that grid's off-grid error, read from reports/timing_tt.txt
#      (scripts/report_timing.tcl: ircap's own 7x7 tables against direct
#      runs at the middle of every interval).
# The tolerance of a kind is the sum of the two worst figures.
# usage: bin/ircap run scripts/report_arc_tolerance.tcl ?-out FILE?   (default reports/arc_tolerance.txt)
set out [expr {[lindex $argv 0] eq "-out" ? [lindex $argv 1] : [file join [ircap::root] reports arc_tolerance.txt]}]
set cells {ircap_io__rxhys_1 ircap_io__tbuf_4}
ircap::iocells::define $cells
set corner tt
set view extracted
set jobs [ircap::ngspice::cores]
set hd [ircap::liberty::header [ircap::cell::liberty_handle [ircap::iocells::liberty]]]
# 3x3 points over the index range of the I/O cells' Liberty of estimates
# (input transition, load): the ends and a middle of each axis
set slews {10e-12 122e-12 1500e-12}
set loads {0.5e-15 11e-15 125e-15}
set pts {}
foreach s $slews {foreach l $loads {lappend pts [list $s $l]}}
# the same points in another deck: reversed, among points between them
set other [lreverse $pts]
foreach s {40e-12 600e-12} {foreach l {3e-15 40e-15} {lappend other [list $s $l]}}
set t0 [clock seconds]

# one run a variant: {name {cell ... } store}
proc run {name reqs} {
    global view jobs
    ircap::progress "arc tolerance: $name"
    return [ircap::arcfind::measure $reqs $view $jobs]
}
proc reqs {cond pts} {
    global cells corner hd
    lmap c $cells {ircap::arcfind::request $cond $c $corner $hd $pts 1.0}
}
set base [run base [reqs head $pts]]
set deck [run "another deck" [reqs head $other]]
set saved $ircap::timing::tdiv
set ircap::timing::tdiv [expr {2 * $saved}]
set step [run "half the time step" [reqs head $pts]]
set ircap::timing::tdiv $saved

# worst |variant / base - 1| per kind over every arc, table and point
proc worst {base var} {
    set w {delay {0 ""} transition {0 ""}}
    dict for {k v} [dict get $base head vals] {
        if {![dict exists $var head vals $k]} {error "variant lacks $k"}
        set e [expr {abs([dict get $var head vals $k] / $v - 1)}]
        set kind [ircap::arcjudge::kind [lindex $k 4]]
        if {$e > [lindex [dict get $w $kind] 0]} {dict set w $kind [list $e $k]}
    }
    return $w
}
set txt "ircap arc audit: the tolerances of its tables, measured\n"
append txt "cells [join $cells {, }], $corner, $view netlists; 3x3 points: input transition [join [lmap s $slews {ircap::eng $s s}] {, }], load [join [lmap l $loads {ircap::eng $l F}] {, }]\n"
append txt "every arc's four tables at every point ([dict size [dict get $base head vals]] values); figure = worst |variant / base - 1|\n\n"
append txt [format "%-34s %10s %10s   %s\n" "run-to-run variant" delay transition "worst at (delay)"]
set rr {delay 0 transition 0}
foreach {name var} [list "another deck (order, neighbours)" $deck "half the time step" $step] {
    set w [worst $base $var]
    foreach k {delay transition} {dict set rr $k [expr {max([dict get $rr $k], [lindex [dict get $w $k] 0])}]}
    lassign [dict get $w delay] - at
    append txt [format "%-34s %9.3f%% %9.3f%%   %s\n" $name [expr {100 * [lindex [dict get $w delay] 0]}] \
        [expr {100 * [lindex [dict get $w transition] 0]}] [lrange $at 0 4]]
}
append txt [format "%-34s %9.3f%% %9.3f%%\n" "run-to-run, worst" [expr {100 * [dict get $rr delay]}] [expr {100 * [dict get $rr transition]}]]
set tt [ircap::read_file [file join [ircap::root] reports timing_tt.txt]]
if {![regexp {worst \|error\| over all arcs: delay ([0-9.]+) %, transition ([0-9.]+) %} $tt -> od ot]} {
    error "reports/timing_tt.txt has no off-grid worst line"
}
append txt [format "%-34s %9.3f%% %9.3f%%   (reports/timing_tt.txt, 7x7 tables, 1584 values)\n" "off-grid interpolation, worst" $od $ot]
set sd [expr {$od + 100 * [dict get $rr delay]}]
set st [expr {$ot + 100 * [dict get $rr transition]}]
append txt [format "%-34s %9.3f%% %9.3f%%\n" "sum" $sd $st]
append txt [format "tolerance (lib/ircap/findings.tcl): delay %s, transition %s (the sum, rounded up to 0.5 %%)\n" \
    [format %.3g [expr {ceil($sd * 2) / 200.0}]] [format %.3g [expr {ceil($st * 2) / 200.0}]]]
append txt "runtime [expr {[clock seconds] - $t0}] s\n"
ircap::write_atomic $out $txt
puts $txt
