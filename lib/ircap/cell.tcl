# cell.tcl -- define_cell / define_pin, Liberty function strings, and the
# sensitisation of each input pin.
#
# A cell is a dict:
#   name subckt kit liberty pins {P {direction function three_state clock}}
#   pg_pins {P pg_type} seq {ff/latch groups} netlists {plain F extracted F}
#   layout F

namespace eval ircap::cell {
    variable cells   ;# name -> cell dict
    array set cells {}
}

# ---------------------------------------------------------------- functions

# Compile a Liberty function string to a Tcl expression over the array v.
# Operators: ! and ' (not), ^ (xor), & * and juxtaposition (and), + | (or),
# in that order of precedence, as the Liberty reference gives it.
proc ircap::cell::compile {fn} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'&*+|^()]|\S} $fn]
    set pos 0
    set e [parse_or $fn $toks pos]
    if {$pos < [llength $toks]} {
        ircap::fail function "in '$fn': unexpected '[lindex $toks $pos]'"
    }
    return $e
}

proc ircap::cell::parse_or {fn toks posv} {
    upvar 1 $posv pos
    set l [parse_and $fn $toks pos]
    while {[lindex $toks $pos] in {+ |}} {
        incr pos
        set l "($l || [parse_and $fn $toks pos])"
    }
    return $l
}

proc ircap::cell::parse_and {fn toks posv} {
    upvar 1 $posv pos
    set l [parse_xor $fn $toks pos]
    while 1 {
        set t [lindex $toks $pos]
        if {$t in {& *}} {
            incr pos
        } elseif {$t eq "" || $t in {+ | ) ^ '}} {
            break
        }
        # anything else that starts an operand is juxtaposition: and
        set l "($l && [parse_xor $fn $toks pos])"
    }
    return $l
}

proc ircap::cell::parse_xor {fn toks posv} {
    upvar 1 $posv pos
    set l [parse_unary $fn $toks pos]
    while {[lindex $toks $pos] eq "^"} {
        incr pos
        set l "($l != [parse_unary $fn $toks pos])"
    }
    return $l
}

proc ircap::cell::parse_unary {fn toks posv} {
    upvar 1 $posv pos
    set t [lindex $toks $pos]
    if {$t eq "!"} {
        incr pos
        return "(![parse_unary $fn $toks pos])"
    }
    if {$t eq "("} {
        incr pos
        set e [parse_or $fn $toks pos]
        if {[lindex $toks $pos] ne ")"} {ircap::fail function "in '$fn': expected ')'"}
        incr pos
    } elseif {$t in {0 1}} {
        incr pos
        set e $t
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        incr pos
        set e "\$v($t)"
    } elseif {$t eq ""} {
        ircap::fail function "in '$fn': expected an operand, found the end"
    } else {
        ircap::fail function "in '$fn': expected an operand, found '$t'"
    }
    while {[lindex $toks $pos] eq "'"} {incr pos; set e "(!$e)"}
    return $e
}

# Variables a function uses, in order of first use.
proc ircap::cell::support {fn} {
    set out {}
    foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]\.]*} $fn] {
        if {$t ni $out} {lappend out $t}
    }
    return $out
}

# Evaluate a function under an assignment dict (name -> 0/1).
proc ircap::cell::eval_fn {fn assign} {
    set e [compile $fn]
    array set v $assign
    foreach n [support $fn] {
        if {![info exists v($n)]} {ircap::fail function "in '$fn': no value for '$n'"}
    }
    return [expr $e]
}

# ---------------------------------------------------------------- cells

proc ircap::cell::get {name} {
    variable cells
    if {![info exists cells($name)]} {
        ircap::fail cell "no cell '$name' defined (define_cell -name $name ...)"
    }
    return $cells($name)
}

proc ircap::cell::names {} {variable cells; return [lsort [array names cells]]}

