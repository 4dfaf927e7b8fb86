# findings_sg13.test -- the planted faults of tests/findings.test on the
# SG13G2 I/O cells: no false alarm on a clean library, and each fault
# caught by a value outside its tolerance on that pin, with its cause.
# The cells' own Liberty is kept clean; the library audited first is a copy
# of it with two slips planted by tests/cases/ircap_sg13_slips.patch (one of
# them on rxhys_1/A, a cell of this test).  Each faulted copy's first line
# says that it is a deliberate test fault and what it plants.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] faults.tcl]
set tmp [scratch findings_sg13]
set env(IRCAP_QUIET) 1
set cells {ircap_sg13__rxhys_1 ircap_sg13__tbuf_4 ircap_sg13__lrbuf_1}
ircap::iocells_sg13::define $cells
set csv [file join $tmp m.csv]
file delete -force $csv

proc show {f} {
    set s [format "%s/%s %s: measured rise %s fall %s, library rise %s fall %s, tolerance %.0f%%, cause: %s" \
        [dict get $f cell] [dict get $f pin] [dict get $f corner] [ircap::eng [dict get $f rise] F] [ircap::eng [dict get $f fall] F] \
        [ircap::eng [dict get $f lib_rise] F] [ircap::eng [dict get $f lib_fall] F] \
        [expr {100 * [ircap::findings::tol value]}] [dict get $f cause]]
    puts $s
    return $s
}
proc audit {lib {corner tt} {rows ""}} {
    global csv cells
    if {$rows eq ""} {set rows [ircap::results::read $csv]}
    return [qa_compare -liberty $lib -rows $rows -corner $corner -netlist extracted -cells $cells]
}
proc finding {res cell pin} {
    foreach f $res {if {[dict get $f cell] eq $cell && [dict get $f pin] eq $pin} {return $f}}
    error "no row for $cell/$pin"
}
# A copy of a file with a string map planted in it (what: what it plants).
proc plant {from to map what} {
    set t [ircap::read_file $from]
    set n [string map $map $t]
    if {$n eq $t} {error "plant: nothing changed"}
    return [write_fault $to tests/findings_sg13.test "a copy of [file tail $from] with $what" $n]
}
# A pin's de-embedding files as char_deembed options, one dummy left out
# (a user who has no such dummy gives none).
proc files_without {cell pin dummy} {
    set f [dict remove [ircap::deembed::iocell_files $cell $pin] $dummy]
    return [concat {*}[lmap {k v} $f {list -$k $v}]]
}
# the cells' own Liberty with its two slips (the rows name the library the
# cells were defined from; the copy's cells, pins and functions are its)
set slipped [apply_patch [ircap::iocells_sg13::liberty] [file join $::repo tests cases ircap_sg13_slips.patch] \
    [file join $tmp slips [file tail [ircap::iocells_sg13::liberty]]]]

# lrbuf_1/A is not claimed (lib/ircap/claims.tcl): of the four pins the
# slipped library gets wrong, three are judged (a listed miss).
test findings_sg13-0.1 {measure tt and ff, audit the library with its two slips planted, write the clean (corrected) ones} -constraints ngspice -body {
    char_pincap -cells $cells -corners {tt ff} -netlists extracted -csv $csv
    char_pincap -cells $cells -corners {tt ff} -netlists extracted -output held -csv $csv
    set res [audit $slipped]
    write_liberty -corrected [file join $tmp clean.lib]
    audit $slipped ff
    write_liberty -corrected [file join $tmp clean_ff.lib]
    # four pins judged (rxhys_1/A, tbuf_4/A and TE_B, lrbuf_1/A): an empty audit fails
    list [llength $res] [llength [lmap f $res {expr {[dict get $f wrong] ? 1 : [continue]}}]] [file exists [file join $tmp clean.lib]]
} -result {4 3 1}

test findings_sg13-0.2 {the clean libraries: no false alarm} -constraints ngspice -body {
    list [lmap f [audit [file join $tmp clean.lib]] {dict get $f wrong}] \
        [lmap f [audit [file join $tmp clean_ff.lib] ff] {dict get $f wrong}]
} -result {{0 0 0 0} {0 0 0 0}}

