# kitfix.tcl -- repairs of a kit's files that ngspice needs to run a
# library's netlists, made in the open: each is named in the kit's
# library entry (kit.tcl, fixes), written into every deck as commented
# lines or applied to the model cards as the model subset copies them from
# the kit's own files (models.tcl), never to a hand-edited copy, and
# `set_kit KIT -fixes off` leaves the kit as shipped, so that a run shows
# the failure (a sick run: an error row naming ngspice's cause and the
# repair; ngspice.tcl).  docs/KIT_IO.md measures what each one changes.
#
# global_sub
#   SG13G2's I/O netlist (sg13g2_io.spi) ties the body of its rppd
#   resistors to `sub!`, a global node in the CDL it was written from; to
#   ngspice it is a local node of each instance, connected to nothing but
#   the resistor bodies, so the DC matrix is singular.  The node is the
#   substrate, at 0 V: `.global sub!` and a 0 V source tie it there.
# diode_breakdown
#   ngspice's diode fits its breakdown knee so that the current at BV is
#   IBV: the internal breakdown voltage is BV - NBV*Vt*ln(1 + IBV/IS).
#   For SG13G2's `darea` card (BV 11.64 V, IBV 3.458e-7, NBV 48.9,
#   IS 2.3e-19) that is -23.8 V: the breakdown current starts at 0 V, and
#   the junction's current and charge step there (the pad's secondary
#   protection then stops the transient with "timestep too small").  A
#   card whose internal breakdown voltage is not positive loses BV, IBV
#   and NBV: breakdown at 11.6 V is far outside the 0..3.6 V the pads
#   swing, and the junction's capacitance and forward current stay as
#   fitted.
# floating_nodes
#   The pads' extracted layouts hold nets that only capacitors join to the
#   rest (the resistor's well, a guard band the cell alone leaves open): the
#   DC matrix is singular without a path to ground.  `.option rshunt=1e12`
#   puts 1e12 ohm from every node to ground: 3.6 pA at the highest pad
#   supply, 1.8e-20 C over a 5 ns window, nothing to a pin's charge
#   (docs/KIT_IO.md measures it on the plain netlist, where both run).

namespace eval ircap::kitfix {
    variable known {global_sub diode_breakdown floating_nodes}
}

# Lines every deck of a library with global_sub gets (with the models).
proc ircap::kitfix::deck_lines {info} {
    set out {}
    if {"global_sub" in [dict get $info fixes]} {
        lappend out "* kit repair global_sub (lib/ircap/kitfix.tcl): the netlist's resistor body sub!" \
            "* is a CDL global, the substrate; ngspice would leave it floating" \
            ".global sub!" "Vsub_ircap sub! 0 0"
    }
    if {"floating_nodes" in [dict get $info fixes]} {
        lappend out "* kit repair floating_nodes (lib/ircap/kitfix.tcl): nets that only capacitors" \
            "* join (extracted layouts) get 1e12 ohm to ground" ".option rshunt=1e12"
    }
    return $out
}

# Does a deck's model text need rewriting (the model subset applies it)?
proc ircap::kitfix::patches_models {info} {
    return [expr {[dict exists $info fixes] && "diode_breakdown" in [dict get $info fixes]}]
}

# ngspice's internal breakdown voltage of a diode card's parameters (dict,
# lower-case names, SI values), at the card's tnom; "" when it sets no
# breakdown.  As ngspice's diotemp.c: BV - NBV*Vt*ln(1 + IBV/IS).  A
# parameter it needs that is an expression is an error naming the card
# (name): the repair cannot tell whether the card needs it.
proc ircap::kitfix::internal_bv {p {name ""}} {
    if {![dict exists $p bv]} {return ""}
    foreach k {bv is ibv nbv tnom} {
        if {[dict exists $p $k] && ![string is double -strict [dict get $p $k]]} {
            ircap::fail kitfix "diode card '$name': $k = [dict get $p $k] is an expression ircap does not evaluate: the diode_breakdown repair cannot tell its internal breakdown voltage"
        }
    }
    set is [expr {[dict exists $p is] ? [dict get $p is] : 1e-14}]
    set ibv [expr {[dict exists $p ibv] ? [dict get $p ibv] : 1e-3}]
    set nbv [expr {[dict exists $p nbv] ? [dict get $p nbv] : 1.0}]
    set tnom [expr {[dict exists $p tnom] ? [dict get $p tnom] : 27.0}]
    set vt [expr {1.380649e-23 * ($tnom + 273.15) / 1.602176634e-19}]
    return [expr {[dict get $p bv] - $nbv * $vt * log(1.0 + $ibv / $is)}]
}

