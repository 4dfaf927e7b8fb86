# findings.test -- the audit of a user's Liberty: no false alarm on a clean
# library, and each planted fault caught by a value outside its tolerance on
# that pin (not by a simulator error), with the cause.  Each fault is
# planted in a copy whose first line says that it is a deliberate test
# fault and what it plants (tests/faults.tcl: write_fault, mark_fault).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] faults.tcl]
set tmp [scratch findings]
set env(IRCAP_QUIET) 1
set cells {ircap_io__rxhys_1 ircap_io__tbuf_4}
ircap::iocells::define $cells
set csv [file join $tmp m.csv]
file delete -force $csv

proc show {f} {
    # the pin, measured value, library value, tolerance and cause
    set s [format "%s/%s: measured rise %s fall %s, library rise %s fall %s, tolerance %.0f%%, cause: %s" \
        [dict get $f cell] [dict get $f pin] [ircap::eng [dict get $f rise] F] [ircap::eng [dict get $f fall] F] \
        [ircap::eng [dict get $f lib_rise] F] [ircap::eng [dict get $f lib_fall] F] \
        [expr {100 * [ircap::findings::tol value]}] [dict get $f cause]]
    puts $s
    return $s
}
proc audit {lib {rows ""}} {
    global csv cells
    if {$rows eq ""} {set rows [ircap::results::read $csv]}
    return [qa_compare -liberty $lib -rows $rows -corner tt -netlist extracted -cells $cells]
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
    return [write_fault $to tests/findings.test "a copy of [file tail $from] with $what" $n]
}
# A pin's de-embedding files as char_deembed options, one dummy left out
# (a user who has no such dummy gives none).
proc files_without {cell pin dummy} {
    set f [dict remove [ircap::deembed::iocell_files $cell $pin] $dummy]
    return [concat {*}[lmap {k v} $f {list -$k $v}]]
}

test findings-0.1 {measure, audit the cells' own library of estimates, write the clean (corrected) one} -constraints ngspice -body {
    char_pincap -cells $cells -netlists extracted -csv $csv
    char_pincap -cells $cells -netlists extracted -output held -csv $csv
    set res [audit [ircap::iocells::liberty]]
    write_liberty -corrected [file join $tmp clean.lib]
    write_findings [file join $tmp estimates_findings.txt]
    # the pins judged (rxhys_1/A, tbuf_4/A and TE_B), then those wrong
    list [llength $res] [llength [lmap f $res {expr {[dict get $f wrong] ? 1 : [continue]}}]] [file exists [file join $tmp clean.lib]]
} -result {3 3 1}

test findings-0.2 {the clean library: no false alarm} -constraints ngspice -body {
    set res [audit [file join $tmp clean.lib]]
    lmap f $res {dict get $f wrong}
} -result {0 0 0}