proc ircap::cell::inputs {c} {
    set out {}
    dict for {p d} [dict get $c pins] {if {[dict get $d direction] eq "input"} {lappend out $p}}
    return $out
}
# The pins whose capacitance is measured: the inputs, and a bidirectional
# pad's pin (inout with a three_state), measured with its driver disabled.
proc ircap::cell::measured_pins {c} {
    set out [inputs $c]
    dict for {p d} [dict get $c pins] {
        if {[dict get $d direction] eq "inout" && [dict exists $d three_state]} {lappend out $p}
    }
    return $out
}
proc ircap::cell::outputs {c} {
    set out {}
    dict for {p d} [dict get $c pins] {if {[dict get $d direction] in {output inout}} {lappend out $p}}
    return $out
}

ircap::define_cmd_args define_cell {-name name [-liberty file|kit] [-cell libcell] [-kit kit]
    [-netlist file] [-extracted file] [-layout file.mag] [-subckt name] [-pins {{pin dir ?function?} ...}]
    [-pg_pins {{pin pg_type} ...}]}
proc ircap::define_cell {args} {
    parse_key_args define_cell args k {-name -liberty -cell -kit -netlist -extracted -layout -subckt -pins -pg_pins} \
        -required {-name}
    check_argc define_cell $args 0
    set name $k(-name)
    set kit [expr {[info exists k(-kit)] ? $k(-kit) : [kit::current]}]
    kit::get $kit
    set c [dict create name $name kit $kit library "" subckt $name pins {} pg_pins {} seq {} \
        netlists {} liberty "" libcell $name layout "" domains {}]
    if {[info exists k(-subckt)]} {dict set c subckt $k(-subckt)}
    # pins, functions and pg_pins from a Liberty file
    if {[info exists k(-liberty)]} {
        set lf $k(-liberty)
        set lc [expr {[info exists k(-cell)] ? $k(-cell) : $name}]
        if {$lf eq "kit"} {
            # the kit's library that holds the cell (standard cells, I/O pads)
            set klib [kit::library_of $kit [kit::current_corner] $lc]
            if {$klib eq ""} {
                fail define_cell "no library of kit '$kit' has a cell '$lc' (libraries: [join [kit::libraries $kit] {, }])"
            }
            if {$klib ne [kit::get $kit library]} {dict set c library $klib}
            set lf [kit::liberty_file $kit [kit::current_corner] [dict get $c library]]
        }
        set h [cell::liberty_handle $lf]
        set lcell [liberty::cell $h $lc]
        dict set c liberty $lf
        dict set c libcell $lc
        dict for {pn p} [dict get $lcell pins] {
            if {![dict exists $p direction] || [dict get $p direction] ni {input output inout internal}} {
                set dir [expr {[dict exists $p direction] ? "direction '[dict get $p direction]'" : "no direction"}]
                fail define_cell "pin '$pn' of cell '$lc' in '$lf' has $dir: say input, output or inout"
            }
            set d [dict create direction [dict get $p direction]]
            foreach a {function three_state clock related_power_pin} {
                if {[dict exists $p $a]} {dict set d $a [dict get $p $a]}
            }
            dict set c pins $pn $d
        }
        dict for {pg d} [dict get $lcell pg_pins] {
            dict set c pg_pins $pg [expr {[dict exists $d pg_type] ? [dict get $d pg_type] : ""}]
            if {[dict exists $d voltage_name]} {dict set c domains $pg [dict get $d voltage_name]}
        }
        # one supply level (a standard cell, whatever its pg_pins' names):
        # every rail is vdd, as before
        set levels [lsort -unique -real [lmap v [dict values [liberty::voltage_map $h]] {expr {$v == 0 ? [continue] : $v}}]]
        if {[llength $levels] < 2} {dict set c domains {}}
        dict set c seq [dict get $lcell seq]
    }
    if {[info exists k(-pins)]} {
        foreach p $k(-pins) {
            lassign $p pn dir fn
            check_oneof define_cell "direction of pin $pn" $dir {input output inout}
            set d [dict create direction $dir]
            if {$fn ne ""} {dict set d function $fn}
            dict set c pins $pn $d
        }
    }
    if {[info exists k(-pg_pins)]} {
        foreach p $k(-pg_pins) {
            lassign $p pn ty
            check_oneof define_cell "pg_type of $pn" $ty {primary_power primary_ground nwell pwell backup_power backup_ground}
            dict set c pg_pins $pn $ty
        }
    }
    # netlists: a user file, or the kit's (plain netlist, extracted layout)
    if {[info exists k(-netlist)]} {
        if {![file exists $k(-netlist)]} {fail define_cell "-netlist '$k(-netlist)' does not exist"}
        dict set c netlists plain [file normalize $k(-netlist)]
    }
    if {[info exists k(-extracted)]} {
        if {![file exists $k(-extracted)]} {fail define_cell "-extracted '$k(-extracted)' does not exist"}
        dict set c netlists extracted [file normalize $k(-extracted)]
    }
    if {[info exists k(-layout)]} {
        if {![file exists $k(-layout)]} {fail define_cell "-layout '$k(-layout)' does not exist"}
        dict set c layout [file normalize $k(-layout)]
    }
    set cell::cells($name) $c
    return $name
}

