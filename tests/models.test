# models.test -- the model subset (lib/ircap/models.tcl, issue 12): a deck
# that loads only the devices it uses measures what the whole corner
# section measures, for each kit and method (tran, AC, timing); a device
# the kit does not define is an error naming it.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch models]
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
set ::env(IRCAP_QUIET) 1
# the subset is what these tests check, whatever IRCAP_MODELS says
set_kit sky130A -models subset

proc opts {method} {
    dict create -method $method -slew_index [ircap::tran::default_slew_index] \
        -load_index [ircap::tran::default_load_index] -states chosen -when "" \
        -output switching -bias low -pins ""
}

# Every number a job produced: its .meas values and the numbers of the data
# files it wrote (the AC method's wrdata files).
proc outputs {job} {
    set out [dict get $job values]
    foreach f [lsort [glob -nocomplain -directory [dict get $job dir] ac_*.txt]] {
        set k 0
        foreach x [regexp -all -inline {\S+} [ircap::read_file $f]] {
            if {[string is double -strict $x]} {dict set out "[file tail $f]:[incr k]" $x}
        }
    }
    return $out
}

# Run each job with the whole section, then with the subset; returns
# {number-of-values largest-relative-difference statuses deck-ok}.
proc identity {jobs} {
    set res {}
    foreach mode {full subset} {
        set js [lmap j $jobs {dict set j info model_mode $mode; set j}]
        set done [ircap::ngspice::run_all $js -jobs 2 -label "models $mode"]
        dict set res $mode [lmap j $done {outputs $j}]
        dict set res status_$mode [lsort -unique [lmap j $done {dict get $j status}]]
        dict set res deck_$mode [lmap j $done {ircap::read_file [dict get $j deckfile]}]
    }
    set n 0
    set worst 0.0
    foreach a [dict get $res full] b [dict get $res subset] {
        if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {return [list mismatch-keys]}
        dict for {k va} $a {
            set vb [dict get $b $k]
            set d [expr {abs($va - $vb)}]
            set s [expr {max(abs($va), abs($vb))}]
            # values at the noise floor (a current of 1e-20 A) compare absolutely
            set r [expr {$s > 1e-18 ? $d / $s : 0.0}]
            if {$r > $worst} {set worst $r}
            incr n
        }
    }
    # the subset decks name it; the whole-section decks do not
    set mark {*ircap: only the devices this deck uses*}
    set subset_used [expr {[llength [lsearch -all -glob [dict get $res deck_subset] $mark]] == [llength $jobs]
        && [llength [lsearch -all -glob [dict get $res deck_full] $mark]] == 0}]
    note [format "identity over %d values: largest relative difference %.3g" $n $worst]
    return [list [expr {$n > 0}] [expr {$worst <= 1e-6}] [dict get $res status_full] [dict get $res status_subset] $subset_used]
}
proc note {msg} {puts "  note: $msg"}

test models-1.1 {the index places a cell's devices (and only those) and names what it cannot place} -constraints ngspice -body {
    set info [ircap::kit::corner_info sky130A tt]
    set f [lindex [dict get $info models] 0]
    set ix [ircap::models::get_index $f tt {}]
    set need [ircap::models::closure $ix {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__nosuch} missing]
    list [lsort [lmap k $need {lindex [dict get $ix stmts] $k 1}]] $missing
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} sky130_fd_pr__nosuch}

test models-1.3 {bins no instance size can select are dropped; an unknown size keeps them all} -constraints ngspice -body {
    set info [ircap::kit::corner_info sky130A tt]
    set ix [ircap::models::get_index [lindex [dict get $info models] 0] tt {}]
    set k [lindex [dict get $ix defs sky130_fd_pr__nfet_01v8] 0]
    set body [lindex [dict get $ix stmts] $k 2]
    set bins {text {llength [regexp -all -inline -nocase -line {^\s*\.model\s+\S+\.[0-9]+\s} $text]}}
    set all [apply $bins $body]
    # l = 0.15, w = 0.65 (um, the section scales by 1e-6): one bin holds it
    set one [apply $bins [ircap::models::prune_bins $body {{0.15 0.65 1}} [dict get $ix scale]]]
    set unknown [apply $bins [ircap::models::prune_bins $body {{0.15 0.65 1} ?} [dict get $ix scale]]]
    list [expr {$all > 20}] $one [expr {$unknown == $all}]
} -result {1 1 1}

test models-1.2 {a device the kit does not define is an error naming it, for that job alone} -constraints ngspice -body {
    ircap::shipped::define sky130_fd_sc_hd__clkbuf_8
    set j [ircap::tran::plan sky130_fd_sc_hd__clkbuf_8 tt plain [opts tran]]
    # a netlist that names a device no section defines
    set net [glob [file join [dict get $j dir] *.spice]]
    set t [ircap::read_file $net]
    ircap::write_atomic $net "* DELIBERATE TEST FAULT (tests/models.test): sky130_fd_pr__nfet_01v8 renamed sky130_fd_pr__nfet_01v8_nosuch, a device no section defines\n[regsub {sky130_fd_pr__nfet_01v8 } $t {sky130_fd_pr__nfet_01v8_nosuch }]"
    set r [lindex [ircap::ngspice::run_all [list $j] -jobs 1] 0]
    list [dict get $r status] [string match {*sky130_fd_pr__nfet_01v8_nosuch not defined*set_kit -models full*} [dict get $r message]]
} -result {error 1}

test models-2.1 {sky130A tran: subset and whole section agree within 1e-6} -constraints ngspice -body {
    ircap::shipped::define sky130_fd_sc_hd__clkbuf_8
    identity [list [ircap::tran::plan sky130_fd_sc_hd__clkbuf_8 tt plain [opts tran]]]
} -result {1 1 ok ok 1}

test models-2.2 {sky130A AC: subset and whole section agree within 1e-6} -constraints ngspice -body {
    ircap::shipped::define sky130_fd_sc_hd__mux2i_1
    identity [list [ircap::ac::plan sky130_fd_sc_hd__mux2i_1 tt plain [dict replace [opts ac] -pins S]]]
} -result {1 1 ok ok 1}

test models-2.3 {sky130A timing (I/O driver): subset and whole section agree within 1e-6} -constraints ngspice -body {
    ircap::iocells::define
    identity [list [ircap::timing::probe ircap_io__tbuf_2 tt extracted]]
} -result {1 1 ok ok 1}

test models-3.1 {ihp-sg13g2 tran: subset and whole section agree within 1e-6} -constraints ngspice -body {
    set_kit ihp-sg13g2
    define_cell -name sg13g2_mux2_1 -liberty kit
    set r [identity [list [ircap::tran::plan sg13g2_mux2_1 tt plain [opts tran]]]]
    set_kit sky130A
    set r
} -result {1 1 ok ok 1}

test models-3.2 {ihp-sg13g2 AC: subset and whole section agree within 1e-6} -constraints ngspice -body {
    set_kit ihp-sg13g2
    define_cell -name sg13g2_mux2_1 -liberty kit
    set r [identity [list [ircap::ac::plan sg13g2_mux2_1 tt plain [dict replace [opts ac] -pins S]]]]
    set_kit sky130A
    set r
} -result {1 1 ok ok 1}

test models-3.3 {ihp-sg13g2 timing: subset and whole section agree within 1e-6} -constraints ngspice -body {
    set_kit ihp-sg13g2
    define_cell -name sg13g2_ebufn_2 -liberty kit
    set r [identity [list [ircap::timing::probe sg13g2_ebufn_2 tt plain]]]
    set_kit sky130A
    set r
} -result {1 1 ok ok 1}

if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
cleanupTests
