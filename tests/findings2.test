# findings2.test -- the audit's gates at their limits, on numbers (no
# simulator): each bound of lib/ircap/findings.tcl tested just inside and
# just past it (at b*(1-e) and b*(1+e), e a twentieth of the bound unless a
# line says otherwise), for the library above and below the measurement and
# for rise and fall; each cause with a case of its own and one just outside
# that must not give it; over several pins, one pin planted past a limit
# among pins inside it; qa_compare's -combine min and max, and the worst,
# median and histogram of the reports, each fed unequal values in both
# orders.  The bounds are written here as the specification (findings.tcl
# gives the reason of each), never read from the code under test: a bound
# moved in the code must fail a test here.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] faults.tcl]
set tmp [scratch findings2]
set env(IRCAP_QUIET) 1

# the specified bounds: value tolerance, rise/fall asymmetry, the measured
# split above which a swap is called, the unit factor (pf against ff), the
# residual fixture's share of the pin
set V 0.11
set A 0.14
set S 0.05
set U 1000.0
set FX 0.05
# how far inside and past a bound the pairs sit, as a share of the bound
set e 0.05
set fF 1e-15

# A pin's measurement as measured returns it: rise and fall (F), the other
# methods' values given by name, the rest not measured.
proc meas {mr mf args} {
    dict merge [dict create rise $mr fall $mf held "" ac "" plain_rise "" plain_fall "" routed "" deembedded "" \
        rin "" states 1 by_state {}] $args
}
# The verdict on one pin: {wrong {cause ...}}, the causes most likely first.
proc verdict {lr lf m} {
    set j [ircap::findings::judge $lr $lf $m]
    list [dict get $j wrong] [lmap c [dict get $j causes] {lindex $c 0}]
}
# A pair of values of mean mean and split (r-f)/mean.
proc split_pair {mean sp} {list [expr {$mean * (1 + $sp / 2.0)}] [expr {$mean * (1 - $sp / 2.0)}]}
proc pct {x} {format %.2f%% [expr {100 * $x}]}

# --- 1. the value tolerance: the library's rise or fall V*(1-e) from the
# measurement passes, V*(1+e) is a finding; above and below, rise and fall.
# The measured split (2 %) is under the swap's and the library's split
# stays within the asymmetry's, so only the value decides.

set mr [expr {10.1 * $fF}]
set mf [expr {9.9 * $fF}]
set n 0
foreach kind {rise fall} {
    foreach {side s} {above 1 below -1} {
        foreach {at x want} [list inside [expr {1 - $e}] {0 {} 1} past [expr {1 + $e}] {1 {{value (no cause found)}} 1}] {
            test findings2-1.[incr n] "value tolerance: library $kind [pct [expr {$V * $x}]] $side the measurement ($at [pct $V])" -body {
                set k [expr {1 + $s * $V * $x}]
                set lr [expr {$kind eq "rise" ? $mr * $k : $mr}]
                set lf [expr {$kind eq "fall" ? $mf * $k : $mf}]
                # the split's difference, computed here: within the asymmetry's
                set da [expr {abs(($lr - $lf) / (($lr + $lf) / 2) - ($mr - $mf) / (($mr + $mf) / 2))}]
                concat [verdict $lr $lf [meas $mr $mf]] [expr {$da < $A}]
            } -result $want
        }
    }
}

# --- 2. the asymmetry: the library's split A*(1-e) from the measured one
# passes, A*(1+e) is a "rise/fall mismatch"; the library's split above and
# below the measured; the values stay within the value tolerance.