ircap::define_cmd_args define_pin {-cell cell -name pin -direction input|output|inout [-function f] [-three_state f] [-clock true|false]}
proc ircap::define_pin {args} {
    parse_key_args define_pin args k {-cell -name -direction -function -three_state -clock} \
        -required {-cell -name -direction}
    check_argc define_pin $args 0
    set c [cell::get $k(-cell)]
    check_oneof define_pin -direction $k(-direction) {input output inout}
    set d [dict create direction $k(-direction)]
    foreach a {function three_state clock} {
        if {[info exists k(-$a)]} {
            if {$a ne "clock"} {cell::compile $k(-$a)}
            dict set d $a $k(-$a)
        }
    }
    dict set c pins $k(-name) $d
    set cell::cells($k(-cell)) $c
    return $k(-name)
}

proc ircap::cell::liberty_handle {file} {return [ircap::liberty::open $file]}

# The netlist file of a view (plain | extracted | rc), made on first use:
# the kit's netlist, Magic's extraction with capacitances, or with the
# wires' resistance as well (netlist.tcl magic_extract_rc).
proc ircap::cell::netlist {name view} {
    set c [get $name]
    if {[dict exists $c netlists $view]} {return [dict get $c netlists $view]}
    set kit [dict get $c kit]
    switch -- $view {
        plain {set f [ircap::netlist::kit_plain $kit [dict get $c subckt] [dict get $c library]]}
        extracted {set f [ircap::netlist::magic_extract $kit [dict get $c subckt] [dict get $c layout] [dict get $c library]]}
        rc {set f [ircap::netlist::magic_extract_rc $kit [dict get $c subckt] [dict get $c layout] [dict get $c library]]}
        default {ircap::fail char_pincap "unknown netlist '$view', expected plain, extracted or rc"}
    }
    variable cells
    dict set cells($name) netlists $view $f
    return $f
}

# ---------------------------------------------------------------- sensitisation

# Where each port of the subcircuit goes in a fixture: a rail (vdd / 0), or
# a pin of the cell.  Power ports by pg_type, else by the kit's names.
proc ircap::cell::rail_of {c port} {
    set pg [dict get $c pg_pins]
    if {[dict exists $pg $port]} {
        set ty [dict get $pg $port]
        if {$ty in {primary_power nwell backup_power}} {
            # a cell with several power domains: the domain's own node
            # (kit::model_lines gives each its source)
            if {[dict exists $c domains $port]} {return [string tolower [dict get $c domains $port]]}
            return vdd
        }
        if {$ty in {primary_ground pwell backup_ground}} {return 0}
    }
    set k [ircap::kit::get [dict get $c kit]]
    if {$port in [dict get $k power]} {return vdd}
    if {$port in [dict get $k ground]} {return 0}
    return ""
}

# The supply node a signal pin swings to: its related_power_pin's domain
# in a cell with several, else vdd.  kit::node_volts gives its volts.
proc ircap::cell::pin_node {c pin} {
    if {![dict size [dict get $c domains]] || ![dict exists $c pins $pin related_power_pin]} {return vdd}
    set pg [dict get $c pins $pin related_power_pin]
    if {![dict exists $c domains $pg]} {return vdd}
    return [string tolower [dict get $c domains $pg]]
}

