# report_ihp.tcl -- the transient method on IHP SG13G2 cells (the kit's
# .spiceinit, cornerMOSlv), plain netlists (the kit ships no Magic layouts),
# tt/ss/ff, against the kit's Liberty.
# usage: bin/ircap run scripts/report_ihp.tcl ?-out FILE?
set_kit ihp-sg13g2
set cells {sg13g2_ebufn_2 sg13g2_mux2_1 sg13g2_a21o_1 sg13g2_xor2_1 sg13g2_sdfrbpq_1 sg13g2_buf_8}
foreach c $cells {define_cell -name $c -liberty kit}
set t0 [clock seconds]
set rows [char_pincap -cells $cells -corners {tt ss ff} -netlists plain -csv [ircap::build_dir results report_ihp.csv]]
set out "ircap transient method on IHP SG13G2 against the kit's Liberty (plain netlists: ad/as/pd/ps given, no wiring)\n"
append out "corners: mos_tt/ss/ff of cornerMOSlv.lib with sg13g2_stdcell_typ_1p20V_25C / slow_1p08V_125C / fast_1p32V_m40C;\n"
append out "slew: the kit table's point nearest 100 ps (as for sky130); load: index_2 point [ircap::tran::default_load_index].\n"
append out "How the slew point moves the tt median (same cells, tt):\n"
foreach si {0 1 2 3} {
    set r [char_pincap -cells $cells -corners tt -netlists plain -slew_index $si -csv [ircap::build_dir results report_ihp_slew.csv]]
    set s [lindex [ircap::qa::summary [qa_compare -reference kit -rows $r]] 0]
    append out [format "  slew index %d (%s): median |error| %.1f%%, worst %.1f%%\n" $si [ircap::eng [dict get [lindex $r 0] slew] s] \
        [expr {100*[dict get $s median]}] [expr {100*[dict get $s worst]}]]
}
append out "\n"
append out [ircap::qa::report_text [qa_compare -reference kit -rows $rows]]
append out "\nruntime: [expr {[clock seconds] - $t0}] s on [ircap::ngspice::cores] workers\n"
puts $out
if {[lindex $argv 0] eq "-out"} {ircap::write_atomic [lindex $argv 1] $out}
