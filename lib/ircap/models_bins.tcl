# models_bins.tcl -- the binned model cards of a deck's model subset
# (models.tcl): which instance sizes reach each device, which of its bins
# they select, and the error for a size no bin covers.
#
# A binned device is a subckt holding cards NAME.N, each with lmin, lmax,
# wmin and wmax; ngspice picks, for each instance, the card whose bounds
# hold its L and W (times the section's .option scale).  Sizes come from
# the deck's instance lines and pass through wrapper subckts: sky130's
# standard cells reach nfet_01v8 through special_nfet_01v8, which
# instantiates it with l = {l} w = {w} nf = {nf}; the wrapper's own sizes
# are those the bins of nfet_01v8 must cover (sdfxtp_1's w=0.36 device).

# {l w nf} of an instance line's words, or "?" when l or w is missing or
# not a plain number (an expression, a parameter).
proc ircap::models::instance_size {words} {
    set p [dict create nf 1]
    foreach x $words {
        if {[regexp {^([A-Za-z]+)=(.+)$} $x -> k v]} {dict set p [string tolower $k] $v}
    }
    set out {}
    foreach k {l w nf} {
        if {![dict exists $p $k] || [catch {ircap::spice_number [dict get $p $k]} v]} {return ?}
        lappend out $v
    }
    return $out
}

# The sizes of a wrapper's instances, for each size {l w nf} of the wrapper
# (or ?): a list device size ..., one pair an instance line of its body
# that names a device of the index (defs).  A value passed as {l}, {w} or
# {nf} (the wrapper's own parameter) takes the wrapper's; a plain number is
# itself; anything else, or a missing l or w, is "?" (every bin kept).
proc ircap::models::child_sizes {body psizes defs} {
    set out {}
    set lines [logical_lines $body]
    foreach l [lrange $lines 1 end] {
        set line [string trim [lindex $l 0]]
        set c [string tolower [string index $line 0]]
        if {$c ni {x m}} continue
        regsub -all {\s*=\s*} $line = line
        set w [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex [lsearch -all -inline -not -glob [lrange $w 1 end] *=*] end]]
        if {![dict exists $defs $name]} continue
        set p [dict create nf 1]
        foreach x $w {
            if {[regexp {^([A-Za-z]+)=(.+)$} $x -> k v]} {dict set p [string tolower $k] [string trim $v "{}'"]}
        }
        foreach ps $psizes {
            set sz {}
            foreach k {l w nf} {
                if {![dict exists $p $k]} {set sz ?; break}
                set v [string tolower [dict get $p $k]]
                set i [lsearch -exact {l w nf} $v]
                if {$i >= 0} {
                    if {$ps eq "?"} {set sz ?; break}
                    lappend sz [lindex $ps $i]
                } elseif {[catch {ircap::spice_number $v} x]} {
                    set sz ?
                    break
                } else {
                    lappend sz $x
                }
            }
            lappend out $name $sz
        }
    }
    return $out
}

# The sizes of every needed device of an index, the deck's own (sizes,
# from scan) and those its wrappers pass on, to any depth: {sizes via},
# via a dict device -> the wrappers whose sizes reached it.
proc ircap::models::sizes_through {ix need sizes} {
    set stmts [dict get $ix stmts]
    set defs [dict get $ix defs]
    set via {}
    # each round passes sizes one wrapper down; a chain is never longer
    # than the statements needed
    for {set round 0} {$round <= [llength $need]} {incr round} {
        set changed 0
        foreach k $need {
            lassign [lindex $stmts $k] kind name body
            if {$kind ne "device" || ![dict exists $sizes $name]
                || ![regexp -nocase {^\s*\.subckt\M} $body]} continue
            foreach {child sz} [child_sizes $body [dict get $sizes $name] $defs] {
                if {$child eq $name} continue
                if {[dict exists $sizes $child] && $sz in [dict get $sizes $child]} continue
                dict lappend sizes $child $sz
                if {![dict exists $via $child] || $name ni [dict get $via $child]} {dict lappend via $child $name}
                set changed 1
            }
        }
        if {!$changed} break
    }
    return [list $sizes $via]
}

# A subckt's binned model cards (NAME.N with lmin lmax wmin wmax) that no
# instance size can select are dropped: ngspice copies every card of a
# subckt into each instance, so a device with 50 bins cost 50 cards an
# instance.  A card is kept if any size {l w nf}, times the section's scale,
# lies within its bounds (1e-9 m of slack, ngspice's legacy rule, so the
# kept set holds whatever ngspice would pick, by either of its rules, and W
# taken as w and as w/nf); a card whose bounds are not plain numbers is
# kept, and a device with an unknown size ("?") keeps every card.  A size
# that no card holds is an error naming the device, W and L (and the
# wrappers it came through, via): ngspice could pick no model for it.
proc ircap::models::prune_bins {body sizes scale {via {}}} {
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)} $body -> dev] || ![llength $sizes]} {return $body}
    set known [lmap sz $sizes {expr {$sz eq "?" ? [continue] : $sz}}]
    set out {}
    set cards {}
    foreach l [logical_lines $body] {
        lassign $l t raw
        if {![regexp -nocase {^\s*\.model\s+\S+\.[0-9]+\s} $t]} {lappend out [list 1 $raw]; continue}
        set b [bin_bounds $t]
        lappend cards $b
        lappend out [list [expr {"?" in $sizes || [bin_fits $b $known $scale]}] $raw]
    }
    if {![llength $cards]} {return $body}
    foreach sz $known {
        set held 0
        foreach b $cards {
            if {[bin_fits $b [list $sz] $scale]} {set held 1; break}
        }
        if {!$held} {
            lassign $sz l w nf
            set through [expr {[llength $via] ? " (reached through [join $via {, }])" : ""}]
            ircap::fail kit [format "device %s%s: no model bin covers W = %s, L = %s (nf %s; instance w = %s, l = %s times .option scale %s): ngspice could pick no model for it" \
                $dev $through [si_m [expr {$w * $scale}]] [si_m [expr {$l * $scale}]] [format %g $nf] \
                [format %g $w] [format %g $l] [format %g $scale]]
        }
    }
    return [join [lmap o $out {expr {[lindex $o 0] ? [lindex $o 1] : [continue]}}] \n]
}

# A length in metres as the error says it: micrometres, as the kits' cell
# sizes are read (0.36 um, 100 um, 0.0001 um).
proc ircap::models::si_m {x} {
    return "[format %.4g [expr {$x / 1e-6}]] um"
}

# A card's bounds {lmin lmax wmin wmax} (SI), or "" when one of them is not
# a plain number (such a card holds every size: it is kept).
proc ircap::models::bin_bounds {card} {
    set b {}
    foreach k {lmin lmax wmin wmax} {
        if {![regexp -nocase "\\m$k\\s*=\\s*(\[^\\s\]+)" $card -> v] || [catch {ircap::spice_number $v} x]} {return ""}
        lappend b $x
    }
    return $b
}

proc ircap::models::bin_fits {b sizes scale} {
    if {$b eq ""} {return 1}
    lassign $b lmin lmax wmin wmax
    set e 1e-9
    foreach sz $sizes {
        lassign $sz l w nf
        set L [expr {$l * $scale}]
        if {$L < $lmin - $e || $L > $lmax + $e} continue
        foreach W [list [expr {$w * $scale}] [expr {$w / max($nf, 1) * $scale}]] {
            if {$W >= $wmin - $e && $W <= $wmax + $e} {return 1}
        }
    }
    return 0
}
