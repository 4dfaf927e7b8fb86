# netlist.tcl -- cell netlists: the kit's plain netlist, a Magic extraction
# of the kit's (or a user's) layout with parasitic capacitances, or a user
# file.  Every netlist a deck includes is a file in the build folder holding
# one .subckt, so a deck can be read and rerun on its own.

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

# ---------------------------------------------------------------- rc view
# The kit's layout extracted by Magic with its wires' resistance (extresist),
# beside the extracted view (capacitances only) it is made from.
namespace eval ircap::netlist {
    # extresist's tolerance: Magic 8.3.629 prunes a branch of a net's network
    # whose RC delay stays under (1 + 1/tolerance) times the driving device's
    # resistance times the net's capacitance; 10 keeps down to 1.1 times
    variable rc_tolerance 10
    # the rc view's bound on a wire: a net whose lumped resistance (Magic's
    # estimate in the .ext) is above it must come out of extresist with a
    # resistor, else the run is an error.  1 ohm is 1 ps behind 1 pF: below
    # it the resistance moves no delay ircap measures.
    variable rc_wire_ohms 1.0
}

# The rc view of a cell: a file in the build folder holding one .subckt with
# the extracted view's ports in its order, devices and capacitances, and
# the resistor networks of Magic's extresist.  Made from a kit's Magic views
# only (a kit that ships GDS only is an error).  The wells (rc_body_nets)
# stay single nodes.  Magic 8.3.629 counts a net's coupling capacitance
# twice (as its network's node capacitances to the substrate and as the
# coupling capacitors ext2spice keeps) and drops the capacitances of a net
# its network replaces under a new name: the capacitors are the extracted
# view's, placed on the network's nodes (rc_caps).
proc ircap::netlist::magic_extract_rc {kit cell {mag ""} {library ""}} {
    variable rc_tolerance
    if {[ircap::kit::get $kit magdir $library] eq ""} {
        ircap::fail netlist "no rc view of '$cell': kit '$kit' ships no Magic views of its cells (its layouts are GDS), and the rc view is extracted from a kit's Magic views (sky130A)"
    }
    # first the extracted view: its ports, devices and capacitances are the
    # rc view's, and its extraction is judged and cached by magic_extract
    set ref [magic_extract $kit $cell $mag $library]
    set mag [layout_file $kit $cell $mag $library]
    set dir [ircap::build_dir netlists $kit rc $cell]
    set out [ircap::build_dir netlists $kit rc $cell.spice]
    set head "* $cell: extracted by Magic from [file tail $mag] with resistance (extresist tolerance $rc_tolerance), the extracted view's capacitances placed on its nodes[postlayout_note $kit][options_note $kit $library]"
    if {[file exists $out] && [file mtime $out] >= [file mtime $mag] && [file mtime $out] >= [file mtime $ref]
            && [lindex [split [ircap::read_file $out] \n] 0] eq $head} {return $out}
    set rt [find_subckt [ircap::read_file $ref] $cell]
    set wells [rc_body_nets $rt]
    set log [rc_magic $kit $cell $mag $library $dir $out $wells]
    set parts [closure [ircap::read_file $out.tmp] $cell]
    file delete $out.tmp
    if {![llength $parts]} {ircap::fail netlist "magic extraction of '$cell' with resistance wrote no .subckt (log: $log)"}
    if {[llength $parts] > 1} {ircap::fail netlist "rc view of '$cell': the layout has subcells ([llength $parts] subcircuits); the rc view is made of flat cells only (log: $log)"}
    lassign [extract_fix [lindex $parts 0] [ircap::kit::get $kit extract_ties $library]] t notes
    if {[ports_of $t] ne [ports_of $rt]} {
        ircap::fail netlist "rc view of '$cell': ports [ports_of $t] differ from the extracted view's [ports_of $rt] ($ref; log: $log)"
    }
    set t [postlayout $kit [rc_caps $t $rt [rc_node_caps [file join $dir $cell.res.ext]]]]
    rc_check $cell $t $rt [file join $dir $cell.ext] $log
    lappend notes "* ircap: the capacitors are the extracted view's, each spread along the nodes of the net extresist split by their capacitances in $cell.res.ext (Magic 8.3.629 writes a net's couplings twice, and drops those of a net it renames)"
    if {[llength $wells]} {lappend notes "* ircap: wells left single nodes (no tap in a cell alone): [join $wells {, }]"}
    ircap::write_atomic $out "$head\n[join $notes \n]\n$t\n"
    return $out
}

