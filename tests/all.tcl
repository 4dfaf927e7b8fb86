# all.tcl -- run every tests/*.test in its own tclsh, print each file's
# counts and wall time (the CI's stages), write each test's outcome to
# build/ci/tests.txt ("PASSED name", "FAILED name", "SKIPPED name": the
# rows of docs/NOT_MET.md that tests meet read it), then print the list of
# what is not met with its row count (scripts/not_met.tcl -check: a stale
# list is a failure), and end with "N passed, N failed".  A skipped test
# counts as failed: every constraint (ngspice, sta, yosys, magic, netgen,
# the kits) must hold where CI runs.
# usage: tclsh tests/all.tcl ?-file PATTERN? ?-quiet?
set here [file dirname [file normalize [info script]]]
set pattern *.test
set verbose 1
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -file {set pattern [lindex $argv [incr i]]}
        -quiet {set verbose 0}
    }
}
# the order is the CI's stages: the Liberty layer first, the landing check last
set order {gates notmet liberty spec spec2 inputs models models2 model_sets netlist_rc cannotrun pincap pincap2 faults tools audit signals ac agree deembed cref iocells iocells_sg13 kitio findings findings2 findings_sg13 arcfind arcjudge timing gates_timing interp disable drivewave indep_timing indep_pincap indep_io indep_io2 receiver ccs launch landing}
set files [lsort [glob -nocomplain -directory $here $pattern]]
set files [lsort -command [list apply {{order a b} {
    set ia [lsearch $order [file rootname [file tail $a]]]
    set ib [lsearch $order [file rootname [file tail $b]]]
    if {$ia < 0} {set ia 99}
    if {$ib < 0} {set ib 99}
    if {$ia != $ib} {return [expr {$ia - $ib}]}
    return [string compare $a $b]
}} $order] $files]
# every test's outcome by name: tcltest prints "++++ NAME PASSED" with
# -verbose p, "==== NAME FAILED" and "++++ NAME SKIPPED: ..." with e and s
set env(TCLTEST_OPTIONS) {-verbose {body pass skip error}}
set root [file dirname $here]
set build [expr {[info exists env(IRCAP_BUILD)] && $env(IRCAP_BUILD) ne "" ? $env(IRCAP_BUILD) : [file join $root build]}]
set resfile [file join $build ci tests.txt]
file mkdir [file dirname $resfile]
file delete -force $resfile
set outcomes {}
set passed 0
set failed 0
set skipped 0
set t0 [clock milliseconds]
foreach f $files {
    set t1 [clock milliseconds]
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    set secs [expr {([clock milliseconds] - $t1) / 1000.0}]
    set name [file tail $f]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> nt np ns nf]} {
        incr passed $np
        # a skipped test proves nothing: it counts as failed
        incr failed [expr {$nf + $ns}]
        incr skipped $ns
        set line [format "%-16s %4d passed %3d failed %3d skipped  %7.1f s" $name $np $nf $ns $secs]
        if {$ns > 0} {
            # tcltest's own count per constraint: a tab, the count, a tab, the name
            set why [lmap {- n c} [regexp -all -inline -line {^\t(\d+)\t(\S+)$} $out] {string cat $c " " $n}]
            append line "  (skipped, counted as failed, for want of: [join $why {, }])"
            set nf [expr {$nf + $ns}]
        }
    } else {
        # a file that does not get to its counts is a failure
        incr failed
        set line [format "%-16s did not finish (%7.1f s)" $name $secs]
        set nf 1
    }
    foreach {- n} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $out] {lappend outcomes "PASSED $n"}
    foreach {- n} [regexp -all -inline -line {^==== (\S+) FAILED$} $out] {lappend outcomes "FAILED $n"}
    foreach {- n} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED:} $out] {lappend outcomes "SKIPPED $n"}
    if {$verbose || $nf > 0} {puts [join [lsearch -all -inline -not -regexp [split $out \n] {^\+\+\+\+ \S+ PASSED$}] \n]}
    puts "stage $line"
    flush stdout
}
puts [format "tests took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$skipped} {puts "$skipped tests were skipped and are counted as failed"}
# the outcomes, written whole (temp file, then rename) before the list reads them
set ch [open $resfile.tmp w]
puts $ch [join $outcomes \n]
close $ch
file rename -force $resfile.tmp $resfile
# what is not met, every run, just before the last line; a stale list fails
puts ""
if {[catch {exec [info nameofexecutable] [file join $root scripts not_met.tcl] -check -results $resfile 2>@1} nm]} {
    puts $nm
    puts "scripts/not_met.tcl -check failed (the list is stale or could not be read): counted as a failure"
    incr failed
} else {
    puts $nm
}
puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
