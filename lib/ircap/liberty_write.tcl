# liberty_write.tcl -- write Liberty (.lib), and build a library in memory
# (create, set_cell, set_template, set_operating_conditions).  Values are
# SI; the header's units convert on write.  Moved from liberty.tcl.

# ---------------------------------------------------------------- write

# Format a number in library units: ten significant digits, as the kits do.
proc ircap::liberty::fmt {x} {
    set s [format %.10g $x]
    if {[string first e $s] < 0 && [string first . $s] < 0} {append s .0}
    return $s
}

proc ircap::liberty::out_list {si scale} {
    return [join [lmap x $si {fmt [expr {$x / $scale}]}] ", "]
}

# write FILE h ?-cells LIST? ?-capacitive_load_unit ff|pf? ?-edit CMD?
# Writes the header, templates and the chosen cells.  The capacitive load
# unit may be changed; all capacitances are converted from SI.
proc ircap::liberty::write {file h args} {
    variable L
    variable header_simple
    variable header_complex
    check $h
    ircap::parse_key_args write_liberty args o {-cells -capacitive_load_unit -name} \
        -defaults {-cells "" -capacitive_load_unit "" -name ""}
    set hd $L($h,header)
    set u [dict get $hd units]
    if {$o(-capacitive_load_unit) ne ""} {
        set us [string tolower $o(-capacitive_load_unit)]
        ircap::check_oneof write_liberty -capacitive_load_unit $us [dict keys $ircap::units::cap]
        dict set u cap [ircap::units::cap $us]
        dict set u cap_str $us
        dict set u cap_num 1
    }
    set cells $o(-cells)
    if {$cells eq ""} {set cells $L($h,cells)}
    # a cell is written once, however often it is asked for
    set once {}
    foreach c $cells {if {$c ni $once} {lappend once $c}}
    set cells $once
    # parse (and so check) every cell before anything is written
    set cd {}
    foreach c $cells {dict set cd $c [cell $h $c]}

    set libname [expr {$o(-name) ne "" ? $o(-name) : [dict get $hd name]}]
    set out "[model_set_lines $cells]library (\"$libname\") \{\n"
    set attrs [dict get $hd attrs]
    foreach k $header_simple {
        if {![dict exists $attrs $k]} continue
        set v [dict get $attrs $k]
        switch -- $k {
            time_unit {set v "\"[unit_string [dict get $u time] s]\""}
            voltage_unit {set v "\"[unit_string [dict get $u voltage] V]\""}
            current_unit {set v "\"[unit_string [dict get $u current] A]\""}
            pulling_resistance_unit {set v "\"[unit_string [dict get $u resistance] ohm]\""}
            leakage_power_unit {set v "\"[unit_string [dict get $u power] W]\""}
            default_inout_pin_cap - default_input_pin_cap - default_output_pin_cap {
                set v [fmt [expr {[unquote $v] * [dict get $hd units cap] / [dict get $u cap]}]]
            }
        }
        append out "    $k : $v;\n"
    }
    append out "    capacitive_load_unit([fmt [dict get $u cap_num]], \"[dict get $u cap_str]\");\n"
    foreach c [dict get $hd complex] {
        lassign $c nm argv
        if {$nm in $header_complex} {append out "    ${nm}([join $argv {, }]);\n"}
    }
    dict for {name d} [dict get $hd operating_conditions] {
        append out "    operating_conditions (\"$name\") \{\n"
        dict for {k v} $d {
            if {$k in {process voltage temperature}} {append out "        $k : $v;\n"}
            if {$k eq "tree_type"} {append out "        $k : \"$v\";\n"}
        }
        append out "    \}\n"
    }
    if {[dict exists $hd default_operating_conditions]} {
        append out "    default_operating_conditions : \"[dict get $hd default_operating_conditions]\";\n"
    }
    dict for {name d} [dict get $hd templates] {
        append out "    [expr {[dict exists $d group] ? [dict get $d group] : "lu_table_template"}] (\"$name\") \{\n"
        foreach i {1 2 3} {
            if {[dict exists $d variable_$i]} {append out "        variable_$i : \"[dict get $d variable_$i]\";\n"}
        }
        foreach i {1 2 3} {
            if {[dict exists $d index_$i]} {
                set var [expr {[dict exists $d variable_$i] ? [dict get $d variable_$i] : ""}]
                set k [var_kind $var]
                set sc [expr {$k eq "none" ? 1.0 : [dict get $u $k]}]
                append out "        index_${i}(\"[out_list [dict get $d index_$i] $sc]\");\n"
            }
        }
        append out "    \}\n"
    }
    foreach c $cells {append out [write_cell $h [dict get $cd $c] $u]}
    append out "\}\n"
    ircap::write_atomic $file $out write_liberty
    ircap::ccs::announce $file $out
}

