# tools.tcl -- the external tools on ircap's output and input: OpenSTA runs
# a script (the path, a library read), Yosys maps a design with a library,
# Magic extracts or reads a layout (netlist.tcl), and the tests run Netgen,
# KLayout and ngspice on their own decks.  `run` is the one way any of them
# is started (ngspice's characterisation jobs have their own runner,
# ngspice.tcl, judged the same way in ngspice::finish).
#
# A tool's log alone says nothing of a run that crashed, stopped early or
# never started: a crashed OpenSTA leaves a log with no error in it, an
# earlier run's log reads as this run's.  So a run is judged by its exit
# status and signal first, then by its log (there, not empty, written by
# this run, ending with the tool's end-of-run mark where it has one), then
# by the files it was to write.  Anything short of that is an error named
# by the tool, never "0 warnings" or "no ERROR".

namespace eval ircap::tools {
    # OpenSTA prints nothing for a clean read_liberty, so ircap's script for
    # it ends by printing this line: a run without it stopped early
    variable sta_mark "ircap: sta script done"
    # Yosys's own last line of a completed script, in its -l log
    variable yosys_mark "End of script."
}

# Run an external tool and judge the run, not only its log.
#   run tool argv -log FILE ?-capture 1|0? ?-dir D? ?-done MARK?
#       ?-outputs {FILE ...}? ?-env {NAME VALUE ...}? ?-prefix {WORD ...}?
#       ?-task TEXT?
# -log: the run's log; with -capture 1 (the default) the tool's stdout and
# stderr go there, with 0 the tool writes it itself (yosys -l) and its
# output is only quoted in errors.  The log and every -outputs file are
# removed before the run, so that a file an earlier run left is never read
# as this one's.  Relative paths are taken in -dir, the folder the tool
# runs in.  -done: the text a line of the log must start with (the tool's
# end-of-run mark).  -outputs: files the run must write (not empty).
# -prefix: words before the tool (the tests' safety net `timeout N`, which
# stops a tool that hung: that stop is a failure naming the tool, never a
# pass; nothing is decided by how long a run took).  -env: variables
# for the child only.  -task: what the run was for, in messages.
# A non-zero exit status, a signal, a missing or empty log, a log without
# its end mark or an output not written is an error (`fail tool`) naming
# the tool and the file and quoting the log's first error line.
# Returns the log's text.
proc ircap::tools::run {tool argv args} {
    set o [attempt $tool $argv {*}$args]
    if {[dict get $o why] ne ""} {ircap::fail $tool [dict get $o why]}
    return [dict get $o log]
}

# The run behind `run`, judged but not raised: {log TEXT out TEXT signal
# SIG why REASON}, why "" for a completed run, signal the signal's name
# when it was killed.  For a caller whose finding is the crash itself
# (run_sta -crash record); every other caller uses `run`.
proc ircap::tools::attempt {tool argv args} {
    ircap::parse_key_args $tool args k {-log -capture -dir -done -outputs -env -prefix -task} \
        -defaults {-capture 1 -dir "" -done "" -outputs {} -env {} -prefix {} -task ""} -required {-log}
    ircap::check_argc $tool $args 0
    set who [expr {$k(-task) eq "" ? $tool : "$tool ($k(-task))"}]
    if {[auto_execok $tool] eq ""} {
        ircap::fail $tool "$tool is not on PATH[expr {$k(-task) eq "" ? "" : " (needed for $k(-task))"}]"
    }
    set base [file normalize [expr {$k(-dir) eq "" ? [pwd] : $k(-dir)}]]
    set log [file join $base $k(-log)]
    set outs [lmap f $k(-outputs) {file join $base $f}]
    # a file an earlier run left is never read as this run's
    file delete -force $log {*}$outs
    file mkdir [file dirname $log]
    set redirect [expr {$k(-capture) ? [list >& $log] : [list 2>@1]}]
    set saved [push_env $k(-env)]
    set cwd [pwd]
    try {
        cd $base
        set failed [catch {exec {*}$k(-prefix) $tool {*}$argv </dev/null {*}$redirect} out opts]
    } finally {
        cd $cwd
        pop_env $saved
    }
    set ec [expr {$failed ? [dict get $opts -errorcode] : ""}]
    set text [expr {[file isfile $log] ? [ircap::read_file $log] : ""}]
    set sig [expr {[lindex $ec 0] eq "CHILDKILLED" ? [lindex $ec 2] : ""}]
    set why [judge $who $k(-prefix) $ec $out $log $text $k(-done) $outs]
    return [dict create log $text out $out signal $sig why $why]
}

