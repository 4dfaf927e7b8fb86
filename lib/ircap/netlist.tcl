# netlist.tcl -- cell netlists: the kit's plain netlist, a Magic extraction
# of the kit's (or a user's) layout with parasitic capacitances, or a user
# file.  Every netlist a deck includes is a file in the build folder holding
# one .subckt, so a deck can be read and rerun by hand.

namespace eval ircap::netlist {
    variable kittext   ;# kit netlist text by path, read once
    array set kittext {}
}

# Subcircuit text of `name` in `text`, continuation lines joined; "" if absent.
proc ircap::netlist::find_subckt {text name} {
    set re "(?in)^\[ \t\]*\\.subckt\[ \t\]+[regsub -all {[][\\$^.*+?(){}|]} $name {\\&}](\[ \t\]|$)"
    if {![regexp -indices $re $text m]} {return ""}
    set s [lindex $m 0]
    if {![regexp -indices -start $s {(?in)^[ \t]*\.ends\M[^\n]*} $text e]} {return ""}
    return [string range $text $s [lindex $e 1]]
}

# Port names of a .subckt (parameters after the ports are dropped).
proc ircap::netlist::ports_of {subckt_text} {
    set head {}
    foreach line [split $subckt_text \n] {
        if {$head eq ""} {set head $line; continue}
        if {[regexp {^\s*\+(.*)$} $line -> more]} {append head " $more"} else break
    }
    set w [lrange [regexp -all -inline {\S+} $head] 2 end]
    return [lsearch -all -inline -not -glob $w *=*]
}

# The name a netlist gets in a run folder: its own, unless that is the
# deck's (a user's CELL.sp beside the deck CELL.sp would be overwritten by
# the deck, which would then include itself and crash ngspice).
proc ircap::netlist::local_name {netfile deckname} {
    set t [file tail $netfile]
    if {$t eq $deckname} {return netlist_$t}
    return $t
}

proc ircap::netlist::ports {file name} {
    set t [find_subckt [ircap::read_file $file] $name]
    if {$t eq ""} {ircap::fail netlist "$file: no .subckt '$name'"}
    return [ports_of $t]
}

# The kit's plain netlist of a cell, as a file in the build folder: the
# cell's .subckt, then every .subckt of the kit's netlist it instantiates,
# depth first (the I/O pads are hierarchical; a standard cell is one).
proc ircap::netlist::kit_plain {kit cell {library ""}} {
    variable kittext
    set src [ircap::kit::path $kit netlist $library]
    set out [ircap::build_dir netlists $kit plain $cell.spice]
    if {[file exists $out] && [file mtime $out] >= [file mtime $src]} {return $out}
    if {![info exists kittext($src)]} {set kittext($src) [ircap::read_file $src]}
    set parts [closure $kittext($src) $cell]
    if {![llength $parts]} {ircap::fail netlist "$src: no .subckt '$cell' in the kit's netlist"}
    set n [expr {[llength $parts] > 1 ? " with the [expr {[llength $parts] - 1}] subcircuits it uses" : ""}]
    ircap::write_atomic $out "* $cell: plain netlist from the kit ([file tail $src])$n\n[join $parts \n]\n"
    return $out
}

# A .subckt of a netlist text and every .subckt of the text it
# instantiates, depth first: a list of subckt texts (empty if top is not
# there).  Names the text does not define are devices (models.tcl).
proc ircap::netlist::closure {text top} {
    set t [find_subckt $text $top]
    if {$t eq ""} {return {}}
    set parts [list $t]
    set done [dict create [string tolower $top] 1]
    set todo [children $t]
    while {[llength $todo]} {
        set todo [lassign $todo sub]
        if {[dict exists $done [string tolower $sub]]} continue
        dict set done [string tolower $sub] 1
        set st [find_subckt $text $sub]
        if {$st eq ""} continue
        lappend parts $st
        lappend todo {*}[children $st]
    }
    return $parts
}

