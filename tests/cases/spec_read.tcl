# spec_read.tcl -- sourced by tests/spec.test and tests/spec2.test: their
# own readers of a Liberty header, of cells and pins, and of the kits'
# model files, and the comparisons of a written header with the kit's
# Liberty of its corner.  They are the tests' own, not lib/ircap/liberty.tcl,
# so that a fault in ircap's reader is not shared by the check.  A check
# returns a list of problems, each naming its corner and item; a missing
# file, section or attribute is a problem or an error, never a pass.

# ---------------------------------------------------------------- readers

proc spec_fail {msg} {return -code error "spec: $msg"}

# A Liberty or deck text with its comments and line continuations taken
# out; a missing or empty file is an error, never an empty reading.
proc text_of {file} {
    if {![file isfile $file]} {spec_fail "no file '$file'"}
    set t [ircap::read_file $file]
    if {[string trim $t] eq ""} {spec_fail "'$file' is empty"}
    regsub -all {/\*.*?\*/} $t "" t
    regsub -all {\\\n} $t " " t
    return $t
}

# A group's own statements: every nested group taken out.
proc flat {body} {
    while {[regsub -all {\w+\s*\([^(){}]*\)\s*\{[^{}]*\}} $body "" body]} {}
    return $body
}

# Simple attributes of a body, one list of values a name (a name written
# twice has two).
proc attrs_of {body} {
    set d {}
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+)\s*:\s*(.*?)\s*;\s*$} $body] {
        dict lappend d $k [string trim $v \"]
    }
    return $d
}

# The header of a Liberty file: {name attrs oc vmap}; oc: each
# operating_conditions group's attributes (a list, one a group of that
# name), vmap: voltage_map name -> values.
proc lib_header {file} {
    set t [text_of $file]
    if {![regexp -indices {library\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $t m n]} {spec_fail "$file: no library group"}
    set start [expr {[lindex $m 1] + 1}]
    set end [string length $t]
    if {[regexp -indices -start $start {\mcell\s*\(} $t c]} {set end [lindex $c 0]}
    set head [string range $t $start [expr {$end - 1}]]
    set oc {}
    foreach {- nm b} [regexp -all -inline {operating_conditions\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{([^{}]*)\}} $head] {
        dict lappend oc $nm [attrs_of $b]
    }
    set top [flat $head]
    set vmap {}
    foreach {- nm v} [regexp -all -inline {voltage_map\s*\(\s*"?([^",\s]+)"?\s*,\s*"?([^")\s]+)"?\s*\)} $top] {
        dict lappend vmap $nm $v
    }
    return [dict create name [string range $t {*}$n] attrs [attrs_of $top] oc $oc vmap $vmap]
}

# The one value of an attribute: {ok V} or {WHY}.
proc pick {hd kind key} {
    if {![dict exists $hd $kind $key]} {return [list "missing"]}
    set v [dict get $hd $kind $key]
    if {[llength $v] != 1} {return [list "written [llength $v] times"]}
    return [list ok [lindex $v 0]]
}

# A header's unit of time or voltage in SI ("1ns" -> 1e-9); absent or
# not understood is an error.
proc unit_of {hd attr} {
    lassign [pick $hd attrs $attr] st v
    if {$st ne "ok"} {spec_fail "$attr $st"}
    set scale {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([0-9.]+)\s*([munpf]?)(s|V)$} $v -> x p -] || ![string is double -strict $x]} {
        spec_fail "$attr '$v' is not a unit"
    }
    return [expr {$x * [dict get $scale $p]}]
}

proc cap_unit_of {file} {
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(ff|pf)"?\s*\)} [string tolower [text_of $file]] -> x u]} {
        spec_fail "$file: no capacitive_load_unit"
    }
    return [expr {$x * ($u eq "pf" ? 1e-12 : 1e-15)}]
}

# Two values agree to the precision both files are written with: ten
# significant digits (liberty_write.tcl fmt; the kits write ten or
# fewer), so within 1e-9 of the kit's value; a kit's zero (a ground
# rail) is matched by zero only.  Relative only: the values are compared
# in SI, where an absolute floor would be a different size for volts,
# seconds and farads.
set ::num_tol 1e-9
proc same_num {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} {return 0}
    expr {abs($a - $b) <= $::num_tol * abs($b)}
}

# One attribute of the written header against the kit's: a problem or
# "".  scale: the unit attribute both values are in (SI compared).
proc cmp_attr {w k kind key tag {scale ""}} {
    lassign [pick $k $kind $key] ks kv
    lassign [pick $w $kind $key] ws wv
    if {$ks ne "ok"} {return "$tag $key: the kit's Liberty: $ks"}
    if {$ws ne "ok"} {return "$tag $key: $ws"}
    set sw 1.0; set sk 1.0
    if {$scale ne ""} {set sw [unit_of $w $scale]; set sk [unit_of $k $scale]}
    if {![string is double -strict $wv]} {return "$tag $key: written '$wv' is not a number"}
    if {![string is double -strict $kv]} {return "$tag $key: the kit's '$kv' is not a number"}
    if {![same_num [expr {$wv * $sw}] [expr {$kv * $sk}]]} {return "$tag $key: written $wv, kit $kv"}
    return ""
}

