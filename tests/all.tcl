# all.tcl -- run every tests/*.test in its own tclsh, print each file's
# counts and wall time (the CI's stages), then the list of figures not yet
# met (docs/NOT_MET.md, by scripts/not_met.tcl), and end with
# "N passed, N failed".  A skipped test counts as failed: every constraint
# (ngspice, sta, yosys, magic, netgen, the kits) must hold where CI runs.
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
set order {liberty inputs models cannotrun pincap faults tools audit signals ac agree deembed cref iocells iocells_sg13 kitio findings findings_sg13 arcfind timing receiver ccs launch landing}
set files [lsort [glob -nocomplain -directory $here $pattern]]
set files [lsort -command [list apply {{order a b} {
    set ia [lsearch $order [file rootname [file tail $a]]]
    set ib [lsearch $order [file rootname [file tail $b]]]
    if {$ia < 0} {set ia 99}
    if {$ib < 0} {set ib 99}
    if {$ia != $ib} {return [expr {$ia - $ib}]}
    return [string compare $a $b]
}} $order] $files]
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
    if {$verbose || $nf > 0} {puts $out}
    puts "stage $line"
    flush stdout
}
puts [format "tests took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$skipped} {puts "$skipped tests were skipped and are counted as failed"}
# the figures not yet met, every run, just before the last line
puts ""
if {[catch {exec [info nameofexecutable] [file join [file dirname $here] scripts not_met.tcl] 2>@1} nm]} {
    puts "scripts/not_met.tcl failed: $nm"
    incr failed
} else {
    puts $nm
}
puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