# The parameters of a .model card of type D: a dict (lower-case names, SI
# values; an expression, '...' or {...}, kept as its text, which ngspice
# evaluates: a kit's schottky card has one).  A value that is neither a
# number nor an expression (1.2.3, foo) is an error naming the card and the
# parameter: a dropped bv or is would decide the repair on the defaults.
proc ircap::kitfix::diode_params {card} {
    set p {}
    # comment lines between a card's '+' lines hold no parameters
    set lines [lmap l [split $card \n] {expr {[regexp {^\s*\*} $l] ? [continue] : $l}}]
    regsub -all {\n\s*\+} [join $lines \n] " " t
    if {![regexp -nocase {^\s*\.model\s+(\S+)\s+d\y(.*)$} $t -> name body]} {return ""}
    foreach {- k v} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^\}]*\}|[^\s()=]+)} $body] {
        set x $v
        if {[string index $v 0] ni {' \{}} {
            set x [ircap::units::user_value $v]
            if {$x eq ""} {ircap::fail kitfix "diode card '$name': $k = '$v' is not a number"}
        }
        dict set p [string tolower $k] $x
    }
    return $p
}

# A device statement's text as a library's fixes want it: a diode card
# whose internal breakdown voltage is not positive loses bv, ibv and nbv,
# with a comment saying so.  Other statements come back unchanged.
proc ircap::kitfix::patch {body info} {
    if {![patches_models $info]} {return $body}
    if {![regexp -nocase {^\s*\.model\s+(\S+)\s+d\y} $body -> name]} {return $body}
    set p [diode_params $body]
    set xbv [internal_bv $p $name]
    if {$xbv eq "" || $xbv > 0} {return $body}
    set out $body
    foreach k {bv ibv nbv} {
        regsub -all -nocase "\\s$k\\s*=\\s*\[^\\s()\]+" $out "" out
    }
    return [join [list \
        "* kit repair diode_breakdown (lib/ircap/kitfix.tcl): $name's bv, ibv and nbv removed;" \
        [format "* with them ngspice's internal breakdown voltage is %.4g V (bv %.4g V)" $xbv [dict get $p bv]] \
        $out] \n]
}

# The hint a sick run's cause gets when it is one of the kit problems the
# library's fixes repair but they are off.
proc ircap::kitfix::hint {cause info} {
    if {![dict exists $info library]} {return ""}
    set want [ircap::kit::get [dict get $info kit] fixes [dict get $info library]]
    set have [expr {[dict exists $info fixes] ? [dict get $info fixes] : {}}]
    if {"global_sub" in $want && "global_sub" ni $have && [string match -nocase "*sub!*" $cause]} {
        return " (the kit's floating sub! node: set_kit [dict get $info kit] -fixes on repairs it, lib/ircap/kitfix.tcl)"
    }
    if {"diode_breakdown" in $want && "diode_breakdown" ni $have && [regexp -nocase {timestep too small.*(#internal|\.xd)} $cause]} {
        return " (a kit diode card with a negative internal breakdown voltage: set_kit [dict get $info kit] -fixes on repairs it, lib/ircap/kitfix.tcl)"
    }
    return ""
}

# What the diode_breakdown repair changes: one junction of a device
# (dantenna, the pads' ESD diode, at its size in sg13g2_io.spi) reverse-
# biased over a pad's swing, with the kit's card as shipped and repaired
# (this small circuit runs either way).  Returns a dict: shipped and
# repaired, each {rise fall} capacitance in F, and the largest relative
# change.
proc ircap::kitfix::measure_diode {kit library corner device size swing} {
    set jobs {}
    foreach {tag on} {shipped 0 repaired 1} {
        set saved $ircap::kit::fixes
        set ircap::kit::fixes [expr {$on ? "on" : "off"}]
        set info [ircap::kit::corner_info $kit $corner $library]
        set ircap::kit::fixes $saved
        set dir [ircap::build_dir runs $kit $corner kitfix $device-$tag]
        set deck kitfix_diode.sp
        set text [ircap::deck::fill [ircap::deck::template kitfix_diode.sp] [dict create \
            DEVICE $device SIZE $size KIT $kit LIBRARY $library CORNER $corner \
            TEMP [dict get $info temp] FIXES [expr {$on ? [join [dict get $info fixes] {, }] : "none (as shipped)"}] \
            SWING [format %.6g $swing] DECK $deck MODELS [ircap::kit::model_lines $info] \
            T1 1n T2 2n T3 10n T4 11n TSTEP 5p TSTOP 20n]]
        lappend jobs [dict create id "$device $tag" name $deck dir $dir text $text info $info expect {qr qf} tag $tag]
    }
    set out {}
    set worst 0.0
    foreach j [ircap::ngspice::run_all $jobs -jobs 2 -label kitfix] {
        if {[dict get $j status] ne "ok"} {
            ircap::fail kitfix "$device [dict get $j tag]: [dict get $j message]"
        }
        set v [dict get $j values]
        dict set out [dict get $j tag] [list [expr {-[dict get $v qr] / $swing}] [expr {[dict get $v qf] / $swing}]]
    }
    foreach a [dict get $out shipped] b [dict get $out repaired] {
        set worst [expr {max($worst, abs($b - $a) / abs($a))}]
    }
    dict set out change $worst
    return $out
}
