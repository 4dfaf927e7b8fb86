# access.tcl -- Magic script: pin-access structures of the SG13G2 I/O cells
# (as cells/gen/access.tcl builds them for sky130).  Run from the repo root
# after layout.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/gen/sg13/access.tcl
# Env: IRCAP_CELLS (optional subset), IRCAP_OUT (default build/access),
# IRCAP_ACCESS_KINDS (optional subset of: dut open short cell), IRCAP_PINS
# (optional subset of pins).  Magic's `extresist include` adds to its list
# and has no reset, so build.sh extracts the cell kind one pin a process.
#
# For each cell and input pin P, three top-level layouts in $IRCAP_OUT/<cell>/:
#   <cell>__P_dut    the cell and the access route for P
#   <cell>__P_open   the same route without the cell: open at the pin's place
#                    (and a copy of the cell's p-tap, so the substrate is VSS)
#   <cell>__P_short  the same route without the cell, tied at the pin's
#                    place to a copy of the cell's VSS rail (and the p-tap)
# Route: metal1 from the pin pad to x = -XVIA, via1, then ROUTE_LEN um of
# metal2 (0.3 um) to the block edge, where P_PAD is labelled.
# Extraction, flat, one .subckt named like the structure, pad port first,
# sizes in metres (no .option scale, as the cells):
#   <name>.pex.spice  every parasitic capacitance (cthresh 0), no resistance;
#                     the short's pad is tied to VSS by a 0 V source
#   <name>.rc.spice   dut only: flattened, ext2sim + extresist on the pad
#                     net: the R network from P_PAD to the gates (fix_rc
#                     corrects the doubled coupling as for sky130)
#   <cell>__P_cell.rc.spice  the cell alone, extresist on its pin P (drive
#                     point: the pin's own label), so that a de-embedded pin
#                     (and one de-embedded without the short: char_deembed
#                     -dut -open -cell_rc) can be compared with the cell's
#                     own Rin
# Devices get pre_layout=0, the kit's post-layout models (lib/ircap/kit.tcl).
# The .spice results are copied to cells/<cell>/access/.

set ::ircap_lay_noexec 1
set here [file dirname [file normalize [info script]]]
source [file join $here layout.tcl]
set root [file dirname [file dirname $here]]
set out [file normalize build/access]
if {[info exists ::env(IRCAP_OUT)] && $::env(IRCAP_OUT) ne ""} { set out [file normalize $::env(IRCAP_OUT)] }
set sel [::ircap_cells_sg13::names]
if {[info exists ::env(IRCAP_CELLS)] && $::env(IRCAP_CELLS) ne ""} { set sel $::env(IRCAP_CELLS) }

namespace eval ::ircap_lay13 { namespace export r lab via1 q tap }
namespace eval ::ircap_acc13 {
    variable XVIA 2.0
    variable ROUTE_LEN 40.0
    variable WR 0.30
    namespace import ::ircap_lay13::r ::ircap_lay13::lab ::ircap_lay13::via1
}

