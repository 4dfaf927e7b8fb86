# liberty.tcl -- read Liberty (.lib): units, cells, pins, tables in SI; the
# syntax (tokens, parser) is libparse.tcl, the writer liberty_write.tcl.
#
# A library is opened by `ircap::liberty::read FILE`, which returns a handle.
# Reading is lazy: the header is parsed at once and every cell's place in the
# text is indexed; a cell is parsed the first time it is asked for.  Inside
# ircap every value is SI (F, s, V, A, ohm, W); the header's units convert at
# the edges, on read and on write.
#
# Parse tree nodes (plain lists, for speed):
#   {G type names children tok}   group  type (names) { children }
#   {S name raw tok}              simple name : raw ;
#   {C name args tok}             complex name (args) ;
# raw values keep their quotes so a node can be written back as it was read;
# tok is the index of the node's first token, mapped to a line only when an
# error is reported.

namespace eval ircap::liberty {
    variable L          ;# per-handle state: L($h,file) L($h,text) ...
    array set L {}
    variable seq 0

    # Attributes whose values carry a unit, by unit kind.
    variable cap_attrs {capacitance rise_capacitance fall_capacitance
        max_capacitance min_capacitance default_inout_pin_cap
        default_input_pin_cap default_output_pin_cap default_max_capacitance}
    variable cap_complex {rise_capacitance_range fall_capacitance_range}
    variable time_attrs {max_transition min_transition default_max_transition
        min_period min_pulse_width_high min_pulse_width_low}
    variable time_vars {input_net_transition related_pin_transition time
        constrained_pin_transition input_transition_time}
    variable cap_vars {total_output_net_capacitance
        related_out_total_output_net_capacitance}

    # Library-level attributes the writer keeps (all standard, so any
    # reader accepts them without define()).
    variable header_simple {delay_model time_unit voltage_unit current_unit
        pulling_resistance_unit leakage_power_unit bus_naming_style revision
        default_cell_leakage_power default_fanout_load default_inout_pin_cap
        default_input_pin_cap default_output_pin_cap default_max_transition
        default_leakage_power_density in_place_swap_mode
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_derate_from_library slew_lower_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_upper_threshold_pct_rise nom_process nom_temperature nom_voltage}
    variable header_complex {technology voltage_map library_features}

    # Header thresholds and their Liberty defaults.
    variable threshold_defaults {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1.0}
}

# ---------------------------------------------------------------- units

proc ircap::liberty::unit_scale {file line what value base} {
    set v [ircap::units::liberty_value [unquote $value] $base]
    if {$v ne ""} {return $v}
    ircap::fail read_liberty "$file:$line: unknown $what '[unquote $value]', expected e.g. 1$base, 1m$base, 1n$base"
}

# ---------------------------------------------------------------- read

# A library read once per file (by normalized path): the kit's references
# and users' libraries are shared by every layer that asks for them.
namespace eval ircap::liberty {variable opened; array set opened {}}
proc ircap::liberty::open {file} {
    variable opened
    set f [file normalize $file]
    if {![info exists opened($f)]} {set opened($f) [read $f]}
    return $opened($f)
}

# Read FILE; returns a handle.  Nothing is kept when reading fails.
proc ircap::liberty::read {file} {
    variable L
    variable seq
    if {![file readable $file]} {
        ircap::fail read_liberty "cannot read '$file': no such file or not readable"
    }
    set text [ircap::read_file $file]
    set h lib[incr seq]
    set L($h,file) $file
    set L($h,text) $text
    if {[catch {index $h} err opts]} {
        array unset L $h,*
        return -options $opts $err
    }
    return $h
}

