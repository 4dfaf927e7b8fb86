# cannotrun.test -- issue 25, item 3: a check that cannot run fails.  Each
# test removes or garbles one input of a check that used to turn it into a
# pass, a default or a skip, and expects an error naming what is missing
# and where:
#   a  a kit section's .option scale that does not parse (models.tcl)
#   b  a diode card's parameters that do not parse (kitfix.tcl)
#   c  a pin-access route without its dut RC deck (cref.tcl io_routes)
#   d  the timing report's Yosys section without yosys (scripts/report_yosys.tcl)
#   e  the kit I/O report's run as shipped that does not fail (kitio.tcl)
#   f  a method's value that is not a positive capacitance (agree.tcl)
#   g  the timed path's wire without its length or its net's capacitance (wire.tcl)
# Every faulted file is written into this file's scratch folder, its first
# lines saying it is a deliberate test fault; no kit or checkout file is
# changed.
source [file join [file dirname [info script]] common.tcl]
if {![namespace exists ircap::cref]} {
    source [file join $::repo lib ircap cref.tcl]
}
set tmp [scratch cannotrun]
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
set ::env(IRCAP_QUIET) 1

# The error message of a script (or "no error: RESULT").
proc err_of {script} {
    if {[catch {uplevel 1 $script} m]} {return $m}
    return "no error: $m"
}

# ---------------------------------------------------------------- a: .option scale
# A model library (as tests/cases/models_ideal.lib) whose section tt sets
# the scale given and defines one device; a new file name each call, so no
# index cached for an earlier content is read back.
proc scale_lib {tag scale} {
    set f [file join $::tmp models_scale_$tag.lib]
    ircap::write_atomic $f [join [list \
        "* DELIBERATE TEST FAULT (tests/cannotrun.test): section tt's .option scale is '$scale'" \
        "* a copy of the shape of tests/cases/models_ideal.lib, written for this test" \
        ".lib tt" ".option scale=$scale" ".subckt nokit_dev a b" "R1 a b 1k" ".ends" ".endl tt"] \n]\n
    return $f
}

test cannotrun-a.1 {a section's .option scale 1u0x (trailing garbage) is an error naming the file, section and value; 1.0u is read} -body {
    set good [dict get [ircap::models::get_index [scale_lib a1good 1.0u] tt {}] scale]
    set f [scale_lib a1 1u0x]
    set m [err_of {ircap::models::get_index $f tt {}}]
    list $good [string match "kit: *[file tail $f]*section 'tt'*scale '1u0x'*" $m] $m
} -match glob -result {1e-6 1 *}

test cannotrun-a.2 {a deck's subset over a section whose scale is a word (abc) is an error naming the file, section and value} -body {
    set f [scale_lib a2 abc]
    set deck ".lib \"$f\" tt\nX1 in 0 nokit_dev\n.end\n"
    set m [err_of {ircap::models::subset_deck $deck $::tmp [dict create models [list $f] fixes {}]}]
    list [string match "kit: *[file tail $f]*section 'tt'*scale 'abc'*" $m] $m
} -match glob -result {1 *}

# ---------------------------------------------------------------- b: diode cards
set ::repair [dict create fixes {diode_breakdown}]

test cannotrun-b.1 {a diode card's is=foo is an error naming the card and the parameter} -body {
    set m [err_of {ircap::kitfix::diode_params {.model nokit_d d (tnom=27 is=foo bv=5 ibv=1e-3)}}]
    list [string match "kitfix: *'nokit_d'*is = 'foo'*not a number*" $m] $m
} -match glob -result {1 *}

test cannotrun-b.2 {the repair of a diode card whose bv is 1.2.3 is an error naming the card and bv (never a card left as is)} -body {
    set card ".model nokit_d d (tnom=27 is=2.3e-19 bv=1.2.3\n+ ibv=3.458e-7 nbv=48.9)"
    set m [err_of {ircap::kitfix::patch $card $::repair}]
    list [string match "kitfix: *'nokit_d'*bv = '1.2.3'*not a number*" $m] $m
} -match glob -result {1 *}

test cannotrun-b.3 {a bv that is an expression cannot be judged by the repair: an error naming the card and bv} -body {
    set m [err_of {ircap::kitfix::patch {.model nokit_d d (is=1e-18 bv='vb*2' ibv=1e-3)} $::repair}]
    list [string match "kitfix: *'nokit_d'*bv = 'vb\\*2'*expression*" $m] $m
} -match glob -result {1 *}