# The header comment naming the model set behind a library's values
# (kit.tcl: set_kit -model_set): one line for each kit and cell library of
# the written cells that ircap has defined (define_cell), in force when
# the file is written; none for a library of cells ircap never defined.
proc ircap::liberty::model_set_lines {cells} {
    set defined [ircap::cell::names]
    set seen {}
    set out ""
    foreach c $cells {
        if {$c ni $defined} continue
        set cd [ircap::cell::get $c]
        set k [list [dict get $cd kit] [dict get $cd library]]
        if {[dict exists $seen $k]} continue
        dict set seen $k 1
        append out "/* ircap model set: [ircap::kit::model_set_text {*}$k] */\n"
    }
    return $out
}

proc ircap::liberty::unit_string {value base} {
    set s [ircap::units::liberty_string $value $base]
    if {$s eq ""} {ircap::fail write_liberty "cannot express $value as a $base unit"}
    return $s
}

proc ircap::liberty::quote_attr {v} {
    if {[string is double -strict $v] || [regexp {^(true|false)$} $v]} {return $v}
    return "\"$v\""
}

# Attributes never written back: waveform references to groups not kept,
# and the writer's own bookkeeping keys.
namespace eval ircap::liberty {
    variable cell_drop {driver_waveform_rise driver_waveform_fall name line}
    variable pin_drop {name line timing receiver driver_waveform_rise driver_waveform_fall}
}

