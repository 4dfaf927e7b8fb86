# audit_planted.tcl -- the audit run as the README gives it (qa_compare
# -liberty USER.lib -timing, no rows: it measures for itself) on copies of
# the project's own I/O Liberty with two deliberate test faults planted:
# one pin's rise_capacitance x3 and one arc's cell_rise and cell_fall
# tables exchanged; with a stale results CSV left in build/results that
# agrees with the faulted values (an audit that read it would pass them).
# Two copies: the library of estimates (cells/, itself wrong on every pin
# and table: reports/findings_iocells_tt.txt) and ircap's corrected one
# (reports/, the same library with ircap's values), so the planted faults
# are seen on a library that is otherwise right as well.
# Prints which planted faults the audit named, with their causes, and the
# wall time of each audit.
# usage: bin/ircap run scripts/audit_planted.tcl ?-out FILE?   (default reports/audit_planted.txt)
set out_file [expr {[lindex $argv 0] eq "-out" ? [lindex $argv 1] : [file join [ircap::root] reports audit_planted.txt]}]
set cells [ircap::iocells::define]
set dir [ircap::build_dir audit_planted]
file mkdir $dir
# the planted faults
set pcell ircap_io__tbuf_8; set ppin TE_B
set acell ircap_io__rxhys_1; set aout Y; set apin A

# A copy of lib with the pin's rise_capacitance x3 and the arc's cell_rise
# and cell_fall exchanged; its first line says it is a deliberate test fault.
proc plant {lib name} {
    global pcell ppin acell aout apin
    set t [ircap::read_file $lib]
    lassign [ircap::findings::pin_span $t $pcell $ppin $lib] ps pe
    set body [string range $t $ps $pe]
    if {![regexp {rise_capacitance\s*:\s*([0-9.eE+-]+)\s*;} $body m v]} {error "$lib: no rise_capacitance in $pcell/$ppin"}
    set body [string map [list $m "rise_capacitance : [ircap::liberty::fmt [expr {3 * $v}]];"] $body]
    set t [string replace $t $ps $pe $body]
    lassign [ircap::findings::pin_span $t $acell $aout $lib] ps pe
    set body [string range $t $ps $pe]
    set n [regsub -all {\mcell_rise(\s*\()} $body {@@FALL@@\1} body]
    regsub -all {\mcell_fall(\s*\()} $body {cell_rise\1} body
    set body [string map {@@FALL@@ cell_fall} $body]
    if {$n != 1} {error "$lib: $acell/$aout has $n cell_rise tables, expected one (the A->Y arc)"}
    set t [string replace $t $ps $pe $body]
    set f [file join $::dir $name]
    ircap::write_atomic $f "/* DELIBERATE TEST FAULT (scripts/audit_planted.tcl): $pcell/$ppin rise_capacitance x3 ($v -> [expr {3 * $v}] in the library's unit); $acell $apin->$aout cell_rise and cell_fall exchanged */\n$t"
    return $f
}

# A stale CSV in build/results: every input pin of the faulted library
# "measured" at exactly the library's values, status ok.
proc plant_stale {lib} {
    set h [ircap::liberty::read $lib]
    set rows {}
    foreach c $::cells {
        dict for {pn p} [dict get [ircap::liberty::cell $h $c] pins] {
            if {[dict get $p direction] ne "input"} continue
            foreach om {switching held} {
                lappend rows [dict create cell $c pin $pn kit sky130A corner tt netlist extracted method tran state stale \
                    output_mode $om slew 1e-10 load 1e-14 bias "" rise_capacitance [dict get $p rise_capacitance] \
                    fall_capacitance [dict get $p fall_capacitance] liberty [file normalize $lib] status ok message ""]
            }
        }
    }
    set f [ircap::results::default_file]
    file delete -force $f
    ircap::results::write $rows $f
    return $f
}

set out "audit_planted: the audit as the README gives it, on copies of the project's I/O Liberty with two deliberate faults\n"
append out "(bin/ircap run scripts/audit_planted.tcl; every figure below printed by it)\n"
append out "planted: $pcell/$ppin rise_capacitance x3; $acell $apin->$aout cell_rise and cell_fall exchanged\n"
foreach {label base} [list "estimated" [ircap::iocells::liberty] \
        "ircap-corrected" [file join [ircap::root] reports ircap_io__tt_025C_1v80.corrected.lib]] {
    set lib [plant $base planted_[string map {- _} $label].lib]
    set stale [plant_stale $lib]
    set before [list [file size $stale] [file mtime $stale]]
    set t0 [clock milliseconds]
    set res [qa_compare -liberty $lib -timing -corner tt -netlist extracted]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    write_findings [file join $dir findings_[string map {- _} $label].txt]
    append out "\n$label library ([ircap::relpath $base]), stale CSV [ircap::relpath $stale]:\n"
    foreach f $res {
        if {[dict exists $f tables]} {
            if {[dict get $f cell] ne $acell || [dict get $f out] ne $aout || [dict get $f pin] ne $apin} continue
            foreach tn {cell_rise cell_fall} {
                set t [dict get $f tables $tn]
                append out [format "  arc %s %s->%s %s: %s, worst %s, causes: %s\n" $acell $apin $aout $tn \
                    [expr {[dict get $t wrong] ? "WRONG" : "ok"}] [ircap::arcjudge::pct [dict get $t worst]] \
                    [join [lmap c [dict get $t causes] {lindex $c 0}] ", "]]
            }
        } elseif {[dict exists $f measured] && [dict get $f cell] eq $pcell && [dict get $f pin] eq $ppin} {
            append out [format "  pin %s/%s: %s, err rise %+.1f %% fall %+.1f %%, causes: %s\n" $pcell $ppin \
                [expr {[dict get $f wrong] ? "WRONG" : "ok"}] [expr {100 * [dict get $f err_rise]}] [expr {100 * [dict get $f err_fall]}] \
                [join [lmap c [dict get $f causes] {lindex $c 0}] " + "]]
        }
    }
    set ft [ircap::read_file [file join $dir findings_[string map {- _} $label].txt]]
    foreach line [split $ft \n] {if {[string match "summary:*" $line] || [string match "arc summary:*" $line]} {append out "  $line\n"}}
    append out [format "  stale CSV left as it was: %s; wall time of the audit: %.0f s on %d workers\n" \
        [expr {[list [file size $stale] [file mtime $stale]] eq $before ? "yes" : "NO"}] $secs [ircap::ngspice::cores]]
}
puts $out
ircap::write_atomic $out_file $out
