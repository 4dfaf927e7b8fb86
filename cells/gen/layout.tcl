# layout.tcl -- Magic script: draw the ircap I/O cells from celldefs.tcl.
# Run from the repo root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/gen/layout.tcl
# Writes cells/<cell>/<cell>.mag.  Optional: set env IRCAP_CELLS to a
# space-separated subset of cell names.
#
# Layout style (simple, generator-friendly, not area-optimised):
#   * one column per transistor; nfets in a bottom row (p-substrate, VNB),
#     pfets (hvt) in a top row inside an nwell (VPB);
#   * each terminal (S, G, D) is brought out on a vertical met1 stub;
#     nets are joined by horizontal met2 tracks in a channel between the rows
#     (via1 where a stub meets its own track);
#   * nfet terminals on VGND drop straight to the bottom met1 rail, pfet
#     terminals on VPWR rise to the top met1 rail; a VGND (VPWR) track, if
#     needed, is strapped to its rail in a spare column at the right;
#   * signal ports have a met1 pin pad (with via1 to the net's track) in
#     pin columns at the left edge; labels: inputs/outputs on met1 pads,
#     VGND/VPWR on the rails, VNB on li1 over a p-tap, VPB on li1 over an n-tap
#     (taps at both ends of the cell).

set here [file dirname [file normalize [info script]]]
source [file join $here celldefs.tcl]
set root [file dirname $here]

namespace eval ::ircap_lay {
    # geometry constants (um)
    variable Y0N   1.00   ;# nfet diffusion bottom
    variable DEXT  0.60   ;# diffusion extension beyond gate (S/D region)
    variable COLGAP 0.50  ;# gap between device columns
    variable TPITCH 0.60  ;# met2 track pitch
    variable WM   0.29    ;# stub / track width
    variable RAILW 0.48
}