# operating_conditions: one group, of the kit's name, made the default;
# its process, voltage and temperature the kit's (tree_type where the kit
# states one).
proc oc_problems {w k tag} {
    lassign [pick $k attrs default_operating_conditions] ks kn
    if {$ks ne "ok"} {return [list "$tag default_operating_conditions: the kit's Liberty: $ks"]}
    if {![dict exists $k oc $kn] || [llength [dict get $k oc $kn]] != 1} {
        return [list "$tag: the kit's Liberty has no one operating_conditions ($kn)"]
    }
    set kg [lindex [dict get $k oc $kn] 0]
    set out {}
    lassign [pick $w attrs default_operating_conditions] ws wn
    if {$ws ne "ok"} {lappend out "$tag default_operating_conditions: $ws"} elseif {$wn ne $kn} {
        lappend out "$tag default_operating_conditions: written $wn, kit $kn"
    }
    set names [dict keys [dict get $w oc]]
    if {$names ne [list $kn] || [llength [dict get $w oc $kn]] != 1} {
        lappend out "$tag operating_conditions: written ([join $names {, }]), kit ($kn)"
        return $out
    }
    set wd [dict create attrs [lindex [dict get $w oc $kn] 0] vmap {} oc {}]
    set kd [dict create attrs $kg vmap {} oc {}]
    foreach {key unit} {process "" voltage voltage_unit temperature ""} {
        if {$unit ne ""} {
            foreach {d h} [list wd $w kd $k] {
                if {[dict exists $h attrs $unit]} {dict set $d attrs $unit [dict get $h attrs $unit]}
            }
        }
        set p [cmp_attr $wd $kd attrs $key "$tag operating_conditions" $unit]
        if {$p ne ""} {lappend out $p}
    }
    if {[dict exists $kg tree_type] && (![dict exists $wd attrs tree_type] || [dict get $wd attrs tree_type] ne [dict get $kg tree_type])} {
        lappend out "$tag operating_conditions tree_type: written [expr {[dict exists $wd attrs tree_type] ? [dict get $wd attrs tree_type] : "none"}], kit [dict get $kg tree_type]"
    }
    return $out
}

proc list_problems {w k tag keys} {
    set out {}
    foreach {key unit} $keys {
        set p [cmp_attr $w $k attrs $key $tag $unit]
        if {$p ne ""} {lappend out $p}
    }
    return $out
}
proc nom_problems {w k tag} {list_problems $w $k $tag {nom_process "" nom_voltage voltage_unit nom_temperature ""}}
set ::threshold_attrs {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
    output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
    slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall slew_derate_from_library}
proc threshold_problems {w k tag} {list_problems $w $k $tag [concat {*}[lmap a $::threshold_attrs {list $a ""}]]}
proc limit_problems {w k tag} {list_problems $w $k $tag {default_max_transition time_unit}}

# voltage_map values: each rail written has the kit's value of that rail;
# a kit with a map gets a written map (a library with none says nothing of
# its rails).
proc vmap_problems {w k tag} {
    set out {}
    set vw [unit_of $w voltage_unit]; set vk [unit_of $k voltage_unit]
    if {[dict size [dict get $k vmap]] && ![dict size [dict get $w vmap]]} {lappend out "$tag voltage_map: none written, the kit's has [join [dict keys [dict get $k vmap]] {, }]"}
    dict for {nm vs} [dict get $w vmap] {
        if {[llength $vs] != 1} {lappend out "$tag voltage_map $nm: written [llength $vs] times"; continue}
        if {![dict exists $k vmap $nm]} continue
        set kv [lindex [dict get $k vmap $nm] 0]
        set wv [lindex $vs 0]
        if {![string is double -strict $wv] || ![same_num [expr {$wv * $vw}] [expr {$kv * $vk}]]} {
            lappend out "$tag voltage_map $nm: written $wv, kit $kv"
        }
    }
    return $out
}

# voltage_map names: each rail written is one the kit's Liberty of that
# corner declares (a rail the kit does not name at the corner has no
# value to be checked against).
proc vname_problems {w k tag} {
    set out {}
    foreach nm [dict keys [dict get $w vmap]] {
        if {![dict exists $k vmap $nm]} {lappend out "$tag voltage_map $nm: not in the kit's voltage_map ([join [dict keys [dict get $k vmap]] {, }])"}
    }
    return $out
}

