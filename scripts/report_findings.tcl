# report_findings.tcl -- audit the I/O cells' Liberty of estimates at tt:
# measure every input pin (transient switching and held on the extracted
# layout, transient on the cell's own netlist, AC over the swing along the
# rising and the falling branch, the quasi-static ramps, through the
# pin-access routing with open-short de-embedding), audit every timing
# table of the cells' arcs at the library's own index points (-timing),
# write the findings (with which methods agree on each pin) and the
# corrected Liberty.
# usage: bin/ircap run scripts/report_findings.tcl ?-out DIR?   (default reports/)
set outdir [expr {[lindex $argv 0] eq "-out" ? [lindex $argv 1] : [file join [ircap::root] reports]}]
set cells [ircap::iocells::define]
set csv [ircap::build_dir results findings_iocells.csv]
file delete -force $csv
set t0 [clock seconds]
char_pincap -cells $cells -netlists {extracted plain} -csv $csv
char_pincap -cells $cells -netlists extracted -output held -csv $csv
char_pincap -cells $cells -netlists extracted -method qs -csv $csv
foreach b {up down} {char_pincap -cells $cells -netlists extracted -method ac -bias sweep -branch $b -csv $csv}
char_deembed -cells $cells -csv $csv
set lib [ircap::iocells::liberty]
qa_compare -liberty $lib -csv $csv -corner tt -netlist extracted -timing
write_findings [file join $outdir findings_iocells_tt.txt]
write_liberty -corrected [file join $outdir ircap_io__tt_025C_1v80.corrected.lib]
puts [ircap::read_file [file join $outdir findings_iocells_tt.txt]]
puts "runtime: [expr {[clock seconds] - $t0}] s"