# Magic's run of the extresist flow (templates/magic_extract_rc.tcl) into
# out.tmp, judged by tools::run (status, signal, log, the files it must
# write) and by extresist's own error lines, which leave the run's status
# 0.  Returns the log's path.
proc ircap::netlist::rc_magic {kit cell mag library dir out ignore} {
    variable rc_tolerance
    file mkdir $dir
    set script [file join $dir extract_rc.tcl]
    ircap::write_atomic $script [ircap::deck::fill [ircap::deck::template magic_extract_rc.tcl] [dict create \
        MAG [file normalize $mag] MAGDIR [file normalize [file dirname $mag]] \
        CELL $cell OUTDIR [file normalize $dir] OUT [file normalize $out.tmp] TOL $rc_tolerance \
        IGNORE [join [lmap n $ignore {list extresist ignore $n}] \n] \
        EXTRA [join [ircap::kit::get $kit extract_opts $library] \n]]]
    set log [file join $dir magic.log]
    ircap::progress "netlist: extracting $cell with Magic, with resistance"
    # run in dir: ext2sim writes its .nodes file in Magic's working folder
    set text [ircap::tools::run magic [list -dnull -noconsole -rcfile [ircap::kit::path $kit magicrc] $script] -log $log -dir $dir \
        -outputs [list $out.tmp [file join $dir $cell.ext] [file join $dir $cell.res.ext]] \
        -task "extracting '$cell' with resistance from [file tail $mag]"]
    set bad [lsearch -all -inline -regexp [split $text \n] {^\s*Error}]
    if {[llength $bad]} {
        ircap::fail netlist "Magic's extresist on '$cell' reported [llength $bad] error(s), first: [string trim [lindex $bad 0]] (log: $log)"
    }
    return $log
}

# The elements of a subcircuit's text: {kind name nodes model params} each,
# kind X, R or C; nodes the positional words (the model, an X line's last
# one, apart), params its key=value words; a resistor's or capacitor's
# value is its model.
proc ircap::netlist::elements {text} {
    set out {}
    foreach line [body_lines $text] {
        set w [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index [lindex $w 0] 0]]
        if {$kind ni {X R C}} continue
        set pos [lsearch -all -inline -not -glob [lrange $w 1 end] *=*]
        set params [lsearch -all -inline -glob [lrange $w 1 end] *=*]
        if {$kind ne "X"} {set pos [lrange $pos 0 2]}
        lappend out [list $kind [lindex $w 0] [lrange $pos 0 end-1] [lindex $pos end] $params]
    }
    return $out
}

# The wells of an extracted subcircuit: nets that only MOS devices' bodies
# touch (the fourth terminal of a device with w= and l=).  extresist leaves
# them single nodes: a cell alone has no well tap (its row's tap cells
# hold the wells), so a well's network from the cell's own label would be
# an artefact of the cell taken alone, no wire.
proc ircap::netlist::rc_body_nets {text} {
    set body {}
    set other {}
    foreach e [elements $text] {
        lassign $e kind name nodes model params
        if {$kind ne "X"} continue
        set mos [expr {[llength $nodes] == 4 && [lsearch -glob $params w=*] >= 0 && [lsearch -glob $params l=*] >= 0}]
        set i 0
        foreach n $nodes {
            if {$mos && $i == 3} {dict set body $n 1} else {dict set other $n 1}
            incr i
        }
    }
    return [lmap n [dict keys $body] {expr {[dict exists $other $n] ? [continue] : $n}}]
}