set n 0
foreach {side s} {above 1 below -1} {
    foreach {at x want} [list inside [expr {1 - $e}] {0 {} 1} past [expr {1 + $e}] {1 {{rise/fall mismatch}} 1}] {
        test findings2-2.[incr n] "asymmetry: library split [pct [expr {$A * $x}]] $side the measured 2 % ($at [pct $A])" -body {
            lassign [split_pair [expr {($mr + $mf) / 2}] [expr {($mr - $mf) / (($mr + $mf) / 2) + $s * $A * $x}]] lr lf
            set vals [expr {abs($lr / $mr - 1) < $V && abs($lf / $mf - 1) < $V}]
            concat [verdict $lr $lf [meas $mr $mf]] $vals
        } -result $want
    }
}
# the mismatch needs the values within tolerance: a split 20 % off the
# measured one with the rise V*(1-e) off is a mismatch, V*(1+e) off is not
foreach {at x want} [list inside [expr {1 - $e}] {1 {{rise/fall mismatch}}} past [expr {1 + $e}] {1 {{value (no cause found)}}}] {
    test findings2-2.[incr n] "rise/fall mismatch: library split 20 % off, rise $at the value tolerance ([pct [expr {$V * $x}]])" -body {
        set lr [expr {$mr * (1 + $V * $x)}]
        set sp [expr {($mr - $mf) / (($mr + $mf) / 2) + 0.2}]
        set lf [expr {$lr * (2 - $sp) / (2 + $sp)}]
        verdict $lr $lf [meas $mr $mf]
    } -result $want
}

# --- 3. the swap: called only where the measured split exceeds S; with the
# library's pair exactly the measurement exchanged, a split S*(1+e) is a
# swap and S*(1-e) is no finding at all (the exchanged pair is within the
# value and asymmetry tolerances); rise above fall and below it.  The same
# pairs with the library's fall (the measured rise) moved 20 % away from
# the measured fall are wrong either way, still nearer exchanged than as
# written, and the swap is named only past S.  (A pair exchanged and then
# scaled past both measured values is no nearer exchanged than as written:
# the sums of distances are equal, so no swap is called there.)

set n 0
set M [expr {10 * $fF}]
foreach {side s} {"rise above fall" 1 "fall above rise" -1} {
    foreach {at x want want20} [list inside [expr {1 - $e}] {0 {}} {1 {{value (no cause found)}}} \
            past [expr {1 + $e}] {1 {{rise/fall swap}}} {1 {{rise/fall swap} {value (no cause found)}}}] {
        test findings2-3.[incr n] "swap: measured split [pct [expr {$S * $x}]], $side, library exchanged ($at [pct $S])" -body {
            lassign [split_pair $M [expr {$s * $S * $x}]] mr2 mf2
            verdict $mf2 $mr2 [meas $mr2 $mf2]
        } -result $want
        test findings2-3.[incr n] "swap: measured split [pct [expr {$S * $x}]], $side, library exchanged, its fall 20 % further out ($at [pct $S])" -body {
            lassign [split_pair $M [expr {$s * $S * $x}]] mr2 mf2
            set lr $mf2
            set lf [expr {$mr2 * (1 + 0.2 * $s)}]
            # nearer exchanged than as written, computed here
            set nearer [expr {abs($lr - $mf2) + abs($lf - $mr2) < abs($lr - $mr2) + abs($lf - $mf2)}]
            concat [verdict $lr $lf [meas $mr2 $mf2]] $nearer
        } -result [concat $want20 1]
    }
}
test findings2-3.[incr n] {swap: a split past S with the library nearer as written (its rise 20 % above) is no swap} -body {
    lassign [split_pair $M [expr {$S * (1 + $e)}]] mr2 mf2
    verdict [expr {1.2 * $mr2}] $mf2 [meas $mr2 $mf2]
} -result {1 {{value (no cause found)}}}

# --- 4. the unit error: named when library/measured lies nearer a power of
# U than 1 in log terms, so its bands' edges are U^(k-1/2): the inner edges
# U^(+-1/2) (x31.6, /31.6) tested a fiftieth inside and past (a unit moved
# 10 % moves them 5 %), the outer ones U^(+-3/2) a twentieth.  The values:
# {power, causes, the factor the evidence names}.