# Why a finished run did not complete ("" when it did): status and signal
# first, then the log, its end mark, the outputs.  prefix: the words run
# before the tool (a `timeout` that stopped the tool exits 124).
proc ircap::tools::judge {who prefix ec out log text done outs} {
    switch -- [lindex $ec 0] {
        "" {}
        CHILDKILLED {
            set what [expr {[lindex $ec 3] in [list "" [lindex $ec 2]] ? "" : " ([lindex $ec 3])"}]
            return "$who killed by [lindex $ec 2]$what; log $log[first_error $text $out]"
        }
        CHILDSTATUS {
            set st [lindex $ec 2]
            set limit [expr {[lindex $prefix 0] eq "timeout" && $st == 124 ? " (stopped by its safety net '[join $prefix]': it hung)" : ""}]
            return "$who exited with status $st$limit; log $log[first_error $text $out]"
        }
        default {return "$who could not run: [string range $out 0 300]"}
    }
    if {![file isfile $log]} {return "$who wrote no log: $log is missing[first_error "" $out]"}
    if {[string trim $text] eq ""} {return "$who left an empty log $log: nothing shows that it ran to its end"}
    if {$done ne "" && [string first "\n$done" "\n$text"] < 0} {
        return "$who stopped before its end: the log $log lacks its end-of-run line '$done'[first_error $text $out]"
    }
    foreach f $outs {
        if {![file isfile $f] || [file size $f] == 0} {return "$who did not write $f (log $log)[first_error $text $out]"}
    }
    return ""
}

# ": LINE", the first line of a log (or of the tool's output) that reports
# an error, else the log's last line; "" when both are empty.
proc ircap::tools::first_error {text out} {
    set lines [lsearch -all -inline -not -regexp [split "$text\n$out" \n] {^\s*$}]
    if {![llength $lines]} {return ""}
    set e [lsearch -inline -regexp $lines {(?i)\merror\M|fatal|abort|segmentation|killed}]
    if {$e eq ""} {set e [lindex [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}] end]}
    if {$e eq ""} {set e [lindex $lines end]}
    return ": [string range [string trim $e] 0 300]"
}

# Set variables for a child; returns what pop_env restores.
proc ircap::tools::push_env {pairs} {
    set old {}
    foreach {k v} $pairs {
        set old [linsert $old 0 $k [expr {[info exists ::env($k)] ? [list $::env($k)] : {}}]]
        set ::env($k) $v
    }
    return $old
}
proc ircap::tools::pop_env {old} {
    foreach {k v} $old {
        if {[llength $v]} {set ::env($k) [lindex $v 0]} else {unset -nocomplain ::env($k)}
    }
}

