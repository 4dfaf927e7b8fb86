# deembed.tcl -- open-short de-embedding of a two-port fixture (the RF
# device engineers' lumped model; ../shared/refs, thesis section 1.5.1):
#   Z'dut  = Zdut  - Zshort
#   Z'open = Zopen - Zshort
#   Ydev   = inv(Z'dut) - inv(Z'open)
# Subtracting the short's Z first removes a series element on the outer
# (probe) side, then the open's Y a shunt element on the inner (DUT) side;
# the formula is exact for that order only.  For a shunt pad outside a
# series line (004's Fig. 1 b) the open comes first:
# ircap::cref::open_then_short (reports/cref_study.txt compares both).
# Matrices are 2x2 complex lists {y11 y12 y21 y22} (cmath.tcl).

namespace eval ircap::deembed {}

proc ircap::deembed::open_short {ydut yopen yshort} {
    set zs [ircap::cmath::y2z $yshort]
    set zd [ircap::cmath::sub2 [ircap::cmath::y2z $ydut] $zs]
    set zo [ircap::cmath::sub2 [ircap::cmath::y2z $yopen] $zs]
    return [ircap::cmath::sub2 [ircap::cmath::z2y $zd] [ircap::cmath::z2y $zo]]
}

# Open only (shunt part): Ydev = Ydut - Yopen.
proc ircap::deembed::open_only {ydut yopen} {
    return [ircap::cmath::sub2 $ydut $yopen]
}

# Short only (series part): Ydev = inv(Zdut - Zshort).  Leaves the
# fixture's shunt capacitance in the result.
proc ircap::deembed::short_only {ydut yshort} {
    set zd [ircap::cmath::sub2 [ircap::cmath::y2z $ydut] [ircap::cmath::y2z $yshort]]
    return [ircap::cmath::z2y $zd]
}
