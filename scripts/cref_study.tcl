# cref_study.tcl -- issue 6, part 3: the 1.5 fF reference-capacitance study
# of the paper 'Extending the Open-Short de-embedding frequency via metal-I on-wafer calibration approaches'
# (section II. LUMPED FIXTURE MODELLING) reproduced in ngspice: C_Ref in a
# pad-and-line fixture, ideal open and short dummies, de-embedded, error
# against frequency and fixture size; plus the pin-access routes of the
# project's I/O cells.  The fixture's geometry and the short-first equations
# are those of the thesis 'Contribution to on-wafer characterization of millimeterwave FD-SOI MOS transistors'
# (sections 2.1 Test Structure Description, 2.2.2 Pad Load, 1.5.1
# Short-Open De-embedding).
#   usage: bin/ircap run scripts/cref_study.tcl ?-kit ihp-sg13g2? ?-out reports/cref_study.txt?
# -kit ihp-sg13g2: the same fixture on SG13G2's metals (pad and line on
# TopMetal2 over a Metal1+Metal2 ground, from the kit's ITF) with the
# SG13G2 I/O cells' routes.
# Figures: build/cref/cref_error.png (open-short, every size),
#          build/cref/cref_methods.png (the four methods, pad 50 um).
if {![namespace exists ircap::cref]} {
    source [file join [ircap::root] lib ircap cref.tcl]
}
array set opt {-out "" -kit ""}
foreach {k v} $argv {
    if {![info exists opt($k)]} {error "cref_study: unknown option '$k' (-kit, -out)"}
    set opt($k) $v
}
# the kits the study has a stack for: SG13G2 from its ITF; without -kit the
# thesis' own stack (with the sky130 I/O cells' routes)
if {$opt(-kit) ni {"" ihp-sg13g2}} {
    error "cref_study: unknown -kit '$opt(-kit)': the study knows ihp-sg13g2 (and the thesis' own stack without -kit)"
}
set t0 [clock milliseconds]
set dir [ircap::build_dir cref {*}[expr {$opt(-kit) eq "" ? "" : $opt(-kit)}]]
set itf ""
set iocells ircap_io__*
if {$opt(-kit) eq "ihp-sg13g2"} {
    set itf [ircap::cref::use_itf [file join [ircap::kit::pdk_root] ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf] TopMetal2 Metal2]
    set iocells ircap_sg13__*
}
set sweep {1e9 1e12 100}
set pads {20e-6 30e-6 40e-6 50e-6 60e-6 70e-6 80e-6}
set fixtures [lmap w $pads {ircap::cref::padline $w}]
set routes [ircap::cref::io_routes $iocells]
set checks [list [ircap::cref::lumped lumped_ps 50e-15 5 20e-12 ps] [ircap::cref::lumped lumped_sp 50e-15 5 20e-12 sp]]
set sims [ircap::cref::simulate [concat $fixtures $routes $checks] $dir $sweep]
set sim {}
foreach s $sims {dict set sim [dict get $s id] $s}
set ids [lmap f [concat $fixtures $routes] {dict get $f id}]
set freq [dict get [lindex $sims 0] freq]
set G 1e9
proc pct {e} {
    if {$e eq ""} {return "       -"}
    if {abs($e) >= 9.995} {return [format %8.3g [expr {100*$e}]]}
    return [format %8.2f [expr {100*$e}]]
}
proc ghz {f} {
    if {$f eq ""} {return "  >1000"}
    if {$f <= [lindex $::freq 0]} {return "     <=1"}
    return [format %7.1f [expr {$f/1e9}]]
}

# every error curve: err(id,reading,method)
foreach id [concat $ids lumped_ps lumped_sp] {
    foreach r {ser sh} {
        foreach m $ircap::cref::methods {
            set cerr($id,$r,$m) [ircap::cref::errors [dict get $sim $id] $r $m]
        }
    }
}
# the two readings of C_Ref agree after open-short de-embedding
set rdiff 0.0
foreach id $ids {
    foreach a $cerr($id,ser,os) b $cerr($id,sh,os) f $freq {
        if {$f <= 3e11} {set rdiff [expr {max($rdiff, abs($a - $b))}]}
    }
}

