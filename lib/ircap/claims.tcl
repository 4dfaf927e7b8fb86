# claims.tcl -- what ircap claims, and the accuracy gates that hold it.
#
# A model whose figure misses the specification's bound is not claimed: it
# is left out of every Liberty ircap writes and of the figures a report
# states as met, and it stands on docs/NOT_MET.md by name with its measured
# error (scripts/not_met.tcl makes a row of every entry below, reading the
# error from the report the entry names).  An entry leaves this list only
# when its figure meets the bound.
#
# Where ircap decides per item from its own check in the same run (a
# receiver pin's pin-based form against the off-grid bound, a timing
# table's off-grid values), the product leaves the item out itself and the
# report names it; those items are rows of docs/NOT_MET.md too, read from
# the report.
#
# An accuracy gate judges each item (cell, corner, arc, path, a kit's
# netlist view) against its bound: every claimed item must meet it and
# must have been measured; a left-out item is reported with its figure and
# does not fail the gate, unless it meets the bound (then the list is
# stale and must lose it).  A gate that judges nothing fails.

namespace eval ircap::claims {
    # kind, key (a list of glob patterns), what, the specification's
    # bound, the scripts/not_met.tcl proc that reads the measured error, the
    # command that measures it, the issue.
    #   view:   {kit library corner netlist}: pin capacitances of a netlist view
    #   pin:    {kit library class}: one class of a library's pins
    #   cellpin: {kit cell pin}: one pin of one cell
    #   format: {name}: a Liberty group ircap can compute but does not write
    #   arc:    {kit cell arc corner view edge}: one edge of a shipped cell's
    #           timing arc (its delay table with its transition table)
    #           against the kit's tables (kitarcs.tcl), arc "PIN->OUT TYPE SENSE";
    #           its entries are made from arc_misses below
    variable left_out {
        {view {sky130A sky130_fd_sc_hd * plain}
            {sky130 shipped cells, plain netlists (no wiring): pin capacitance median against the kit}
            {median 25 %} plain_median {bin/ircap run scripts/report_tran.tcl} 26}
        {view {ihp-sg13g2 sg13g2_io * extracted}
            {sg13g2_io cells, extracted netlists: pin capacitance median against the kit's I/O Liberty}
            {median 10 %} kitio_extracted {bin/ircap run scripts/report_kit_io.tcl} 26}
        {pin {ihp-sg13g2 sg13g2_io pad}
            {sg13g2_io pad pins (the pin pad, on the iovdd supply), plain and extracted: capacitance against the kit's I/O Liberty}
            {median 10 %} kitio_pads {bin/ircap run scripts/report_kit_io.tcl} 26}
        {cellpin {* *__lrbuf_1 A}
            {the level-restoring buffer's input lrbuf_1/A (sky130 and SG13G2): held capacitance, the transient against AC and the quasi-static ramps}
            {5 %} agree_lrbuf {bin/ircap run scripts/report_ac.tcl -out reports/ac_miller.txt; bin/ircap run scripts/report_iocells_sg13.tcl} 26}
        {format {ccs_output_current}
            {CCS driver vectors (output_current_rise/fall): OpenSTA ccs_ceff on the routed path against ngspice}
            {delay 5 %, transition 10 %, not worse than NLDM} ccs_path {bin/ircap run scripts/report_ccs.tcl -out reports/ccs.txt} 18}
    }
    # the shipped sky130 hd cells' timing arc edges that miss against the
    # kit's tables (reports/timing_kit_sky130.txt; the gate there and in
    # tests/landing.test fails a pattern that covers an edge within its
    # bound, so each covers only edges that miss): {cell arc corner view
    # edge}, the cell without its library prefix; each an entry of kind
    # arc (arc_entry)
    variable arc_misses {
        {* * ss extracted fall}
        {a2bb2o_1 * ff extracted *}
        {a2bb2o_1 * tt extracted rise}
        {a2bb2o_1 {A1_N->X combinational negative_unate} tt extracted fall}
        {a2bb2o_1 {A2_N->X combinational negative_unate} tt extracted fall}
        {clkbuf_8 {A->X combinational positive_unate} ff extracted fall}
        {clkbuf_8 {A->X combinational positive_unate} ss extracted rise}
        {clkbuf_8 {A->X combinational positive_unate} tt extracted rise}
        {ebufn_2 * * extracted fall}
        {ebufn_2 {A->Z combinational positive_unate} * extracted rise}
        {ebufn_2 {TE_B->Z three_state_disable positive_unate} ss extracted rise}
        {ebufn_2 {TE_B->Z three_state_enable negative_unate} * extracted rise}
        {fa_1 * ff extracted *}
        {fa_1 {A->COUT combinational positive_unate} tt extracted rise}
        {fa_1 {A->SUM combinational negative_unate} tt extracted rise}
        {fa_1 {A->SUM combinational positive_unate} ss extracted rise}
        {fa_1 {B->SUM combinational negative_unate} tt extracted rise}
        {fa_1 {B->SUM combinational positive_unate} ss extracted rise}
        {fa_1 {CIN->SUM combinational negative_unate} tt extracted rise}
        {fa_1 {CIN->SUM combinational positive_unate} ss extracted rise}
        {mux2i_1 * ff extracted rise}
        {mux2i_1 {A0->Y combinational negative_unate} * extracted rise}
        {mux2i_1 {A0->Y combinational negative_unate} ff extracted fall}
        {mux2i_1 {A1->Y combinational negative_unate} * extracted rise}
        {mux2i_1 {A1->Y combinational negative_unate} ff extracted fall}
        {mux2i_1 {S->Y combinational positive_unate} ff extracted fall}
        {mux2i_1 {S->Y combinational positive_unate} ss extracted rise}
        {a2bb2o_1 * ss plain *}
        {a2bb2o_1 {A1_N->X combinational negative_unate} tt plain fall}
        {a2bb2o_1 {A2_N->X combinational negative_unate} tt plain fall}
        {clkbuf_8 {A->X combinational positive_unate} ss plain rise}
        {clkbuf_8 {A->X combinational positive_unate} tt plain rise}
        {ebufn_2 * ss plain fall}
        {ebufn_2 {TE_B->Z three_state_disable positive_unate} * plain *}
        {fa_1 * ss plain *}
        {fa_1 {A->COUT combinational positive_unate} tt plain *}
        {fa_1 {A->SUM combinational negative_unate} * plain fall}
        {fa_1 {A->SUM combinational negative_unate} tt plain rise}
        {fa_1 {A->SUM combinational positive_unate} tt plain *}
        {fa_1 {B->COUT combinational positive_unate} tt plain *}
        {fa_1 {B->SUM combinational negative_unate} tt plain fall}
        {fa_1 {B->SUM combinational positive_unate} tt plain *}
        {fa_1 {CIN->COUT combinational positive_unate} tt plain *}
        {fa_1 {CIN->SUM combinational negative_unate} tt plain fall}
        {fa_1 {CIN->SUM combinational positive_unate} tt plain rise}
        {mux2i_1 * ss plain fall}
        {mux2i_1 {A1->Y combinational negative_unate} ss plain rise}
        {mux2i_1 {S->Y combinational positive_unate} ss plain rise}
        {mux2i_1 {S->Y combinational positive_unate} tt plain rise}
    }
}

# The left_out entry of an arc_misses pattern: its key, what, bound, the
# scripts/not_met.tcl measure, command and issue, made from the pattern.
proc ircap::claims::arc_entry {m} {
    lassign $m cell arc corner view edge
    set key [list sky130A [expr {$cell eq "*" ? "*" : "sky130_fd_sc_hd__$cell"}] $arc $corner $view $edge]
    set b [dict get {extracted 10 plain 25} $view]
    set what [format "sky130 hd %s, %s, %s, %s netlist, %s: timing tables against the kit's" \
        [expr {$cell eq "*" ? "every cell" : $cell}] [expr {$arc eq "*" ? "every arc" : $arc}] \
        [expr {$corner eq "*" ? "tt, ss and ff" : $corner}] $view \
        [dict get {* "both edges" rise "rise edge (cell_rise, rise_transition)" fall "fall edge (cell_fall, fall_transition)"} $edge]]
    return [list arc $key $what "median $b %" [list kit_arc $key 0.$b] {bin/ircap run scripts/report_timing_kit.tcl} 27]
}
foreach m $ircap::claims::arc_misses {lappend ircap::claims::left_out [ircap::claims::arc_entry $m]}

# The entry that leaves out an item of this kind, or "".
proc ircap::claims::entry {kind key} {
    variable left_out
    foreach e $left_out {
        lassign $e k pat
        if {$k ne $kind || [llength $pat] != [llength $key]} continue
        set hit 1
        foreach p $pat v $key {
            if {![string match $p $v]} {set hit 0; break}
        }
        if {$hit} {return $e}
    }
    return ""
}

# 1 when an item is left out (not claimed), 0 when ircap claims it.
proc ircap::claims::left_out {kind key} {
    expr {[entry $kind $key] ne ""}
}

# The line a written file or report gives an item left out.
proc ircap::claims::why {kind key} {
    set e [entry $kind $key]
    if {$e eq ""} {return ""}
    lassign $e - - what bound
    return "not claimed: $what misses its bound ($bound); docs/NOT_MET.md"
}

# An accuracy gate: name, the bound (a fraction), and the items as a list
# of {kind key value}, value a fraction ("" when not measured).  Returns a
# dict: verdict (met or missed), lines (one per item), failed (the items
# that fail the gate, each with why).  A claimed item fails when it is not
# measured, not a number, or above the bound; a left-out item fails only
# when it meets the bound (the list is stale); no item at all fails.
proc ircap::claims::gate {name bound items} {
    set lines {}
    set failed {}
    set claimed 0
    foreach it $items {
        lassign $it kind key value
        set out [left_out $kind $key]
        set fig [expr {[string is double -strict $value] && $value == $value ? [format "%.2f %%" [expr {100.0 * $value}]] : "not measured"}]
        if {!$out} {incr claimed}
        if {$fig eq "not measured"} {
            set v "FAIL not measured"
            if {!$out} {lappend failed [list $key "not measured"]} else {set v "left out, not measured"}
        } elseif {$value > $bound} {
            if {$out} {set v "left out (docs/NOT_MET.md)"} else {
                set v "FAIL above the bound"
                lappend failed [list $key "$fig above [format %g [expr {100.0 * $bound}]] %"]
            }
        } else {
            if {$out} {
                set v "FAIL left out but meets the bound: take it off lib/ircap/claims.tcl"
                lappend failed [list $key "listed as left out, meets the bound"]
            } else {set v "met"}
        }
        lappend lines [format "gate %s %-40s %10s  %s" $name [join $key /] $fig $v]
    }
    return [verdict $name $items $failed $lines "bound [format %g [expr {100.0 * $bound}]] %, [llength $items] items, $claimed claimed"]
}

# A gate's verdict from what it judged: nothing judged fails; the last
# line says missed or met, with what (the bound and the counts).
proc ircap::claims::verdict {name items failed lines what} {
    if {![llength $items]} {
        lappend failed [list {} "nothing judged"]
        lappend lines "gate $name: FAIL nothing judged"
    }
    set v [expr {[llength $failed] ? "missed" : "met"}]
    lappend lines "gate $name: $v ($what, [llength $failed] failing)"
    return [dict create verdict $v lines $lines failed $failed]
}

# The items of a kit-median gate from qa_compare's rows: one a corner and
# netlist of `expect` (pairs {corner netlist}), keyed {kit library corner
# netlist}, valued by the median |error| over pins x edges; "" (not
# measured) where the rows hold none of it or any of its rows failed.
proc ircap::claims::view_items {kit library cmp expect} {
    set g {}
    set bad {}
    foreach d $cmp {
        set k [list [dict get $d corner] [dict get $d netlist]]
        if {[dict get $d status] ne "ok"} {dict set bad $k 1; continue}
        dict lappend g $k [expr {abs([dict get $d err_rise])}] [expr {abs([dict get $d err_fall])}]
    }
    set items {}
    foreach k $expect {
        set v ""
        if {[dict exists $g $k] && ![dict exists $bad $k]} {
            set v [ircap::median [dict get $g $k]]
        }
        lappend items [list view [list $kit $library {*}$k] $v]
    }
    return $items
}

# ---------------------------------------------------------------- per-pin worst

# A kit median holds while one pin is far off: a pin at twice its value,
# or half, among a dozen moves the median by a step or two.  So each kit
# gate judges a second term, the worst pin: its larger |error| of the two
# edges against pin_worst.  The specification states a median bound only
# (10 % extracted, 25 % plain); this bound is set by the measured worst
# pins of the claimed views (reports/ihp_sg13g2.txt, "summary ff extracted
# tran ... worst 26.7%", the largest; reports/tran_kit_agreement.txt
# "summary ss extracted tran ... worst 14.1%" for sky130; reports/
# kit_io_sg13g2.txt "summary ss plain core ... worst 13.6%" for the I/O
# pads' core pins) and by what it must catch: a pin whose error e lies
# within that worst w, doubled, stands at 1 + 2e >= 1 - 2w = 46.6 %, and
# halved at (1 - e) / 2 >= (1 - w) / 2 = 36.65 %.  35 % lies between w and
# both, so that any claimed pin at twice or half its value fails.
namespace eval ircap::claims {variable pin_worst 0.35}

# The per-pin items of a kit gate from qa_compare's rows: {view_key cell
# pin value}, one a pin of each corner and netlist of `expect` (pairs
# {corner netlist}), keyed {kit library corner netlist}, valued by the
# larger of its |err_rise| and |err_fall|; "" (not measured) where its row
# failed.  A corner and netlist of `expect` with no row at all gives one
# item with no pin, not measured.
proc ircap::claims::pin_items {kit library cmp expect} {
    set items {}
    set seen {}
    foreach d $cmp {
        set k [list [dict get $d corner] [dict get $d netlist]]
        if {$k ni $expect} continue
        dict set seen $k 1
        set v ""
        if {[dict get $d status] eq "ok"} {
            set v [expr {max(abs([dict get $d err_rise]), abs([dict get $d err_fall]))}]
        }
        lappend items [list [list $kit $library {*}$k] [dict get $d cell] [dict get $d pin] $v]
    }
    foreach k $expect {
        if {![dict exists $seen $k]} {lappend items [list [list $kit $library {*}$k] "" "" ""]}
    }
    return $items
}

# The per-pin worst gate: name, the bound (a fraction), items {view_key
# cell pin value ?class?} (pin_items; class a pin's class, kitio::pin_class,
# where its library's entries name one).  A pin is judged where neither
# its view, nor the pin, nor its class is left out (pin_entries): it fails
# when not measured, not a number, or above the bound.  A left-out pin is
# reported and not judged: the entry that leaves it out stands on its
# median figure, and its staleness is the median term's to judge.  No item
# at all fails.  Returns a dict: verdict (met or missed), lines (one per
# pin), failed ({{view_key cell/pin} why} each).
proc ircap::claims::pin_gate {name bound items} {
    set lines {}
    set failed {}
    set claimed 0
    foreach it $items {
        lassign $it vkey cell pin value class
        lassign $vkey kit library corner view
        set who [expr {$cell eq "" ? "(no pin measured)" : "$cell/$pin"}]
        set out [expr {[left_out view $vkey] || [llength [pin_entries $kit $library $cell $pin $corner $view $class]]}]
        set fig [expr {[string is double -strict $value] && $value == $value ? [format "%.2f %%" [expr {100.0 * $value}]] : "not measured"}]
        if {$out} {
            set v "left out (docs/NOT_MET.md), not judged"
        } else {
            incr claimed
            if {$fig eq "not measured"} {
                set v "FAIL not measured"
                lappend failed [list [list $vkey $who] "not measured"]
            } elseif {$value > $bound} {
                set v "FAIL above the bound"
                lappend failed [list [list $vkey $who] "$fig above [format %g [expr {100.0 * $bound}]] %"]
            } else {set v "met"}
        }
        lappend lines [format "gate %s %-40s %-34s %10s  %s" $name [join $vkey /] $who $fig $v]
    }
    return [verdict $name $items $failed $lines "per-pin worst, bound [format %g [expr {100.0 * $bound}]] %, [llength $items] pins, $claimed claimed"]
}

# The entries that leave out a pin's capacitance measured at a corner on a
# netlist view: {{kind key} ...}, empty when ircap claims it.  class: the
# pin's class (kitio::pin_class: pad or core), "" where it has none.
proc ircap::claims::pin_entries {kit library cell pin corner view class} {
    set out {}
    foreach {kind key} [list view [list $kit $library $corner $view] cellpin [list $kit $cell $pin] \
            pin [list $kit $library $class]] {
        if {[left_out $kind $key]} {lappend out [list $kind $key]}
    }
    return $out
}