# The pins' estimates recomputed by the library's stated method: gate area
# x Cox over the gates on the pin (cells/gen/sg13/celldefs.tcl), each
# device with its own oxide's Cox from the kit's TOXO.  Returns the pins of
# lib whose capacitance is more than 0.5 aF (half its last digit) off it.
proc off_method {lib} {
    source [file join $::repo cells gen sg13 celldefs.tcl]
    set parm [ircap::read_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]]
    foreach t {n p} {
        if {![regexp "toxo\\s*=\\s*'(\[0-9.eE+-\]+)\\*sg13g2_lv_${t}mos_toxo'" $parm -> tox]} {error "no TOXO of sg13_lv_${t}mos"}
        set cox($t) [expr {3.9 * 8.8542e-12 / $tox}]
    }
    set h [ircap::liberty::read $lib]
    set off {}
    foreach cell [::ircap_cells_sg13::names] {
        foreach pin [::ircap_cells_sg13::get $cell inputs] {
            set c 0.0
            foreach d [::ircap_cells_sg13::get $cell devices] {
                lassign $d - type - gate - w l
                if {$gate eq $pin} {set c [expr {$c + $w * $l * 1e-12 * $cox($type)}]}
            }
            if {abs([dict get [ircap::liberty::pin $h $cell $pin] capacitance] - $c) > 0.5e-18} {lappend off $cell/$pin}
        }
    }
    return $off
}

