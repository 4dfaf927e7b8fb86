# qa.tcl -- qa_compare: ircap's measurements against a reference Liberty
# (the kit's tables, or a user's library), per pin and corner, with the
# relative error and the median and worst over the set.

namespace eval ircap::qa {}

# Rows of one pin (several sensitising states) -> one value pair.
#   chosen: the state sensitise ranks first; mean/min/max over the states.
proc ircap::qa::combine {rows how} {
    set ok [lmap r $rows {expr {[dict get $r status] eq "ok" ? $r : [continue]}}]
    if {![llength $ok]} {return {}}
    if {$how eq "chosen"} {
        set best [lindex [lsort -integer -command {apply {{a b} {expr {[dict get $a rank] - [dict get $b rank]}}}} $ok] 0]
        return [list [dict get $best rise_capacitance] [dict get $best fall_capacitance] [dict get $best state]]
    }
    set rs [lmap r $ok {dict get $r rise_capacitance}]
    set fs [lmap r $ok {dict get $r fall_capacitance}]
    switch -- $how {
        mean {
            set r [expr {[tcl::mathop::+ {*}$rs] / [llength $rs]}]
            set f [expr {[tcl::mathop::+ {*}$fs] / [llength $fs]}]
        }
        min {set r [tcl::mathfunc::min {*}$rs]; set f [tcl::mathfunc::min {*}$fs]}
        max {set r [tcl::mathfunc::max {*}$rs]; set f [tcl::mathfunc::max {*}$fs]}
    }
    set n [llength $ok]
    return [list $r $f "$how of $n state[expr {$n > 1 ? "s" : ""}]"]
}

# Compare rows with a reference.  ref: "kit" (each corner's kit Liberty) or
# a Liberty file.  Returns a list of dicts, one per cell/pin/corner/netlist.
proc ircap::qa::compare {rows ref how} {
    set groups {}
    foreach r $rows {
        set k [list [dict get $r cell] [dict get $r pin] [dict get $r kit] [dict get $r corner] [dict get $r netlist] [dict get $r method] [dict get $r output_mode]]
        dict lappend groups $k $r
    }
    set out {}
    dict for {k rs} $groups {
        lassign $k cell pin kit corner netlist method omode
        set libcell $cell
        set library ""
        if {[info exists ircap::cell::cells($cell)]} {
            set libcell [dict get $ircap::cell::cells($cell) libcell]
            set library [dict get $ircap::cell::cells($cell) library]
        }
        if {$ref eq "kit"} {
            # the kit's library that holds the cell (its I/O pads' for a pad)
            set h [ircap::kit::liberty $kit $corner $library]
        } else {
            set h [ircap::cell::liberty_handle $ref]
        }
        set p [ircap::liberty::pin $h $libcell $pin]
        set d [dict create cell $cell pin $pin kit $kit corner $corner netlist $netlist method $method \
            output_mode $omode slew [dict get [lindex $rs 0] slew] load [dict get [lindex $rs 0] load]]
        foreach a {rise_capacitance fall_capacitance capacitance} {
            dict set d ref_$a [expr {[dict exists $p $a] ? [dict get $p $a] : ""}]
        }
        if {[dict get $d ref_rise_capacitance] eq ""} {dict set d ref_rise_capacitance [dict get $d ref_capacitance]}
        if {[dict get $d ref_fall_capacitance] eq ""} {dict set d ref_fall_capacitance [dict get $d ref_capacitance]}
        set c [combine $rs $how]
        if {![llength $c]} {
            set bad [lindex $rs 0]
            dict set d status error
            dict set d message [dict get $bad message]
        } else {
            lassign $c vr vf st
            dict set d status ok
            dict set d rise $vr
            dict set d fall $vf
            dict set d state $st
            dict set d err_rise [ircap::relerr $vr [dict get $d ref_rise_capacitance]]
            dict set d err_fall [ircap::relerr $vf [dict get $d ref_fall_capacitance]]
        }
        lappend out $d
    }
    return $out
}

# Median and worst |error| per (corner, netlist) over rise and fall.
proc ircap::qa::summary {cmp} {
    set g {}
    foreach d $cmp {
        set k [list [dict get $d corner] [dict get $d netlist] [dict get $d method]]
        if {[dict get $d status] ne "ok"} {dict lappend g $k ERROR; continue}
        dict lappend g $k [expr {abs([dict get $d err_rise])}] [expr {abs([dict get $d err_fall])}]
    }
    set out {}
    dict for {k v} $g {
        set errs [lsearch -all -inline -not -exact $v ERROR]
        set nerr [expr {[llength $v] - [llength $errs]}]
        lappend out [dict create corner [lindex $k 0] netlist [lindex $k 1] method [lindex $k 2] \
            n [llength $errs] failed $nerr median [ircap::median $errs] worst [ircap::maxabs $errs]]
    }
    return $out
}

