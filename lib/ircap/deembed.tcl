# deembed.tcl -- open-short de-embedding of a two-port fixture (the RF
# device engineers' lumped shunt-then-series model; ../shared/refs, thesis
# section 1.5.1):
#   Z'dut  = Zdut  - Zshort
#   Z'open = Zopen - Zshort
#   Ydev   = inv(Z'dut) - inv(Z'open)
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