# A pin's swing at a corner: its own supply domain's level (info from
# corner_info).
proc ircap::cell::pin_volts {c info pin} {
    return [ircap::kit::node_volts $info [pin_node $c $pin]]
}

# The level an output is held at while pin is measured in state st (pin
# at pinlev): its own domain's rail where the function gives 1, else 0.
proc ircap::cell::held_volts {c info out pin st pinlev} {
    expr {[output_level $c $out $pin $st $pinlev] ? [pin_volts $c $info $out] : 0}
}

# The corner info of a cell's decks: its kit's and library's (kit.tcl).
proc ircap::cell::corner_info {c corner} {
    set info [ircap::kit::corner_info [dict get $c kit] $corner [dict get $c library]]
    foreach {pg v} [dict get $c domains] {
        if {![dict exists $info domains $v]} {
            ircap::fail cell "cell '[dict get $c name]': pg_pin $pg's voltage_name '$v' is not in the library's voltage_map ([join [dict keys [dict get $info domains]] {, }])"
        }
    }
    return $info
}

# States of the other inputs under which pin toggles something:
# a list of dicts {state {P v ...} outputs {O ...} kind comb|enable|seq|clock}.
# Sorted: most outputs sensitised first, then by the binary value of the state.
# every: also the states under which the pin toggles nothing (kind
# static), as a characteriser that measures every vector of the other
# inputs does (char_pincap -states every).
proc ircap::cell::sensitise {name pin {every 0}} {
    set c [get $name]
    set ins [inputs $c]
    set meas [measured_pins $c]
    if {$pin ni $meas} {ircap::fail char_pincap "cell '$name' has no input pin '$pin' (inputs: [join $meas {, }])"}
    set others [lsearch -all -inline -not -exact $ins $pin]
    # a bidirectional pin is an input only while its own driver is off
    set own_ts [expr {$pin ni $ins ? [dict get $c pins $pin three_state] : ""}]
    lassign [watch_list $c] clocks async watch
    set clockpins {}
    foreach ck $clocks {foreach v [support $ck] {lappend clockpins $v}}
    set asyncpins {}
    foreach ax $async {foreach v [support $ax] {lappend asyncpins $v}}
    # a clock, clear or preset pin toggles the flop whatever the data
    set isclock [expr {$pin in $clockpins || $pin in $asyncpins}]
    set states {}
    set n [llength $others]
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set st {}
        set i 0
        foreach o $others {dict set st $o [expr {($m >> ($n - 1 - $i)) & 1}]; incr i}
        if {[blocked $async $pin $st]} continue
        if {$own_ts ne ""} {
            set a $st
            foreach v [support $own_ts] {if {![dict exists $a $v]} {dict set a $v 0}}
            if {![eval_fn $own_ts $a]} continue
        }
        if {$isclock} {
            # a clock pin toggles the flop whatever the data: every state
            # counts; data held as the state says
            lassign {clock clock} hit kind
        } else {
            lassign [hits $watch $pin $st] hit kind
        }
        if {[llength $hit]} {
            lappend states [dict create state $st outputs $hit kind $kind order $m]
        } elseif {$every} {
            lappend states [dict create state $st outputs {} kind static order $m]
        }
    }
    if {![llength $states]} {
        ircap::fail char_pincap "cell '$name' pin '$pin': no state of the other inputs lets it toggle an output (check the functions)"
    }
    return [lsort -command [list apply {{a b} {
        set d [expr {[llength [dict get $b outputs]] - [llength [dict get $a outputs]]}]
        if {$d != 0} {return $d}
        return [expr {[dict get $a order] - [dict get $b order]}]
    }}] $states]
}