test cannotrun-b.4 {an expression where the repair needs none (is, no bv) is left to ngspice; a bv in a comment line is no parameter} -body {
    # read as a parameter, the commented bv=-5 would have the card repaired
    set card ".model nokit_d d (\n+ is ='3.8e-10*nokit_is'\n* + bv=-5 (a comment line)\n+ n =1.057 )"
    set p [ircap::kitfix::diode_params $card]
    list [expr {[ircap::kitfix::patch $card $::repair] eq $card}] [dict exists $p bv] [dict get $p n] [dict get $p is]
} -result {1 0 1.057 '3.8e-10*nokit_is'}

# ---------------------------------------------------------------- c: the routes of the 1.5 fF study
# A copy of tbuf_2's access folder under a root of this test's own.
proc access_copy {tag} {
    set root [file join $::tmp routes_$tag]
    file delete -force $root
    set dst [file join $root cells ircap_io__tbuf_2]
    file mkdir $dst
    file copy [file join $::repo cells ircap_io__tbuf_2 access] $dst
    return $root
}

test cannotrun-c.1 {the copied access folder gives the checkout's routes (the root argument reads the same files)} -body {
    set root [access_copy c1]
    expr {[ircap::cref::io_routes ircap_io__tbuf_2 $root] eq [ircap::cref::io_routes ircap_io__tbuf_2]}
} -result 1

test cannotrun-c.2 {a route whose dut RC deck is missing is an error naming the file (never a route left out)} -body {
    set root [access_copy c2]
    set rc [file join $root cells ircap_io__tbuf_2 access ircap_io__tbuf_2__A_dut.rc.spice]
    file delete $rc
    set m [err_of {ircap::cref::io_routes ircap_io__tbuf_2 $root}]
    list [string match "cref: *A*no RC deck '$rc'*" $m] $m
} -match glob -result {1 *}

test cannotrun-c.3 {an RC deck with no resistor on the pad net is an error (never a route of 0 ohm)} -body {
    set root [access_copy c3]
    set rc [file join $root cells ircap_io__tbuf_2 access ircap_io__tbuf_2__TE_B_dut.rc.spice]
    set t [ircap::read_file $rc]
    ircap::write_atomic $rc "* DELIBERATE TEST FAULT (tests/cannotrun.test): every resistor line removed\n[join [lmap l [split $t \n] {expr {[regexp -nocase {^\s*R} $l] ? [continue] : $l}}] \n]"
    set m [err_of {ircap::cref::io_routes ircap_io__tbuf_2 $root}]
    list [string match "cref: *TE_B*no resistor on TE_B_PAD*" $m] $m
} -match glob -result {1 *}

test cannotrun-c.5 {an open deck with no capacitor on the pad net is an error (never a route of 0 F)} -body {
    set root [access_copy c5]
    set open [file join $root cells ircap_io__tbuf_2 access ircap_io__tbuf_2__A_open.pex.spice]
    set t [ircap::read_file $open]
    ircap::write_atomic $open "* DELIBERATE TEST FAULT (tests/cannotrun.test): every capacitor line removed\n[join [lmap l [split $t \n] {expr {[regexp -nocase {^\s*C} $l] ? [continue] : $l}}] \n]"
    set m [err_of {ircap::cref::io_routes ircap_io__tbuf_2 $root}]
    list [string match "cref: *tbuf_2/A:*A_open.pex.spice' has no capacitance on A_PAD" $m] $m
} -match glob -result {1 *}

test cannotrun-c.4 {cells that match no access folder are an error (never a study without routes)} -body {
    set m [err_of {ircap::cref::io_routes nokit_* [file join $::tmp routes_none]}]
    list [string match "cref: no pin-access open deck matches*nokit_*" $m] $m
} -match glob -result {1 *}

# ---------------------------------------------------------------- d: the Yosys section
source [file join $::repo scripts report_yosys.tcl]
# PATH set to an empty folder for the script (auto_execok's cache cleared
# before and after, so no earlier lookup answers)
proc without_path {script} {
    set empty [file join $::tmp empty_path]
    file mkdir $empty
    set saved $::env(PATH)
    set ::env(PATH) $empty
    array unset ::auto_execs
    set rc [catch {uplevel 1 $script} m]
    set ::env(PATH) $saved
    array unset ::auto_execs
    return [expr {$rc ? $m : "no error: $m"}]
}

test cannotrun-d.1 {the timing report's Yosys section without yosys on PATH is an error naming yosys (never a report without it)} -body {
    set m [without_path {yosys_section [file join $::tmp nokit.lib] sky130A tt [file join $::tmp yosys] {}}]
    list [string match "report_timing: the Yosys section needs yosys, which is not on PATH*" $m] $m
} -match glob -result {1 *}

