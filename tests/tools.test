# tools.test -- every external tool run is judged by its exit status and
# signal as well as its log (issue 25): deliberate stand-ins for sta, yosys,
# magic and ngspice (tests/cases/fake_tools), first on PATH, crash, exit 1
# with a clean log, stop before their end, or write nothing; each is an
# error naming the tool and the file, never "0 warnings" or a number.  A
# log or output an earlier run left is never read as this run's.  Real
# runs: a clean read, a Liberty sta cannot parse, an ngspice deck with a
# syntax error (its first error line quoted).  IRCAP_JOBS that is not a
# positive integer is an error naming it, and so is IRCAP_THREADS, which
# is no longer read (one thread a run).  A tool that hangs and is stopped by
# the tests' safety net is a failure naming the tool.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch tools]
set cases [file join $::repo tests cases]
set fakes [file join $cases fake_tools]
set env(IRCAP_QUIET) 1
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
file delete -force [file join $tmp build]
testConstraint magic [expr {[auto_execok magic] ne ""}]
# a Liberty file OpenSTA and Yosys read clean (tests/iocells.test)
set iolib [file join $::repo cells ircap_io__tt_025C_1v80.lib]

# Evaluate script with the stand-in tools first on PATH, doing `mode`
# (IRCAP_FAKE); returns {code result}.  auto_execok's cache is dropped on
# both sides so that the PATH in force is the one looked at.
proc faked {mode script} {
    set path $::env(PATH)
    set ::env(PATH) $::fakes:$path
    set ::env(IRCAP_FAKE) $mode
    array unset ::auto_execs
    try {
        set rc [catch {uplevel 1 $script} out]
    } finally {
        set ::env(PATH) $path
        unset ::env(IRCAP_FAKE)
        array unset ::auto_execs
    }
    return [list $rc $out]
}

# --- OpenSTA: sta_read (run_sta) on a library it reads clean
test tools-1.1 {sta killed by a signal: the read fails, naming sta, the signal, the library and the log} -body {
    faked signal {ircap::tools::sta_read $iolib [file join $tmp sta]}
} -match glob -result {1 {sta: sta (read_liberty */cells/ircap_io__tt_025C_1v80.lib) killed by SIGSEGV (segmentation violation); log */sta/read_ircap_io__tt_025C_1v80.log*}}

test tools-1.2 {sta exits 1 with a clean log: the read fails, status and log named} -body {
    faked exit1 {ircap::tools::sta_read $iolib [file join $tmp sta]}
} -match glob -result {1 {sta: sta (read_liberty */ircap_io__tt_025C_1v80.lib) exited with status 1; log */sta/read_ircap_io__tt_025C_1v80.log*}}

test tools-1.3 {sta writes nothing at all and exits 0: an empty log is no read} -body {
    faked silent {ircap::tools::sta_read $iolib [file join $tmp sta]}
} -match glob -result {1 {sta: sta (read_liberty */ircap_io__tt_025C_1v80.lib) left an empty log */sta/read_ircap_io__tt_025C_1v80.log: *}}

test tools-1.4 {sta prints a line and exits 0 before the script's end: the missing end line is an error} -body {
    faked partial {ircap::tools::sta_read $iolib [file join $tmp sta]}
} -match glob -result {1 {sta: sta (read_liberty */ircap_io__tt_025C_1v80.lib) stopped before its end: the log */sta/read_ircap_io__tt_025C_1v80.log lacks its end-of-run line 'ircap: sta script done'*}}

test tools-1.5 {run_sta -crash record: a crash is returned as the finding, any other failure still raises} -body {
    set a [faked signal {ircap::tools::run_sta "report_dcalc\n" [file join $tmp sta] crash -crash record}]
    set b [faked exit1 {ircap::tools::run_sta "report_dcalc\n" [file join $tmp sta] crash -crash record}]
    list [lindex $a 0] [lindex [lindex $a 1] 0] [lindex $b 0] [string match {sta: sta (script crash) exited with status 1;*} [lindex $b 1]]
} -result {0 {child killed: segmentation violation} 1 1}

test tools-1.6 {real sta: a clean read returns {log bad} without ircap's end line; a truncated copy fails quoting sta} -constraints sta -body {
    set clean [ircap::tools::sta_read $iolib [file join $tmp sta]]
    set f [file join $tmp truncated.lib]
    set t [ircap::read_file $iolib]
    ircap::write_atomic $f "/* deliberate test fault: [file tail $iolib] cut after 4000 characters */\n[string range $t 0 3999]"
    list $clean [catch {ircap::tools::sta_read $f [file join $tmp sta]} msg] $msg
} -match glob -result {{{} {}} 1 {sta: sta (read_liberty */truncated.lib) exited with status 1; log */sta/read_truncated.log: Error: * line *, syntax error}}

