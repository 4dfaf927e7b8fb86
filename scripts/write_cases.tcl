# write_cases.tcl -- write the decks ircap makes for the shipped cells into
# tests/cases/ (one cell per file), with the kit's root written as
# ${PDK_ROOT} so they read the same on every machine.  tests/pincap.test
# regenerates them and compares.   usage: bin/ircap run scripts/write_cases.tcl
proc ircap::case_deck {cell} {
    set o [dict create -pins "" -states all -when "" -output switching \
        -slew_index [ircap::tran::default_slew_index] -load_index [ircap::tran::default_load_index]]
    set job [ircap::tran::plan $cell tt extracted $o]
    return [string map [list $::env(PDK_ROOT) {${PDK_ROOT}}] [dict get $job text]]
}
# tests source this file for case_deck alone and set ::ircap_no_main
if {![info exists ::ircap_no_main]} {
    foreach cell [ircap::shipped::define] {
        set f [file join [ircap::root] tests cases tran_[regsub {^sky130_fd_sc_hd__} $cell ""].sp]
        ircap::write_atomic $f [ircap::case_deck $cell]
        puts "wrote $f"
    }
}