test findings-1.1 {fault: rise and fall swapped on a pin whose measured split exceeds 5 %} -constraints ngspice -body {
    set clean [ircap::read_file [file join $tmp clean.lib]]
    # rxhys_1/A: swap the two values in the pin group
    regexp {pin \("A"\) \{.*?fall_capacitance : ([0-9.]+);.*?rise_capacitance : ([0-9.]+);} $clean -> f r
    set lib [plant [file join $tmp clean.lib] [file join $tmp swap.lib] \
        [list "fall_capacitance : $f;" "fall_capacitance : $r;" "rise_capacitance : $r;" "rise_capacitance : $f;"] \
        "rxhys_1/A's rise_capacitance and fall_capacitance exchanged"]
    set fd [finding [audit $lib] ircap_io__rxhys_1 A]
    show $fd
    set split [expr {abs([ircap::findings::asym [dict get $fd rise] [dict get $fd fall]])}]
    list [dict get $fd wrong] [dict get $fd cause] [expr {$split > 0.05}]
} -result {1 {rise/fall swap} 1}

test findings-1.2 {fault: capacitive_load_unit off by 1000} -constraints ngspice -body {
    set lib [plant [file join $tmp clean.lib] [file join $tmp unit.lib] {{capacitive_load_unit(1.0000000000, "pf")} {capacitive_load_unit(1.0000000000, "ff")}} \
        "capacitive_load_unit ff, its values written in pf"]
    set res [audit $lib]
    show [lindex $res 0]
    # every pin judged: an empty or short audit is no pass
    list [llength $res] [lsort -unique [lmap f $res {dict get $f cause}]]
} -result {3 {{unit error}}}

test findings-1.3 {fault: the receiver's input transistor length doubled (netlist)} -constraints ngspice -body {
    # the layout ircap measures, with the gates on A drawn twice as long
    set ext [ircap::cell::netlist ircap_io__rxhys_1 extracted]
    set t [ircap::read_file $ext]
    set out {}
    set n 0
    foreach line [split $t \n] {
        if {[regexp {^X\S+ \S+ A \S+ } $line] && [regsub {l=0\.15\M} $line {l=0.3} line]} {incr n}
        lappend out $line
    }
    set bad [write_fault [file join $tmp rxhys_longL.spice] tests/findings.test \
        "a copy of [file tail $ext] with the gates on A drawn twice as long (l=0.15 -> l=0.3 on $n devices)" [join $out \n]]
    define_cell -name ircap_io__rxhys_1 -kit sky130A -liberty [ircap::iocells::liberty] -extracted $bad
    set rows [concat [char_pincap -cells ircap_io__rxhys_1 -netlists extracted -csv [file join $tmp bad.csv]] \
        [char_pincap -cells ircap_io__rxhys_1 -netlists extracted -output held -csv [file join $tmp bad.csv]]]
    ircap::iocells::define ircap_io__rxhys_1
    set fd [finding [audit [file join $tmp clean.lib] $rows] ircap_io__rxhys_1 A]
    show $fd
    list [expr {$n >= 2}] [dict get $fd wrong] [dict get $fd cause]
} -result {1 1 {device change}}

test findings-1.4 {fault: the open dummy left out, fixture above 5 % of the pin} -constraints ngspice -body {
    set rows [char_deembed -cells ircap_io__tbuf_4 -pins TE_B {*}[files_without ircap_io__tbuf_4 TE_B open] -csv [file join $tmp d.csv]]
    set r [lindex [lmap x $rows {expr {[dict get $x netlist] eq "short_only" ? $x : [continue]}}] 0]
    set cell [lindex [lmap x $rows {expr {[dict get $x netlist] eq "extracted" ? [dict get $x cgg] : [continue]}}] 0]
    puts [format "tbuf_4/TE_B: cell alone %s, residue %s, tolerance %.0f%%, cause: %s" [ircap::eng $cell F] \
        [ircap::eng [dict get $r residue] F] [expr {100*$ircap::deembed::residual_share}] [dict get $r status]]
    list [dict get $r status] [expr {[dict get $r residue] > $ircap::deembed::residual_share * $cell}]
} -result {{residual fixture} 1}

test findings-1.5 {fault: the enable pin's timing_sense inverted} -constraints ngspice -body {
    # the measured direction of each arc of the driver x4 (a small table is
    # enough for the sense)
    set t [char_timing -cells ircap_io__tbuf_4 -corners tt -slew_points 2 -load_points 2 \
        -liberty_dir $tmp -pincap [ircap::results::read $csv]]
    set arcs [dict get $t arcs]
    set clean [file join $tmp clean.lib]
    set txt [ircap::read_file $clean]
    # in tbuf_4's Z pin: the three_state_enable arc's sense, negative -> positive
    set c0 [string first {cell ("ircap_io__tbuf_4")} $txt]
    set k [string first {timing_type : "three_state_enable"} $txt $c0]
    set g [string last {timing_sense : "negative_unate"} $txt $k]
    set bad [string replace $txt $g [expr {$g + [string length {timing_sense : "negative_unate"}] - 1}] {timing_sense : "positive_unate"}]
    set lib [write_fault [file join $tmp sense.lib] tests/findings.test \
        "a copy of clean.lib with tbuf_4 TE_B->Z three_state_enable's timing_sense written positive_unate" $bad]
    set res [qa_compare -liberty $lib -rows [ircap::results::read $csv] -corner tt -netlist extracted -cells ircap_io__tbuf_4 -arcs $arcs]
    set wrong [lmap f $res {expr {[dict exists $f timing_type] && [dict get $f wrong] ? $f : [continue]}}]
    set cleanres [qa_compare -liberty $clean -rows [ircap::results::read $csv] -corner tt -netlist extracted -cells ircap_io__tbuf_4 -arcs $arcs]
    set falsealarm [lmap f $cleanres {expr {[dict get $f wrong] ? $f : [continue]}}]
    foreach f $wrong {
        puts [format "%s %s -> %s %s: library %s, measured %s, cause: %s" [dict get $f cell] [dict get $f related_pin] \
            [dict get $f pin] [dict get $f timing_type] [dict get $f library_sense] [dict get $f measured_sense] [dict get $f cause]]
    }
    # what each audit judged: tbuf_4's two input pins and its arcs, the
    # same arcs in both (none judged would make the false-alarm count 0)
    set narcs [lmap r [list $res $cleanres] {llength [lmap f $r {expr {[dict exists $f timing_type] ? $f : [continue]}}]}]
    list [expr {[llength $cleanres] - [lindex $narcs 1]}] [expr {[lindex $narcs 0] > 0 && [lindex $narcs 0] == [lindex $narcs 1]}] \
        [llength $wrong] [dict get [lindex $wrong 0] related_pin] [dict get [lindex $wrong 0] cause] [llength $falsealarm]
} -result {2 1 1 TE_B timing_sense 0}

test findings-2.1 {the corrected library: sta reads it with no warning, yosys maps with it} -constraints {ngspice sta yosys} -body {
    set lib [file join $tmp clean.lib]
    set log [run_sta "read_liberty $lib" $tmp]
    set v [file join $tmp t.v]
    ircap::write_atomic $v "module t(input a, input en_n, output z);\n  ircap_io__tbuf_4 u0 (.A(a), .TE_B(en_n), .Z(z));\nendmodule\n"
    set rc [catch {ircap::tools::run yosys [list -p "read_liberty -lib $lib; read_verilog $v; hierarchy -top t; stat -liberty $lib"] \
        -log [file join $tmp yosys_t.log] -done "End of script." -env {TMPDIR /tmp}} ylog]
    list [regexp -nocase {warning|error} $log] $rc [regexp {ircap_io__tbuf_4} $ylog]
} -result {0 0 1}

# --- several faults at once (issue 15): the rules hold together

# Every input pin of the cells in a library text: {cell pin start end}.
proc input_pins {text file} {
    set out {}
    foreach c $::cells {
        dict for {pn p} [dict get [ircap::liberty::cell [ircap::liberty::read $file] $c] pins] {
            if {[dict get $p direction] ne "input"} continue
            lappend out [list $c $pn {*}[ircap::findings::pin_span $text $c $pn $file]]
        }
    }
    return $out
}

test findings-3.1 {unit error with the values also 20-70 % off on every pin: "unit error" named first, and the value too} -constraints ngspice -body {
    set clean [file join $tmp clean.lib]
    set t [ircap::read_file $clean]
    # each pin's values scaled by its own factor, from the end of the file back
    set factors {1.7 0.3 1.25 0.75 1.45}
    set k -1
    foreach p [lsort -integer -decreasing -index 2 [input_pins $t $clean]] {
        lassign $p c pn s e
        set f [lindex $factors [expr {[incr k] % [llength $factors]}]]
        set body [string range $t $s $e]
        foreach a {capacitance rise_capacitance fall_capacitance} {
            regexp "\n(\[ \t\]*)$a : (\[0-9.eE+-\]+);" $body -> ind v
            set body [string map [list "\n$ind$a : $v;" "\n$ind$a : [ircap::liberty::fmt [expr {$v * $f}]];"] $body]
        }
        set t [string replace $t $s $e $body]
    }
    set t [string map {{capacitive_load_unit(1.0000000000, "pf")} {capacitive_load_unit(1.0000000000, "ff")}} $t]
    set lib [write_fault [file join $tmp unit_off.lib] tests/findings.test \
        "a copy of clean.lib with capacitive_load_unit ff (values in pf) and each input pin's values scaled by one of $factors" $t]
    set res [audit $lib]
    foreach f $res {
        show $f
        puts "    [dict get $f evidence]"
    }
    list [llength $res] [lsort -unique [lmap f $res {dict get $f cause}]] \
        [lsort -unique [lmap f $res {expr {abs(([dict get $f err_rise] + 1) * 1e3 - 1) >= 0.2 ? "off 20-70 %" : "within 20 %"}}]] \
        [lsort -unique [lmap f $res {expr {[llength [dict get $f causes]] > 1}}]]
} -result {3 {{unit error}} {{off 20-70 %}} 1}

test findings-3.2 {a rise/fall swap on a pin whose measured split is between 5 % and 8 %, values otherwise exact} -constraints ngspice -body {
    # the driver x2 measured too: its pins' splits (TE_B about 7 %) widen the choice
    ircap::iocells::define ircap_io__tbuf_2
    set rows [concat [ircap::results::read $csv] \
        [char_pincap -cells ircap_io__tbuf_2 -netlists extracted -csv [file join $tmp tbuf_2.csv]] \
        [char_pincap -cells ircap_io__tbuf_2 -netlists extracted -output held -csv [file join $tmp tbuf_2.csv]]]
    set best ""
    foreach c [concat $cells ircap_io__tbuf_2] {
        foreach pn {A TE_B} {
            set m [ircap::findings::measured $rows $c $pn tt extracted]
            if {[dict get $m rise] eq ""} continue
            set sp [expr {abs([ircap::findings::asym [dict get $m rise] [dict get $m fall]])}]
            if {$sp > 0.05 && $sp < 0.08 && ($best eq "" || abs($sp - 0.065) < abs([lindex $best 2] - 0.065))} {
                set best [list $c $pn $sp $m]
            }
        }
    }
    lassign $best c pn sp m
    # a library holding the measured values exactly, rise and fall exchanged
    set h [ircap::liberty::read [ircap::iocells::liberty]]
    set lc [ircap::liberty::cell $h $c]
    dict set lc pins $pn rise_capacitance [dict get $m fall]
    dict set lc pins $pn fall_capacitance [dict get $m rise]
    dict set lc pins $pn capacitance [expr {([dict get $m rise] + [dict get $m fall]) / 2}]
    set b [ircap::liberty::create swap_split $h]
    ircap::liberty::set_cell $b $c $lc
    set lib [file join $tmp swap_split.lib]
    ircap::liberty::write $lib $b
    mark_fault $lib tests/findings.test "$c/$pn written with ircap's measured values, rise_capacitance and fall_capacitance exchanged"
    set fd [finding [qa_compare -liberty $lib -rows $rows -corner tt -netlist extracted -cells $c] $c $pn]
    show $fd
    puts [format "measured split %.1f %%, asymmetry tolerance %.0f %%" [expr {100 * $sp}] [expr {100 * [ircap::findings::tol asymmetry]}]]
    list [expr {$best ne ""}] [dict get $fd wrong] [dict get $fd cause] \
        [expr {abs([dict get $fd err_rise]) < [ircap::findings::tol value] && abs([dict get $fd err_fall]) < [ircap::findings::tol value]}]
} -result {1 1 {rise/fall swap} 1}

test findings-3.3 {the Miller cause: a library written with the output-held value of an inverter: the measurement says "Miller effect"; on the plain netlist, which claims.tcl leaves out for sky130, no verdict (a listed miss)} -constraints ngspice -body {
    # sky130 hd inv_1 on its schematic netlist: with a slow input (500 ps)
    # into a light load (2 fF) the output swings while the input ramps, so
    # the switching value holds the gate-drain capacitance twice
    set inv sky130_fd_sc_hd__inv_1
    define_cell -name $inv -liberty kit
    set mcsv [file join $tmp miller.csv]
    file delete -force $mcsv
    set rows [concat [char_pincap -cells $inv -netlists plain -slew 500p -load 2f -csv $mcsv] \
        [char_pincap -cells $inv -netlists plain -slew 500p -load 2f -output held -csv $mcsv]]
    set m [ircap::findings::measured $rows $inv A tt plain]
    set sw [expr {([dict get $m rise] + [dict get $m fall]) / 2}]
    set miller [expr {($sw - [dict get $m held]) / $sw}]
    # the user's library: the kit's cell with A written at the held value
    set k [ircap::kit::liberty sky130A tt]
    set lc [ircap::liberty::cell $k $inv]
    foreach a {capacitance rise_capacitance fall_capacitance} {dict set lc pins A $a [dict get $m held]}
    set b [ircap::liberty::create miller_lib $k]
    ircap::liberty::set_cell $b $inv $lc
    set lib [file join $tmp miller.lib]
    ircap::liberty::write $lib $b
    mark_fault $lib tests/findings.test "the kit's $inv with A written at its output-held value (the Miller part left out)"
    set fd [finding [qa_compare -liberty $lib -rows $rows -corner tt -netlist plain -cells $inv] $inv A]
    show $fd
    puts [format "Miller part (switching - held) / switching %.1f %% against the value tolerance %.0f %%" [expr {100 * $miller}] [expr {100 * [ircap::findings::tol value]}]]
    list [expr {$miller > [ircap::findings::tol value]}] [dict get $fd wrong] [dict get $fd cause] \
        [regexp {would say: Miller effect} [dict get $fd evidence]]
} -result {1 0 {not claimed} 1}

test findings-3.4 {one state: a library that holds one state's value of a pin that moves 40 % between states is "one state"} -body {
    # as SG13G2's I/O pads' c2p_en, whose kit value is its c2p=0 state's
    set m [dict create rise 30e-15 fall 30e-15 held "" ac "" plain_rise "" plain_fall "" routed "" deembedded "" \
        rin "" states 2 by_state {c2p=0 {25e-15 24.5e-15} c2p=1 {35e-15 35.5e-15}}]
    set j [ircap::findings::judge 25.5e-15 24.5e-15 $m]
    list [dict get $j wrong] [dict get $j cause] [regexp {matches the state c2p=0} [dict get $j evidence]]
} -result {1 {one state} 1}

# --- the tolerances' reasons hold today's figures (scripts/measure_tol.tcl
# reads them from the committed reports)

set ::ircap_no_main 1
source [file join $::repo scripts measure_tol.tcl]
unset ::ircap_no_main
# the reports measure_tol.tcl reads, copied to a scratch folder with
# lines replaced ({regexp replacement ...} per file), each edited copy under
# a first line that says so (the readers' patterns start at a line's start
# with the report's own words); returns the folder
proc report_copy {name edits} {
    set d [file join $::tmp $name]
    file delete -force $d
    file mkdir $d
    foreach f {tran_kit_agreement.txt ihp_sg13g2.txt arc_tolerance.txt} {
        set t [ircap::read_file [file join $::repo reports $f]]
        if {[dict exists $edits $f]} {
            set what {}
            foreach {re rep} [dict get $edits $f] {
                if {![regsub -line -- $re $t $rep t]} {error "report_copy: no line '$re' in $f"}
                lappend what "'$re' -> '$rep'"
            }
            set t "DELIBERATE TEST FAULT (tests/findings.test): a copy of reports/$f with lines replaced: [join $what {; }]\n$t"
        }
        ircap::write_atomic [file join $d $f] $t
    }
    return $d
}

test findings-4.1 {every tolerance's reason holds the figures the committed reports give today, and no typed figure beside them} -body {
    set c [ircap::tolfig::cites]
    foreach {n p} $c {puts "$n: $p"}
    list [lsort [dict keys $c]] [ircap::tolfig::stale $c]
} -result {{asymmetry delay transition value} {}}

test findings-4.2 {a reason whose figure the reports no longer give is stale: a report moved, a reason with an old figure} -body {
    # the off-grid delay component 0.1 point higher (the sum with it)
    set d [report_copy moved {arc_tolerance.txt {{^(off-grid interpolation, worst\s+)3\.020%} {\13.120%} {^(sum\s+)3\.261%} {\13.361%}}}]
    set moved [lmap b [ircap::tolfig::stale [ircap::tolfig::cites [ircap::tolfig::figures $d]]] {lindex $b 0}]
    # the value's reason as it read before (11.0 %, ss), and today's with
    # an old figure written beside it
    set c [ircap::tolfig::cites]
    set old [ircap::tolfig::stale $c [list apply {{n} {
        if {$n eq "value"} {return {worst |ircap - kit| of rise or fall: 11.0 % (ss, sdfxtp_1/SCE)}}
        ircap::findings::tol_reason $n
    }}]]
    set beside [ircap::tolfig::stale $c [list apply {{n} {
        expr {$n eq "asymmetry" ? "[ircap::findings::tol_reason $n]; was 13.3 % (ebufn_2/TE_B)" : [ircap::findings::tol_reason $n]}
    }}]]
    list $moved [lmap b $old {lindex $b 0}] $beside
} -result {delay value {{asymmetry {figures beside the measured phrase: 13.3 %}}}}

test findings-4.3 {a report line the figures need (or the report) removed from a copy: an error naming the report, never a figure} -body {
    set out {}
    foreach {f re} {
        ihp_sg13g2.txt -
        tran_kit_agreement.txt {^sdfxtp_1\s+SCE\s+tt\s+extracted\M.*\n}
        tran_kit_agreement.txt {^summary tt\s+extracted\M.*\n}
        ihp_sg13g2.txt {^sg13g2_sdfrbpq_1\s+SCD\s+tt\s+extracted\M.*\n}
        arc_tolerance.txt {^sum\M.*\n}
        arc_tolerance.txt {^half the time step\M.*\n}
        arc_tolerance.txt {^off-grid interpolation, worst\M.*\n}
    } {
        # "-": the whole report removed
        set d [report_copy cut [expr {$re eq "-" ? {} : [list $f [list $re ""]]}]]
        if {$re eq "-"} {file delete [file join $d $f]}
        set rc [catch {ircap::tolfig::figures $d} msg opts]
        puts "$f without '$re': $msg"
        lappend out [list $rc [lrange [dict get $opts -errorcode] 0 1] [string match "*$f*" $msg]]
    }
    # the seven cuts, each an error
    list [llength $out] [lsort -unique $out]
} -result {7 {{1 {IRCAP measure_tol} 1}}}

# --- the corrected Liberty writes no value measured on a view ircap does
# not claim (lib/ircap/claims.tcl)

test findings-5.1 {corrected Liberty: a sky130 shipped cell audited on its plain netlist is left as written, marked with why; on the extracted one it is corrected} -body {
    set c sky130_fd_sc_hd__clkbuf_8
    define_cell -name $c -liberty kit
    set kitlib [dict get $ircap::cell::cells($c) liberty]
    # the user's library: the kit's cell; the rows: A measured at twice it
    set k [ircap::liberty::read $kitlib]
    set b [ircap::liberty::create claims_lib $k]
    ircap::liberty::set_cell $b $c [ircap::liberty::cell $k $c]
    set lib [file join $tmp claims.lib]
    ircap::liberty::write $lib $b
    set a [ircap::liberty::pin $k $c A]
    set rows {}
    foreach view {plain extracted} {
        lappend rows [dict create cell $c pin A kit sky130A corner tt netlist $view method tran state "" rank 0 \
            output_mode switching status ok message "" liberty [file normalize $kitlib] \
            rise_capacitance [expr {2 * [dict get $a rise_capacitance]}] fall_capacitance [expr {2 * [dict get $a fall_capacitance]}]]
    }
    set out {}
    foreach view {plain extracted} {
        set f [lindex [qa_compare -liberty $lib -rows $rows -corner tt -netlist $view -cells $c] 0]
        set cl [file join $tmp claims_$view.corrected.lib]
        write_liberty -corrected $cl
        set t [ircap::read_file $cl]
        lassign [ircap::findings::pin_span $t $c A $cl] ps pe
        set body [string range $t $ps $pe]
        puts "$view: [lindex [split $t \n] 0]"
        lappend out [list $view [dict get $f wrong] [dict get $f library] \
            [regexp {/\* ircap: left as written, not claimed: sky130 shipped cells, plain netlists[^*]*docs/NOT_MET.md \*/} $body] \
            [regexp {ircap: was} $body] [regexp {1 pins whose value ircap does not claim} [lindex [split $t \n] 0]]]
    }
    set out
} -result {{plain 0 sky130_fd_sc_hd 1 0 1} {extracted 1 sky130_fd_sc_hd 0 1 0}}

test findings-5.2 {corrected Liberty: claims' list, changed in the test, decides; a user's own cell (not a kit's) is claimed on a plain view} -body {
    set c sky130_fd_sc_hd__clkbuf_8
    set lib [file join $tmp claims.lib]
    set saved $ircap::claims::left_out
    # the extracted view of sky130_fd_sc_hd left out too, for this test
    lappend ircap::claims::left_out {view {sky130A sky130_fd_sc_hd tt extracted} {a test entry} {none} - - -}
    set rc [catch {
        qa_compare -liberty $lib -rows [lmap r $rows {expr {[dict get $r netlist] eq "extracted" ? $r : [continue]}}] \
            -corner tt -netlist extracted -cells $c
        set cl [file join $tmp claims_x.corrected.lib]
        write_liberty -corrected $cl
        set t [ircap::read_file $cl]
    } msg]
    set ircap::claims::left_out $saved
    if {$rc} {error $msg}
    # the same cell defined from the user's library: a cell of its own
    define_cell -name $c -kit sky130A -liberty $lib
    set urows [lmap r $rows {dict set r liberty [file normalize $lib]}]
    set f [lindex [qa_compare -liberty $lib -rows $urows -corner tt -netlist plain -cells $c] 0]
    define_cell -name $c -liberty kit
    list [regexp {/\* ircap: left as written, not claimed: a test entry misses its bound \(none\)} $t] [regexp {ircap: was} $t] \
        [dict get $f library] [dict get $f claim]
} -result {1 0 claims {}}


cleanupTests
