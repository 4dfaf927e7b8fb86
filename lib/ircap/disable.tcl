# disable.tcl -- a second convention for the three_state_disable arc,
# beside ircap's own (the released output pulled by a resistor through the
# output threshold, timing.tcl): the time the output driver turns off, as
# a kit's Liberty was made.  The two kits made it two ways (docs/TIMING.md,
# "The kit's disable convention"), each named by its library's
# disable_gates (kit.tcl, read by kit_param):
#
#   {0 ngate 1 pgate}     the driving gate's half swing, the gate nets
#                         named by the level they drive (SG13G2's
#                         sg13g2_io).  Its Liberty's disable delays do not
#                         move with the load and its transitions equal its
#                         delays entry for entry; on the kit's tri-state
#                         pads at typ the input's crossing to the driving
#                         gate's half swing tracks them, offset by the same
#                         0.15-0.2 ns as every enable and combinational
#                         delay of the pads, where the pad current falling
#                         to half its held value does not (it waits for the
#                         gate to near its threshold, later the larger the
#                         driver).  The names are the plain netlist's:
#                         measured there only.
#   {convention current}  the driver's current into an output held at the
#                         rail opposite its driven level falling to a tenth
#                         of its value before the edge (sky130's hd
#                         library: flat along the load, transitions written
#                         as 0, the 1->Z delay negative at slow inputs).
#                         Measured at its 49 points on ebufn_2 against the
#                         gate at half swing, at its threshold and at 10 %
#                         of the swing, the released output's current and
#                         the output moving 2-50 % (docs/TIMING.md): a gate
#                         cannot make the 1->Z delay, ebufn's pull-up is
#                         switched by TE_B itself, whose half swing is the
#                         input threshold; the held current is flat along
#                         the load and goes negative at slow inputs, as the
#                         kit's; 10 % is a characteriser's stated fraction,
#                         and on Magic's extraction it gives the kit's 0->Z
#                         within 5 % median at tt.  No net is named: both
#                         views.
#   {convention gate}     the driving gate's half swing, the gate found
#                         in the netlist (driver_gates): both views.
#
# A convention other than named gates applies to the kit's own cells (a
# Liberty under $PDK_ROOT); a user's cell is timed by ircap's only.  The
# transition is written as the delay (sg13g2_io's way) or as 0 (sky130's,
# gate_samples); the judge takes a 0 against a 0 as agreement.

namespace eval ircap::timing {
    # the held output's current falling to this fraction of its value
    # before the edge (the held run, templates/disable_held.sp)
    variable disable_fraction 0.1
    # the hold: the pull resistor made R_drive / 100 (1/1000 of the 10 x
    # R_drive pull) and the load removed: the output moves by about 1 % of
    # the swing, and the cell's own output capacitance delays the current
    # through the short by its RC only (on ebufn_2, against R_drive / 1000,
    # no value moved more than 0.22 ps, and the runs took half as long: the
    # smaller resistor makes the node stiff).  The load is removed for the
    # same reason: the kit's 128 fF behind R_drive / 100 is an RC of 10 ps.
    variable disable_hold 1e-3
}