# The capacitance extresist gave each node of its networks (.res.ext
# `rnode "name" R C x y ...`, C in aF; nodes of one name summed): the
# weights rc_caps places a net's capacitances by.  A dict node -> F.
# Magic 8.3.629 gives a few nodes a negative capacitance (ebufn_2's
# a_320_309.t1: -15.8 aF); rc_spread counts it as no weight.
proc ircap::netlist::rc_node_caps {resext} {
    set w {}
    foreach line [split [ircap::read_file $resext] \n] {
        if {![regexp {^rnode\s+"([^"]+)"\s+\S+\s+(\S+)} $line -> n c]} continue
        if {![string is double -strict $c]} {ircap::fail netlist "$resext: rnode '$n' has capacitance '$c'"}
        dict set w $n [expr {([dict exists $w $n] ? [dict get $w $n] : 0.0) + $c * 1e-18}]
    }
    return $w
}

# The net of the extracted view (one of nets) that a node of the rc view
# belongs to: its own name, or the name of the net extresist split into
# NAME.nK and NAME.tK nodes (a net Magic named NAME# loses its '#').
proc ircap::netlist::rc_net {node nets} {
    if {$node in $nets} {return $node}
    set base [expr {[regexp {^(.+)\.[nt][0-9]+$} $node -> b] ? $b : $node}]
    foreach n [list $base $base# $base!] {
        if {$n in $nets} {return $n}
    }
    return ""
}

# Every node of the rc view's elements and ports by the extracted view's net
# it belongs to: a dict net -> {node weight ...}, weights from rc_node_caps.
# A node of no net of the extracted view is an error.
proc ircap::netlist::rc_groups {els ports nets weights} {
    set g {}
    set nodes $ports
    foreach e $els {lappend nodes {*}[lindex $e 2]}
    foreach node [lsort -unique $nodes] {
        set n [rc_net $node $nets]
        if {$n eq ""} {ircap::fail netlist "rc view: node '$node' belongs to no net of the extracted view"}
        dict set g $n $node [expr {[dict exists $weights $node] ? [dict get $weights $node] : 0.0}]
    }
    return $g
}

# Where a net's capacitance goes: {node fraction ...}, by its nodes'
# weights (a negative one counts as none); a net of one node, or whose
# nodes have no weight, all at its own node (its port), else at its
# heaviest.
proc ircap::netlist::rc_spread {nodes net} {
    set sum 0.0
    dict for {n w} $nodes {if {$w > 0} {set sum [expr {$sum + $w}]}}
    if {[dict size $nodes] == 1 || $sum <= 0} {return [list [rc_home $nodes $net] 1.0]}
    set out {}
    dict for {n w} $nodes {if {$w > 0} {lappend out $n [expr {$w / $sum}]}}
    return $out
}
proc ircap::netlist::rc_home {nodes net} {
    foreach n [list $net [string trimright $net #!]] {if {[dict exists $nodes $n]} {return $n}}
    return [lindex [lsort -stride 2 -index 1 -real -decreasing $nodes] 0]
}

# The rc view's subcircuit text with its capacitors replaced by the
# extracted view's (ref, its subcircuit text), each placed on the nodes of
# the networks: a capacitor on a net extresist split spreads along that
# net's nodes by their weights (rc_node_caps) to the other net's own node
# (its port, or its heaviest node); between two split nets, half spreads
# along each.  Every net keeps the extracted view's total and couplings.
proc ircap::netlist::rc_caps {text ref weights} {
    set els [elements $text]
    set rels [elements $ref]
    set nets [lsort -unique [concat [ports_of $ref] {*}[lmap e $rels {lindex $e 2}]]]
    set groups [rc_groups $els [ports_of $text] $nets $weights]
    set caps {}
    # in the order of their nets (Magic lists them in another each run), so
    # that every run sums and writes the same file
    foreach e [lsort -index 2 $rels] {
        lassign $e kind name ends value
        if {$kind ne "C"} continue
        set v [ircap::spice_number $value]
        if {$v == 0} continue
        lassign $ends a b
        foreach n [list $a $b] {
            if {![dict exists $groups $n]} {ircap::fail netlist "rc view: net '$n' of the extracted view is not in the rc netlist"}
        }
        set ga [dict get $groups $a]
        set gb [dict get $groups $b]
        set sa [expr {[dict size $ga] > 1}]
        set sb [expr {[dict size $gb] > 1}]
        set share [expr {$sa && $sb ? 0.5 : 1.0}]
        if {$sa || !$sb} {set caps [rc_add $caps [rc_spread $ga $a] [rc_home $gb $b] [expr {$v * $share}]]}
        if {$sb} {set caps [rc_add $caps [rc_spread $gb $b] [rc_home $ga $a] [expr {$v * $share}]]}
    }
    # every line but the capacitors (and .ends) as extresist wrote it
    set lines [list ".subckt [lindex [regexp -all -inline {\S+} [lindex [split $text \n] 0]] 1] [join [ports_of $text]]"]
    foreach line [body_lines $text] {
        if {![regexp -nocase {^\s*(c|\.ends\M)} $line]} {lappend lines $line}
    }
    set i 0
    foreach pair [lsort [dict keys $caps]] {lappend lines "C[incr i] [join $pair] [format %.6g [dict get $caps $pair]]"}
    lappend lines .ends
    return [join $lines \n]
}
proc ircap::netlist::rc_add {caps spread other v} {
    foreach {n f} $spread {
        if {$n eq $other} {ircap::fail netlist "rc view: a capacitor of node '$n' to itself"}
        set k [lsort [list $n $other]]
        dict set caps $k [expr {([dict exists $caps $k] ? [dict get $caps $k] : 0.0) + $v * $f}]
    }
    return $caps
}

# The checks of an rc view's text against its extracted view (ref): the
# same devices, each on the same nets (a device extresist lost, added or
# moved is an error); every resistor a positive value; and every net whose
# lumped resistance in Magic's .ext (milliohms) is above rc_wire_ohms, but
# the wells, has a resistor.  Each error names Magic's log.
proc ircap::netlist::rc_check {cell text ref ext log} {
    variable rc_wire_ohms
    set els [elements $text]
    set rels [elements $ref]
    set nets [lsort -unique [concat [ports_of $ref] {*}[lmap e $rels {lindex $e 2}]]]
    set mine [lsort [lmap e $els {expr {[lindex $e 0] ne "X" ? [continue]
        : [list [lindex $e 3] [lmap n [lindex $e 2] {rc_net $n $nets}] [lindex $e 4]]}}]]
    set theirs [lsort [lmap e $rels {expr {[lindex $e 0] ne "X" ? [continue] : [list [lindex $e 3] [lindex $e 2] [lindex $e 4]]}}]]
    if {$mine ne $theirs} {
        set d [lindex [lmap a $mine b $theirs {expr {$a eq $b ? [continue] : "'$a' where the extracted view has '$b'"}}] 0]
        ircap::fail netlist "rc view of '$cell': its [llength $mine] devices are not the extracted view's [llength $theirs] ($d) (log: $log)"
    }
    set on {}
    foreach e $els {
        if {[lindex $e 0] ne "R"} continue
        if {[catch {ircap::spice_number [lindex $e 3]} r] || !($r > 0)} {
            ircap::fail netlist "rc view of '$cell': resistor [lindex $e 1] has value '[lindex $e 3]' (log: $log)"
        }
        foreach n [lindex $e 2] {dict set on [rc_net $n $nets] 1}
    }
    set wells [rc_body_nets $ref]
    foreach line [split [ircap::read_file $ext] \n] {
        if {![regexp {^node\s+"([^"]+)"\s+(\S+)} $line -> n mohm]} continue
        if {$n in $wells || $mohm / 1000.0 <= $rc_wire_ohms || [dict exists $on $n]} continue
        ircap::fail netlist "rc view of '$cell': extresist wrote no resistor on net '$n', whose lumped resistance [format %.3g [expr {$mohm / 1000.0}]] ohm ($ext) is above the tolerance of $rc_wire_ohms ohm (log: $log)"
    }
}

# Total capacitance on a net of an rc view, over all its nodes (the net
# and extresist's NAME.nK, NAME.tK), as net_cap on an extracted view;
# required: a net no capacitor names is an error, else 0.
proc ircap::netlist::rc_net_cap {file net {required 0}} {
    set sum 0.0
    set n 0
    foreach line [split [ircap::read_file $file] \n] {
        if {![regexp -nocase {^\s*C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {[rc_net $a [list $net]] eq "" && [rc_net $b [list $net]] eq ""} continue
        set sum [expr {$sum + [ircap::spice_number $v]}]
        incr n
    }
    if {$required && !$n} {ircap::fail netlist "$file: no capacitor on net '$net'"}
    return $sum
}