set n 0
foreach {what r want} [list \
        "x U^0.5 x0.98" [expr {sqrt($U) * 0.98}] {0 {{device change}} -} \
        "x U^0.5 x1.02" [expr {sqrt($U) * 1.02}] {1 {{unit error} {device change}} 1000} \
        "x U" $U {1 {{unit error}} 1000} \
        "x U^1.5 x0.95" [expr {pow($U, 1.5) * 0.95}] {1 {{unit error} {device change}} 1000} \
        "x U^1.5 x1.05" [expr {pow($U, 1.5) * 1.05}] {2 {{unit error} {device change}} 1e+06} \
        "x U^-0.5 x1.02" [expr {1.02 / sqrt($U)}] {0 {{device change}} -} \
        "x U^-0.5 x0.98" [expr {0.98 / sqrt($U)}] {-1 {{unit error} {device change}} 0.001} \
        "/ U" [expr {1 / $U}] {-1 {{unit error}} 0.001} \
        "x U^-1.5 x1.05" [expr {1.05 / pow($U, 1.5)}] {-1 {{unit error} {device change}} 0.001} \
        "x U^-1.5 x0.95" [expr {0.95 / pow($U, 1.5)}] {-2 {{unit error} {device change}} 1e-06}] {
    test findings2-4.[incr n] "unit error: library = measured $what" -body {
        set lr [expr {$mr * $r}]
        set lf [expr {$mf * $r}]
        set j [ircap::findings::judge $lr $lf [meas $mr $mf]]
        # (an if, not expr's ?:, which would read "1e+06" as a number)
        if {![regexp {nearer (\S+) than 1} [dict get $j evidence] -> fac]} {set fac -}
        list [ircap::findings::unit_power $lr $lf $mr $mf] [lmap c [dict get $j causes] {lindex $c 0}] $fac
    } -result $want
}

# --- 5. the residual fixture: a short-only value more than FX of the pin
# above the cell alone is a finding (deembed.tcl residual judges it, the
# findings report prints findings.tcl's fixture tolerance: one number)

test findings2-5.1 {fixture: the tolerance the findings report prints is the one de-embedding judges with} -body {
    expr {[ircap::findings::tol fixture] == $ircap::deembed::residual_share}
} -result 1
set n 1
foreach {at x want} [list inside [expr {1 - $e}] ok past [expr {1 + $e}] {residual fixture}] {
    test findings2-5.[incr n] "fixture: short-only [pct [expr {$FX * $x}]] above the cell alone ($at [pct $FX])" -body {
        set cell [expr {10 * $fF}]
        set so [expr {$cell * (1 + $FX * $x)}]
        set rows [list [dict create netlist extracted status ok cgg $cell] \
            [dict create netlist short_only status ok cgg $so rise_capacitance $so fall_capacitance $so]]
        set r [lindex [ircap::deembed::residual $rows [dict create extracted [list 1 $cell] short_only [list 1 $so]]] 1]
        list [dict get $r status] [dict exists $r rise_capacitance]
    } -result [list $want [expr {$at eq "inside"}]]
}

# --- 6. each cause by a case of its own, and one just outside it.  The
# pin: measured rise 11 fF fall 9 fF (a 20 % split, so no swap and no
# device change: the two ratios differ by 22 %), the library 13 fF both,
# wrong by 18-44 % with nothing else measured: "value (no cause found)".
# A cause's other measurement sits V*(1-e) of the measured mean from the
# library (it matches) or V*(1+e) (it does not), above and below.