proc ircap::qa::report_text {cmp {unitname fF}} {
    set unit [ircap::units::cap $unitname]
    set out [format "%-26s %-5s %-6s %-9s %-22s %8s %8s %8s %8s %8s %8s\n" cell pin corner netlist state \
        rise fall ref_rise ref_fall err_rise err_fall]
    foreach d $cmp {
        set cell [regsub {^sky130_fd_sc_hd__} [dict get $d cell] ""]
        if {[dict get $d status] ne "ok"} {
            append out [format "%-26s %-5s %-6s %-9s ERROR: %s\n" $cell [dict get $d pin] [dict get $d corner] [dict get $d netlist] [dict get $d message]]
            continue
        }
        append out [format "%-26s %-5s %-6s %-9s %-22s %8.4f %8.4f %8.4f %8.4f %+7.1f%% %+7.1f%%\n" \
            $cell [dict get $d pin] [dict get $d corner] [dict get $d netlist] [dict get $d state] \
            [expr {[dict get $d rise] / $unit}] [expr {[dict get $d fall] / $unit}] \
            [expr {[dict get $d ref_rise_capacitance] / $unit}] [expr {[dict get $d ref_fall_capacitance] / $unit}] \
            [expr {100 * [dict get $d err_rise]}] [expr {100 * [dict get $d err_fall]}]]
    }
    append out "(capacitances in $unitname; error = (ircap - reference) / reference)\n"
    foreach s [summary $cmp] {
        append out [format "summary %-4s %-9s %-5s pins x edges %3d  median |error| %5.1f%%  worst %5.1f%%  failed %d\n" \
            [dict get $s corner] [dict get $s netlist] [dict get $s method] [dict get $s n] \
            [expr {100 * [dict get $s median]}] [expr {100 * [dict get $s worst]}] [dict get $s failed]]
    }
    return $out
}

ircap::define_cmd_args qa_compare {-reference liberty|kit -rows rows|-csv file [-combine chosen|mean|min|max]
    [-report file] | -liberty user.lib [-rows rows | -csv file] [-cells list] [-corner c] [-netlist extracted|plain]
    [-arcs list] [-timing] [-jobs n] [-report file]} {
    -liberty audits a user's library on measurements made for it only: with neither -rows nor -csv it
    measures every cell of the library (or -cells) that define_cell defined, with the transient method at
    the corner (output switching and held on the -netlist view; switching on the plain netlist too where the
    cell has one); -rows: the rows handed to it; -csv: rows of the file that name this library.  A pin with no
    ok measurement is a finding "not measured: cause" and counts as failed (bin/ircap run exits 3).
    -reference compares only the rows named by -rows or -csv.}
proc ircap::qa_compare {args} {
    parse_key_args qa_compare args k {-reference -rows -csv -combine -report -liberty -cells -corner -netlist -arcs -jobs} \
        flag {-timing}
    check_argc qa_compare $args 0
    if {![info exists k(-reference)] && ![info exists k(-liberty)]} {
        fail qa_compare "-reference or -liberty missing. [usage qa_compare]"
    }
    if {[info exists k(-reference)] && [info exists k(-liberty)]} {
        fail qa_compare "-reference and -liberty are two different comparisons: give one. [usage qa_compare]"
    }
    if {[info exists k(-rows)] && [info exists k(-csv)]} {
        fail qa_compare "-rows and -csv both given: the rows come from one of them"
    }
    if {[info exists k(-report)]} {check_output qa_compare -report $k(-report)}
    if {[info exists k(-liberty)]} {return [qa::audit [array get k] $flag(-timing)]}
    # against a reference: only the rows named here, never a results file
    # read because it happens to be there
    if {[info exists k(-rows)]} {
        set rows $k(-rows)
    } elseif {[info exists k(-csv)]} {
        if {![file exists $k(-csv)]} {fail qa_compare "-csv '$k(-csv)' does not exist"}
        set rows [results::read $k(-csv) qa_compare]
    } else {
        fail qa_compare "-reference: give the rows to compare, -rows ROWS (what char_pincap returned) or -csv FILE"
    }
    # mean over the sensitising states: measured to match the kit best
    # (reports/tran_window.txt: worst 10.9 % against 14.9 % for the chosen state)
    set how [expr {[info exists k(-combine)] ? $k(-combine) : "mean"}]
    check_oneof qa_compare -combine $how {chosen mean min max}
    if {$k(-reference) ne "kit" && ![file exists $k(-reference)]} {
        fail qa_compare "-reference '$k(-reference)' does not exist"
    }
    set cmp [qa::compare $rows $k(-reference) $how]
    if {[info exists k(-report)]} {write_atomic $k(-report) [qa::report_text $cmp] qa_compare}
    return $cmp
}

