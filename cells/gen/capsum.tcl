#!/usr/bin/env tclsh
# capsum.tcl -- summarise the extracted pin-access decks in cells/<cell>/access/.
# Usage (repo root): tclsh cells/gen/capsum.tcl
# For every structure prints the total capacitance (fF) of all C elements
# touching the routed pad net (<PIN>_PAD and its extresist sub-nodes
# <PIN>_PAD.*) and, for the RC deck, the resistance of the element(s)
# attached to the pad port itself (the route from the pad to the cell pin).
# Also usable as a library: source it and call ::ircap_capsum::scan <file> <net>.

namespace eval ::ircap_capsum {}

proc ::ircap_capsum::value {v} {
    # spice value with suffix -> number (C in F, R in ohm)
    set v [string tolower $v]
    array set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.e]+)(meg)?([fpnumk]?)} $v -> num meg suf]} {
        if {$meg ne ""} { return [expr {$num*1e6}] }
        if {$suf ne ""} { return [expr {$num*$m($suf)}] }
        return [expr {double($num)}]
    }
    error "bad value $v"
}

# returns dict: ctot (F), cto (dict othernet -> F), rport (ohm, sum of R on port node)
proc ::ircap_capsum::scan {file net} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set ctot 0.0; set cto [dict create]; set rport 0.0
    set re "^[string map {. \\.} $net](\\..*)?\$"
    foreach l $lines {
        set l [string trim $l]
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} {
            set ina [regexp $re $a]; set inb [regexp $re $b]
            if {$ina && $inb} continue
            if {!$ina && !$inb} continue
            set o [expr {$ina ? $b : $a}]
            set c [value $v]
            set ctot [expr {$ctot+$c}]
            if {![dict exists $cto $o]} { dict set cto $o 0.0 }
            dict set cto $o [expr {[dict get $cto $o]+$c}]
        } elseif {[regexp {^[Rr]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} {
            if {$a eq $net || $b eq $net} { set rport [expr {$rport+[value $v]}] }
        }
    }
    return [dict create ctot $ctot cto $cto rport $rport]
}

if {[info exists argv0] && [file tail $argv0] eq "capsum.tcl"} {
    set here [file dirname [file normalize [info script]]]
    source [file join $here celldefs.tcl]
    set root [file dirname $here]
    puts [format "%-36s %-6s %10s  %s" structure deck "C_pad(fF)" "R_port(ohm) / C split (fF)"]
    foreach cell [::ircap_cells::names] {
        foreach pin [::ircap_cells::get $cell inputs] {
            foreach kind {dut open short} {
                foreach deck {pex rc} {
                    set fn [file join $root $cell access ${cell}__${pin}_$kind.$deck.spice]
                    if {![file exists $fn]} continue
                    set r [::ircap_capsum::scan $fn ${pin}_PAD]
                    set split {}
                    dict for {o c} [dict get $r cto] { lappend split "$o=[format %.3f [expr {$c*1e15}]]" }
                    set extra [expr {$deck eq "rc" ? "R=[format %.2f [dict get $r rport]] " : ""}]
                    puts [format "%-36s %-6s %10.3f  %s%s" ${cell}__${pin}_$kind $deck \
                        [expr {[dict get $r ctot]*1e15}] $extra [join $split " "]]
                }
            }
        }
    }
}