proc ircap::liberty::index {h} {
    variable L
    set file $L($h,file)
    set text $L($h,text)
    # Comments blanked (same offsets and lines), so that a brace or a whole
    # cell inside /* */ is neither counted nor indexed.
    set plain [blank_comments $text]
    # The library group's closing brace; only when the braces do not
    # balance is the whole file parsed, to say where.
    set lend [library_end $plain]
    if {$lend < 0} {
        parse_text $file $text 0 toks 1
        ircap::fail read_liberty "$file: unbalanced braces"
    }
    # Nothing but comments after it: text there was never read, and the
    # writer blamed it on the last cell's line
    if {[regexp -indices -start [expr {$lend + 1}] {\S} $plain at]} {
        set at [lindex $at 0]
        set what [string trim [lindex [split [string range $plain $at end] \n] 0]]
        ircap::fail read_liberty "$file:[ircap::line_of $text $at]: text after the library group's closing brace (line [ircap::line_of $text $lend]): '[string range $what 0 59]'; only comments may follow it"
    }
    set starts [regexp -all -inline -indices -line {^[ \t]*cell[ \t]*\([ \t]*"?([^")]*)"?[ \t]*\)} $plain]
    set names {}
    set offs {}
    foreach {whole nm} $starts {
        lappend names [string range $text {*}$nm]
        lappend offs [lindex $whole 0]
    }
    set hend [expr {[llength $offs] ? [lindex $offs 0] : [string length $text]}]
    set L($h,cells) {}
    set i 0
    foreach name $names {
        set s [lindex $offs $i]
        # the last cell ends before the library's closing brace
        set e [expr {$i + 1 < [llength $offs] ? [lindex $offs [expr {$i+1}]] - 1 : $lend - 1}]
        incr i
        if {[info exists L($h,span,$name)]} {
            # OpenSTA warns and goes on; the first definition is kept, so
            # no cell is ever written twice
            ircap::warn "$file line [ircap::line_of $text $s], cell '$name' is defined again; the first definition (line [ircap::line_of $text [lindex $L($h,span,$name) 0]]) is kept."
            continue
        }
        set L($h,span,$name) [list $s $e]
        lappend L($h,cells) $name
    }
    parse_header $h [string range $text 0 [expr {$hend - 1}]]
}

proc ircap::liberty::parse_header {h text} {
    variable L
    set file $L($h,file)
    lassign [parse_text $file $text 0 toks [expr {[llength $L($h,cells)] ? 2 : 1}]] body
    set lib [lindex $body 0]
    if {[llength $body] != 1 || [lindex $lib 0] ne "G" || [lindex $lib 1] ne "library"} {
        ircap::fail read_liberty "$file:1: expected 'library (name) \{'"
    }
    set line_of_tok [list apply {{file text tok} {
        ircap::line_of $text [ircap::liberty::token_offset $text $tok]
    }} $file $text]
    set hd [header_groups $lib [list $file $text 0]]
    dict set hd units [header_units $hd $lib $file $line_of_tok]
    set hd [header_thresholds $hd $lib $file $line_of_tok]
    dict set hd templates [header_templates $hd $file $line_of_tok]
    set L($h,header) $hd
    set L($h,hlib) $lib
}

# The library group's attributes, complex attributes, defines, operating
# conditions and templates, as written; hctx {file text base} names the
# line of a value that is not finite.
proc ircap::liberty::header_groups {lib hctx} {
    variable cap_attrs
    set hd [dict create name [lindex $lib 2 0] attrs {} complex {} \
        operating_conditions {} templates {} defines {}]
    foreach n [lindex $lib 3] {
        switch -- [lindex $n 0] {
            S {
                lassign $n - nm raw tok
                set v [unquote $raw]
                not_finite $hctx $tok $nm $v
                # default_input_pin_cap and the like: 0 in the kits, never negative
                if {$nm in $cap_attrs && [string is double -strict $v] && [cap_problem $nm $v ""] ne ""} {
                    ircap::fail read_liberty "[ctx_where $hctx $tok]: $nm '$v' [cap_problem $nm $v ""]"
                }
                dict set hd attrs $nm $raw
            }
            C {
                lassign $n - nm argv tok
                if {$nm eq "define"} {
                    dict lappend hd defines [unquote [lindex $argv 0]]
                } else {
                    dict lappend hd complex [list $nm $argv $tok]
                }
            }
            G {
                lassign $n - type names children tok
                set d {}
                foreach c $children {
                    if {[lindex $c 0] eq "S"} {
                        not_finite $hctx [lindex $c 3] [lindex $c 1] [unquote [lindex $c 2]]
                        dict set d [lindex $c 1] [unquote [lindex $c 2]]
                    }
                    if {[lindex $c 0] eq "C"} {dict set d [lindex $c 1] [lmap a [lindex $c 2] {unquote $a}]}
                }
                switch -- $type {
                    operating_conditions {dict set hd operating_conditions [lindex $names 0] $d}
                    lu_table_template {dict set hd templates [lindex $names 0] [list $d $tok]}
                    output_current_template {
                        # CCS driver vectors' template: kept, so that a
                        # library read back writes its vectors again
                        dict set d group output_current_template
                        dict set hd templates [lindex $names 0] [list $d $tok]
                    }
                }
            }
        }
    }
    return $hd
}