set cr [expr {11 * $fF}]
set cf [expr {9 * $fF}]
set cm [expr {10 * $fF}]
set cl [expr {13 * $fF}]
test findings2-6.1 {value (no cause found): the library 18-44 % off, nothing else measured} -body {
    verdict $cl $cl [meas $cr $cf]
} -result {1 {{value (no cause found)}}}
set n 1
foreach {cause key} {{Miller effect} held {residual fixture} routed {layout wiring left out} plain} {
    foreach {side s} {above 1 below -1} {
        foreach {at x} [list inside [expr {1 - $e}] past [expr {1 + $e}]] {
            test findings2-6.[incr n] "$cause: the $key value [pct [expr {$V * $x}]] of the measured mean $side the library's ($at [pct $V])" -body {
                set alt [expr {$cl + $s * $V * $x * $cm}]
                set m [switch -- $key {
                    held {meas $cr $cf held $alt}
                    routed {meas $cr $cf routed $alt deembedded $cm}
                    plain {meas $cr $cf plain_rise [expr {1.1 * $alt}] plain_fall [expr {0.9 * $alt}]}
                }]
                verdict $cl $cl $m
            } -result [list 1 [list [expr {$at eq "inside" ? $cause : "value (no cause found)"}]]]
        }
    }
}
# one state: the library holds one of two states' values, V*(1-e) from it
# on rise (it matches) or V*(1+e) (it does not), the state above and below
foreach {side s} {above 1 below -1} {
    foreach {at x} [list inside [expr {1 - $e}] past [expr {1 + $e}]] {
        test findings2-6.[incr n] "one state: the library's rise [pct [expr {$V * $x}]] $side a state's ($at [pct $V])" -body {
            set s0 [list [expr {$cl / (1 - $s * $V * $x)}] $cl]
            set s1 [list [expr {2 * $cr - [lindex $s0 0]}] [expr {2 * $cf - [lindex $s0 1]}]]
            verdict $cl $cl [meas $cr $cf states 2 by_state [list a=0 $s0 a=1 $s1]]
        } -result [list 1 [list [expr {$at eq "inside" ? "one state" : "value (no cause found)"}]]]
    }
}
# device change: every measurement moved together, the library 1.3x (or
# 1/1.3) the rise and its fall V*(1-e) further (the ratios agree within the
# value tolerance) or V*(1+e) (they do not)
foreach {side g} [list above 1.3 below [expr {1 / 1.3}]] {
    foreach {at x} [list inside [expr {1 - $e}] past [expr {1 + $e}]] {
        test findings2-6.[incr n] "device change: library $side the measurement, the two ratios [pct [expr {$V * $x}]] apart ($at [pct $V])" -body {
            verdict [expr {$cr * $g}] [expr {$cf * $g * (1 + $V * $x)}] [meas $cr $cf]
        } -result [list 1 [list [expr {$at eq "inside" ? "device change" : "value (no cause found)"}]]]
    }
}

# --- 7. over several pins (the audit of a Liberty, its findings report):
# five input pins, every one within a limit but one planted just past it;
# the verdict names that pin and no other.  Each term of the verdict (the
# rise value, the fall value, the split, the swap) on each side, the
# planted pin a different one each time.

set pins {A B C D E}
set cell f2_cell
# the measured pins: unequal sizes, a 2 % split (a swap's configurations
# set their own split)
proc pin_meas {i sp} {split_pair [expr {(8 + 2 * $i) * $::fF}] $sp}
# The library pair of pin i for a term and side at x (a share of the
# bound), with the measured pair it is judged against: {lr lf mr mf}.
proc pin_pair {term s x i} {
    global V A S
    if {$term eq "swap"} {
        lassign [pin_meas $i [expr {$s * $S * $x}]] mr mf
        return [list $mf $mr $mr $mf]
    }
    lassign [pin_meas $i 0.02] mr mf
    switch -- $term {
        rise {return [list [expr {$mr * (1 + $s * $V * $x)}] $mf $mr $mf]}
        fall {return [list $mr [expr {$mf * (1 + $s * $V * $x)}] $mr $mf]}
        split {return [list {*}[split_pair [expr {($mr + $mf) / 2}] [expr {0.02 + $s * $A * $x}]] $mr $mf]}
    }
}
# A Liberty of the cell with each pin's pair (pf), as a planted fault, and
# the rows of the measurement.  Returns {file rows}.
proc several {name term s planted} {
    global pins cell e tmp
    set lib [file join $tmp $name.lib]
    set t "library ($name) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
    append t "  current_unit : \"1mA\";\n  capacitive_load_unit (1, pf);\n  nom_voltage : 1.8;\n"
    append t "  cell ($cell) {\n"
    set rows {}
    foreach p $pins {
        set i [lsearch $pins $p]
        set x [expr {$p eq $planted ? 1 + $e : 1 - $e}]
        lassign [pin_pair $term $s $x $i] lr lf mr mf
        append t [format "    pin (%s) {\n      direction : input;\n      capacitance : %.9g;\n      rise_capacitance : %.9g;\n      fall_capacitance : %.9g;\n    }\n" \
            $p [expr {($lr + $lf) / 2e-12}] [expr {$lr / 1e-12}] [expr {$lf / 1e-12}]]
        lappend rows [dict create cell $cell pin $p kit sky130A corner tt netlist extracted method tran state "" rank 0 \
            output_mode switching status ok message "" liberty [file normalize $lib] rise_capacitance $mr fall_capacitance $mf]
    }
    append t "    pin (Y) {\n      direction : output;\n      function : \"A&B&C&D&E\";\n    }\n  }\n}\n"
    write_fault $lib tests/findings2.test "$cell/$planted's $term written [expr {1 + $e}] x its bound [expr {$s > 0 ? "above" : "below"}] ircap's measurement, every other pin [expr {1 - $e}] x it" $t
    return [list $lib $rows]
}
set n 0
foreach {term cause} {rise {value (no cause found)} fall {value (no cause found)} split {rise/fall mismatch} swap {rise/fall swap}} {
    foreach {side s} {above 1 below -1} {
        set planted [lindex $pins [expr {$n % [llength $pins]}]]
        test findings2-7.[incr n] "several pins: $cell/$planted's $term just past its bound $side the measurement, the others just inside: only $planted is named" -body {
            lassign [several f2_$term$side $term $s $planted] lib rows
            set res [qa_compare -liberty $lib -rows $rows -corner tt -netlist extracted -cells $cell]
            set txt [ircap::findings::report_text $lib $res]
            # the report's line of each pin: its verdict, the last column
            set lines [lmap p $pins {
                if {![regexp -line "^$cell +$p +tt .*\\| (\[^|\]+)\$" $txt -> v]} {set v "no line"}
                list $p [string trim $v]
            }]
            regexp -line {^summary: .*$} $txt sum
            list [llength $res] [lmap f $res {expr {[dict get $f wrong] ? [dict get $f pin] : [continue]}}] \
                [dict get [lindex $res [lsearch $pins $planted]] cause] $lines $sum
        } -result [list 5 $planted $cause [lmap p $pins {list $p [expr {$p eq $planted ? $cause : "ok"}]}] \
            "summary: 5 pins, 1 findings; $cause 1; not measured or not audited (failed) 0"]
    }
}