# What a pin may toggle in a cell: the clock functions of its flops and
# latches, their asynchronous clear and preset, and the functions to watch
# {label fn tristate_fn clock_fn} (each flop's next state, each output).
# Returns {clocks async watch}.
proc ircap::cell::watch_list {c} {
    set clocks {}
    set async {}
    set watch {}
    foreach g [dict get $c seq] {
        set a [dict get $g attrs]
        set ck [expr {[dict exists $a clocked_on] ? [dict get $a clocked_on] : ([dict exists $a enable] ? [dict get $a enable] : "")}]
        set ns [expr {[dict exists $a next_state] ? [dict get $a next_state] : ([dict exists $a data_in] ? [dict get $a data_in] : "")}]
        if {$ck ne ""} {lappend clocks $ck}
        # asynchronous clear and preset must stay inactive
        foreach a2 {clear preset} {if {[dict exists $a $a2]} {lappend async [dict get $a $a2]}}
        if {$ns ne ""} {lappend watch [list "[lindex [dict get $g names] 0].next_state" $ns "" $ck]}
    }
    dict for {o d} [dict get $c pins] {
        if {[dict get $d direction] ni {output inout}} continue
        if {![dict exists $d function]} continue
        set ts [expr {[dict exists $d three_state] ? [dict get $d three_state] : ""}]
        lappend watch [list $o [dict get $d function] $ts ""]
    }
    return [list $clocks $async $watch]
}

# Does a clear or preset (other than the pin's own) become active in
# state st, with the pin at either level?
proc ircap::cell::blocked {async pin st} {
    foreach ax $async {
        # the pin's own clear/preset is what it toggles
        if {$pin in [support $ax]} continue
        foreach pv {0 1} {
            set a $st; dict set a $pin $pv
            foreach x [support $ax] {if {![dict exists $a $x]} {dict set a $x 0}}
            if {[eval_fn $ax $a]} {return 1}
        }
    }
    return 0
}

# The watched functions that the pin toggles in state st, and the kind of
# the toggle (comb, enable, seq): {labels kind}.
proc ircap::cell::hits {watch pin st} {
    set hit {}
    set kind comb
    foreach w $watch {
        lassign $w label fn ts ck
        set vars [concat [support $fn] [support $ts] [support $ck]]
        set a0 $st; dict set a0 $pin 0
        set a1 $st; dict set a1 $pin 1
        # variables that are flop states (IQ) are held at 0
        foreach x $vars {
            if {![dict exists $a0 $x]} {dict set a0 $x 0; dict set a1 $x 0}
        }
        if {$ck ne ""} {
            # data pins of a flop: clock held inactive
            if {[eval_fn $ck $a0] || [eval_fn $ck $a1]} continue
            if {[eval_fn $fn $a0] != [eval_fn $fn $a1]} {lappend hit $label; set kind seq}
            continue
        }
        if {$ts ne ""} {
            set z0 [eval_fn $ts $a0]; set z1 [eval_fn $ts $a1]
            if {$z0 != $z1} {
                # pin is the enable: the output leaves or enters high impedance
                lappend hit $label; set kind enable
                continue
            }
            if {$z0} continue   ;# disabled: measured enabled
        }
        if {[eval_fn $fn $a0] != [eval_fn $fn $a1]} {lappend hit $label}
    }
    return [list $hit $kind]
}

# A state as text: "B=0 CIN=1" ("-" when the pin has no side inputs).
proc ircap::cell::state_text {st} {
    if {[dict size $st] == 0} {return "-"}
    return [join [lmap {k v} $st {string cat $k = $v}] " "]
}

# States that satisfy a Liberty `when` expression.
proc ircap::cell::filter_when {states when} {
    set out {}
    foreach s $states {
        set a [dict get $s state]
        foreach v [support $when] {if {![dict exists $a $v]} {dict set a $v 0}}
        if {[eval_fn $when $a]} {lappend out $s}
    }
    return $out
}

# An output's logic level with the pin at pinlev and the other inputs in
# state st (flop states taken as 0): the level a held output is tied to.
proc ircap::cell::output_level {c out pin st pinlev} {
    set d [dict get $c pins $out]
    if {![dict exists $d function]} {return 0}
    set fn [dict get $d function]
    set a $st
    dict set a $pin $pinlev
    foreach v [support $fn] {if {![dict exists $a $v]} {dict set a $v 0}}
    return [eval_fn $fn $a]
}
