# pincap2.test -- a check over several pins names the one whose input is
# garbled and no other: the quasi-static method's collect after the
# runner, one fixture's charge printed as nan (issue 29; qs::collect
# once refused every fixture of a job whose status was error).
source [file join [file dirname [info script]] common.tcl]
set tmp [scratch pincap2]
set env(IRCAP_QUIET) 1
set hi 1e-9
set e 0.05

# The verdict of a job's rows: how many rows, then {pin state message}
# of each that is not ok, and whether any ok row lacks its four windows.
proc verdicts {rows cols} {
    set bad {}
    set lost 0
    foreach r $rows {
        if {[dict get $r status] eq "ok"} {
            foreach c $cols {if {![dict exists $r $c] || ![ircap::is_finite [dict get $r $c]]} {set lost 1}}
            continue
        }
        lappend bad [list [dict get $r pin] [dict get $r state] [dict get $r message]]
    }
    list [llength $rows] $bad $lost
}

# The runner's finish on a log written here: every value of job as ngspice
# prints it, the line of measurement m replaced by line ("" drops it).
# Returns the finished job (ngspice::finish: what every launcher gives a
# method's collect).
proc finished {job m line} {
    set lines {}
    dict for {n v} [dict get $job values] {
        if {$n ne $m} {lappend lines [format "%-20s=  %.5e" $n $v]} elseif {$line ne ""} {lappend lines $line}
    }
    set log [file join [dict get $job dir] ngspice.log]
    set ch [open $log w]
    puts $ch "Circuit: a test's log\n[join $lines \n]"
    close $ch
    dict set job expect [dict keys [dict get $job values]]
    return [ircap::ngspice::finish [dict remove $job values errors] $log 0 0.1]
}

# A quasi-static job as ircap::qs::collect receives it: fixtures {id pin
# rise fall}, the charges of the two ramps, and each fixture's written
# ramps (time, pin voltage, charge; no internal node) in dir.
proc qs_job {dir fixtures} {
    set vdd 1.8
    set meta {}
    set values {}
    lassign [ircap::qs::times] t1 t2 t3 t4
    foreach f $fixtures {
        lassign $f id pin rise fall
        dict set meta $id [dict create pin $pin state "" kind switch rank 0 swing $vdd]
        dict set values ${id}_qu [expr {-$rise * $vdd}]
        dict set values ${id}_qd [expr {$fall * $vdd}]
        set lines {}
        foreach k {0 1 2 3} {
            set t [expr {$t1 + $k * ($t2 - $t1) / 3.0}]
            lappend lines [format "%.6e %.6e %.6e" $t [expr {$k * $vdd / 3.0}] [expr {$rise * $k * $vdd / 3.0}]]
        }
        foreach k {0 1 2 3} {
            set t [expr {$t3 + $k * ($t4 - $t3) / 3.0}]
            lappend lines [format "%.6e %.6e %.6e" $t [expr {$vdd - $k * $vdd / 3.0}] [expr {$rise * $vdd - $fall * $k * $vdd / 3.0}]]
        }
        set ch [open [file join $dir qs_$id.txt] w]
        puts $ch [join $lines \n]
        close $ch
    }
    dict create status ok values $values errors {} meta $meta dir $dir nets {} vdd $vdd \
        cell sky130_fd_sc_hd__mux2i_1 kit sky130A corner tt netlist extracted log run.log
}
proc qs_fixtures {c p} {
    lmap id {f1 f2 f3} pin {A0 S A1} {expr {$id eq "f2" ? [list $id $pin $p $p] : [list $id $pin $c $c]}}
}
file mkdir [file join $tmp qs]

test sane-4.10 {qs::collect after the runner: one pin's charge printed as nan refuses that pin and no other} -body {
    set in [expr {$hi * (1 - $e)}]
    set rows [ircap::qs::collect [finished [qs_job [file join $tmp qs] [qs_fixtures $in $in]] f2_qd {f2_qd               =  nan}]]
    lassign [verdicts $rows cgg] n bad lost
    list $n [lmap b $bad {lindex $b 0}] $lost
} -result {3 S 0}

cleanupTests