set o "ircap C_Ref study: a 1.5 fF reference capacitor de-embedded from a pad-and-line fixture\n"
append o "(issue 6, part 3; the paper 'Extending the Open-Short de-embedding frequency via metal-I on-wafer calibration approaches',\nsection II. LUMPED FIXTURE MODELLING; equations: the paper's ref. \[1\], open first, and the thesis 'Contribution to\non-wafer characterization of millimeterwave FD-SOI MOS transistors', section 1.5.1 Short-Open De-embedding, short first)\n\n"
append o "Set-up\n"
append o "  one ngspice session per fixture size (templates/cref_ac.sp): DUT, open and short, each twice\n"
append o "  (port 1 driven with port 2 at AC ground, and the reverse); Y_ij = I_i / V_j, V_j = 1 V.\n"
append o [format "  AC log sweep %s to %s, %d points per decade (%d points).\n" [ircap::eng [lindex $sweep 0] Hz] [ircap::eng [lindex $sweep 1] Hz] [lindex $sweep 2] [llength $freq]]
append o "  Fixture per port: the pad, then the access line to the DUT plane, each an ngspice LTRA lossy line\n"
append o "  (R, L, C per metre, G = 0; exact in AC, so no segmentation error, unlike an RLGC ladder; TXL is not used\n"
append o "  because LTRA's AC model is the closed form).  The pad is a line section as wide and as long as the pad side\n"
append o "  (its shunt C grows with the pad area); the line is the thesis' 50 ohm access line.  The paper uses a CPWG model\n"
append o "  in ADS but gives no CPWG dimensions; the thesis (section 2.1 Test Structure Description) gives the microstrip: line on LB over the\n"
append o "  M1+M2 ground, h = 3.68 um, t = 2.11 um, W = 5.1 um, access line 15 um; 0.3 ohm per 17 um (section 2.2.2 Pad Load).\n"
append o "  Per-metre L and C: Hammerstad-Jensen microstrip with thickness correction, er = 3.9 (SiO2: not given).\n"
append o "  Pad R per metre: the line's, scaled by 5.1 um / pad side.  Dummies ideal: open = C_Ref removed,\n"
append o "  short = DUT plane tied to ground (the paper, section II: \"the open and short conditions ... are ideal terminations\").\n"
append o "  C_Ref: the paper's Fig. 2 shows it for a single port, so the primary reading is C_Ref from the port-1 DUT plane to\n"
append o "  ground, C = imag(Y11)/w of the de-embedded Y (reading sh; port 2 carries the empty fixture).  The two-port\n"
append o "  reading, C_Ref between the two DUT planes, C = -imag(Y12)/w (reading ser), is run in the same session.\n"
if {$itf ne ""} {
    append o [format "  On SG13G2's metals instead (the kit's %s): pad and line on %s (t = %.2f um) over a ground plane whose\n" \
        [file tail [dict get $itf file]] [dict get $itf line] [expr {[dict get $itf t]*1e6}]]
    append o [format "  top is %s; h = %.2f um (every layer between, as the ITF lists them), er = %.2f (their dielectrics'\n" \
        [dict get $itf ground] [expr {[dict get $itf h]*1e6}] [dict get $itf er]]
    append o [format "  thickness-weighted mean), 50 ohm line %.2f um wide, %.0f um long, %.1f ohm/mm (RPSQ / width);\n" \
        [expr {[dict get $itf linew]*1e6}] [expr {[dict get $itf linelen]*1e6}] [expr {[dict get $itf line_rpul]*1e-3}]]
    append o "  the thesis' geometry above is replaced by these figures everywhere below.\n"
}
append o [format "  After open-short the two readings agree to %.2g (absolute, fraction) up to 300 GHz, so one table serves both.\n\n" $rdiff]