# Run OpenSTA on a script: the text is written to dir/name.tcl and the log
# to dir/name.log, so a run can be repeated on its own.  Returns {log bad},
# bad the log's warning and error lines (a warning is what some callers
# look for: a completed run that warned is still a completed run).
# OpenSTA 3.1 with -exit stops at the first command that fails and exits
# with status 1 (a Liberty file it cannot read or parse, an unknown
# command): that is an error here, quoting sta's own line, not a log with
# an error line in it.  The script ends by printing sta_mark, which the log
# must hold.  -crash record: a run killed by a signal returns its log with
# the "child killed" line instead of raising (dcalc_runs: the crash is
# what it measures); any other failure still raises.  -prefix: words
# before sta (a test's `timeout N`).  -task: what the run was for.
proc ircap::tools::run_sta {text dir name args} {
    variable sta_mark
    ircap::parse_key_args sta args k {-crash -prefix -task} -defaults [list -crash raise -prefix {} -task "script $name"]
    ircap::check_argc sta $args 0
    ircap::check_oneof sta -crash $k(-crash) {raise record}
    if {[auto_execok sta] eq ""} {ircap::fail sta "OpenSTA (sta) is not on PATH"}
    file mkdir $dir
    set script [file join $dir $name.tcl]
    ircap::write_atomic $script "[string trimright $text \n]\nputs \"$sta_mark\"\n"
    set o [attempt sta [list -no_init -no_splash -exit $script] -log [file join $dir $name.log] \
        -done $sta_mark -prefix $k(-prefix) -task $k(-task)]
    set log [string trimright [string map [list "$sta_mark\n" ""] "[dict get $o log]\n"] \n]
    if {[dict get $o why] ne ""} {
        if {$k(-crash) ne "record" || [dict get $o signal] eq ""} {ircap::fail sta [dict get $o why]}
        set log [string trimleft "$log\n[dict get $o out]" \n]
    }
    set bad [lsearch -all -inline -regexp [split $log \n] {(?i)^\s*(warning|error)}]
    return [list $log $bad]
}

# OpenSTA reads a Liberty file: {log bad}; a file sta cannot read is an
# error (run_sta).
proc ircap::tools::sta_read {lib dir} {
    return [run_sta "read_liberty $lib\n" $dir read_[file rootname [file tail $lib]] -task "read_liberty $lib"]
}

# Yosys reads the library (with the kit's hd Liberty of the same corner)
# and maps the bus design (templates/timing_bus.v, timing_yosys.ys);
# cells fills the design's cell placeholders {RX name TB2 name ...}.
# Returns {log errors cells} (cells: the cell names in the mapped stat).
proc ircap::tools::yosys_check {lib kit corner dir cells} {
    return [yosys_map timing_bus.v timing_yosys.ys [dict merge $cells [dict create LIBERTY $lib \
        KITLIB [ircap::kit::liberty_file $kit $corner]]] $dir "mapping with $lib"]
}

# Yosys maps a design: the Verilog and script templates filled with fill
# (MODULE, VERILOG added) in dir.  Returns {log errors cells} (cells: the
# cell names in the mapped stat).  Yosys stops at its first ERROR with
# status 1, so a run that returns has none; errors stays for callers that
# print the count.
proc ircap::tools::yosys_map {vtemplate ystemplate fill dir task} {
    variable yosys_mark
    if {[auto_execok yosys] eq ""} {ircap::fail yosys "yosys is not on PATH"}
    file mkdir $dir
    set fill [dict merge $fill [dict create MODULE ircap_bus]]
    set v [file join $dir $vtemplate]
    ircap::write_atomic $v [ircap::deck::fill [ircap::deck::template $vtemplate] $fill]
    set ys [file join $dir $ystemplate]
    ircap::write_atomic $ys [ircap::deck::fill [ircap::deck::template $ystemplate] [dict merge $fill [dict create VERILOG $v]]]
    set ylog [file join $dir yosys.log]
    # yosys and ABC write their temporary files under TMPDIR
    set log [run yosys [list -q -l $ylog -s $ys] -log $ylog -capture 0 -done $yosys_mark \
        -env {TMPDIR /tmp} -task $task]
    set errors [lsearch -all -inline -regexp [split $log \n] {ERROR}]
    # the cells of the last statistics (synth prints its own before)
    set found {}
    set last [string last "Printing statistics" $log]
    set stat [expr {$last < 0 ? "" : [string range $log $last end]}]
    foreach {- n c} [regexp -all -inline -line {^\s+(\d+)\s+(?:\S+\s+)?(\S+__\S+)\s*$} $stat] {dict incr found $c $n}
    return [list $log $errors $found]
}