# The header's units in SI: {time voltage current resistance power cap
# cap_str cap_num}, Liberty's defaults where an attribute is absent.
proc ircap::liberty::header_units {hd lib file line_of_tok} {
    set a [dict get $hd attrs]
    set u [dict create time 1e-9 voltage 1.0 current 1e-3 resistance 1e3 power 1e-9 cap 1e-12 cap_str pf cap_num 1]
    foreach {attr key base what} {time_unit time s "time_unit" voltage_unit voltage v "voltage_unit"
            current_unit current a "current_unit" pulling_resistance_unit resistance ohm "pulling_resistance_unit"
            leakage_power_unit power w "leakage_power_unit"} {
        if {[dict exists $a $attr]} {
            set line [{*}$line_of_tok [attr_tok $lib $attr]]
            dict set u $key [unit_scale $file $line $what [dict get $a $attr] $base]
        }
    }
    foreach c [dict get $hd complex] {
        lassign $c nm argv tok
        if {$nm ne "capacitive_load_unit"} continue
        set line [{*}$line_of_tok $tok]
        set num [unquote [lindex $argv 0]]
        set us [string tolower [unquote [lindex $argv 1]]]
        if {![ircap::is_finite $num] || $num <= 0} {
            ircap::fail read_liberty "$file:$line: capacitive_load_unit scale '$num' is not a positive number"
        }
        if {[ircap::units::cap $us] eq ""} {
            ircap::fail read_liberty "$file:$line: unknown capacitive_load_unit unit '$us', expected ff or pf"
        }
        dict set u cap [expr {$num * [ircap::units::cap $us]}]
        dict set u cap_str $us
        dict set u cap_num $num
    }
    return $u
}

# Thresholds, as percentages (derate as a factor), and nom_*.
proc ircap::liberty::header_thresholds {hd lib file line_of_tok} {
    variable threshold_defaults
    set a [dict get $hd attrs]
    foreach {k def} $threshold_defaults {
        set v $def
        if {[dict exists $a $k]} {set v [unquote [dict get $a $k]]}
        if {![ircap::is_finite $v]} {
            set line [{*}$line_of_tok [attr_tok $lib $k]]
            ircap::fail read_liberty "$file:$line: $k '$v' is not a finite number"
        }
        dict set hd $k [expr {double($v)}]
    }
    foreach k {nom_voltage nom_temperature nom_process default_operating_conditions} {
        if {[dict exists $a $k]} {dict set hd $k [unquote [dict get $a $k]]}
    }
    return $hd
}

# The lu_table_templates with their indices in SI by their variables.
proc ircap::liberty::header_templates {hd file line_of_tok} {
    set u [dict get $hd units]
    set tpl {}
    dict for {name v} [dict get $hd templates] {
        lassign $v d tok
        set line [{*}$line_of_tok $tok]
        foreach i {1 2 3} {
            if {[dict exists $d index_$i]} {
                set var [expr {[dict exists $d variable_$i] ? [dict get $d variable_$i] : ""}]
                dict set d index_$i [to_si_list [list string cat $file : $line] [var_kind $var] [join [dict get $d index_$i] ,] $u]
            }
        }
        dict set tpl $name $d
    }
    return $tpl
}