# qa_compare -liberty: audit a user's library.  Its verdicts rest only on
# rows measured for it: measured in this call (neither -rows nor -csv: the
# transient method, output switching and output held, on the -netlist
# view of every defined cell of the library at the corner), handed to it
# (-rows), or read from a -csv whose rows of the audited cells at the
# corner name the audited library file (results::liberty_of).  A pin with
# no ok measurement is a finding of its own, never "ok"; the audit's
# failures count in `bin/ircap run`'s exit status.
proc ircap::qa::audit {o timing} {
    set lib [dict get $o -liberty]
    if {![file exists $lib]} {ircap::fail qa_compare "-liberty '$lib' does not exist"}
    set corner [expr {[dict exists $o -corner] ? [dict get $o -corner] : [ircap::kit::current_corner]}]
    set view [expr {[dict exists $o -netlist] ? [dict get $o -netlist] : "extracted"}]
    ircap::check_oneof qa_compare -netlist $view {extracted plain}
    set jobs [expr {[dict exists $o -jobs] ? [ircap::check_integer qa_compare -jobs [dict get $o -jobs] 1] : [ircap::ngspice::cores]}]
    set h [ircap::cell::liberty_handle $lib]
    set cells [expr {[dict exists $o -cells] ? [dict get $o -cells] : [ircap::liberty::cells $h]}]
    ircap::check_nonempty qa_compare -cells $cells
    foreach c $cells {
        if {![ircap::liberty::has_cell $h $c]} {ircap::fail qa_compare "-cells: no cell '$c' in '$lib'"}
    }
    if {[dict exists $o -rows]} {
        set rows [dict get $o -rows]
        set source "the rows handed to it (-rows)"
    } elseif {[dict exists $o -csv]} {
        set rows [csv_rows [dict get $o -csv] $lib $cells $corner]
        set source "[ircap::relpath [dict get $o -csv]] (-csv)"
    } else {
        lassign [measure $lib $cells $corner $view $jobs] rows source
    }
    set pins [ircap::findings::audit $lib $rows $corner $view $cells $source]
    set arcs [expr {[dict exists $o -arcs] ? [ircap::findings::audit_sense $lib [dict get $o -arcs]] : {}}]
    # -timing: every table of the cells' timing groups, simulated at the
    # library's own points (arcfind.tcl)
    set tfound [expr {$timing ? [ircap::arcfind::audit $lib $corner $view $cells $jobs] : {}}]
    variable last
    set last [dict create liberty $lib pins $pins arcs $arcs timing $tfound source $source corner $corner netlist $view]
    lassign [failures $pins $tfound] nfail first
    ircap::results::note qa_compare [expr {[llength $pins] - [llength [unmeasured $pins]]}] $nfail $first
    if {$nfail} {
        puts stderr "qa_compare: $nfail pins or tables of [ircap::relpath $lib] not measured or not audited; first: $first"
        flush stderr
    }
    if {[dict exists $o -report]} {
        ircap::write_atomic [dict get $o -report] [ircap::findings::report_text $lib $pins $arcs $tfound $source] qa_compare
    }
    return [concat $pins $arcs $tfound]
}

# The pins an audit has no verdict on (not measured, not audited).
proc ircap::qa::unmeasured {pins} {
    lmap p $pins {expr {[dict get $p measured] ? [continue] : $p}}
}

# What an audit could not judge: {count first}, pins not measured or not
# audited, timing tables whose runs failed and arcs of a kind ircap does
# not time.
proc ircap::qa::failures {pins timing} {
    set why {}
    foreach p [unmeasured $pins] {lappend why "[dict get $p cell]/[dict get $p pin]: [dict get $p cause]"}
    foreach f $timing {
        set arc "[dict get $f cell] [dict get $f pin]->[dict get $f out] [dict get $f type]"
        if {[string match "not measured*" [dict get $f status]]} {
            lappend why "$arc: [dict get $f status]"
            continue
        }
        dict for {tn t} [dict get $f tables] {
            if {[dict get $t status] ne "ok"} {lappend why "$arc $tn: not measured: [dict get $t message]"}
        }
    }
    return [list [llength $why] [lindex $why 0]]
}