# --- 8. qa_compare's -combine: min and max over a pin's states, two rows
# of unequal values (rise and fall ordered differently) in both orders, a
# failed row with values beyond both never taken

proc state_rows {order} {
    set r [dict create s0 [dict create state s0 rank 1 status ok rise_capacitance 1e-15 fall_capacitance 4e-15] \
        s1 [dict create state s1 rank 0 status ok rise_capacitance 3e-15 fall_capacitance 2e-15] \
        bad [dict create state s2 rank 2 status error rise_capacitance 0.5e-15 fall_capacitance 9e-15]]
    lmap k $order {dict get $r $k}
}
set n 0
foreach order {{s0 bad s1} {s1 bad s0}} {
    foreach {how want} {min {1e-15 2e-15 {min of 2 states}} max {3e-15 4e-15 {max of 2 states}} \
            mean {2e-15 3e-15 {mean of 2 states}} chosen {3e-15 2e-15 s1}} {
        test findings2-8.[incr n] "combine $how over states in the order $order" -body {
            lassign [ircap::qa::combine [state_rows $order] $how] r f what
            list [format %.4g $r] [format %.4g $f] $what
        } -result $want
    }
}
# through qa_compare -reference: the reference pin 2 fF rise, 3 fF fall
set rlib [file join $tmp combine_ref.lib]
ircap::write_atomic $rlib "library (combine_ref) {\n  capacitive_load_unit (1, pf);\n  cell (f2_ref) {\n    pin (A) {\n      direction : input;\n      capacitance : 0.0025;\n      rise_capacitance : 0.002;\n      fall_capacitance : 0.003;\n    }\n  }\n}\n"
foreach order {{s0 bad s1} {s1 bad s0}} {
    foreach {how want} {min {1 {1e-15 2e-15 -0.5 -0.333}} max {1 {3e-15 4e-15 0.5 0.333}}} {
        test findings2-8.[incr n] "qa_compare -reference -combine $how, states in the order $order: value and error against the reference" -body {
            set rows [lmap r [state_rows $order] {
                dict merge $r [dict create cell f2_ref pin A kit sky130A corner tt netlist plain method tran output_mode switching \
                    slew 1e-10 load 1e-15 message ""]
            }]
            set cmp [qa_compare -reference $rlib -rows $rows -combine $how]
            set d [lindex $cmp 0]
            list [llength $cmp] [list [dict get $d rise] [dict get $d fall] \
                [format %.3g [dict get $d err_rise]] [format %.3g [dict get $d err_fall]]]
        } -result $want
    }
}