test cannotrun-d.2 {the timing report asks for yosys before its runs: without it, it stops at once naming yosys} -body {
    set empty [file join $::tmp empty_path]
    file mkdir $empty
    set rc [catch {exec env PATH=$empty IRCAP_BUILD=[file join $::tmp build] IRCAP_QUIET=1 \
        [info nameofexecutable] [file join $::repo bin ircap] run [file join $::repo scripts report_timing.tcl] 2>@1} out]
    list $rc [regexp {the Yosys section needs yosys, which is not on PATH} $out] [string range $out 0 300]
} -match glob -result {1 1 *}

# ---------------------------------------------------------------- e: the kit run as shipped
test cannotrun-e.1 {the kit's run as shipped that ran without an error is an error (never "ran")} -body {
    set rows [list [dict create cell sg13g2_IOPadIn pin pad status ok message ""]]
    set m [err_of {ircap::kitio::shipped_verdict 0 $rows "IOPadIn plain tt"}]
    list [string match "report_kit_io: IOPadIn plain tt as shipped*ran without an error*" $m] $m
} -match glob -result {1 *}

test cannotrun-e.2 {the run as shipped that failed: its cause, from the error or from its first failed row} -body {
    list [ircap::kitio::shipped_verdict 1 "char_pincap: every measurement failed; first: singular matrix" x] \
        [ircap::kitio::shipped_verdict 0 [list [dict create status ok message ""] [dict create status error message "pin pad: timestep too small"]] x]
} -result {{char_pincap: every measurement failed; first: singular matrix} {pin pad: timestep too small}}

# ---------------------------------------------------------------- f: agree
test cannotrun-f.1 {agree: a method's value of zero is an error naming the method and the value} -body {
    set m [err_of {ircap::agree::line 1.0e-15 0.0 1.01e-15 ""}]
    list [string match "agree: method 'AC along the branches + jump': value '0.0'*not a positive capacitance*" $m] $m
} -match glob -result {1 *}

test cannotrun-f.2 {agree: a negative value is an error naming the method and the value (never "all agree within -555 %")} -body {
    set m [err_of {ircap::agree::line 1.0e-15 1.0e-15 -5.55e-15 ""}]
    list [string match "agree: method 'quasi-static': value '-5.55e-15'*not a positive capacitance*" $m] $m
} -match glob -result {1 *}

test cannotrun-f.3 {agree: the transient's value negative, the others positive, is an error too} -body {
    set m [err_of {ircap::agree::line -1.0e-15 1.0e-15 "" ""}]
    string match "agree: method 'transient settle': value '-1.0e-15'*" $m
} -result 1

# ---------------------------------------------------------------- g: the path's wire
# A copy of the timed path's wire folder (cells/path) in scratch, changed
# by edit; the path dict of iocells.tcl with its folder pointed there.
ircap::iocells::define {ircap_io__rxhys_1 ircap_io__tbuf_4}
proc wire_copy {tag edit} {
    set d [file join $::tmp path_$tag]
    file delete -force $d
    file copy [file join $::repo cells path] $d
    {*}$edit $d
    return [dict replace [ircap::iocells::path] dir $d]
}
test cannotrun-g.1 {the path's wire without its DRC file (the route's length): an error naming the file, never a blank length} -body {
    set p [wire_copy nodrc {apply {{d} {file delete [file join $d path_wire.drc.txt]}}}]
    err_of {ircap::timing::wire $p plain}
} -match glob -result {wire: no */path_nodrc/path_wire.drc.txt (the path wire's DRC and length*}
test cannotrun-g.2 {a DRC file without its length line: an error naming the file} -body {
    set p [wire_copy nolen {apply {{d} {ircap::write_atomic [file join $d path_wire.drc.txt] "* DELIBERATE TEST FAULT (tests/cannotrun.test): no length line\nDRC errors: 0\n"}}}]
    err_of {ircap::timing::wire $p plain}
} -match glob -result {wire: */path_nolen/path_wire.drc.txt: no 'length: N um' line}
test cannotrun-g.3 {a C deck that names no capacitor on the wire's net: an error, never a wire of 0 F} -body {
    set p [wire_copy nocap {apply {{d} {
        set f [file join $d path_wire.pex.spice]
        ircap::write_atomic $f "* DELIBERATE TEST FAULT (tests/cannotrun.test): the wire's net renamed\n[string map [list [dict get [ircap::iocells::path] net] renamed_net] [ircap::read_file $f]]"
    }}}]
    err_of {ircap::timing::wire $p plain}
} -match glob -result {netlist: */path_nocap/path_wire.pex.spice: no capacitor on net 'ircap_io__tbuf_4_0/A'}

if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
cleanupTests