# The rows of a -csv an audit may judge with: those of the audited cells
# at the corner, each of which must name the audited library (the file the
# cell's pins came from when it was measured).  A row measured for another
# library, or written before ircap recorded one, is an error with its
# line, never read silently.
proc ircap::qa::csv_rows {file lib cells corner} {
    if {![file exists $file]} {ircap::fail qa_compare "-csv '$file' does not exist"}
    set want [file normalize $lib]
    set rows {}
    foreach r [ircap::results::read $file qa_compare] {
        if {[dict get $r cell] ni $cells || [dict get $r corner] ne $corner} continue
        set got [expr {[dict exists $r liberty] ? [dict get $r liberty] : ""}]
        if {$got ne $want} {
            set what [expr {$got eq "" ? "names no library (written before ircap recorded one)" : "was measured for '[ircap::relpath $got]'"}]
            ircap::fail qa_compare "-csv '$file' line [dict get $r line]: the row of [dict get $r cell]/[dict get $r pin] at $corner $what, not for the audited '[ircap::relpath $lib]': measure again (qa_compare without -rows or -csv measures) or hand the rows with -rows"
        }
        # the corner names of two kits are the same words (tt): the kit too
        set c [dict get $r cell]
        if {[info exists ::ircap::cell::cells($c)] && [dict get $r kit] ne [dict get $::ircap::cell::cells($c) kit]} {
            ircap::fail qa_compare "-csv '$file' line [dict get $r line]: the row of $c/[dict get $r pin] was measured on kit '[dict get $r kit]', the cell is defined on '[dict get $::ircap::cell::cells($c) kit]'"
        }
        lappend rows $r
    }
    return $rows
}

# The audit's own measurement: the transient method on every audited cell
# that is defined (define_cell): output switching on the -netlist view
# (the value judged) and output held (the Miller cause), and, when the
# view is the extracted layout, output switching on the plain netlist
# where the cell has one (the wiring cause); into a CSV of its own
# (build/results/audit_<library>.csv, emptied first).  A cell that is not
# defined gets an error row for each pin of it in the library.
# Returns {rows source}.
proc ircap::qa::measure {lib cells corner view jobs} {
    set csv [ircap::build_dir results audit_[file rootname [file tail $lib]].csv]
    file delete -force $csv
    set h [ircap::cell::liberty_handle $lib]
    set rows {}
    set runs {}
    foreach c $cells {
        if {![info exists ::ircap::cell::cells($c)]} {
            dict for {pn p} [dict get [ircap::liberty::cell $h $c] pins] {
                lappend rows [dict create cell $c pin $pn kit "" corner $corner netlist $view method tran state "" rank "" \
                    output_mode switching status error \
                    message "cell '$c' is not defined, so there is no netlist to measure (define_cell -name $c -liberty [ircap::relpath $lib] -netlist ...)"]
            }
            continue
        }
        dict lappend runs [list $view held] $c
        if {$view eq "extracted" && [has_plain $c]} {
            dict lappend runs [list {extracted plain} switching] $c
        } else {
            dict lappend runs [list $view switching] $c
        }
    }
    set what "transient: output switching and held on the $view netlist[expr {$view eq "extracted" ? ", switching on the plain netlist where the cell has one" : ""}]"
    if {[dict size $runs]} {ircap::progress "qa_compare: measuring [llength [lsort -unique [concat {*}[dict values $runs]]]] cells of [ircap::relpath $lib] at $corner ($what)"}
    dict for {run defined} $runs {
        lassign $run nls out
        set o [ircap::pincap::check_opts [dict merge [ircap::pincap::defaults] [dict create -cells $defined \
            -netlists $nls -corners $corner -output $out -jobs $jobs -csv $csv]]]
        lappend rows {*}[dict get [ircap::pincap::measure $o] rows]
    }
    if {[llength $rows]} {ircap::results::write $rows $csv qa_compare}
    return [list $rows "measured in this call ([ircap::relpath $csv]; $what; $corner)"]
}

# A defined cell has a plain netlist: the user's (-netlist), or the kit's.
proc ircap::qa::has_plain {name} {
    set c [ircap::cell::get $name]
    if {[dict exists $c netlists plain]} {return 1}
    set src [ircap::kit::path [dict get $c kit] netlist [dict get $c library]]
    if {![file exists $src]} {return 0}
    upvar #0 ircap::netlist::kittext kt
    if {![info exists kt($src)]} {set kt($src) [ircap::read_file $src]}
    return [expr {[ircap::netlist::find_subckt $kt($src) [dict get $c subckt]] ne ""}]
}

namespace eval ircap::qa {variable last {}}

ircap::define_cmd_args write_findings {filename}
proc ircap::write_findings {args} {
    check_argc write_findings $args 1
    if {![dict size $qa::last]} {fail write_findings "no audit yet: run qa_compare -liberty first"}
    check_output write_findings filename [lindex $args 0]
    write_atomic [lindex $args 0] [findings::report_text [dict get $qa::last liberty] \
        [dict get $qa::last pins] [dict get $qa::last arcs] [dict get $qa::last timing] [dict get $qa::last source]] write_findings
}