# The lines of a .subckt after its head, '+' continuations joined.
proc ircap::netlist::body_lines {text} {
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp {^\s*\+(.*)$} $line -> more] && [llength $lines]} {
            lset lines end "[lindex $lines end] $more"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The subcircuit names a .subckt's X lines instantiate.
proc ircap::netlist::children {text} {
    set out {}
    foreach line [body_lines $text] {
        if {![regexp -nocase {^\s*X} $line]} continue
        set w [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]
        if {[llength $w] > 1} {lappend out [lindex $w end]}
    }
    return $out
}

# Extract a layout with Magic, parasitic capacitances kept, into the build
# folder.  mag defaults to the kit's layout of the cell (its library's).
# A library may ask for more (kit.tcl): extract_opts, Magic commands after
# ext2spice's own (SG13G2's pads: `ext2spice short resistor` keeps the
# iovss port, which the substrate joins to vss); extract_ties, nets that
# the cell alone leaves floating tied to the port the pad ring ties them to
# (extract_fix).
proc ircap::netlist::magic_extract {kit cell {mag ""} {library ""}} {
    set mag [layout_file $kit $cell $mag $library]
    set dir [ircap::build_dir netlists $kit extracted $cell]
    set out [ircap::build_dir netlists $kit extracted $cell.spice]
    set head "* $cell: extracted by Magic from [file tail $mag], parasitic capacitances kept[postlayout_note $kit][options_note $kit $library]"
    if {[file exists $out] && [file mtime $out] >= [file mtime $mag]
            && [lindex [split [ircap::read_file $out] \n] 0] eq $head} {return $out}
    if {[auto_execok magic] eq ""} {ircap::fail netlist "magic is not on PATH; needed to extract '$cell'"}
    file mkdir $dir
    set script [file join $dir extract.tcl]
    ircap::write_atomic $script [ircap::deck::fill [ircap::deck::template magic_extract.tcl] [dict create \
        MAG [file normalize $mag] MAGDIR [file normalize [file dirname $mag]] \
        CELL $cell OUTDIR [file normalize $dir] OUT [file normalize $out.tmp] \
        EXTRA [join [ircap::kit::get $kit extract_opts $library] \n]]]
    set rc [ircap::kit::path $kit magicrc]
    set log [file join $dir magic.log]
    ircap::progress "netlist: extracting $cell with Magic"
    # judged by its status, signal, log and the netlist this run wrote
    # (tools.tcl); a netlist an earlier run left is removed first
    ircap::tools::run magic [list -dnull -noconsole -rcfile $rc $script] -log $log \
        -outputs [list $out.tmp] -task "extracting '$cell' from [file tail $mag]"
    # the cell and, for a hierarchical layout, the subcells it uses
    set t [join [closure [ircap::read_file $out.tmp] $cell] \n]
    file delete $out.tmp
    if {$t eq ""} {ircap::fail netlist "magic extraction of '$cell' wrote no .subckt (log: $log)"}
    lassign [extract_fix $t [ircap::kit::get $kit extract_ties $library]] t notes
    set nt [expr {[llength $notes] ? "[join $notes \n]\n" : ""}]
    ircap::write_atomic $out "$head\n$nt[postlayout $kit $t]\n"
    return $out
}

# The layout a cell is extracted from: mag, or the kit's (its Magic view,
# or for a kit with GDS only the view gds_layout saves); a missing file is
# an error naming it.
proc ircap::netlist::layout_file {kit cell mag library} {
    if {$mag eq "" && [ircap::kit::get $kit magdir $library] eq "" && [ircap::kit::get $kit gds $library] ne ""} {
        set mag [gds_layout $kit $cell $library]
    }
    if {$mag eq ""} {set mag [file join [ircap::kit::path $kit magdir $library] $cell.mag]}
    if {![file exists $mag]} {ircap::fail netlist "no layout '$mag' for cell '$cell'"}
    return $mag
}

# The library's own extraction options, part of what an extracted file is
# (its first line names them).
proc ircap::netlist::options_note {kit library} {
    set s ""
    foreach key {extract_opts extract_ties} {
        set v [ircap::kit::get $kit $key $library]
        if {$v ne ""} {append s "; $key [join $v {, }]"}
    }
    return $s
}

# An extracted netlist with nets tied to ports (extract_fix's ties) as a
# new file: a pad cell alone leaves its guard band floating, the pad ring
# ties it (report_kit_io.tcl measures what that changes).
proc ircap::netlist::tie {file ties out} {
    set lines [split [ircap::read_file $file] \n]
    set head [lsearch -all -inline -regexp $lines {^\*}]
    set body [lsearch -all -inline -not -regexp $lines {^\*}]
    lassign [extract_fix [join $body \n] $ties] t notes
    if {![llength $notes]} {ircap::fail netlist "$file: none of the nets [join [dict keys $ties] {, }] is there to tie"}
    ircap::write_atomic $out "[join $head \n]\n[join $notes \n]\n$t\n"
    return $out
}

# An extraction made fit to simulate, every change noted in the file: a
# zero-ohm resistor between two ports (`ext2spice short resistor`: ports
# the substrate or a rail joins) is left out, since the fixture ties both
# ports and ngspice would take the 0 ohm for a fault; a net named as a
# tie's net is renamed to the tie's port.  Returns {text notes}.
proc ircap::netlist::extract_fix {text ties} {
    set ports [ports_of $text]
    set out {}
    set notes {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase r* [lindex $w 0]] && [llength $w] >= 4
                && [lindex $w 1] in $ports && [lindex $w 2] in $ports
                && ![catch {ircap::spice_number [lindex $w 3]} v] && $v == 0} {
            lappend notes "* ircap: ports [lindex $w 1] and [lindex $w 2] are one net in the layout ($line); the resistor is left out"
            continue
        }
        lappend out $line
    }
    foreach {net port} $ties {
        set n 0
        set lines {}
        foreach line $out {
            if {![regexp {^\s*[*.]} $line]} {
                set w [regexp -all -inline {\S+} $line]
                set k [lsearch -all -exact $w $net]
                foreach i $k {lset w $i $port; incr n}
                if {[llength $k]} {set line [join $w]}
            }
            lappend lines $line
        }
        set out $lines
        if {$n} {lappend notes "* ircap: net $net tied to $port ($n terminals): the cell alone leaves it floating, the pad ring ties it (kit.tcl, extract_ties)"}
    }
    return [list [join $out \n] $notes]
}