proc ircap::liberty::attr_tok {lib attr} {
    foreach n [lindex $lib 3] {
        if {[lindex $n 0] eq "S" && [lindex $n 1] eq $attr} {return [lindex $n 3]}
    }
    return 0
}

proc ircap::liberty::var_kind {var} {
    variable time_vars
    variable cap_vars
    if {$var in $time_vars} {return time}
    if {$var in $cap_vars} {return cap}
    return none
}

# "0.1, 0.2" (in library units) -> SI list
proc ircap::liberty::to_si_list {where kind s u} {
    set out {}
    set scale [expr {$kind eq "none" ? 1.0 : [dict get $u $kind]}]
    foreach x [split $s ", \t\n"] {
        if {$x eq ""} continue
        if {![ircap::is_finite $x]} {
            ircap::fail read_liberty "[{*}$where]: expected a finite number, found '$x'"
        }
        lappend out [expr {$x * $scale}]
    }
    return $out
}

# ---------------------------------------------------------------- access

proc ircap::liberty::check {h} {
    variable L
    if {![info exists L($h,file)]} {
        ircap::fail liberty "no library '$h' (read one with read_liberty)"
    }
}

proc ircap::liberty::file_of {h} {variable L; check $h; return $L($h,file)}
proc ircap::liberty::header {h} {variable L; check $h; return $L($h,header)}
proc ircap::liberty::units {h} {variable L; check $h; return [dict get $L($h,header) units]}
proc ircap::liberty::cells {h} {variable L; check $h; return $L($h,cells)}
proc ircap::liberty::has_cell {h name} {variable L; check $h; return [info exists L($h,span,$name)]}

# Operating conditions the library names as its default: {voltage V temperature C process P}.
proc ircap::liberty::operating_point {h} {
    set hd [header $h]
    set oc [dict get $hd operating_conditions]
    set name ""
    if {[dict exists $hd default_operating_conditions]} {set name [dict get $hd default_operating_conditions]}
    if {$name ne "" && [dict exists $oc $name]} {
        set d [dict get $oc $name]
    } elseif {[dict size $oc] == 1} {
        set d [lindex $oc 1]
    } else {
        set d {}
        foreach {k a} {voltage nom_voltage temperature nom_temperature process nom_process} {
            if {[dict exists $hd $a]} {dict set d $k [dict get $hd $a]}
        }
    }
    foreach k {voltage temperature} {
        if {![dict exists $d $k]} {
            ircap::fail liberty "[file_of $h]: no $k in the default operating conditions"
        }
    }
    return $d
}

# The library's supply domains, voltage_map (name, value): a dict name ->
# volts (in the library's voltage unit scaled to V); empty when it has none.
proc ircap::liberty::voltage_map {h} {
    set hd [header $h]
    set scale [dict get $hd units voltage]
    set out {}
    foreach x [dict get $hd complex] {
        lassign $x nm argv
        if {$nm ne "voltage_map"} continue
        lassign [lmap a $argv {unquote $a}] name v
        if {![string is double -strict $v]} {
            ircap::fail liberty "[file_of $h]: voltage_map ($name, $v): the value is not a number"
        }
        dict set out $name [expr {$v * $scale}]
    }
    return $out
}

# The parsed cell (SI values); parsed on first use and cached.
proc ircap::liberty::cell {h name} {
    variable L
    check $h
    if {[info exists L($h,cell,$name)]} {return $L($h,cell,$name)}
    if {![info exists L($h,span,$name)] || $L($h,span,$name) eq ""} {
        ircap::fail liberty "$L($h,file): no cell '$name' in library '[dict get $L($h,header) name]'"
    }
    lassign $L($h,span,$name) s e
    set text [string range $L($h,text) $s $e]
    lassign [parse_text $L($h,file) $text $s toks 1] body
    set g [lindex $body 0]
    if {[lindex $g 0] ne "G" || [lindex $g 1] ne "cell"} {
        set line [ircap::line_of $L($h,text) $s]
        ircap::fail read_liberty "$L($h,file):$line: expected 'cell (name) \{'"
    }
    set c [convert_cell $h $g $text $s]
    set L($h,cell,$name) $c
    set L($h,tree,$name) $g
    return $c
}

