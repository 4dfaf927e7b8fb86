# tran_step.tcl -- the transient method's step: fine only over the ramps
# (step_control windows, the default) against ramp / 20 throughout (the
# old step, everywhere), both judged against a reference at ramp / 80
# throughout, on every pin and state of the six shipped cells and the
# user's I/O cells (sky130: plain and extracted, output switching and
# held; SG13G2: plain), tt/ss/ff.  Prints, per step and charge window,
# the median and worst |value / reference - 1|, and the wall time and
# ngspice time points of each step.
# usage: bin/ircap run bench/tran_step.tcl ?-out FILE? ?-jobs N? ?-sets LIST? ?-controls LIST?
set outfile [file join [ircap::root] reports tran_step.txt]
set jobs [ircap::ngspice::cores]
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -out {set outfile [lindex $argv [incr i]]}
        -jobs {set jobs [lindex $argv [incr i]]}
        -sets {set only [lindex $argv [incr i]]}
        -controls {set controls [lindex $argv [incr i]]}
        default {error "tran_step.tcl: unknown argument '[lindex $argv $i]' (usage: ?-out FILE? ?-jobs N? ?-sets LIST? ?-controls LIST?)"}
    }
}
set out ""
proc line {s} {global out; puts $s; append out $s\n}
set corners {tt ss ff}
set sets [list \
    shipped [list sky130A [ircap::shipped::define] {plain extracted} switching] \
    iocells [list sky130A [ircap::iocells::define] {plain extracted} switching] \
    iocells_held [list sky130A [ircap::iocells::define] extracted held] \
    iocells_sg13 [list ihp-sg13g2 [ircap::iocells_sg13::define] plain switching]]
if {[info exists only]} {set sets [dict filter $sets script {k v} {expr {$k in $only}}]}
if {![info exists controls]} {set controls {everywhere windows}}
set csv [ircap::build_dir results tran_step.csv]

# rows of one step control: {key {rr fr rs fs}}; wall time; time points
proc run_all {control} {
    global sets corners jobs csv
    set ::ircap::tran::step_control $control
    set vals {}
    set t0 [clock milliseconds]
    dict for {name s} $sets {
        lassign $s kit cells views output
        set_kit $kit
        foreach r [char_pincap -cells $cells -corners $corners -netlists $views -output $output -jobs $jobs -csv $csv] {
            set k [list $name [dict get $r cell] [dict get $r pin] [dict get $r corner] [dict get $r netlist] [dict get $r state]]
            if {[dict get $r status] ne "ok"} {error "tran_step.tcl: $control: $k: [dict get $r message]"}
            dict set vals $k [lmap w {rise_ramp fall_ramp rise_settle fall_settle} {dict get $r $w}]
        }
    }
    set ::ircap::tran::step_control windows
    return [list $vals [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

line "ircap tran step bench: the step fine over the ramps only (windows, the default) against ramp / 20"
line "throughout (everywhere, the step before), each against ramp / 80 throughout (reference); every pin and"
line "state of the shipped cells and the user's I/O cells, tt/ss/ff, -jobs $jobs"
line "written by bin/ircap run bench/tran_step.tcl; step_window [ircap::tran::sp $ircap::tran::step_window] s, step_max [ircap::tran::sp $ircap::tran::step_max] s"
line ""
set res {}
foreach control [concat reference $controls] {
    ircap::progress "tran_step: $control"
    dict set res $control [run_all $control]
}
lassign [dict get $res reference] ref tref
line [format "%-11s %-12s %6s %26s %26s %26s %26s" step set rows "rise ramp median/worst" "fall ramp" "rise settle" "fall settle"]
set worst {}
set worstrow {}
foreach control $controls {
    lassign [dict get $res $control] vals t
    foreach name [concat [dict keys $sets] all] {
        set errs {{} {} {} {}}
        dict for {k v} $vals {
            if {$name ne "all" && [lindex $k 0] ne $name} continue
            set rv [dict get $ref $k]
            for {set w 0} {$w < 4} {incr w} {
                set e [expr {abs([lindex $v $w] / [lindex $rv $w] - 1)}]
                lset errs $w [concat [lindex $errs $w] $e]
                if {$name eq "all" && (![dict exists $worstrow $control $w] || $e > [lindex [dict get $worstrow $control $w] 0])} {
                    dict set worstrow $control $w [list $e [lrange $k 1 end]]
                }
            }
        }
        set l [format "%-11s %-12s %6d" $control $name [llength [lindex $errs 0]]]
        foreach e $errs {append l [format " %12.3f%% /%8.3f%%" [expr {100 * [ircap::median $e]}] [expr {100 * [ircap::maxabs $e]}]]}
        line $l
        if {$name eq "all"} {dict set worst $control [lmap e $errs {ircap::maxabs $e}]}
    }
}
foreach control $controls {
    foreach w {0 1 2 3} wn {"rise ramp" "fall ramp" "rise settle" "fall settle"} {
        lassign [dict get $worstrow $control $w] e k
        line [format "worst %-11s %-11s %7.3f%%  %s" $control $wn [expr {100 * $e}] $k]
    }
}
line ""
foreach control [concat reference $controls] {
    line [format "wall %-11s %7.1f s" $control [lindex [dict get $res $control] 1]]
}
if {$controls ne {everywhere windows}} {ircap::write_atomic $outfile $out; return}
set we [dict get $worst everywhere]
set ww [dict get $worst windows]
line [format "summary tran_step windows against everywhere: wall %.2fx faster; worst |error| against the reference, ramp windows %.3f%% (everywhere %.3f%%), settle windows %.3f%% (everywhere %.3f%%)" \
    [expr {[lindex [dict get $res everywhere] 1] / [lindex [dict get $res windows] 1]}] \
    [expr {100 * max([lindex $ww 0], [lindex $ww 1])}] [expr {100 * max([lindex $we 0], [lindex $we 1])}] \
    [expr {100 * max([lindex $ww 2], [lindex $ww 3])}] [expr {100 * max([lindex $we 2], [lindex $we 3])}]]
ircap::write_atomic $outfile $out
