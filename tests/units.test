# units.test -- units.tcl: values as users type them, SPICE numbers,
# Liberty unit strings, the capacitive_load_unit scale, engineering
# format; and errors that name the command the user typed.
source [file join [file dirname [info script]] common.tcl]

test units-1.1 {user values: SI, SPICE scale, scale with a unit name} {
    lmap s {1e-12 1p 20p 20ps 1pF 1PF 5f 5ff 2.5n 1meg 1m 100} {format %.6g [ircap::units::user_value $s]}
} {1e-12 1e-12 2e-11 2e-11 1e-12 1e-12 5e-15 5e-15 2.5e-09 1e+06 0.001 100}

test units-1.2 {user values that are not numbers} {
    lmap s {1q 1pq abc 1.2.3 {} p} {ircap::units::user_value $s}
} {{} {} {} {} {} {}}

test units-1.3 {check_positive returns SI and names the command and the option} -body {
    list [ircap::check_positive char_pincap -slew 20ps] [catch {ircap::check_positive char_pincap -load -1p} m] $m
} -result {2e-11 1 {char_pincap: -load '-1p' is not a positive number}}

test units-1.4 {a suffixed option value is refused by the command when it is not a number} -body {
    char_pincap -cells sky130_fd_sc_hd__ebufn_2 -slew 1q
} -returnCodes error -result {char_pincap: -slew '1q' is not a positive number}

test units-2.1 {SPICE numbers as netlists write them} {
    lmap s {1.5f 10 3.2k 1meg 2mil 0.5u 7e-3} {format %.6g [ircap::spice_number $s]}
} {1.5e-15 10 3200 1e+06 5.08e-05 5e-07 0.007}

test units-2.2 {a netlist value that is no number is an error of the netlist layer} -body {
    ircap::spice_number x1
} -returnCodes error -result {netlist: not a SPICE number: 'x1'}

test units-3.1 {Liberty unit strings both ways} {
    list [format %.6g [ircap::units::liberty_value 1ns s]] [ircap::units::liberty_value 1mV V] \
        [ircap::units::liberty_value 1kohm ohm] [ircap::units::liberty_value 1xs s] \
        [ircap::units::liberty_string 1e-9 s] [ircap::units::liberty_string 1e3 ohm] \
        [ircap::units::liberty_string 1e-3 A] [ircap::units::liberty_string 1.5e-9 s]
} {1e-09 0.001 1000.0 {} 1ns 1kohm 1mA {}}

test units-3.2 {capacitive_load_unit scale} {
    list [ircap::units::cap ff] [ircap::units::cap PF] [ircap::units::cap uf]
} {1e-15 1e-12 {}}

test units-4.1 {engineering format} {
    list [ircap::eng 1.5e-15 F] [ircap::eng 2e7] [ircap::eng 0 F] [ircap::eng 1234.5 Hz]
} {1.5fF 20M 0F 1.234kHz}

test units-5.1 {a SPICE number whose mantissa does not read: an ircap error naming it, not a Tcl error} -body {
    list [catch {ircap::spice_number 1.2.3p} msg] $msg [ircap::spice_number 1.5fF]
} -result {1 {netlist: not a SPICE number: '1.2.3p'} 1.5000000000000001e-15}

test units-5.2 {a user value of NaN, Inf or 1e999 is no value, not a Tcl error} -body {
    list [ircap::units::user_value NaN] [ircap::units::user_value -inf] [ircap::units::user_value 1e999] [ircap::units::user_value 20p]
} -result {{} {} {} 2e-11}

# The median and the worst |x| that the gates judge (claims::view_items,
# qa::summary, kitio::stats): unsorted inputs, in both orders, the
# expected values computed here by formula.  An even count takes the mean
# of the two middle values: {10 1 4 2} sorts to 1 2 4 10, (2 + 4) / 2 = 3
# (the lower middle alone is 2, the upper 4, the mean of all 4.25).
test units-6.1 {median, odd count: the middle of the sorted values, whatever the order} -body {
    list [ircap::median {5 1 3}] [ircap::median {3 5 1}] [ircap::median {1 3 5}] [ircap::median {5 3 1}] \
        [ircap::median {0.3 -0.7 0.1 0.9 -0.2}] [ircap::median 7]
} -result {3 3 3 3 0.1 7}

test units-6.2 {median, even count: the mean of the two middle values, unsorted, both orders} -body {
    list [ircap::median {10 1 4 2}] [ircap::median {2 4 1 10}] [ircap::median {3 1}] [ircap::median {1 3}] \
        [ircap::median {-1 -5}] [ircap::median {0.30 0.02 0.10 0.05 0.01 0.20}]
} -result [list 3.0 3.0 2.0 2.0 -3.0 [expr {(0.05 + 0.10) / 2.0}]]

test units-6.3 {median of nothing is no value, not zero} -body {
    ircap::median {}
} -result {}

test units-6.4 {maxabs: a negative of larger magnitude than the largest positive wins, in both orders; a larger positive wins over a smaller negative} -body {
    list [ircap::maxabs {-5 3}] [ircap::maxabs {3 -5}] [ircap::maxabs {5 -3}] [ircap::maxabs {-3 5}] \
        [ircap::maxabs {0.02 -0.30 0.10 0.20}] [ircap::maxabs {0.20 0.10 -0.30 0.02}]
} -result {5 5 5 5 0.3 0.3}

test units-6.5 {maxabs of nothing is no value, not zero: a figure computed from it fails} -body {
    list [ircap::maxabs {}] [catch {expr {100 * [ircap::maxabs {}]}}]
} -result {{} 1}

test errors-1.1 {an internal layer's error inside a user command starts with that command} -body {
    catch {char_timing -cells no_such_cell} msg opts
    list $msg [lrange [dict get $opts -errorcode] 0 1] [lindex [dict get $opts -errorcode] end]
} -result {{char_timing: no cell 'no_such_cell' defined (define_cell -name no_such_cell ...)} {IRCAP char_timing} cell}

test errors-1.2 {a command's own error passes its boundary as it was raised} -body {
    catch {write_liberty out.lib} msg opts
    list $msg [dict get $opts -errorcode]
} -match glob -result {{write_liberty: -from missing. usage: write_liberty *} {IRCAP write_liberty *}}

cleanupTests