proc ircap::liberty::pin {h cellname pinname} {
    set c [cell $h $cellname]
    if {![dict exists $c pins $pinname]} {
        variable L
        lassign $L($h,span,$cellname) s
        set line [expr {$s eq "" ? "" : ":[ircap::line_of $L($h,text) $s]"}]
        ircap::fail liberty "$L($h,file)$line: cell '$cellname' has no pin '$pinname' (pins: [join [dict keys [dict get $c pins]] {, }])"
    }
    return [dict get $c pins $pinname]
}

# Parse every cell (used by the benchmark and by whole-library writes).
proc ircap::liberty::parse_all {h} {
    foreach c [cells $h] {cell $h $c}
}

# ---------------------------------------------------------------- convert

proc ircap::liberty::convert_cell {h g text base} {
    variable L
    set file $L($h,file)
    set u [dict get $L($h,header) units]
    set ctx [list $file $text $base]
    lassign $g - - names children tok
    set c [dict create name [lindex $names 0] attrs {} pg_pins {} pins {} seq {}]
    foreach n $children {
        switch -- [lindex $n 0] {
            S {dict set c attrs [lindex $n 1] [convert_simple $ctx $u $n]}
            C {}
            G {
                lassign $n - type gnames gch gtok
                switch -- $type {
                    pg_pin {
                        set d {}
                        foreach x $gch {if {[lindex $x 0] eq "S"} {dict set d [lindex $x 1] [unquote [lindex $x 2]]}}
                        dict set c pg_pins [lindex $gnames 0] $d
                    }
                    pin {
                        foreach pn $gnames {
                            if {[dict exists $c pins $pn]} {
                                ircap::warn "[lindex $ctx 0] line [ctx_line $ctx $gtok], cell '[lindex $names 0]' pin '$pn' is defined again; the first definition is kept."
                                continue
                            }
                            dict set c pins $pn [convert_pin $h $ctx $u $n]
                        }
                    }
                    ff - latch - statetable {
                        set d [dict create kind $type names $gnames attrs {}]
                        foreach x $gch {
                            if {[lindex $x 0] eq "S"} {dict set d attrs [lindex $x 1] [unquote [lindex $x 2]]}
                            if {[lindex $x 0] eq "C"} {dict set d attrs [lindex $x 1] [lmap a [lindex $x 2] {unquote $a}]}
                        }
                        dict lappend c seq $d
                    }
                }
            }
        }
    }
    if {[dict exists $c attrs area]} {dict set c area [dict get $c attrs area]}
    return $c
}

proc ircap::liberty::ctx_line {ctx tok} {
    lassign $ctx file text base
    set full [fulltext $file]
    return [ircap::line_of $full [expr {$base + [token_offset $text $tok]}]]
}

proc ircap::liberty::ctx_where {ctx tok} {
    return "[lindex $ctx 0]:[ctx_line $ctx $tok]"
}

proc ircap::liberty::convert_simple {ctx u n} {
    variable cap_attrs
    variable time_attrs
    lassign $n - name raw tok
    set v [unquote $raw]
    if {$name in $cap_attrs} {return [si_number $ctx $tok $name $v [dict get $u cap]]}
    if {$name in $time_attrs} {return [si_number $ctx $tok $name $v [dict get $u time]]}
    not_finite $ctx $tok $name $v
    return $v
}

proc ircap::liberty::si_number {ctx tok name v scale} {
    if {![string is double -strict $v]} {
        lassign $ctx file
        ircap::fail read_liberty "$file:[ctx_line $ctx $tok]: $name '$v' is not a number"
    }
    not_finite $ctx $tok $name $v
    return [expr {$v * $scale}]
}

# NaN and Inf read as numbers in Tcl; in a library they are an error.
proc ircap::liberty::not_finite {ctx tok name v} {
    if {[string is double -strict $v] && ![ircap::is_finite $v]} {
        ircap::fail read_liberty "[ctx_where $ctx $tok]: $name '$v' is not a finite number"
    }
}

