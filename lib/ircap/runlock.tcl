# runlock.tcl -- one worker a run folder.
#
# A job's folder holds its deck, its .spiceinit, ngspice.log and
# ngspice.rc: two runs in one folder would write over each other's files
# and read each other's results.  So the runner (ngspice::run_all) takes
# the folder's lock before it writes anything there and releases it once
# the job is finished.  The lock is a file, ircap.lock, made with O_EXCL
# (of two processes that try at once, one wins), naming its holder:
#   pid P host H   a run of ircap's process P on host H
#   batch DIR      a job list written for GNU parallel or Slurm
#                  (-launcher write), run later by another process;
#                  launch::collect DIR releases it
# A folder held by another live run is an error for the job that wanted it,
# naming the holder, never a second worker in the folder; so is a second
# job of the same run planned into the folder of a first.  A lock whose
# holder is gone (this host and no such process, or a batch whose folder
# was removed) is stale: it is taken over, with a progress line saying so.

namespace eval ircap::runlock {
    # the folders this process holds now: normalised dir -> job id
    variable held {}
    variable name ircap.lock
}

proc ircap::runlock::file_of {dir} {
    variable name
    return [file join $dir $name]
}

# This process as a lock's holder.
proc ircap::runlock::me {} {
    return [list pid [pid] host [info hostname]]
}

# Take dir's lock for job `id`; returns "" when taken, else why not.
proc ircap::runlock::take {dir id} {
    variable held
    set dir [file normalize $dir]
    if {[dict exists $held $dir]} {
        return "run folder $dir is already the folder of job '[dict get $held $dir]' of this run: one worker a run folder"
    }
    file mkdir $dir
    set f [file_of $dir]
    # a second try only after a stale lock was removed
    foreach try {1 2} {
        if {![catch {open $f {WRONLY CREAT EXCL}} ch]} {
            puts $ch [me]
            close $ch
            dict set held $dir $id
            return ""
        }
        if {![file exists $f]} {return "run folder $dir: cannot make its lock $f: $ch"}
        set who [holder $f]
        if {![stale $who]} {
            return "run folder $dir is held by [describe $who] (its lock $f): one worker a run folder; wait for that run to end, or remove the lock if its holder is gone"
        }
        ircap::progress "run folder $dir: its lock was held by [describe $who], which is gone; taken over"
        file delete -force $f
    }
    return "run folder $dir: its lock $f came back after a stale one was removed"
}

# A lock file's holder as a dict (pid host, or batch), {} when it names none.
proc ircap::runlock::holder {f} {
    if {[catch {string trim [ircap::read_file $f]} text]} {return {}}
    if {[catch {dict size $text}] || !([dict exists $text pid] && [dict exists $text host]) && ![dict exists $text batch]} {
        return [dict create garbled $text]
    }
    return $text
}

proc ircap::runlock::describe {who} {
    if {[dict exists $who batch]} {return "the written job list [dict get $who batch] (ircap::launch::collect releases it)"}
    if {[dict exists $who pid]} {return "process [dict get $who pid] on [dict get $who host]"}
    if {[dict exists $who garbled]} {return "a lock that names no holder ('[string range [dict get $who garbled] 0 60]')"}
    return "a lock that cannot be read"
}

# Is a holder gone?  A process of this host that no longer runs (or this
# process, which holds only what `held` lists), a batch whose folder was
# removed.  A holder that cannot be checked (another host, a garbled or
# unreadable lock) is never taken for gone.
proc ircap::runlock::stale {who} {
    if {[dict exists $who batch]} {return [expr {![file exists [file join [dict get $who batch] jobs.tcl]]}]}
    if {![dict exists $who pid] || [dict get $who host] ne [info hostname]} {return 0}
    if {[dict get $who pid] == [pid]} {return 1}
    return [expr {![file isdirectory /proc/[dict get $who pid]]}]
}

# Release dir's lock if this process holds it.
proc ircap::runlock::release {dir} {
    variable held
    set dir [file normalize $dir]
    if {![dict exists $held $dir]} return
    dict unset held $dir
    set f [file_of $dir]
    if {[holder $f] eq [me]} {file delete -force $f}
}

# Hand dir's lock from this process to a written job list (batch folder).
proc ircap::runlock::hand_over {dir batch} {
    variable held
    set dir [file normalize $dir]
    if {![dict exists $held $dir]} return
    ircap::write_atomic [file_of $dir] "[list batch [file normalize $batch]]\n"
    dict unset held $dir
}

# Release dir's lock if the batch folder `batch` holds it.
proc ircap::runlock::release_batch {dir batch} {
    set f [file_of $dir]
    if {[file exists $f] && [holder $f] eq [list batch [file normalize $batch]]} {file delete -force $f}
}