test findings_sg13-0.3 {the cells' own Liberty holds every pin at its stated method's value; the patched copy differs on the two slipped pins only, and its first line says it is a deliberate test fault} -body {
    set first [lindex [split [ircap::read_file $slipped] \n] 0]
    puts $first
    list [off_method [ircap::iocells_sg13::liberty]] [off_method $slipped] \
        [string match "/\\* DELIBERATE TEST FAULT (tests/cases/ircap_sg13_slips.patch): *" $first] \
        [regexp {DELIBERATE TEST FAULT} [ircap::read_file [ircap::iocells_sg13::liberty]]] \
        [regexp {^# ircap_sg13_slips.patch -- DELIBERATE TEST FAULT: } [ircap::read_file [file join $::repo tests cases ircap_sg13_slips.patch]]]
} -result {{} {ircap_sg13__rxhys_1/A ircap_sg13__tbuf_8/TE_B} 1 0 1}

# With the transient rows only (no AC, whose hysteresis value sits far
# above), every measurement of rxhys_1/A sits 1.15x to 1.19x the slipped
# value: the audit names the devices (the slip counts the pmos gates with
# the nmos oxide).
test findings_sg13-0.4 {the slip on rxhys_1/A: the cells' own library holds the pin within its tolerance, the patched copy is wrong there, a device change} -constraints ngspice -body {
    set c [finding [audit [ircap::iocells_sg13::liberty]] ircap_sg13__rxhys_1 A]
    set p [finding [audit $slipped] ircap_sg13__rxhys_1 A]
    show $c
    show $p
    list [dict get $c wrong] [dict get $p wrong] [dict get $p cause]
} -result {0 1 {device change}}

# Measured rise/fall splits of these cells (extracted, switching): at tt the
# largest is 4.6 % (rxhys_1/A), at ss 4.2 %; the one pin above 5 % is
# lrbuf_1/A at ff (fall 14 % above rise), so the swap is planted there.
# lrbuf_1/A is left out by lib/ircap/claims.tcl (its methods disagree by
# 65-88 %): the audit gives it no verdict, so the swap is not found.  A
# listed miss (docs/NOT_MET.md, lrbuf_1/A's row) until the pin is claimed:
# the test holds what the audit does today, and fails when that changes.
test findings_sg13-1.1 {fault: rise and fall swapped on lrbuf_1/A at ff (the one pin whose split exceeds 5 %): a listed miss, no verdict while lrbuf_1/A is not claimed} -constraints ngspice -body {
    set clean [ircap::read_file [file join $tmp clean_ff.lib]]
    set c0 [string first {cell ("ircap_sg13__lrbuf_1")} $clean]
    regexp -start $c0 {pin \("A"\) \{.*?fall_capacitance : ([0-9.]+);.*?rise_capacitance : ([0-9.]+);} $clean -> f r
    set sub [string range $clean $c0 end]
    set swapped [string map [list "fall_capacitance : $f;" "fall_capacitance : $r;" "rise_capacitance : $r;" "rise_capacitance : $f;"] $sub]
    set lib [write_fault [file join $tmp swap.lib] tests/findings_sg13.test \
        "a copy of clean_ff.lib with lrbuf_1/A's rise_capacitance and fall_capacitance exchanged" "[string range $clean 0 [expr {$c0 - 1}]]$swapped"]
    set fd [finding [audit $lib ff] ircap_sg13__lrbuf_1 A]
    show $fd
    set split [expr {abs([ircap::findings::asym [dict get $fd rise] [dict get $fd fall]])}]
    list [dict get $fd wrong] [dict get $fd cause] [expr {$split > 0.05}] [regexp {^not claimed: the level-restoring} [dict get $fd claim]]
} -result {0 {not claimed} 1 1}

test findings_sg13-1.2 {fault: capacitive_load_unit off by 1000} -constraints ngspice -body {
    set lib [plant [file join $tmp clean.lib] [file join $tmp unit.lib] {{capacitive_load_unit(1, "pf")} {capacitive_load_unit(1, "ff")}} \
        "capacitive_load_unit ff, its values written in pf"]
    set res [audit $lib]
    show [lindex $res 0]
    list [llength $res] [lsort -unique [lmap f $res {dict get $f cause}]]
} -result {4 {{not claimed} {unit error}}}

test findings_sg13-1.3 {fault: the receiver's input transistor length doubled (netlist)} -constraints ngspice -body {
    set ext [ircap::cell::netlist ircap_sg13__rxhys_1 extracted]
    set out {}
    set n 0
    foreach line [split [ircap::read_file $ext] \n] {
        if {[regexp {^X\S+ \S+ A \S+ } $line] && [regsub {l=0\.13u\M} $line {l=0.26u} line]} {incr n}
        lappend out $line
    }
    set bad [write_fault [file join $tmp rxhys_longL.spice] tests/findings_sg13.test \
        "a copy of [file tail $ext] with the gates on A drawn twice as long (l=0.13u -> l=0.26u on $n devices)" [join $out \n]]
    define_cell -name ircap_sg13__rxhys_1 -kit ihp-sg13g2 -liberty [ircap::iocells_sg13::liberty] -extracted $bad
    set rows [concat [char_pincap -cells ircap_sg13__rxhys_1 -netlists extracted -csv [file join $tmp bad.csv]] \
        [char_pincap -cells ircap_sg13__rxhys_1 -netlists extracted -output held -csv [file join $tmp bad.csv]]]
    ircap::iocells_sg13::define ircap_sg13__rxhys_1
    set fd [finding [audit [file join $tmp clean.lib] tt $rows] ircap_sg13__rxhys_1 A]
    show $fd
    list [expr {$n >= 2}] [dict get $fd wrong] [dict get $fd cause]
} -result {1 1 {device change}}

test findings_sg13-1.4 {fault: the open dummy left out, fixture above 5 % of the pin} -constraints ngspice -body {
    set rows [char_deembed -cells ircap_sg13__tbuf_4 -pins TE_B {*}[files_without ircap_sg13__tbuf_4 TE_B open] -csv [file join $tmp d.csv]]
    set r [lindex [lmap x $rows {expr {[dict get $x netlist] eq "short_only" ? $x : [continue]}}] 0]
    set cell [lindex [lmap x $rows {expr {[dict get $x netlist] eq "extracted" ? [dict get $x cgg] : [continue]}}] 0]
    puts [format "tbuf_4/TE_B: cell alone %s, residue %s, tolerance %.0f%%, cause: %s" [ircap::eng $cell F] \
        [ircap::eng [dict get $r residue] F] [expr {100*$ircap::deembed::residual_share}] [dict get $r status]]
    list [dict get $r status] [expr {[dict get $r residue] > $ircap::deembed::residual_share * $cell}]
} -result {{residual fixture} 1}

test findings_sg13-1.5 {fault: the enable pin's timing_sense inverted} -constraints ngspice -body {
    set t [char_timing -cells ircap_sg13__tbuf_4 -corners tt -slew_points 2 -load_points 2 \
        -liberty_dir $tmp -pincap [ircap::results::read $csv]]
    set arcs [dict get $t arcs]
    set clean [file join $tmp clean.lib]
    set txt [ircap::read_file $clean]
    set c0 [string first {cell ("ircap_sg13__tbuf_4")} $txt]
    set k [string first {timing_type : "three_state_enable"} $txt $c0]
    set g [string last {timing_sense : "negative_unate"} $txt $k]
    set bad [string replace $txt $g [expr {$g + [string length {timing_sense : "negative_unate"}] - 1}] {timing_sense : "positive_unate"}]
    set lib [write_fault [file join $tmp sense.lib] tests/findings_sg13.test \
        "a copy of clean.lib with tbuf_4 TE_B->Z three_state_enable's timing_sense written positive_unate" $bad]
    set res [qa_compare -liberty $lib -rows [ircap::results::read $csv] -corner tt -netlist extracted -cells ircap_sg13__tbuf_4 -arcs $arcs]
    set wrong [lmap f $res {expr {[dict exists $f timing_type] && [dict get $f wrong] ? $f : [continue]}}]
    set cleanres [qa_compare -liberty $clean -rows [ircap::results::read $csv] -corner tt -netlist extracted -cells ircap_sg13__tbuf_4 -arcs $arcs]
    set falsealarm [lmap f $cleanres {expr {[dict get $f wrong] ? $f : [continue]}}]
    foreach f $wrong {
        puts [format "%s %s -> %s %s: library %s, measured %s, cause: %s" [dict get $f cell] [dict get $f related_pin] \
            [dict get $f pin] [dict get $f timing_type] [dict get $f library_sense] [dict get $f measured_sense] [dict get $f cause]]
    }
    # both audits judge the same arcs, and some: no false alarm on nothing
    set narcs [llength [lmap f $cleanres {expr {[dict exists $f timing_type] ? 1 : [continue]}}]]
    list [llength $wrong] [dict get [lindex $wrong 0] related_pin] [dict get [lindex $wrong 0] cause] [llength $falsealarm] \
        [expr {$narcs > 0 && $narcs == [llength [lmap f $res {expr {[dict exists $f timing_type] ? 1 : [continue]}}]]}]
} -result {1 TE_B timing_sense 0 1}

test findings_sg13-2.1 {the corrected library: sta reads it with no warning} -constraints {ngspice sta} -body {
    set log [run_sta "read_liberty [file join $tmp clean.lib]" $tmp]
    regexp -nocase {warning|error} $log
} -result 0

# The corrected Liberty writes no value measured on a view ircap does not
# claim (lib/ircap/claims.tcl): the kit's I/O pads on their extracted
# netlists.  Rows written in the test (the pad's core input at twice the kit's
# value), so no run is needed: what is judged is where the value goes.
test findings_sg13-3.1 {corrected Liberty: an sg13g2_io pad audited on its extracted netlist is left as written, marked with why; on its plain one it is corrected} -body {
    set c sg13g2_IOPadOut16mA
    ircap::shipped::define_io $c
    set kitlib [dict get $ircap::cell::cells($c) liberty]
    set k [ircap::liberty::read $kitlib]
    set b [ircap::liberty::create claims_io $k]
    ircap::liberty::set_cell $b $c [ircap::liberty::cell $k $c]
    set lib [file join $tmp claims_io.lib]
    ircap::liberty::write $lib $b
    set a [ircap::liberty::pin $k $c c2p]
    set rows {}
    foreach view {plain extracted} {
        lappend rows [dict create cell $c pin c2p kit ihp-sg13g2 corner tt netlist $view method tran state "" rank 0 \
            output_mode switching status ok message "" liberty [file normalize $kitlib] \
            rise_capacitance [expr {2 * [dict get $a rise_capacitance]}] fall_capacitance [expr {2 * [dict get $a fall_capacitance]}]]
    }
    set out {}
    foreach view {extracted plain} {
        set f [lindex [qa_compare -liberty $lib -rows $rows -corner tt -netlist $view -cells $c] 0]
        set cl [file join $tmp claims_io_$view.corrected.lib]
        write_liberty -corrected $cl
        set t [ircap::read_file $cl]
        lassign [ircap::findings::pin_span $t $c c2p $cl] ps pe
        set body [string range $t $ps $pe]
        lappend out [list $view [dict get $f library] [regexp {/\* ircap: left as written, not claimed: sg13g2_io cells, extracted netlists} $body] \
            [regexp {ircap: was} $body]]
    }
    ircap::iocells_sg13::define $cells
    set out
} -result {{extracted sg13g2_io 1 0} {plain sg13g2_io 0 1}}

cleanupTests