# A library's disable convention for a cell: {how gate|current names
# {level net ...}} (names where the library gives them), or {} where it
# gives none or the cell is not the kit's own.
proc ircap::timing::disable_convention {cell} {
    set g [kit_param $cell disable_gates {}]
    if {![llength $g]} {return {}}
    if {![dict exists $g convention]} {return [dict create how gate names $g]}
    set c [ircap::cell::get $cell]
    set root [file normalize [ircap::kit::pdk_root]]
    if {![string match $root/* [file normalize [dict get $c liberty]]]} {return {}}
    set how [dict get $g convention]
    if {$how ni {gate current}} {
        ircap::fail timing "kit '[dict get $c kit]': disable_gates convention '$how', expected gate or current"
    }
    return [dict create how $how names {}]
}

# The gate net a disable fixture reads (a port's name where the driver's
# gate is the fixture's input itself), or "" where the cell's library has
# no convention or names nets and the netlist is not the plain one.
proc ircap::timing::disable_gate {f view} {
    if {[dict get $f kind] ne "disable"} {return ""}
    set conv [disable_convention [dict get $f cell]]
    if {![llength $conv]} {return ""}
    set lv [dict get $f driven]
    if {[dict size [dict get $conv names]]} {
        if {$view ne "plain" || ![dict exists $conv names $lv]} {return ""}
        return [dict get $conv names $lv]
    }
    set g [driver_gates [dict get $f cell] $view [dict get $f out] [dict get $f pin]]
    if {![dict exists $g $lv]} {
        set side [expr {$lv ? "pmos from the output to a supply" : "nmos from the output to ground"}]
        ircap::fail timing "cell '[dict get $f cell]' ($view netlist): no $side drives '[dict get $f out]' to $lv, whose disable the fixture times"
    }
    return [dict get $g $lv]
}

# ---------------------------------------------------------------- topology

# The driver of an output, found in a cell's netlist (flat: every device of
# the top .subckt; a standard cell and its Magic extraction both are): for
# each level, the series stack of its devices from the output to a supply
# (nmos -> 0, pmos -> 1), and of their gate nets the first, nearest the
# output, that the input pin switches (the pin itself, or a net a device
# gated by it drives).  A gate no edge of the pin reaches (the data input of
# a stacked tri-state buffer, ebufn's a_27_47#) is held.
# Returns {0 net 1 net} (the levels it finds); fails when no transistor's
# drain or source is on the output.
proc ircap::timing::driver_gates {cell view out pin} {
    set c [ircap::cell::get $cell]
    set file [ircap::cell::netlist $cell $view]
    set text [ircap::netlist::find_subckt [ircap::read_file $file] [dict get $c subckt]]
    if {$text eq ""} {ircap::fail timing "$file: no .subckt '[dict get $c subckt]'"}
    set ports [ircap::netlist::ports_of $text]
    set rails [lmap p $ports {expr {[ircap::cell::rail_of $c $p] ne "" ? $p : [continue]}}]
    set devs [joined [mos_devices $text] $text $ports]
    if {![llength [lmap d $devs {expr {$out in [list [lindex $d 1] [lindex $d 3]] ? $d : [continue]}}]]} {
        ircap::fail timing "cell '$cell' ($view netlist $file): no transistor has its drain or source on the output '$out': no driver whose turning off a disable could time"
    }
    set g [stack_gates $devs $out $pin $ports $rails]
    if {![dict size $g]} {
        ircap::fail timing "cell '$cell' ($view netlist $file): no stack of transistors from the output '$out' to a supply has a gate that '$pin' switches"
    }
    return $g
}

# Devices (mos_devices') with the nets a resistor joins made one, so that
# the rc view (Magic's extresist: a net split into nodes NET.n0, NET.t1,
# ... by its wire resistors) has the extracted view's nets; each joined
# net is named by its port where it holds one, else by its shortest name.
proc ircap::timing::joined {devs text ports} {
    set up {}
    set find [list apply {{upVar n} {
        upvar 1 $upVar up
        while {[dict exists $up $n]} {set n [dict get $up $n]}
        return $n
    }}]
    foreach line [ircap::netlist::body_lines $text] {
        if {![regexp -nocase {^\s*R\S*\s+(\S+)\s+(\S+)} $line -> a b]} continue
        set ra [{*}$find up $a]; set rb [{*}$find up $b]
        if {$ra eq $rb} continue
        # the root: a port, else the shorter name
        if {$ra in $ports || ($rb ni $ports && [string length $ra] <= [string length $rb])} {
            dict set up $rb $ra
        } else {
            dict set up $ra $rb
        }
    }
    if {![dict size $up]} {return $devs}
    lmap d $devs {
        lassign $d t dn gn sn
        list $t [{*}$find up $dn] [{*}$find up $gn] [{*}$find up $sn]
    }
}

# The MOS devices of a .subckt text: {type d g s} each, type n or p by the
# model's name (nfet/nmos, pfet/pmos); other elements are left out.
proc ircap::timing::mos_devices {text} {
    set out {}
    foreach line [ircap::netlist::body_lines $text] {
        if {![regexp -nocase {^\s*[XM]} $line]} continue
        set w [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]
        if {[llength $w] != 6} continue
        set model [string tolower [lindex $w 5]]
        if {[regexp {nfet|nmos} $model]} {set t n} elseif {[regexp {pfet|pmos} $model]} {set t p} else continue
        lappend out [list $t {*}[lrange $w 1 3]]
    }
    return $out
}

# The gate nets of the stacks (mos_devices' devices) from out to a rail that
# the pin switches: {0 net 1 net}, a level only where a stack reaches a rail.
proc ircap::timing::stack_gates {devs out pin ports rails} {
    # the nets the pin switches: channel nets of devices it gates, onwards
    set cone [list $pin]
    for {set grew 1} {$grew} {} {
        set grew 0
        foreach d $devs {
            lassign $d t dn gn sn
            if {$gn ni $cone} continue
            foreach n [list $dn $sn] {
                if {$n ni $cone && $n ni $ports} {lappend cone $n; set grew 1}
            }
        }
    }
    set res {}
    foreach t {n p} lv {0 1} {
        set front [list $out]
        set seen [list $out]
        set gates {}
        set reached 0
        while {[llength $front]} {
            set front [lassign $front net]
            foreach d $devs {
                lassign $d dt dn gn sn
                if {$dt ne $t || ($dn ne $net && $sn ne $net)} continue
                set other [expr {$dn eq $net ? $sn : $dn}]
                if {$gn ni $gates} {lappend gates $gn}
                if {$other in $rails} {set reached 1; continue}
                if {$other in $seen || $other in $ports} continue
                lappend seen $other
                lappend front $other
            }
        }
        set on [lmap gn $gates {expr {$gn in $cone ? $gn : [continue]}}]
        if {$reached && [llength $on]} {dict set res $lv [lindex $on 0]}
    }
    return $res
}

# ---------------------------------------------------------------- decks

# The deck lines of a disable fixture's second convention at a point:
# {lines names}, the name <point>_<fixture>_g the time of its event.
#   gate:    the first time the gate passes half the output domain's swing
#            after the input edge starts;
#   current: a second run with the output held at its pull rail (the pull
#            resistor made a short, the load removed), up to the next input
#            edge, the current through the short falling to
#            disable_fraction of its value at the edge's start; the
#            fixture's resistor and load are set back and the point's own
#            run made current again for the lines after.
proc ircap::timing::gate_meas {f b pt} {
    variable disable_fraction
    variable disable_hold
    set id [dict get $f id]
    set conv [disable_convention [dict get $f cell]]
    if {[dict get $conv how] eq "current"} {
        set rail [expr {[dict get $f pull] eq "0" ? 0.0 : [dict get $f vout]}]
        set r [dict get $pt rpull $id]
        set text [ircap::deck::fill [ircap::deck::template disable_held.sp] [dict create B $b ID $id \
            NODE ${id}_[dict get $f out] RAILV [sp $rail] RSHORT [sp [expr {$r * $disable_hold}]] RPULL [sp $r] \
            LOAD [sp [dict get $pt load]] TMAX [sp [dict get $pt tmax]] T3 [sp [dict get $pt t3]] \
            T1 [sp [dict get $pt t1]] FRACTION $disable_fraction]]
        return [list [list [string trim $text]] [list ${b}_g]]
    }
    # a gate that is the fixture's input itself is its source's node
    set g [dict get $f gate]
    set node [expr {$g eq [dict get $f pin] ? "${id}_$g" : "x$id.$g"}]
    set text [ircap::deck::fill [ircap::deck::template timing_meas_when.sp] [dict create NAME ${b}_g NODE $node \
        LEVEL [sp [expr {0.5 * [dict get $f vout]}]] TD [sp [dict get $pt t1]]]]
    return [list [list [string trim $text]] [list ${b}_g]]
}

# The samples of a finished job under this convention: for every disable
# fixture with a gate, cell_<edge> and <edge>_transition both the delay
# from the input threshold to the event (sample dicts as collect's);
# errors {tag fixture cell pin message}.
proc ircap::timing::gate_samples {job} {
    set samples {}
    set errors {}
    foreach pt [dict get $job points] {
        foreach f [dict get $job fixtures] {
            if {![dict exists $f gate] || [dict get $f gate] eq ""} continue
            set n [dict get $pt name]_[dict get $f id]_g
            lassign [edges $f $pt] e1
            if {![dict exists $job values $n]} {
                set why [expr {[dict exists $job errors $n] ? [dict get $job errors $n] : "not measured"}]
                lappend errors [dict create tag [dict get $pt tag] fixture [dict get $f id] cell [dict get $f cell] \
                    pin [dict get $f pin] message "$n (gate [dict get $f gate]): $why (log: [dict get $job log])"]
                continue
            }
            set d [expr {[dict get $job values $n] - [t_in $e1 [dict get $job th]]}]
            # driven 1 -> Z is Liberty's cell_fall, 0 -> Z its cell_rise;
            # the transition as the library writes it: the delay (named
            # gates, sg13g2_io) or 0 (the held current, sky130 hd: a
            # released output has no edge of its own)
            set od [expr {[dict get $f driven] ? "fall" : "rise"}]
            set tr [expr {[dict get [disable_convention [dict get $f cell]] how] eq "current" ? 0.0 : $d}]
            foreach tn [list cell_$od ${od}_transition] v [list $d $tr] {
                lappend samples [dict create fixture [dict get $f id] cell [dict get $f cell] out [dict get $f out] \
                    pin [dict get $f pin] type three_state_disable table $tn value $v \
                    tag [dict get $pt tag] slew [dict get $pt slew] load [dict get $pt load]]
            }
        }
    }
    return [list $samples $errors]
}