test tools-1.7 {real sta: a warning of a completed run is returned, not raised} -constraints sta -body {
    ircap::tools::run_sta "puts {Warning: a deliberate test warning}\n" [file join $tmp sta] warn
} -result {{Warning: a deliberate test warning} {{Warning: a deliberate test warning}}}

# --- Yosys: yosys_check (the log is yosys's own -l file)
proc ycheck {} {ircap::tools::yosys_check $::iolib sky130A tt [file join $::tmp yosys] [ircap::iocells::bus_cells]}

test tools-2.1 {yosys killed by a signal: the check fails, naming yosys, the signal and the log} -body {
    faked signal ycheck
} -match glob -result {1 {yosys: yosys (mapping with */ircap_io__tt_025C_1v80.lib) killed by SIGSEGV (segmentation violation); log */yosys/yosys.log*}}

test tools-2.2 {yosys exits 1 after a clean, complete log: the check fails} -body {
    faked exit1 ycheck
} -match glob -result {1 {yosys: yosys (mapping with */ircap_io__tt_025C_1v80.lib) exited with status 1; log */yosys/yosys.log*}}

test tools-2.3 {yosys exits 0 without writing its log: the check fails} -body {
    faked silent ycheck
} -match glob -result {1 {yosys: yosys (mapping with */ircap_io__tt_025C_1v80.lib) wrote no log: */yosys/yosys.log is missing}}

test tools-2.4 {an old yosys.log planted before a run that writes nothing is not read as this run's} -body {
    set d [file join $tmp yosys]
    file mkdir $d
    ircap::write_atomic [file join $d yosys.log] "-- deliberate test fault: a complete log planted by tools-2.4, from no run --\nPrinting statistics.\n\n     4   sky130_fd_sc_hd__dfxtp_1\n\nEnd of script.\n"
    faked silent ycheck
} -match glob -result {1 {yosys: * wrote no log: */yosys/yosys.log is missing}}

test tools-2.5 {yosys writes a log without its end line and exits 0: the check fails} -body {
    faked partial ycheck
} -match glob -result {1 {yosys: * stopped before its end: the log */yosys/yosys.log lacks its end-of-run line 'End of script.'*}}

test tools-2.6 {real yosys maps the bus design with the I/O Liberty} -constraints yosys -body {
    lassign [ycheck] log err cells
    list [llength $err] [dict get $cells ircap_io__tbuf_4] [dict get $cells sky130_fd_sc_hd__dfxtp_1]
} -result {0 2 4}

# --- Magic: extraction and GDS reads (netlist.tcl)
set inv sky130_fd_sc_hd__inv_1
proc extracted {} {ircap::build_dir netlists sky130A extracted $::inv.spice}

test tools-3.1 {magic exits 1: the extraction fails naming magic, the cell and the log} -body {
    file delete -force [ircap::build_dir netlists]
    faked exit1 {ircap::netlist::magic_extract sky130A $inv}
} -match glob -result {1 {magic: magic (extracting 'sky130_fd_sc_hd__inv_1' from sky130_fd_sc_hd__inv_1.mag) exited with status 1; log */extracted/sky130_fd_sc_hd__inv_1/magic.log*}}

test tools-3.2 {magic killed by a signal: the extraction fails naming the signal} -body {
    file delete -force [ircap::build_dir netlists]
    faked signal {ircap::netlist::magic_extract sky130A $inv}
} -match glob -result {1 {magic: magic (extracting 'sky130_fd_sc_hd__inv_1' *) killed by SIGSEGV (segmentation violation); log */magic.log*}}

test tools-3.3 {magic exits 0 without writing: a netlist an earlier run left is not read as this run's} -body {
    file delete -force [ircap::build_dir netlists]
    file mkdir [file dirname [extracted]]
    ircap::write_atomic [extracted].tmp "* deliberate test fault: a netlist planted by tools-3.3, from no run\n.subckt $inv A VGND VNB VPB VPWR Y\n.ends\n"
    faked silent {ircap::netlist::magic_extract sky130A $inv}
} -match glob -result {1 {magic: magic (extracting 'sky130_fd_sc_hd__inv_1' *) did not write */sky130_fd_sc_hd__inv_1.spice.tmp (log */magic.log)*}}