# The kit's post-layout device parameters (kit.tcl, postlayout) appended
# to every device of an extracted subcircuit that the kit names.
proc ircap::netlist::postlayout {kit text} {
    lassign [ircap::kit::get $kit postlayout] re params
    if {$re eq ""} {return $text}
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*X} $line] && [regexp "\\s(${re})(\\s|\$)" $line]} {append line " $params"}
        lappend out $line
    }
    return [join $out \n]
}
proc ircap::netlist::postlayout_note {kit} {
    lassign [ircap::kit::get $kit postlayout] re params
    return [expr {$re eq "" ? "" : "; devices take $params (the kit's post-layout models)"}]
}

# A kit that ships its cells' layout as GDS only (ihp-sg13g2): Magic reads
# the GDS with the kit's tech and saves the cell as a Magic view in the
# build folder, kept while newer than the GDS.  A library with gds_batch
# (the I/O pads: hierarchical, and reading their GDS takes 45 s) is read
# once and every cell saved, subcells too; its cells' ports are put in the
# kit netlist's order first (Magic's `readspice` on their .subckt lines:
# the GDS has them in another order, and would lose an iovss that the
# substrate joins to vss).
proc ircap::netlist::gds_layout {kit cell {library ""}} {
    set gds [ircap::kit::path $kit gds $library]
    set dir [ircap::build_dir netlists $kit layout]
    set out [file join $dir $cell.mag]
    if {[file exists $out] && [file mtime $out] >= [file mtime $gds]} {return $out}
    if {[auto_execok magic] eq ""} {ircap::fail netlist "magic is not on PATH; needed to read '$cell' from the kit's GDS"}
    file mkdir $dir
    set rc [ircap::kit::path $kit magicrc]
    if {[ircap::kit::get $kit gds_batch $library] ne "1"} {
        set tmp [file join $dir $cell.tmp]
        set script [file join $dir $cell.read.tcl]
        ircap::write_atomic $script [ircap::deck::fill [ircap::deck::template magic_gds_read.tcl] [dict create \
            GDS [file normalize $gds] CELL $cell OUT [file normalize $tmp]]]
        set log [file join $dir $cell.read.log]
        ircap::tools::run magic [list -dnull -noconsole -rcfile $rc $script] -log $log \
            -outputs [list $tmp.mag] -task "reading '$cell' from $gds"
        file rename -force $tmp.mag $out
        return $out
    }
    # the library's cells with their .subckt lines from the kit's netlist
    set cells [ircap::liberty::cells [ircap::kit::liberty $kit [lindex [ircap::kit::corners $kit] 0] $library]]
    variable kittext
    set src [ircap::kit::path $kit netlist $library]
    if {![info exists kittext($src)]} {set kittext($src) [ircap::read_file $src]}
    set lines {}
    set named {}
    foreach c $cells {
        set t [find_subckt $kittext($src) $c]
        if {$t ne ""} {lappend lines [lindex [split $t \n] 0] ".ends $c"; lappend named $c}
    }
    set ports [file join $dir $library.ports.spi]
    ircap::write_atomic $ports [join $lines \n]\n
    set tmpdir [file join $dir $library.reading]
    file delete -force $tmpdir
    file mkdir $tmpdir
    set script [file join $dir $library.read.tcl]
    ircap::write_atomic $script [ircap::deck::fill [ircap::deck::template magic_gds_read_all.tcl] [dict create \
        GDS [file normalize $gds] CELLS $named OUTDIR [file normalize $tmpdir] PORTS [file normalize $ports]]]
    set log [file join $dir $library.read.log]
    ircap::progress "netlist: reading the $library cells from [file tail $gds] with Magic"
    # tmpdir was emptied above: every view in it is this run's
    ircap::tools::run magic [list -dnull -noconsole -rcfile $rc $script] -log $log \
        -outputs [list [file join $tmpdir $cell.mag]] -task "reading the $library cells from $gds"
    foreach f [glob -directory $tmpdir *.mag] {file rename -force $f [file join $dir [file tail $f]]}
    file delete -force $tmpdir
    return $out
}

# Total extracted capacitance on a net of an extracted netlist (coupling
# caps count for both ends); used to explain plain/extracted differences.
# required: a net no capacitor names is an error (a routed wire), else 0.
proc ircap::netlist::net_cap {file net {required 0}} {
    set sum 0.0
    set n 0
    foreach line [split [ircap::read_file $file] \n] {
        if {![regexp -nocase {^\s*C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {$a ne $net && $b ne $net} continue
        set sum [expr {$sum + [ircap::spice_number $v]}]
        incr n
    }
    # a routed wire always has capacitance: none named is a wrong net name
    # or a deck without parasitics, never 0 F
    if {$required && !$n} {ircap::fail netlist "$file: no capacitor on net '$net'"}
    return $sum
}