append o "Fixtures (per port)\n"
append o [format "  %-16s %8s %8s %8s %10s %10s\n" fixture "pad um" "Z0pad" "Z0line" "Cshunt fF" "Lser pH"]
foreach f $fixtures {
    append o [format "  %-16s %8.0f %8.2f %8.2f %10.2f %10.2f\n" [dict get $f id] [expr {[dict get $f padlen]*1e6}] \
        [dict get $f pad_z0] [dict get $f line_z0] [expr {[dict get $f cshunt]*1e15}] [expr {[dict get $f lseries]*1e12}]]
}
append o "  I/O cell pin-access routes (cells/*/access: C of the open dummy, R of the route in the dut RC deck;\n"
append o "  one 42 um line, 2 um [expr {$itf eq "" ? "met1 + 40 um met2" : "Metal1 + 40 um Metal2"}]; L per metre er/(c^2 C'), not extracted):\n"
append o [format "  %-16s %8s %8s %10s  %s\n" fixture "C fF" "R ohm" "Lser pH" pins]
foreach f $routes {
    append o [format "  %-16s %8.3f %8.2f %10.2f  %s\n" [dict get $f id] [expr {[dict get $f cshunt]*1e15}] \
        [dict get $f rseries] [expr {[dict get $f lseries]*1e12}] [join [dict get $f users] ", "]]
}

append o "\nChecks\n"
set lc [ircap::maxabs [lmap id $ids {ircap::cref::line_check [dict get $sim $id]}]]
append o [format "  LTRA against the closed-form line (open-dummy Y11, every fixture and frequency): max relative difference %.1e\n" $lc]
foreach {id what} {lumped_ps "shunt C 50 fF at the pad, then 5 ohm + 20 pH (the paper's Fig. 1 b) order)"
                   lumped_sp "5 ohm + 20 pH, then shunt C 50 fF at the DUT plane (thesis Fig. 1.15 order)"} {
    append o "  ideal lumped fixture, $what:\n"
    foreach m {os so} name {"open-short (the paper's ref. [1], Koolen: open first)" "ircap::deembed::open_short (thesis section 1.5.1: short first)"} {
        set mx [ircap::maxabs [concat $cerr($id,sh,$m) $cerr($id,ser,$m)]]
        append o [format "    %-56s max |error| %s %%\n" $name [string trim [pct $mx]]]
    }
}
append o "  So each formula is exact only for its own order of elements.  The paper's fixture (pad shunt at the probe,\n"
append o "  line towards the DUT) is the open-first order: the results below use it (method os, ircap::cref::open_then_short);\n"
append o "  ircap::deembed::open_short on the same data is listed as method so.\n"

set fs {10e9 30e9 50e9 100e9 150e9 200e9 300e9 500e9 1000e9}
foreach {m title} {os "open-short (the paper's order) -- the study" so "ircap::deembed::open_short (thesis short-open order)"
                   open "open only" raw "raw (no de-embedding)"} {
    append o "\nRelative C_Ref error, %, $title; reading sh (C_Ref at port 1)\n"
    append o [format "  %-16s" "fixture \\ GHz"]
    foreach f $fs {append o [format " %8.0f" [expr {$f/1e9}]]}
    append o "\n"
    foreach id $ids {
        append o [format "  %-16s" $id]
        foreach f $fs {append o " [pct [ircap::cref::at $freq $cerr($id,sh,$m) $f]]"}
        append o "\n"
    }
}
if {1} {
    append o "\n  raw, reading ser (C_Ref between the ports, -imag(Y12)/w; the pad shunt does not enter Y12):\n"
    foreach id $ids {
        append o [format "  %-16s" $id]
        foreach f $fs {append o " [pct [ircap::cref::at $freq $cerr($id,ser,raw) $f]]"}
        append o "\n"
    }
}

append o "\nFrequency where |error| first reaches 10 % (GHz; log-interpolated; >1000 = not below 1 THz,\n<=1 = already at the first point), and the\n"
append o "frequency and size of the open-short error peak below 1 THz\n"
append o [format "  %-16s %8s %8s %8s %8s %8s   %10s %10s\n" fixture os so open raw "raw ser" "os peak" "at GHz"]
set cross {}
foreach id $ids {
    set c {}
    foreach m {os so open raw} {lappend c [ircap::cref::crossing $freq $cerr($id,sh,$m)]}
    lappend c [ircap::cref::crossing $freq $cerr($id,ser,raw)]
    dict set cross $id [lindex $c 0]
    set pk 0.0; set pf ""
    foreach f $freq e $cerr($id,sh,os) {if {abs($e) > $pk} {set pk [expr {abs($e)}]; set pf $f}}
    append o [format "  %-16s %8s %8s %8s %8s %8s   %10s %10s\n" $id {*}[lmap x $c {ghz $x}] [pct $pk] [ghz $pf]]
}
set c20 [dict get $cross [dict get [lindex $fixtures 0] id]]
set c80 [dict get $cross [dict get [lindex $fixtures end] id]]
append o [format "  open-short 10%% limit: %.0f GHz for the 20 um pad down to %.0f GHz for the 80 um pad.\n" [expr {$c20/1e9}] [expr {$c80/1e9}]]