proc ::ircap_lay::q {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc ::ircap_lay::r {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc ::ircap_lay::lab {name layer x1 y1 x2 y2 {idx ""}} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    if {$idx ne ""} { port make $idx }
}
# vertical met1 stub centred on x from ya to yb
proc ::ircap_lay::stub {x ya yb} {
    variable WM
    if {$ya > $yb} { lassign [list $ya $yb] yb ya }
    r metal1 [expr {$x-$WM/2}] $ya [expr {$x+$WM/2}] $yb
}
proc ::ircap_lay::via1 {x y} {
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# Compute the geometry (pure Tcl, also used by access.tcl): returns a dict
proc ::ircap_lay::plan {cell} {
    variable Y0N; variable DEXT; variable COLGAP; variable TPITCH; variable WM; variable RAILW
    set devs [::ircap_cells::get $cell devices]
    set ins  [::ircap_cells::get $cell inputs]
    set outs [::ircap_cells::get $cell outputs]
    set pins [concat $ins $outs]
    # max widths
    set wnmax 0; set wpmax 0
    foreach d $devs {
        lassign $d nm t dr g s w l
        if {$t eq "n"} { set wnmax [expr {max($wnmax,$w)}] } else { set wpmax [expr {max($wpmax,$w)}] }
    }
    # x placement
    set x 0.40
    set pinx [dict create]
    foreach p $pins { dict set pinx $p [expr {$x+0.25}]; set x [expr {$x+0.80}] }
    set x [expr {max($x, 1.2) + 0.30}]
    set cols {}
    foreach d $devs {
        lassign $d nm t dr g s w l
        set gx [expr {$x+$DEXT}]
        # terminal x centres
        set xs [expr {$x+0.215+0.0}]
        set xg [expr {$gx+$l/2.0}]
        set xd [expr {$gx+$l+$DEXT-0.215}]
        lappend cols [list $nm $t $dr $g $s $w $l $x $gx $xs $xg $xd]
        set x [expr {$gx+$l+$DEXT+$COLGAP}]
    }
    # nets that need terminals in the channel
    set netterms [dict create]   ;# net -> list of x
    foreach c $cols {
        lassign $c nm t dr g s w l x0 gx xs xg xd
        foreach {net tx kind} [list $s $xs sd $g $xg g $dr $xd sd] {
            if {$kind eq "sd" && $t eq "n" && $net eq "VGND"} continue
            if {$kind eq "sd" && $t eq "p" && $net eq "VPWR"} continue
            dict lappend netterms $net $tx
        }
    }
    foreach p $pins { dict lappend netterms $p [dict get $pinx $p] }
    # strap columns for power tracks
    set straps [dict create]
    foreach pw {VGND VPWR} {
        if {[dict exists $netterms $pw]} {
            set sx [expr {$x+0.20}]
            dict set straps $pw $sx
            dict lappend netterms $pw $sx
            set x [expr {$x+0.80}]
        }
    }
    set width [expr {$x+1.20}]
    # track order: VGND first, then signals (pins first), VPWR last
    set order {}
    if {[dict exists $netterms VGND]} { lappend order VGND }
    foreach n [lsort [dict keys $netterms]] {
        if {$n ni {VGND VPWR}} { lappend order $n }
    }
    if {[dict exists $netterms VPWR]} { lappend order VPWR }
    # vertical plan
    set ntop [expr {$Y0N+$wnmax+0.52+0.06}]
    set ych0 [expr {$ntop+0.70}]
    set tracks [dict create]
    set i 0
    foreach n $order {
        dict set tracks $n [expr {$ych0+0.145+$i*$TPITCH}]
        incr i
    }
    set chtop [expr {$ych0+($i-1)*$TPITCH+0.29}]
    set y0p [expr {$chtop+0.70+0.06+0.52}]
    set ytop [expr {$y0p+$wpmax+0.50}]
    return [dict create cell $cell cols $cols pins $pins pinx $pinx netterms $netterms \
        straps $straps tracks $tracks order $order width $width \
        y0p $y0p ytop $ytop height [expr {$ytop+$RAILW}] ins $ins outs $outs]
}

proc ::ircap_lay::draw {cell} {
    variable Y0N; variable WM; variable RAILW
    set P [plan $cell]
    dict with P {}
    set Wd $width
    set tracks [dict get $P tracks]
    # rails
    r metal1 0 0 $Wd $RAILW
    r metal1 0 $ytop $Wd [expr {$ytop+$RAILW}]
    # nwell over the pfet row (and top rail)
    r nwell 0 [expr {$y0p-1.00}] $Wd [expr {$ytop+$RAILW}]
    # taps (left column, x 0.2..0.8)
    r psd 0.20 $Y0N 0.80 [expr {$Y0N+0.60}]
    r psc 0.415 [expr {$Y0N+0.215}] 0.585 [expr {$Y0N+0.385}]
    r li 0.415 [expr {$Y0N+0.135}] 0.585 [expr {$Y0N+0.465}]
    r nsd 0.20 $y0p 0.80 [expr {$y0p+0.60}]
    r nsc 0.415 [expr {$y0p+0.215}] 0.585 [expr {$y0p+0.385}]
    r li 0.415 [expr {$y0p+0.135}] 0.585 [expr {$y0p+0.465}]
    # second pair of taps at the right edge (latch-up rule LU.2/LU.3: every
    # diffusion within 15 um of a tap)
    set tx [expr {$Wd-0.80}]
    r psd $tx $Y0N [expr {$tx+0.60}] [expr {$Y0N+0.60}]
    r psc [expr {$tx+0.215}] [expr {$Y0N+0.215}] [expr {$tx+0.385}] [expr {$Y0N+0.385}]
    r li [expr {$tx+0.215}] [expr {$Y0N+0.135}] [expr {$tx+0.385}] [expr {$Y0N+0.465}]
    r nsd $tx $y0p [expr {$tx+0.60}] [expr {$y0p+0.60}]
    r nsc [expr {$tx+0.215}] [expr {$y0p+0.215}] [expr {$tx+0.385}] [expr {$y0p+0.385}]
    r li [expr {$tx+0.215}] [expr {$y0p+0.135}] [expr {$tx+0.385}] [expr {$y0p+0.465}]

    foreach c $cols {
        lassign $c nm t dr g s w l x0 gx xs xg xd
        if {$t eq "n"} {
            set yb $Y0N; set yt [expr {$Y0N+$w}]
            r ndiff $x0 $yb [expr {$gx+$l+0.60}] $yt
            set ctype ndc
            # gate poly + contact above the diffusion
            set pcb [expr {$yt+0.35}]
            r poly $gx [expr {$yb-0.13}] [expr {$gx+$l}] [expr {$pcb+0.05}]
        } else {
            set yb $y0p; set yt [expr {$y0p+$w}]
            r pdiff $x0 $yb [expr {$gx+$l+0.60}] $yt
            set ctype pdc
            set pcb [expr {$yb-0.52}]
            r poly $gx [expr {$pcb+0.12}] [expr {$gx+$l}] [expr {$yt+0.13}]
            # hvt gate
            r pmoshvt $gx $yb [expr {$gx+$l}] $yt
        }
        set pct [expr {$pcb+0.17}]
        # poly pad + contact
        r poly [expr {$xg-0.165}] [expr {$pcb-0.05}] [expr {$xg+0.165}] [expr {$pct+0.05}]
        r pc [expr {$xg-0.085}] $pcb [expr {$xg+0.085}] $pct
        r li [expr {$xg-0.085}] [expr {$pcb-0.08}] [expr {$xg+0.085}] [expr {$pct+0.08}]
        r mcon [expr {$xg-0.085}] $pcb [expr {$xg+0.085}] $pct
        # S/D contacts
        set cb [expr {$yb+0.08}]; set ct [expr {$yt-0.08}]
        foreach tx [list $xs $xd] {
            r $ctype [expr {$tx-0.085}] $cb [expr {$tx+0.085}] $ct
            r li [expr {$tx-0.085}] $yb [expr {$tx+0.085}] $yt
            r mcon [expr {$tx-0.085}] $cb [expr {$tx+0.085}] $ct
        }
        # stubs
        foreach {net tx kind} [list $s $xs sd $g $xg g $dr $xd sd] {
            if {$kind eq "g"} { set ya $pcb; set yz $pct } else { set ya $cb; set yz $ct }
            if {$kind eq "sd" && $t eq "n" && $net eq "VGND"} {
                stub $tx [expr {$RAILW/2}] [expr {$yz+0.06}]
                continue
            }
            if {$kind eq "sd" && $t eq "p" && $net eq "VPWR"} {
                stub $tx [expr {$ya-0.06}] [expr {$ytop+$RAILW/2}]
                continue
            }
            set ty [dict get $tracks $net]
            if {$t eq "n"} {
                stub $tx [expr {$ya-0.06}] [expr {$ty+0.19}]
            } else {
                stub $tx [expr {$ty-0.19}] [expr {$yz+0.06}]
            }
            via1 $tx $ty
        }
    }
    # tracks
    dict for {net xl} $netterms {
        set ty [dict get $tracks $net]
        set xl [lsort -real $xl]
        r metal2 [expr {[lindex $xl 0]-0.19}] [expr {$ty-$WM/2}] \
                 [expr {[lindex $xl end]+0.19}] [expr {$ty+$WM/2}]
    }
    # power straps
    dict for {pw sx} $straps {
        set ty [dict get $tracks $pw]
        if {$pw eq "VGND"} { stub $sx [expr {$RAILW/2}] [expr {$ty+0.19}] } \
        else { stub $sx [expr {$ty-0.19}] [expr {$ytop+$RAILW/2}] }
        via1 $sx $ty
    }
    # pin pads + labels, ports in the cell's port order
    set ports [::ircap_cells::get $cell ports]
    foreach p $pins {
        set px [dict get $pinx $p]; set ty [dict get $tracks $p]
        r metal1 [expr {$px-0.20}] [expr {$ty-0.20}] [expr {$px+0.20}] [expr {$ty+0.20}]
        via1 $px $ty
    }
    foreach p $ports {
        set idx [expr {[lsearch $ports $p]+1}]
        switch -- $p {
            VGND { lab VGND metal1 0.1 0.1 0.5 0.38 $idx }
            VPWR { lab VPWR metal1 0.1 [expr {$ytop+0.1}] 0.5 [expr {$ytop+0.38}] $idx }
            VNB  { lab VNB li 0.415 [expr {$Y0N+0.215}] 0.585 [expr {$Y0N+0.385}] $idx }
            VPB  { lab VPB li 0.415 [expr {$y0p+0.215}] 0.585 [expr {$y0p+0.385}] $idx }
            default {
                set px [dict get $pinx $p]; set ty [dict get $tracks $p]
                lab $p metal1 [expr {$px-0.20}] [expr {$ty-0.20}] [expr {$px+0.20}] [expr {$ty+0.20}] $idx
            }
        }
    }
    # abutment box
    box 0um 0um [q $Wd]um [q [expr {$ytop+$RAILW}]]um
    property FIXED_BBOX "0 0 [expr {round($Wd*200)}] [expr {round(($ytop+$RAILW)*200)}]"
    return $P
}

if {![info exists ::ircap_lay_noexec]} {
    set sel [::ircap_cells::names]
    if {[info exists ::env(IRCAP_CELLS)] && $::env(IRCAP_CELLS) ne ""} { set sel $::env(IRCAP_CELLS) }
    foreach cell $sel {
        file mkdir [file join $root $cell]
        load $cell -force
        select top cell
        erase *
        set P [::ircap_lay::draw $cell]
        save [file join $root $cell $cell.mag]
        puts "ircap: wrote $cell/$cell.mag ([::ircap_lay::q [dict get $P width]] x [::ircap_lay::q [dict get $P height]] um)"
    }
    quit -noprompt
}