proc ::ircap_acc13::draw_route {P pin} {
    variable XVIA; variable ROUTE_LEN; variable WR
    set px [dict get $P pinx $pin]; set ty [dict get $P tracks $pin]
    set h [expr {$WR/2}]
    r metal1 [expr {-$XVIA-0.17}] [expr {$ty-$h}] $px [expr {$ty+$h}]
    via1 [expr {-$XVIA}] $ty
    set xe [expr {-$XVIA-$ROUTE_LEN}]
    r metal2 $xe [expr {$ty-$h}] [expr {-$XVIA+0.17}] [expr {$ty+$h}]
    r metal2 $xe [expr {$ty-0.25}] [expr {$xe+0.5}] [expr {$ty+0.25}]
}
proc ::ircap_acc13::pad_label {P pin} {
    variable XVIA; variable ROUTE_LEN
    set ty [dict get $P tracks $pin]
    set xe [expr {-$XVIA-$ROUTE_LEN}]
    lab ${pin}_PAD metal2 $xe [expr {$ty-0.25}] [expr {$xe+0.5}] [expr {$ty+0.25}] 1
}
# copy of the cell's left p-tap with a piece of the VSS rail over it
proc ::ircap_acc13::ptap {} {
    set RW $::ircap_lay13::RAILW
    ::ircap_lay13::tap 0.20 [expr {$RW/2}] psd psc
    r metal1 0.10 0 0.66 $RW
}
proc ::ircap_acc13::labels {cell pin kind P} {
    set RW $::ircap_lay13::RAILW
    set ytop [dict get $P ytop]
    pad_label $P $pin
    if {$kind ne "dut"} {
        lab VSS metal1 0.10 0.10 0.50 0.38 2
        return
    }
    # dut: the cell's other ports labelled in the parent, on a copy of
    # their geometry so that the label binds to the net
    set idx 2
    foreach p [::ircap_cells_sg13::get $cell ports] {
        if {$p eq $pin} continue
        switch -- $p {
            VSS { r metal1 0.1 0.1 0.5 0.38; lab VSS metal1 0.1 0.1 0.5 0.38 $idx }
            VDD { r metal1 0.1 [expr {$ytop+0.1}] 0.5 [expr {$ytop+0.38}]
                  lab VDD metal1 0.1 [expr {$ytop+0.1}] 0.5 [expr {$ytop+0.38}] $idx }
            default {
                set px [dict get $P pinx $p]; set ty [dict get $P tracks $p]
                r metal1 [expr {$px-0.2}] [expr {$ty-0.2}] [expr {$px+0.2}] [expr {$ty+0.2}]
                lab $p metal1 [expr {$px-0.2}] [expr {$ty-0.2}] [expr {$px+0.2}] [expr {$ty+0.2}] $idx
            }
        }
        incr idx
    }
}

proc ::ircap_acc13::build {cell pin kind dir} {
    set P [::ircap_lay13::plan $cell]
    set name ${cell}__${pin}_$kind
    file delete -force [file join $dir $name.mag] [file join $dir $name.ext]
    load $name -force
    draw_route $P $pin
    switch -- $kind {
        dut {
            # the cell's origin at the parent's (its nwell reaches left of
            # x = 0, so a plain getcell would shift it by that much)
            getcell $cell child 0 0 parent 0 0
        }
        open { ptap }
        short {
            ptap
            set W [dict get $P width]
            set px [dict get $P pinx $pin]; set ty [dict get $P tracks $pin]
            r metal1 0 0 $W $::ircap_lay13::RAILW
            r metal1 [expr {$px-0.15}] 0 [expr {$px+0.15}] [expr {$ty+0.15}]
        }
    }
    labels $cell $pin $kind $P
    save [file join $dir $name.mag]
    return $name
}

proc ::ircap_acc13::spice_opts {} {
    ext2spice init
    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice short voltage
    ext2spice cthresh 0
}

proc ::ircap_acc13::pex {name} {
    load $name
    select top cell
    extract all
    spice_opts
    ext2spice -o $name.pex.spice
}

proc ::ircap_acc13::rc {cell pin name} {
    set P [::ircap_lay13::plan $cell]
    load $name
    file delete -force ${name}_flat.mag
    flatten -nolabels ${name}_flat
    load ${name}_flat
    labels $cell $pin dut $P
    select top cell
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist include ${pin}_PAD
    extresist all
    spice_opts
    ext2spice extresist on
    ext2spice -o $name.rc.spice
    ext2spice extresist off
    fix_rc $name ${pin}_PAD VSS
}