proc ircap::liberty::convert_pin {h ctx u n} {
    variable L
    variable cap_attrs
    variable cap_complex
    lassign $n - - names children tok
    set p [dict create name [lindex $names 0] timing {}]
    set caps {}
    foreach x $children {
        switch -- [lindex $x 0] {
            S {
                dict set p [lindex $x 1] [convert_simple $ctx $u $x]
                if {[lindex $x 1] in $cap_attrs} {lappend caps [list [lindex $x 1] [unquote [lindex $x 2]] [lindex $x 3]]}
                if {[lindex $x 1] eq "direction" && [dict get $p direction] ni {input output inout internal}} {
                    ircap::warn "[lindex $ctx 0] line [ctx_line $ctx [lindex $x 3]], pin '[lindex $names 0]': unknown direction '[dict get $p direction]' (Liberty has input, output, inout, internal)."
                }
            }
            C {
                lassign $x - nm argv xtok
                set argv [lmap a $argv {unquote $a}]
                if {$nm in $cap_complex} {
                    foreach a $argv {lappend caps [list $nm $a $xtok]}
                    set argv [lmap a $argv {si_number $ctx $xtok $nm $a [dict get $u cap]}]
                }
                dict set p $nm $argv
            }
            G {
                if {[lindex $x 1] eq "timing"} {
                    dict lappend p timing [convert_timing $h $ctx $u $x]
                } elseif {[lindex $x 1] eq "receiver_capacitance"} {
                    # the pin-based CCS receiver model: its tables by name
                    foreach y [lindex $x 3] {
                        if {[lindex $y 0] ne "G"} continue
                        set d [convert_table $h $ctx $u $y]
                        if {$d ne ""} {dict set p receiver [lindex $y 1] $d}
                    }
                }
            }
        }
    }
    # the pin's direction may come after its capacitance: judged at the end
    set dir [expr {[dict exists $p direction] ? [dict get $p direction] : ""}]
    foreach c $caps {
        lassign $c nm raw xtok
        set why [cap_problem $nm $raw $dir]
        if {$why ne ""} {ircap::fail read_liberty "[ctx_where $ctx $xtok]: pin '[lindex $names 0]' $nm '$raw' $why"}
    }
    return $p
}

# Why a pin's capacitance attribute (a finite number, in any unit) cannot
# be right, or "".  Negative never is, a limit's (max_, min_capacitance)
# included.  Zero is an error on an input or inout pin's own capacitance
# only: read on this machine, the kits' libraries (every corner of
# sky130_fd_sc_hd, sky130_fd_io, sg13g2_stdcell, sg13g2_io, sg13g2_sram)
# carry 0 on no input or inout pin, but on 114 output buses of sg13g2_sram
# (`capacitance : 0`, an output's load pin capacitance left out) and in
# the header's default_*_pin_cap.
proc ircap::liberty::cap_problem {name v dir} {
    if {$v < 0} {return "is negative: a capacitance is never below zero"}
    if {$v == 0 && $dir in {input inout} && $name ni {max_capacitance min_capacitance}} {
        return "is zero: an $dir pin's capacitance is above zero (an output's may be 0)"
    }
    return ""
}

proc ircap::liberty::convert_timing {h ctx u n} {
    lassign $n - - - children tok
    set t [dict create tables {}]
    foreach x $children {
        switch -- [lindex $x 0] {
            S {
                not_finite $ctx [lindex $x 3] [lindex $x 1] [unquote [lindex $x 2]]
                dict set t [lindex $x 1] [unquote [lindex $x 2]]
            }
            G {
                if {[regexp {^output_current_(rise|fall)$} [lindex $x 1] -> dir]} {
                    dict set t output_current $dir [convert_vectors $h $ctx $u $x]
                    continue
                }
                set d [convert_table $h $ctx $u $x]
                if {$d ne ""} {dict set t tables [lindex $x 1] $d}
            }
        }
    }
    return $t
}

