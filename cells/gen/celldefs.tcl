# celldefs.tcl -- single source of truth for the ircap I/O test cells.
# Sourced by netlist.tcl (tclsh), layout.tcl / access.tcl (magic) and the tests.
#
# Each cell: ports (sky130 order), inputs, outputs, devices.
# Device: {name type drain gate source w l}   (w, l in um)
#   type n = sky130_fd_pr__nfet_01v8      (body VNB)
#   type p = sky130_fd_pr__pfet_01v8_hvt  (body VPB)

namespace eval ::ircap_cells {
    variable cells [dict create]
    variable model [dict create n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8_hvt]
    variable body  [dict create n VNB p VPB]

    # --- hysteresis receiver: 6T Schmitt stage (inverting, node X) + output
    #     inverter -> overall NON-inverting, Liberty function "A".
    dict set cells ircap_io__rxhys_1 {
        ports   {A VGND VNB VPB VPWR Y}
        inputs  {A}
        outputs {Y}
        devices {
            {MN1 n n1   A    VGND 0.65 0.15}
            {MN2 n X    A    n1   0.65 0.15}
            {MN3 n VPWR X    n1   0.42 0.15}
            {MP1 p p1   A    VPWR 1.00 0.15}
            {MP2 p X    A    p1   1.00 0.15}
            {MP3 p VGND X    p1   0.42 0.15}
            {MN4 n Y    X    VGND 0.65 0.15}
            {MP4 p Y    X    VPWR 1.00 0.15}
        }
    }

    # --- tri-state drivers (ebufn-like topology).  Unit drive of the output
    #     stack = pfet 1.00 um / nfet 0.65 um; tbuf_N scales the four output
    #     devices by N.  Input inverters are identical for all sizes.
    foreach n {2 4 8} {
        set wp [format %.2f [expr {1.00*$n}]]
        set wn [format %.2f [expr {0.65*$n}]]
        dict set cells ircap_io__tbuf_$n [list \
            ports   {A TE_B VGND VNB VPB VPWR Z} \
            inputs  {A TE_B} \
            outputs {Z} \
            devices [list \
                {MNA n ab    A     VGND 0.42 0.15} \
                {MPA p ab    A     VPWR 0.64 0.15} \
                {MNT n ten   TE_B  VGND 0.42 0.15} \
                {MPT p ten   TE_B  VPWR 0.64 0.15} \
                [list MP1 p pm   TE_B VPWR $wp 0.15] \
                [list MP2 p Z    ab   pm   $wp 0.15] \
                [list MN1 n nm   ten  VGND $wn 0.15] \
                [list MN2 n Z    ab   nm   $wn 0.15] \
            ]]
    }

    # --- level-restoring buffer: skewed inverter (strong n) A->nb, weak
    #     long-channel pfet keeper VPWR->A gated by nb, output inverter nb->X.
    dict set cells ircap_io__lrbuf_1 {
        ports   {A VGND VNB VPB VPWR X}
        inputs  {A}
        outputs {X}
        devices {
            {MN1 n nb   A    VGND 1.00 0.15}
            {MP1 p nb   A    VPWR 0.42 0.15}
            {MK  p A    nb   VPWR 0.42 1.00}
            {MN2 n X    nb   VGND 0.65 0.15}
            {MP2 p X    nb   VPWR 1.00 0.15}
        }
    }

    proc names {} { variable cells; return [dict keys $cells] }
    proc get {cell key} { variable cells; return [dict get $cells $cell $key] }
}