test tools-3.4 {magic reading a cell from a kit's GDS exits 1: the read fails naming magic} -body {
    faked exit1 {ircap::netlist::gds_layout ihp-sg13g2 sg13g2_inv_1}
} -match glob -result {1 {magic: magic (reading 'sg13g2_inv_1' from */sg13g2_stdcell.gds) exited with status 1; log */layout/sg13g2_inv_1.read.log*}}

test tools-3.5 {magic reading a whole library's GDS (gds_batch) exits 0 without writing: the read fails} -body {
    faked silent {ircap::netlist::gds_layout ihp-sg13g2 sg13g2_IOPadIn sg13g2_io}
} -match glob -result {1 {magic: magic (reading the sg13g2_io cells from */sg13g2_io.gds) did not write */sg13g2_io.reading/sg13g2_IOPadIn.mag (log */layout/sg13g2_io.read.log)*}}

test tools-3.6 {real magic: an extraction that runs is judged complete, and the cache still answers a second call} -constraints magic -body {
    file delete -force [ircap::build_dir netlists]
    set f [ircap::netlist::magic_extract sky130A $inv]
    set m [file mtime $f]
    set g [faked exit1 {ircap::netlist::magic_extract sky130A $inv}]
    list [lindex [split [ircap::read_file $f] \n] 0] $g [expr {[file mtime $f] == $m}]
} -match glob -result [list "* $inv: extracted by Magic from $inv.mag, parasitic capacitances kept" [list 0 [extracted]] 1]

# --- ngspice: the job runner (ngspice.tcl, finish)
set deck {* tools.test: an RC low-pass of ideal elements
V1 in 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.tran 1p 2n
.meas tran vmax max v(out)
.meas tran vmin min v(out)
.end
}
proc ngjob {name text {expect {vmax vmin}}} {
    dict create id $name name $name.sp dir [file join $::tmp ng $name] text $text \
        info [ircap::kit::no_kit] expect $expect
}
proc brief {j} {list [dict get $j status] [dict get $j rc] [dict get $j values] [dict get $j message]}

test tools-4.1 {real ngspice: the clean deck exits 0 with both values} -constraints ngspice -body {
    set j [ircap::ngspice::run [ngjob clean $deck]]
    list [dict get $j status] [dict get $j rc] [lsort [dict keys [dict get $j values]]]
} -result {ok 0 {vmax vmin}}

test tools-4.2 {a syntax error in a deck: the message quotes ngspice's error line and the line it names} -constraints ngspice -body {
    set bad [string map {"C1 out 0 1p" "C1 out 0 1p 2p 3p"} "* deliberate test fault: a capacitor with two extra values\n$deck"]
    set j [ircap::ngspice::run [ngjob syntax $bad]]
    list [dict get $j status] [dict get $j values] [dict get $j message] [dict get $j errors vmax]
} -match glob -result {error {} {ngspice exit 1: Error on line * c1 out 0 1p 2p 3p unknown parameter (3p)*} {ngspice exit 1: Error on line * c1 out 0 1p 2p 3p unknown parameter (3p)}}

test tools-4.3 {an unparsable expression: the message quotes the syntax error, not only "fatal error in ngspice"} -constraints ngspice -body {
    set bad [string map {"R1 in out 1k" "R1 in out {1k*(2}"} "* deliberate test fault: a resistance without its closing parenthesis\n$deck"]
    set j [ircap::ngspice::run [ngjob expr $bad]]
    list [dict get $j status] [dict get $j message]
} -match glob -result {error {ngspice exit 1: Netlist line no. 4: Closing ")" not found.; *}}

test tools-4.4 {ngspice prints every value, then exits 1: an error for the job, no value kept} -body {
    set j [lindex [faked exit1 {ircap::ngspice::run [ngjob exit1 $deck]}] 1]
    brief $j
} -match glob -result {error 1 {} {ngspice exit 1: no error line in its log */ng/exit1/ngspice.log (last line: vmin = 1.5e-15)}}

test tools-4.5 {ngspice writes nothing and exits 0: "empty log", with and without values owed} -body {
    set a [lindex [faked silent {ircap::ngspice::run [ngjob silent $deck]}] 1]
    set b [lindex [faked silent {ircap::ngspice::run [ngjob silent_none $deck {}]}] 1]
    list [brief $a] [brief $b] [dict get $b errors]
} -match glob -result {{error 0 {} {ngspice wrote nothing: empty log */ng/silent/ngspice.log}} {error 0 {} {ngspice wrote nothing: empty log */ng/silent_none/ngspice.log}} {run {ngspice wrote nothing: empty log */ngspice.log}}}