# The body of the group whose '{' is at index i of t, and the index of
# its '}'.
proc block_at {t i} {
    set depth 0
    foreach p [regexp -all -indices -start $i -inline {[{}]} $t] {
        set j [lindex $p 0]
        if {[string index $t $j] eq "\{"} {incr depth} else {incr depth -1}
        if {!$depth} {return [list [string range $t [expr {$i + 1}] [expr {$j - 1}]] $j]}
    }
    spec_fail "unbalanced braces from offset $i"
}

# Cells of a Liberty: cell -> {pins {pin {attrs A index_1 {L ..} index_2 {L ..}}} pg {pg_pin voltage_name}}.
proc lib_cells {file} {
    set t [text_of $file]
    set out {}
    set at 0
    while {[regexp -indices -start $at {\mcell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $t m n]} {
        lassign [block_at $t [lindex $m 1]] body at
        set pins {}; set pg {}
        set k 0
        while {[regexp -indices -start $k {\m(pin|pg_pin)\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $body pm pk pn]} {
            lassign [block_at $body [lindex $pm 1]] pb k
            set pname [string range $body {*}$pn]
            if {[string range $body {*}$pk] eq "pg_pin"} {
                set a [attrs_of $pb]
                dict set pg $pname [expr {[dict exists $a voltage_name] ? [lindex [dict get $a voltage_name] 0] : ""}]
                continue
            }
            set d [dict create attrs [attrs_of [flat $pb]] index_1 {} index_2 {}]
            foreach i {1 2} {
                foreach {- s} [regexp -all -inline "index_$i\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $pb] {
                    dict lappend d index_$i [regexp -all -inline {[^,\s]+} $s]
                }
            }
            dict set pins $pname $d
        }
        dict set out [string range $t {*}$n] [dict create pins $pins pg $pg]
    }
    if {![dict size $out]} {spec_fail "$file: no cell"}
    return $out
}

# Every voltage_name of the written cells' pg_pins is a rail of the map.
proc pg_problems {w cells tag} {
    set out {}
    dict for {c d} $cells {
        dict for {pg v} [dict get $d pg] {
            if {![dict exists $w vmap $v]} {lappend out "$tag $c pg_pin $pg: voltage_name '$v' is not in the written voltage_map"}
        }
    }
    return $out
}

# ---------------------------------------------------------------- the kits

# The kit's Liberty of a library's corner, as kit.tcl's corner table
# names it, under $PDK_ROOT.
proc kit_lib {kit corner {library ""}} {
    set c [dict get [ircap::kit::get $kit corners $library] $corner]
    file join $::env(PDK_ROOT) [ircap::kit::get $kit libdir $library] [dict get $c liberty]
}
proc corners_of {kit {library ""}} {dict keys [ircap::kit::get $kit corners $library]}

# ---------------------------------------------------------------- model sections

# The corner a kit Liberty is of, from its operating conditions' name:
# typical (tt, typ), slow (ss, slow) or fast (ff, fast).
proc corner_class {hd} {
    lassign [pick $hd attrs default_operating_conditions] st nm
    if {$st ne "ok" || ![regexp {(?:^|_)(tt|typ|ss|slow|ff|fast)_} $nm -> w]} {spec_fail "no corner in the operating conditions '$nm'"}
    return [dict get {tt typical typ typical ss slow slow slow ff fast fast fast} $w]
}

# The section of a kit model file that the kit's own comment above it
# names as a corner of that class (sky130: "Slow-Slow corner (ss)";
# SG13G2: "Slow n, Slow p", a resistor's "Worst Case"); the mismatch and
# statistical sections ("... with mismatch", "Statistical") are not
# corners.  Exactly one section must answer.
set ::section_class {
    typical {^\*\s*Typical(\s+corner\s+\(\w+\))?$}
    slow    {^\*\s*(Slow-Slow corner \(\w+\)|Slow n, Slow p|Worst Case)$}
    fast    {^\*\s*(Fast-Fast corner \(\w+\)|Fast n, Fast p|Best Case)$}
}
proc kit_section {file class} {
    set prev ""
    set found {}
    foreach line [split [ircap::read_file $file] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> sec] && [regexp [dict get $::section_class $class] $prev]} {lappend found $sec}
        set prev $line
    }
    if {[llength $found] != 1} {spec_fail "[file tail $file]: [llength $found] sections named $class ([join $found {, }])"}
    return [lindex $found 0]
}

# ---------------------------------------------------------------- a kit library's header

# The header ircap writes for a library of a kit's own cells at a corner:
# a library created from the cells' Liberty (define_cell -liberty kit reads
# it at the default corner, the table's first) and retargeted to the corner
# (nldm.tcl build_library, receiver_cmd.tcl), written with no cell.
proc kit_header {kit library corner} {
    set src [ircap::liberty::open [kit_lib $kit [lindex [corners_of $kit $library] 0] $library]]
    set h [ircap::liberty::create spec_header $src]
    ircap::timing::retarget_header $h $kit $corner
    set f [file join $::tmp header_${kit}_[expr {$library eq "" ? "std" : $library}]_$corner.lib]
    ircap::liberty::write $f $h
    return $f
}
