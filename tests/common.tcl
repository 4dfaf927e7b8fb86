# common.tcl -- sourced by every test file: load ircap from this checkout
# and give each file its own scratch folder under build/tests.
package require tcltest 2.5
namespace import -force tcltest::*
set ::repo [file normalize [file join [file dirname [info script]] ..]]
if {[lsearch -exact $auto_path [file join $::repo lib]] < 0} {
    set auto_path [linsert $auto_path 0 [file join $::repo lib]]
}
package require ircap
namespace import -force ircap::*
proc scratch {name} {
    set d [file join $::repo build tests $name]
    file mkdir $d
    return $d
}
set ::kitlib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
proc kitlib {corner} {
    return [file join $::kitlib_dir sky130_fd_sc_hd__$corner.lib]
}
# OpenSTA on a script text, through ircap's one runner; returns the log.
# A warning or error in the log is what tests look for.
proc run_sta {text dir} {lindex [ircap::tools::run_sta $text $dir sta_[pid]] 0}
testConstraint sta [expr {[auto_execok sta] ne ""}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint yosys [expr {[auto_execok yosys] ne ""}]
# The words a test runs before an external tool on its own decks and
# layouts (Magic, Netgen, ngspice, Yosys): a safety net that stops a tool
# that hung, so that CI ends.  Its stop is a failure naming the tool
# (tools::judge), never a pass or a value; nothing is decided by how long a
# run took, and the net is far above any run's time on two loaded cores.
set ::safety_net {timeout 1200}

# The .spiceinit of a test's own deck (one not planned by ircap): the kit's
# init file kitinit copied into dir, then one thread, as ircap's runner
# does (ngspice.tcl: num_threads, 2 when unset, overrides OMP_NUM_THREADS;
# two 2-thread runs on two cores stall one another).
proc one_thread_init {kitinit dir} {
    set text [ircap::read_file $kitinit]
    if {$text ne "" && ![string match *\n $text]} {append text \n}
    ircap::write_atomic [file join $dir .spiceinit] "${text}* one thread a run\nset num_threads=1\n"
}
# tools::run's -env for a test's own ngspice run
set ::one_thread_env {OMP_NUM_THREADS 1}

# Run a test's own deck (text) in dir/name with the kit's sky130 init and
# one thread; a run that fails, stops before the line done or is sick is an
# error.  Returns {name value} of the log's "name = value" lines whose name
# matches the regexp names and whose value is a number.  env: more of the
# run's environment.
proc run_indep_deck {dir name text names {done "Total elapsed time"} {env {}}} {
    set d [file join $dir $name]
    file mkdir $d
    one_thread_init [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] $d
    ircap::write_atomic [file join $d $name.sp] $text
    set log [ircap::tools::run ngspice [list -b $name.sp] -dir $d -log $name.log -env [list {*}$::one_thread_env {*}$env] \
        -done $done -prefix $::safety_net -task "independent deck $name"]
    set sick [ircap::ngspice::sick_causes $log]
    if {[llength $sick]} {error "independent deck $name: sick run: [join $sick {; }]"}
    set m {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*($names)\\s*=\\s*(\\S+)" $line -> k v] && [string is double -strict $v]} {dict set m $k $v}
    }
    return $m
}
