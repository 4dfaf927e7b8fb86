# units.tcl -- the units, in one place.  Inside ircap every value is SI
# (F, s, V, A, ohm, W, Hz); these tables convert at the edges only: the
# Liberty unit strings and capacitive_load_unit on read and write, SPICE
# numbers in netlists and in user options, engineering format in reports.

namespace eval ircap::units {
    # SI prefixes, largest first (engineering format takes the first that fits)
    variable prefixes {T 1e12 G 1e9 M 1e6 k 1e3 "" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    # the prefixes a Liberty unit string may carry (time_unit "1ns", ...)
    variable liberty {k "" m u n p f M}
    # SPICE scale suffixes, case-insensitive: m is milli, meg mega
    variable spice {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    # unit names a user may write after the scale (20ps, 1pF), as SPICE ignores them
    variable names {s f v a ohm hz}
    # Liberty's capacitive_load_unit
    variable cap {ff 1e-15 pf 1e-12}
    # The sane range of each kind of quantity a user option takes
    # (check_quantity, util.tcl): {lo lo_text hi hi_text what unit scales},
    # what naming the kind in errors, scales the suffixes offered for a bare
    # number out of range (-slew 20: 20 s; the user meant 20p).  The bounds, from
    # the index of every table of the kits' libraries on this machine
    # (sky130_fd_sc_hd, sky130_fd_io, sg13g2_stdcell, sg13g2_io, sg13g2_sram):
    #   transition   0.1 ps: 40x below the kits' smallest transition index
    #                (4 ps, sg13g2_sram; 10 ps in sky130_fd_sc_hd);
    #                10 us: 6.7x above their largest (1.5 us, sky130_fd_io's
    #                gpiov2 pads); `-slew 20` (20 s) ran 11 minutes
    #   capacitance  1 aF: findings.tcl's cap_min (a pin of the kits is 14 aF
    #                or more; their smallest load index is 0.5 fF);
    #                100 nF: 3x above the kits' largest load index (30 nF,
    #                sg13g2_io's delay_template_2x2; a pad's -pad_cmax is
    #                tens of pF), `-load 1` meant 1 pF or 1 fF
    variable ranges {
        transition  {1e-13 0.1ps 1e-5 10us {an input transition} s {p n}}
        capacitance {1e-18 1aF 1e-7 100nF {a capacitance} F {f p}}
    }
}

# Why an SI value v (typed as text) is outside the sane range of its kind,
# or "" when it is inside: "20 s, outside the sane range of an input
# transition, 0.1ps to 10us: write it with its unit, as 20p or 20ps".
proc ircap::units::outside {kind v text} {
    variable ranges
    lassign [dict get $ranges $kind] lo lo_text hi hi_text what unit scales
    if {$v >= $lo && $v <= $hi} {return ""}
    # a size without a prefix reads "20 s" (a bare "20s" looks like a typo), with one "20ms"
    set size [ircap::eng $v $unit]
    if {[regexp {^[-+0-9.e]+$} [string range $size 0 end-[string length $unit]]]} {
        set size "[string range $size 0 end-[string length $unit]] $unit"
    }
    set msg "$size, outside the sane range of $what, $lo_text to $hi_text"
    # a bare number: the scale that brings it into range, as the user
    # would type it (the first of the kind's usual scales that fits)
    if {[string is double -strict [string trim $text]]} {
        foreach s $scales {
            set x [expr {$v * [prefix $s]}]
            if {$x >= $lo && $x <= $hi} {
                set n [string trim $text]
                return "$msg: write it with its unit, as $n$s or $n$s$unit"
            }
        }
        return "$msg: write it with its unit ([join [lmap s $scales {string cat $s $unit}] { or }])"
    }
    return $msg
}

# The scale of an SI prefix ("" for none).
proc ircap::units::prefix {p} {
    variable prefixes
    return [dict get $prefixes $p]
}

# The scale of a capacitive_load_unit name (ff, pf; any case), or "" if
# it is neither.
proc ircap::units::cap {name} {
    variable cap
    set n [string tolower $name]
    return [expr {[dict exists $cap $n] ? [dict get $cap $n] : ""}]
}

# A Liberty unit string ("1ns", "1mV", "1kohm") with base unit base -> the
# SI size of the unit, or "" when it is not one.
proc ircap::units::liberty_value {text base} {
    variable liberty
    set v [string tolower $text]
    if {![regexp {^\s*([0-9.eE+-]+)\s*([a-z]*)\s*$} $v -> num u] || ![string is double -strict $num]} {
        return ""
    }
    set b [string tolower $base]
    if {[string range $u end-[expr {[string length $b]-1}] end] ne $b} {return ""}
    set p [string range $u 0 end-[string length $b]]
    if {$p eq "meg"} {set p M}
    if {$p ni $liberty} {return ""}
    return [expr {$num * [prefix $p]}]
}

# An SI unit size as a Liberty unit string: 1e-9 s -> 1ns; "" when no
# prefix gives a whole number from 1 to 999.
proc ircap::units::liberty_string {value base} {
    variable liberty
    foreach p $liberty {
        set r [expr {$value / [prefix $p]}]
        if {abs($r - round($r)) < 1e-9 && round($r) >= 1 && round($r) < 1000} {
            return "[expr {round($r)}]$p$base"
        }
    }
    return ""
}

# SPICE number with scale suffix -> double; letters after the scale are
# ignored, as SPICE reads them (1.5fF, 10ohm).
proc ircap::spice_number {s} {
    set s [string tolower $s]
    if {[string is double -strict $s]} {return [expr {double($s)}]}
    # (a mantissa Tcl cannot read, 1.2.3, is no number: never a Tcl error)
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?} $s -> n suf]
            || ![string is double -strict $n]} {
        ircap::fail netlist "not a SPICE number: '$s'"
    }
    set m [expr {$suf eq "" ? 1 : [dict get $ircap::units::spice $suf]}]
    return [expr {$n * $m}]
}

# A value a user typed: SI, or with a SPICE scale and an optional unit
# name (1p, 20ps, 1pF, 1e-12) -> SI; "" when it is not a number.  Stricter
# than spice_number: anything else after the number is refused.
proc ircap::units::user_value {s} {
    variable names
    set s [string tolower [string trim $s]]
    # NaN, Inf and 1e999 read as doubles in Tcl: no value, never a Tcl error
    if {[string is double -strict $s]} {return [expr {[ircap::is_finite $s] ? double($s) : ""}]}
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$} $s -> num - unit]
            || ![string is double -strict $num] || ($unit ne "" && $unit ni $names)} {
        return ""
    }
    return [ircap::spice_number $s]
}

# Format an SI value with an engineering suffix for reports.
proc ircap::eng {value {unit ""} {digits 4}} {
    if {$value eq "" || ![string is double -strict $value]} {return $value}
    if {$value == 0} {return "0$unit"}
    set a [expr {abs($value)}]
    foreach {s m} $ircap::units::prefixes {
        if {$a >= $m * 0.9999999} {
            return "[format %.${digits}g [expr {$value / $m}]]$s$unit"
        }
    }
    return "[format %.${digits}g $value]$unit"
}