# --- 9. the reports' median, worst and histogram: unequal errors in both
# orders

# qa_compare's summary: median and worst |error| over rise and fall, a
# failed pin counted apart
set n 0
foreach order {{p q bad} {bad q p}} {
    test findings2-9.[incr n] "qa summary: worst and median |error| over two pins and a failed one, in the order $order" -body {
        set d [dict create p [dict create corner tt netlist plain method tran status ok err_rise -0.3 err_fall 0.05] \
            q [dict create corner tt netlist plain method tran status ok err_rise 0.16 err_fall -0.6] \
            bad [dict create corner tt netlist plain method tran status error]]
        set s [lindex [ircap::qa::summary [lmap k $order {dict get $d $k}]] 0]
        list [dict get $s n] [dict get $s failed] [format %.3g [dict get $s worst]] [format %.3g [dict get $s median]]
    } -result {4 1 0.6 0.23}
}
# The findings report's median |err| and histogram over two pins whose
# errors are -30 % and +5 % (P), +16 % and -60 % (Q), in both orders.
proc report_pin {name lr lf} {
    set m [meas 10e-15 10e-15]
    dict merge [dict create cell f2_cell pin $name corner tt lib_rise $lr lib_fall $lf agree ""] $m \
        [ircap::findings::judge $lr $lf $m]
}
# the histogram's lines: {label count bar-length}
proc hist_lines {txt} {
    lmap {- l c b} [regexp -all -inline -line {^  (.{15}) +(\d+) (#*)$} $txt] {list [string map {" " ""} $l] $c [string length $b]}
}
set hwant {{<-50% 1 1} {-50%..-20% 1 1} {-20%..-11% 0 0} {-11%..+11% 1 1} {+11%..+20% 1 1} {+20%..+50% 0 0} {+50%..+100% 0 0} {>=+100% 0 0}}
foreach order {{P Q} {Q P}} {
    test findings2-9.[incr n] "findings report: median |err| and the histogram, pins in the order $order" -body {
        set p [dict create P [report_pin P 7e-15 10.5e-15] Q [report_pin Q 11.6e-15 4e-15]]
        set txt [ircap::findings::report_text f2.lib [lmap k $order {dict get $p $k}]]
        regexp -line {^median \|err\| (\S+)$} $txt -> med
        list $med [hist_lines $txt]
    } -result [list 23.0% $hwant]
}
# the histogram on its own: a value at an edge falls in the bin it opens
test findings2-9.[incr n] {histogram: each error in its bin, the edges' own values in the bin they open, in both orders} -body {
    set errs {-0.6 -0.5 -0.2 0.2 0.5 1.0 3.0}
    set edges [list -1e9 -0.5 -0.2 -$V $V 0.2 0.5 1.0 1e9]
    list [lmap l [hist_lines [ircap::findings::histogram $errs $edges]] {lrange $l 1 2}] \
        [lmap l [hist_lines [ircap::findings::histogram [lreverse $errs] $edges]] {lrange $l 1 2}]
} -result [lrepeat 2 {{1 1} {1 1} {1 1} {0 0} {0 0} {1 1} {1 1} {2 2}}]
# the timing part of the findings report: the histogram's worst is the
# error of largest magnitude, whatever its sign and place
foreach {errs want} {{-0.3 0.05 0.2} {-30.0 %} {0.2 0.05 -0.3} {-30.0 %} {0.4 -0.3} {+40.0 %} {-0.3 0.4} {+40.0 %}} {
    test findings2-9.[incr n] "findings report, timing: the histogram's worst over the errors $errs" -body {
        set f [dict create cell f2_cell pin A out Y type combinational status ok sense_wrong 0 lib_sense positive_unate \
            meas_sense positive_unate tables [dict create cell_rise [dict create status ok errs $errs causes {} \
            worst 0.0 median 0.0 wrong 0]]]
        set txt [ircap::arcreport::text [list $f]]
        if {![regexp -line {^histogram of cell_rise, .*\((\d+) points; median \|err\| \S+ %, worst ([^)]*)\):$} $txt -> np w]} {
            error "no histogram line in:\n$txt"
        }
        list $np $w
    } -result [list [llength $errs] $want]
}

cleanupTests