test tools-4.6 {finish: an exit status without its log, and a log without its exit status, are errors} -body {
    set d [file join $tmp ng hand]
    file delete -force $d
    file mkdir $d
    set j [dict create id hand name hand.sp dir $d expect {}]
    set a [ircap::ngspice::finish $j [file join $d ngspice.log] 0 0.1]
    ircap::write_atomic [file join $d ngspice.log] "vmax = 1\n"
    set b [ircap::ngspice::finish $j [file join $d ngspice.log] "" 0.1]
    list [dict get $a status] [dict get $a message] [dict get $b status] [dict get $b message]
} -match glob -result {error {ngspice wrote no log: */ng/hand/ngspice.log is missing} error {ngspice did not end: no exit status (ngspice.rc) in */ng/hand}}

# --- IRCAP_JOBS, IRCAP_THREADS
define_cell -name fault_good -netlist [file join $cases fault_good.sp] -subckt fault_good -pins {{A input} {Y output A}} \
    -pg_pins {{VPWR primary_power} {VGND primary_ground}}
proc with_env {name value script} {
    set had [info exists ::env($name)]
    if {$had} {set old $::env($name)}
    set ::env($name) $value
    try {
        set rc [catch {uplevel 1 $script} out]
    } finally {
        if {$had} {set ::env($name) $old} else {unset ::env($name)}
    }
    return [list $rc $out]
}
proc pincap_jobs {value} {
    set ran [dict get $ircap::ngspice::counts ran]
    set_kit sky130A -models [file join $::cases models_ideal.lib]
    set r [with_env IRCAP_JOBS $value {char_pincap -cells fault_good -netlists plain -slew 1e-10 -load 1e-14 -csv ""}]
    set_kit sky130A
    return [list {*}$r [expr {[dict get $ircap::ngspice::counts ran] - $ran}]]
}

test tools-5.1 {IRCAP_JOBS=0: char_pincap without -jobs fails naming IRCAP_JOBS, before any run} -body {
    pincap_jobs 0
} -result {1 {char_pincap: IRCAP_JOBS '0' is not a positive integer (it sets the default worker count)} 0}

test tools-5.2 {IRCAP_JOBS=two: an error naming IRCAP_JOBS, not ignored} -body {
    pincap_jobs two
} -result {1 {char_pincap: IRCAP_JOBS 'two' is not a positive integer (it sets the default worker count)} 0}

test tools-5.3 {IRCAP_JOBS empty or negative is refused; a positive integer is the count, unset the cores} -body {
    set out {}
    foreach v {"" -1 3} {lappend out [with_env IRCAP_JOBS $v {ircap::ngspice::cores}]}
    set had [info exists ::env(IRCAP_JOBS)]
    if {$had} {set old $::env(IRCAP_JOBS); unset ::env(IRCAP_JOBS)}
    lappend out [expr {[ircap::ngspice::cores] == [ircap::ngspice::hw_cores]}]
    if {$had} {set ::env(IRCAP_JOBS) $old}
    set out
} -result {{1 {IRCAP_JOBS: IRCAP_JOBS '' is not a positive integer (it sets the default worker count)}} {1 {IRCAP_JOBS: IRCAP_JOBS '-1' is not a positive integer (it sets the default worker count)}} {0 3} 1}

test tools-5.4 {IRCAP_THREADS set to any value is an error naming it: every run has one thread} -body {
    lmap v {0 1 2} {with_env IRCAP_THREADS $v {ircap::ngspice::check_env}}
} -result {{1 {IRCAP_THREADS: IRCAP_THREADS '0' is not read: every ngspice run has one thread; runs go in parallel (-jobs, IRCAP_JOBS)}} {1 {IRCAP_THREADS: IRCAP_THREADS '1' is not read: every ngspice run has one thread; runs go in parallel (-jobs, IRCAP_JOBS)}} {1 {IRCAP_THREADS: IRCAP_THREADS '2' is not read: every ngspice run has one thread; runs go in parallel (-jobs, IRCAP_JOBS)}}}

# The stand-in never ends, so the safety net stops it whatever the
# machine's speed: the outcome is no clock's.
test tools-6.1 {a tool that hangs, stopped by the safety net: a failure naming the tool and the net, never a pass} -constraints magic -body {
    faked hang {ircap::tools::run magic {-dnull -noconsole} -dir [file join $tmp hang] -log magic.log -prefix {timeout 2}}
} -match glob -result {1 {magic: magic exited with status 124 (stopped by its safety net 'timeout 2': it hung); log */hang/magic.log*}}

if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
cleanupTests