proc ircap::liberty::write_cell {h c u} {
    variable L
    variable cap_attrs
    variable time_attrs
    variable cap_complex
    variable cell_drop
    variable pin_drop
    set defs [dict get $L($h,header) defines]
    set out "    cell (\"[dict get $c name]\") \{\n"
    dict for {k v} [dict get $c attrs] {
        if {$k in $cell_drop || $k in $defs} continue
        append out "        $k : [quote_attr $v];\n"
    }
    dict for {pg d} [dict get $c pg_pins] {
        append out "        pg_pin (\"$pg\") \{\n"
        dict for {k v} $d {append out "            $k : [quote_attr $v];\n"}
        append out "        \}\n"
    }
    foreach s [dict get $c seq] {
        set names [join [lmap n [dict get $s names] {string cat \" $n \"}] ", "]
        append out "        [dict get $s kind] ($names) \{\n"
        dict for {k v} [dict get $s attrs] {
            if {$k eq "table"} {
                append out "            $k : \"$v\";\n"
            } else {
                append out "            $k : [quote_attr $v];\n"
            }
        }
        append out "        \}\n"
    }
    dict for {pn p} [dict get $c pins] {
        check_pin_caps [dict get $c name] $pn $p
        append out "        pin (\"$pn\") \{\n"
        dict for {k v} $p {
            if {$k in $pin_drop || $k in $defs} continue
            if {$k in $cap_attrs} {
                set v [fmt [expr {$v / [dict get $u cap]}]]
            } elseif {$k in $time_attrs} {
                set v [fmt [expr {$v / [dict get $u time]}]]
            } elseif {$k in $cap_complex} {
                append out "            ${k}([join [lmap x $v {fmt [expr {$x / [dict get $u cap]}]}] {, }]);\n"
                continue
            } elseif {[llength $v] > 1 && $k ni {function three_state when power_down_function next_state clocked_on}} {
                continue
            }
            append out "            $k : [quote_attr $v];\n"
        }
        if {[dict exists $p receiver]} {
            # the pin-based CCS receiver model (receiver.tcl)
            append out "            receiver_capacitance () \{\n"
            dict for {tn d} [dict get $p receiver] {append out [write_table $h $tn $d $u "                "]}
            append out "            \}\n"
        }
        foreach t [dict get $p timing] {
            append out "            timing () \{\n"
            dict for {k v} $t {
                if {$k in {tables output_current} || $k in $defs} continue
                append out "                $k : [quote_attr $v];\n"
            }
            dict for {tn d} [dict get $t tables] {
                append out [write_table $h $tn $d $u "                "]
            }
            if {[dict exists $t output_current]} {
                append out [ircap::ccs::liberty_groups [dict get $t output_current] $u "                "]
            }
            append out "            \}\n"
        }
        append out "        \}\n"
    }
    append out "    \}\n"
    return $out
}

# A built pin's capacitances (SI) are checked as the reader checks a
# file's (cap_problem): a value it would refuse is never written.
proc ircap::liberty::check_pin_caps {cell pn p} {
    variable cap_attrs
    variable cap_complex
    set dir [expr {[dict exists $p direction] ? [dict get $p direction] : ""}]
    dict for {k v} $p {
        if {$k ni $cap_attrs && $k ni $cap_complex} continue
        foreach x $v {
            set why [expr {[ircap::is_finite $x] ? [cap_problem $k $x $dir] : "is not a finite number"}]
            if {$why ne ""} {ircap::fail write_liberty "cell '$cell' pin '$pn' $k '$x' $why; not written"}
        }
    }
}

proc ircap::liberty::write_table {h tn d u ind} {
    variable L
    set tpl [dict get $d template]
    set tdef {}
    set templates [dict get $L($h,header) templates]
    if {[dict exists $templates $tpl]} {set tdef [dict get $templates $tpl]}
    set out "$ind$tn (\"$tpl\") \{\n"
    foreach i {1 2 3} {
        if {![dict exists $d index_$i]} continue
        set var [expr {[dict exists $tdef variable_$i] ? [dict get $tdef variable_$i] : ""}]
        set k [var_kind $var]
        set sc [expr {$k eq "none" ? 1.0 : [dict get $u $k]}]
        append out "$ind    index_${i}(\"[out_list [dict get $d index_$i] $sc]\");\n"
    }
    set rows [lmap r [dict get $d values] {string cat \" [out_list $r [dict get $u [table_kind $tn]]] \"}]
    append out "$ind    values([join $rows ", \\\n$ind        "]);\n"
    append out "$ind\}\n"
    return $out
}

# ---------------------------------------------------------------- build

# A new, empty library with the header (units, thresholds, operating
# conditions, templates) of an existing one; cells are added by set_cell.
proc ircap::liberty::create {name from} {
    variable L
    variable seq
    check $from
    set h lib[incr seq]
    set L($h,file) "(built: $name)"
    set L($h,text) ""
    set L($h,cells) {}
    set hd $L($from,header)
    dict set hd name $name
    set L($h,header) $hd
    set L($h,hlib) $L($from,hlib)
    set L($h,origin) [origin $from]
    return $h
}

# The file a library's header was read from: its own file, or for a
# built library (create) the file of the library it was made from.
proc ircap::liberty::origin {h} {
    variable L
    check $h
    if {[info exists L($h,origin)]} {return $L($h,origin)}
    return $L($h,file)
}

# Add or replace a cell (a dict as `cell` returns, values SI).
proc ircap::liberty::set_cell {h name c} {
    variable L
    check $h
    dict set c name $name
    set L($h,cell,$name) $c
    if {$name ni $L($h,cells)} {lappend L($h,cells) $name}
    if {![info exists L($h,span,$name)]} {set L($h,span,$name) {}}
}

# Add or replace an lu_table_template: {variable_1 .. index_1 {SI} ...};
# key group names another template group (output_current_template).
proc ircap::liberty::set_template {h name d} {
    variable L
    check $h
    dict set L($h,header) templates $name $d
}

# Set a header attribute as written in the file (e.g. default_operating_conditions);
# -complex adds a complex one, value its arguments (voltage_map {"VDD" 1.8}).
proc ircap::liberty::set_header_attr {h key value {kind ""}} {
    variable L
    check $h
    if {$kind eq "-complex"} {
        dict lappend L($h,header) complex [list $key $value 0]
    } else {
        dict set L($h,header) attrs $key $value
    }
}

# Retarget a built library's header to a corner: one operating_conditions
# group (made the default), nom_* and the voltage_map.  op: {voltage V
# temperature C ?process P?}; vmap: {rail volts ...}, the rails of the
# corner (a kit Liberty's voltage_map): the header's voltage_map becomes
# these rails, each at its own voltage (an I/O library's pad rail is not
# its core's), and a rail the corner does not declare is dropped.
proc ircap::liberty::set_operating_conditions {h name op vmap} {
    variable L
    check $h
    set hd $L($h,header)
    set v [dict get $op voltage]
    set oc [dict create process [expr {[dict exists $op process] ? [dict get $op process] : 1.0}] \
        voltage $v temperature [dict get $op temperature] tree_type balanced_tree]
    dict set hd operating_conditions [dict create $name $oc]
    dict set hd default_operating_conditions $name
    foreach {k x} [list nom_voltage $v nom_temperature [dict get $op temperature] nom_process [dict get $oc process]] {
        dict set hd attrs $k [fmt $x]
        dict set hd $k $x
    }
    # the corner's rails where the header had its first voltage_map (in
    # the header's voltage unit), the others kept in their order
    set rails {}
    dict for {r x} $vmap {
        if {![string is double -strict $x]} {ircap::fail liberty "voltage_map ($r, $x): the value is not a number"}
        lappend rails [list voltage_map [list "\"$r\"" [fmt [expr {$x / [dict get $hd units voltage]}]]] 0]
    }
    set cx {}
    foreach c [dict get $hd complex] {
        if {[lindex $c 0] ne "voltage_map"} {lappend cx $c; continue}
        lappend cx {*}$rails
        set rails {}
    }
    dict set hd complex [concat $cx $rails]
    set L($h,header) $hd
}