append o "\nThe paper's figures, for comparison\n"
append o "  - Section II, Fig. 4 a): relative C_Ref error surface against frequency and square pad side, with a 10 % plane\n"
append o "    marking \"the limit frequency for a given dimension of the pad/line\"; Fig. 6: W_pad varied \"between 20 and 80\".\n"
append o "  - Section III. M1 ON-WAFER CALIBRATION FIXTURE (reading Fig. 4 a)): accurate data \"up to 300 GHz (i.e., error of a few %)\" with open-short\n"
append o "    requires the pad-line parasitics to be absorbed in the calibration, i.e. the classical 20-80 um fixture\n"
append o "    exceeds a few % below 300 GHz.\n"
append o "  - Section I. INTRODUCTION: as frequencies approach 200 GHz the pad-line delay becomes comparable to the signal rise time,\n"
append o "    \"often considered the limit of lumped model representation\".\n"
append o "  - Section II, Fig. 6 b): the peak C_Ref error goes with the resonance of the lumped model's transmission.\n"
append o "  The paper's text copy carries no numbers read off Fig. 4 or 6 (the figures are images), so the\n"
append o "  per-size 10 % frequencies cannot be compared number for number; only the statements above.\n"
set few [ircap::maxabs [lmap id [lmap f $fixtures {dict get $f id}] {ircap::cref::at $freq $cerr($id,sh,os) 300e9}]]
set best [tcl::mathfunc::min {*}[lmap f $fixtures {expr {abs([ircap::cref::at $freq $cerr([dict get $f id],sh,os) 300e9])}}]]
append o [format "  Here: at 300 GHz the open-short |error| is %.1f %% to %.0f %% over the pad sizes:\n  %s\n" \
    [expr {100*$best}] [expr {100*$few}] \
    [expr {$best > 0.05 ? "above \"a few %\" for every size, as section III says;" : "not above \"a few %\" for every size, unlike section III;"}]]
append o [format "  the 10 %% limits run from %.0f GHz (80 um) to %.0f GHz (20 um), %s section I's 200 GHz.\n" \
    [expr {$c80/1e9}] [expr {$c20/1e9}] [expr {$c80 < 200e9 && $c20 > 200e9 ? "either side of" : "not either side of"}]]

# figures, drawn by ngspice's gnuplot
set curves {}
foreach id $ids {dict set curves [string map {. p} $id] $cerr($id,sh,os)}
set png1 [ircap::cref::plot $dir cref_error $freq $curves "C_Ref 1.5 fF: open-short error vs pad side (clipped at 1000 %)"]
set mid [dict get [lindex $fixtures 3] id]
set curves {}
foreach m {raw open so os} {dict set curves ${mid}_$m $cerr($mid,sh,$m)}
set png2 [ircap::cref::plot $dir cref_methods $freq $curves "C_Ref 1.5 fF, $mid: raw, open only, short-open, open-short (clipped at 1e4 %)" 1e-3 1e4 1e8]
set root [ircap::root]
append o "\nFigures (ngspice gnuplot): [string map [list $root/ {}] $png1], [string map [list $root/ {}] $png2]\n"
append o "  (|error| in % against frequency, log-log; rawfiles beside them hold the curves)\n"
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
append o [format "\nruntime: %.1f s wall for %d ngspice sessions (%d fixtures + 2 lumped checks) and 2 plots on %d workers\n" \
    $secs [llength $sims] [llength $ids] [ircap::ngspice::cores]]
puts $o
if {$opt(-out) ne ""} {ircap::write_atomic $opt(-out) $o}