# The CCS driver vectors of an output_current_rise/fall group, in SI, as
# ccs.tcl builds them: {{ref slew load times currents} ...}; each index
# takes its role from the template's variable (input_net_transition,
# total_output_net_capacitance, time).  A vector without one of them is an
# error naming its line: a half-read vector would be written back wrong.
proc ircap::liberty::convert_vectors {h ctx u x} {
    variable L
    set templates [dict get $L($h,header) templates]
    set roles {input_net_transition slew total_output_net_capacitance load time times}
    set vecs {}
    foreach y [lindex $x 3] {
        lassign $y kind nm names children ytok
        if {$kind ne "G" || $nm ne "vector"} continue
        set tpl [lindex $names 0]
        set tdef [expr {[dict exists $templates $tpl] ? [dict get $templates $tpl] : {}}]
        set vec {}
        foreach z $children {
            lassign $z zk zn zv ztok
            set where [list ircap::liberty::ctx_where $ctx $ztok]
            if {$zk eq "S" && $zn eq "reference_time"} {
                dict set vec ref [si_number $ctx $ztok $zn [unquote $zv] [dict get $u time]]
            } elseif {$zk eq "C" && $zn eq "values"} {
                dict set vec currents [to_si_list $where current [join [lmap a $zv {unquote $a}] ,] $u]
            } elseif {$zk eq "C" && [regexp {^index_([123])$} $zn -> i]} {
                set var [expr {[dict exists $tdef variable_$i] ? [dict get $tdef variable_$i] : ""}]
                if {![dict exists $roles $var]} {
                    ircap::fail read_liberty "[{*}$where]: vector template '$tpl' has no variable_$i ircap reads (input_net_transition, total_output_net_capacitance, time)"
                }
                set vals [to_si_list $where [var_kind $var] [join [lmap a $zv {unquote $a}] ,] $u]
                set role [dict get $roles $var]
                dict set vec $role [expr {$role eq "times" ? $vals : [lindex $vals 0]}]
            }
        }
        foreach k {ref slew load times currents} {
            if {![dict exists $vec $k]} {
                ircap::fail read_liberty "[ircap::liberty::ctx_where $ctx $ytok]: vector without its [dict get {ref reference_time slew input_net_transition load total_output_net_capacitance times time currents values} $k]"
            }
        }
        lappend vecs $vec
    }
    return $vecs
}

# A table group (a timing table, or a receiver capacitance table) in SI:
# {template index_1 .. values {rows}}, or "" when it has no values.  The
# values' unit follows the table's name (table_kind).
proc ircap::liberty::convert_table {h ctx u x} {
    variable L
    lassign $x - tname tnames tch ttok
    set templates [dict get $L($h,header) templates]
    set tpl [lindex $tnames 0]
    set d [dict create template $tpl]
    set tdef {}
    if {[dict exists $templates $tpl]} {set tdef [dict get $templates $tpl]}
    foreach i {1 2 3} {
        if {[dict exists $tdef index_$i]} {dict set d index_$i [dict get $tdef index_$i]}
    }
    foreach y $tch {
        if {[lindex $y 0] ne "C"} continue
        lassign $y - nm argv ytok
        # an error names the line of the index or values statement
        set where [list ircap::liberty::ctx_where $ctx $ytok]
        set argv [lmap a $argv {unquote $a}]
        if {[regexp {^index_([123])$} $nm -> i]} {
            set var ""
            if {[dict exists $tdef variable_$i]} {set var [dict get $tdef variable_$i]}
            dict set d $nm [to_si_list $where [var_kind $var] [join $argv ,] $u]
        } elseif {$nm eq "values"} {
            dict set d values [lmap row $argv {to_si_list $where [table_kind $tname] $row $u}]
        }
    }
    if {![dict exists $d values]} {return ""}
    return $d
}

# The unit of a table's values: CCS receiver capacitances are
# capacitances, every other table here (delays, transitions) is a time.
proc ircap::liberty::table_kind {name} {
    return [expr {[string match receiver_capacitance* $name] ? "cap" : "time"}]
}