# RC extraction of the cell alone on pin P: the C-only deck first (for
# fix_rc), then extresist on the pin's net from its label.
proc ::ircap_acc13::cellrc {cell pin} {
    set name ${cell}__${pin}_cell
    load $cell
    select top cell
    extract all
    spice_opts
    ext2spice -o $name.pex.spice
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist include $pin
    extresist all
    spice_opts
    ext2spice extresist on
    ext2spice -o $name.rc.spice
    ext2spice extresist off
    fix_rc $name $pin VSS
    file delete -force $name.pex.spice
    # the subcircuit is named like the deck (a deck that includes the
    # cell's C-only extraction too must tell them apart)
    set f [open $name.rc.spice]; set t [read $f]; close $f
    regsub -line "^\\.subckt $cell " $t ".subckt $name " t
    regsub {\(flattened dut, } $t {(the cell alone, } t
    set f [open $name.rc.spice w]; puts -nonewline $f $t; close $f
    return $name
}

# The kit's MOS models take pre_layout=0 in a post-layout netlist (their
# default overlap holds the fringe the extraction adds; lib/ircap/kit.tcl).
proc ::ircap_acc13::postlayout {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach l $lines {
        if {[regexp {^X\S*\s.*\ssg13_lv_[np]mos(\s|$)} $l]} { append l " pre_layout=0" }
        lappend out $l
    }
    set f [open $file w]; puts -nonewline $f [join $out \n]; close $f
}

# As for sky130 (cells/gen/access.tcl): extresist writes each sub-node's
# total capacitance to the substrate while the coupling capacitors stay, so
# the pad net's capacitors to the substrate (here VSS) are scaled to sum to
# the C-only deck's; the factor goes in the deck's header.
proc ::ircap_acc13::fix_rc {name net sub} {
    set re "^[string map {. \\.} $net](\\..*)?\$"
    set cp 0.0
    set f [open $name.pex.spice]
    foreach l [split [read $f] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-0-9.e+]+)f} $l -> a b v]} {
            if {($a eq $net && $b eq $sub) || ($b eq $net && $a eq $sub)} { set cp [expr {$cp+$v}] }
        }
    }
    close $f
    set f [open $name.rc.spice]; set lines [split [read $f] \n]; close $f
    set cr 0.0
    foreach l $lines {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-0-9.e+]+)f} $l -> a b v]} {
            if {([regexp $re $a] && $b eq $sub) || ([regexp $re $b] && $a eq $sub)} { set cr [expr {$cr+$v}] }
        }
    }
    set k [expr {$cr > 0 ? $cp/$cr : 1.0}]
    set out {}
    foreach l $lines {
        regsub -all "${name}_flat" $l $name l
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+([-0-9.e+]+)f(.*)$} $l -> c a b v rest]} {
            if {([regexp $re $a] && $b eq $sub) || ([regexp $re $b] && $a eq $sub)} {
                set l "$c $a $b [format %.6g [expr {$v*$k}]]f$rest"
            }
        }
        lappend out $l
        if {[string match "\\* NGSPICE file created*" $l]} {
            lappend out "* ircap: RC extraction (flattened dut, extresist on net $net only)."
            lappend out "* ircap: $net-to-$sub capacitors scaled by [format %.5f $k] so that their sum"
            lappend out "* ircap: ([format %.5f $cp] fF) equals the C-only deck $name.pex.spice"
            lappend out "* ircap: (extresist node caps include coupling caps that are also listed)."
        }
    }
    set f [open $name.rc.spice w]; puts -nonewline $f [join $out \n]; close $f
}

# IRCAP_ACCESS_KINDS: a subset of "dut open short cell" to rebuild
set kinds {dut open short cell}
if {[info exists ::env(IRCAP_ACCESS_KINDS)] && $::env(IRCAP_ACCESS_KINDS) ne ""} { set kinds $::env(IRCAP_ACCESS_KINDS) }
foreach cell $sel {
    set dir [file join $out $cell]
    file mkdir $dir
    file copy -force [file join $root $cell $cell.mag] [file join $dir $cell.mag]
    cd $dir
    set dst [file join $root $cell access]
    file mkdir $dst
    foreach pin [::ircap_cells_sg13::get $cell inputs] {
        if {[info exists ::env(IRCAP_PINS)] && $::env(IRCAP_PINS) ne "" && $pin ni $::env(IRCAP_PINS)} continue
        foreach kind {dut open short} {
            if {$kind ni $kinds} continue
            set name [::ircap_acc13::build $cell $pin $kind $dir]
            ::ircap_acc13::pex $name
            if {$kind eq "dut"} { ::ircap_acc13::rc $cell $pin $name }
            foreach f [glob -nocomplain $name.pex.spice $name.rc.spice] {
                ::ircap_acc13::postlayout $f
                file copy -force $f [file join $dst $f]
            }
            puts "ircap: access $name done"
        }
        if {"cell" ni $kinds} continue
        set name [::ircap_acc13::cellrc $cell $pin]
        ::ircap_acc13::postlayout $name.rc.spice
        file copy -force $name.rc.spice [file join $dst $name.rc.spice]
        puts "ircap: access $name done"
    }
}
quit -noprompt
