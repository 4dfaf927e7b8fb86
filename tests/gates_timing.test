# gates_timing.test -- the timing gates on numbers, no tool run: the
# off-grid check (lib/ircap/offgrid.tcl judge and offgrid_verdict, 5 %,
# with and without the delay floor; leave_out), the path check against
# ngspice and the playback check (lib/ircap/path.tcl, 10 %), the CCS path
# check (lib/ircap/ccs_path.tcl, delay 5 %, transition 10 %, playback
# 10 %) and the path check with the receiver models
# (lib/ircap/receiver_path.tcl, 3 % and not worse than NLDM).  "Just
# inside" and "just past" are 5 % of each bound's own size: 4.75 % and
# 5.25 %, 9.5 % and 10.5 %, 2.85 % and 3.15 %; each value is a reference
# times (1 + error), the error computed here.  The same gates on the
# runs: tests/timing.test (2.4, 2.6, 2.8) and tests/ccs.test (2.3).
source [file join [file dirname [info script]] common.tcl]

# just inside and just past a bound b, above and below the reference
proc pair {b} {list [expr {0.95 * $b}] [expr {1.05 * $b}] [expr {-0.95 * $b}] [expr {-1.05 * $b}]}

# --- the off-grid check: one row

# A judged row: table tb, direct 2 ps, the table off by err; input
# transition 1 ns, slope dd/ds.
proc og {tb err {slope 0.0} {extra {}}} {
    set d 2e-12
    ircap::timing::judge [dict merge [dict create cell c corner tt out Z pin A type combinational sense positive_unate \
        table $tb slew 1e-9 load 1e-12 slope $slope direct $d table_value [expr {$d * (1 + $err)}]] $extra]
}
set ::tables {cell_rise cell_fall rise_transition fall_transition}

test gates_timing-1.1 {off-grid bound, no floor: 4.75 % passes and 5.25 % fails, table above and below, each table kind} -body {
    set out {}
    foreach tb $::tables {
        lappend out $tb [lmap err [pair 0.05] {
            set j [og $tb $err]
            list [format %.4f [dict get $j judged]] [dict get $j ok] [format %g [dict get $j floor]]
        }]
    }
    set out
} -result {cell_rise {{0.0475 1 0} {0.0525 0 0} {-0.0475 1 0} {-0.0525 0 0}} cell_fall {{0.0475 1 0} {0.0525 0 0} {-0.0475 1 0} {-0.0525 0 0}} rise_transition {{0.0475 1 0} {0.0525 0 0} {-0.0475 1 0} {-0.0525 0 0}} fall_transition {{0.0475 1 0} {0.0525 0 0} {-0.0475 1 0} {-0.0525 0 0}}}

# The floor of a delay: s |dd/ds| x delay_floor (0.05, lib/ircap/findings.tcl)
# / bound (0.05); here 1 ns x 0.02 = 20 ps, ten times the 2 ps direct.
test gates_timing-1.2 {off-grid bound with the delay floor: the floor passes nothing (5.25 % fails, 4.75 % passes, above and below, rise and fall); floored is the error against the floor; a transition has no floor} -body {
    set want [expr {0.05 / 0.05 * 1e-9 * 0.02}]
    set out {}
    foreach tb $::tables {
        foreach slope {0.02 -0.02} {
            lappend out $tb [lmap err [pair 0.05] {
                set j [og $tb $err $slope]
                set f [dict get $j floor]
                set base [expr {$f > 0 ? $f : 2e-12}]
                list [dict get $j ok] [expr {[string match cell_* $tb] ? abs($f / $want - 1) < 1e-9 : $f == 0}] \
                    [expr {abs([dict get $j floored] - $err * 2e-12 / $base) < 1e-9 * abs($err)}]
            }]
        }
    }
    set out
} -result {cell_rise {{1 1 1} {0 1 1} {1 1 1} {0 1 1}} cell_rise {{1 1 1} {0 1 1} {1 1 1} {0 1 1}} cell_fall {{1 1 1} {0 1 1} {1 1 1} {0 1 1}} cell_fall {{1 1 1} {0 1 1} {1 1 1} {0 1 1}} rise_transition {{1 1 1} {0 1 1} {1 1 1} {0 1 1}} rise_transition {{1 1 1} {0 1 1} {1 1 1} {0 1 1}} fall_transition {{1 1 1} {0 1 1} {1 1 1} {0 1 1}} fall_transition {{1 1 1} {0 1 1} {1 1 1} {0 1 1}}}

test gates_timing-1.3 {the floor's limit: a floor 0.95 of |direct| leaves floored the error itself, 1.05 of it makes floored the difference over the floor; rise and fall, slope either sign} -body {
    set out {}
    foreach tb {cell_rise cell_fall} {
        foreach k {0.95 1.05} {
            foreach sgn {1 -1} {
                # s |slope| = k |direct| (delay_floor / bound = 1)
                set j [og $tb 0.03 [expr {$sgn * $k * 2e-12 / 1e-9}]]
                lappend out [format "%s %g %.5f %.5f" $tb $k [dict get $j judged] [dict get $j floored]]
            }
        }
    }
    set out
} -result {{cell_rise 0.95 0.03000 0.03000} {cell_rise 0.95 0.03000 0.03000} {cell_rise 1.05 0.03000 0.02857} {cell_rise 1.05 0.03000 0.02857} {cell_fall 0.95 0.03000 0.03000} {cell_fall 0.95 0.03000 0.03000} {cell_fall 1.05 0.03000 0.02857} {cell_fall 1.05 0.03000 0.02857}}

test gates_timing-1.4 {off-grid judge: an empty or garbled direct or table value, or a delay's garbled transition or slope, is an error naming it} -body {
    set out {}
    foreach {k v} {direct "" direct abc direct NaN direct Inf table_value "" table_value nan slew x slope -Inf} {
        foreach tb {cell_fall fall_transition} {
            if {$k in {slew slope} && $tb eq "fall_transition"} continue
            set rc [catch {og $tb 0.01 0.0 [dict create $k $v]} msg]
            lappend out $rc [regexp "^char_timing: off-grid check: $tb at \[^:\]*: $k '$v' is not a finite number$" $msg]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# --- the off-grid check over tables: offgrid_verdict and leave_out

# The rows of two arcs' four tables each, every one err0 off (alternating
# sign) but the planted {type table} at err.
proc og_rows {err0 {plant {}} {err 0}} {
    set rows {}
    set k 0
    foreach type {combinational three_state_enable} {
        foreach tb $::tables {
            foreach load {1e-12 2e-12} {
                set e [expr {[list $type $tb] eq $plant && $load == 2e-12 ? $err : ([incr k] % 2 ? $err0 : -$err0)}]
                lappend rows [og $tb $e 0.0 [dict create type $type load $load]]
            }
        }
    }
    return $rows
}

test gates_timing-2.1 {offgrid_verdict and leave_out: every table 4.75 % off passes, nothing left out} -body {
    set v [ircap::timing::offgrid_verdict [og_rows 0.0475] {}]
    list [dict get $v ok] [dict get $v tables] [dict get $v failed] [ircap::timing::leave_out [og_rows 0.0475]]
} -result {1 8 {} {}}

test gates_timing-2.2 {offgrid_verdict and leave_out: one table of eight planted 5.25 % off (above, below; each kind) is the one named; leave_out takes it and its edge's other table, by it} -body {
    set out {}
    foreach tb $::tables {
        foreach err {0.0525 -0.0525} {
            set rows [og_rows 0.0475 [list three_state_enable $tb] $err]
            set v [ircap::timing::offgrid_verdict $rows {}]
            set left [lmap l [ircap::timing::leave_out $rows] {list [dict get $l type] [dict get $l table] [dict get $l by]}]
            lappend out [list [dict get $v ok] [lmap f [dict get $v failed] {lrange [lindex $f 0] 4 8}] $left]
        }
    }
    join $out \n
} -result {0 {{three_state_enable positive_unate cell_rise 1e-9 2e-12}} {{three_state_enable cell_rise cell_rise} {three_state_enable rise_transition cell_rise}}
0 {{three_state_enable positive_unate cell_rise 1e-9 2e-12}} {{three_state_enable cell_rise cell_rise} {three_state_enable rise_transition cell_rise}}
0 {{three_state_enable positive_unate cell_fall 1e-9 2e-12}} {{three_state_enable cell_fall cell_fall} {three_state_enable fall_transition cell_fall}}
0 {{three_state_enable positive_unate cell_fall 1e-9 2e-12}} {{three_state_enable cell_fall cell_fall} {three_state_enable fall_transition cell_fall}}
0 {{three_state_enable positive_unate rise_transition 1e-9 2e-12}} {{three_state_enable cell_rise rise_transition} {three_state_enable rise_transition rise_transition}}
0 {{three_state_enable positive_unate rise_transition 1e-9 2e-12}} {{three_state_enable cell_rise rise_transition} {three_state_enable rise_transition rise_transition}}
0 {{three_state_enable positive_unate fall_transition 1e-9 2e-12}} {{three_state_enable cell_fall fall_transition} {three_state_enable fall_transition fall_transition}}
0 {{three_state_enable positive_unate fall_transition 1e-9 2e-12}} {{three_state_enable cell_fall fall_transition} {three_state_enable fall_transition fall_transition}}}

test gates_timing-2.3 {off-grid worst: a delay 1 % and -3 % off, a transition 2 % and -4 %, in either order: the verdict's worst of each kind and table_worst are the larger |error|} -body {
    set out {}
    foreach order {{0.01 -0.03} {-0.03 0.01}} torder {{0.02 -0.04} {-0.04 0.02}} {
        set rows {}
        foreach e $order {lappend rows [og cell_rise $e]}
        foreach e $torder {lappend rows [og rise_transition $e]}
        set v [ircap::timing::offgrid_verdict $rows {}]
        lappend out [format %.4f [dict get $v worst delay judged]] [format %.4f [dict get $v worst transition judged]] \
            [lmap {k r} [ircap::timing::table_worst $rows] {format "%s %.4f" [lindex $k end] [dict get $r judged]}]
    }
    set out
} -result {-0.0300 -0.0400 {{cell_rise -0.0300} {rise_transition -0.0400}} -0.0300 -0.0400 {{cell_rise -0.0300} {rise_transition -0.0400}}}

test gates_timing-2.4 {offgrid_verdict: no row, a row not judged (judged a word, NaN, empty; no ok), or a point that failed to run fails, naming it} -body {
    set good [dict merge [og cell_rise 0.01] {judged 0.01}]
    set out [list [dict get [ircap::timing::offgrid_verdict {} {}] failed]]
    foreach bad [list [dict merge $good {judged abc}] [dict merge $good {judged NaN}] [dict merge $good {judged {}}] [dict remove $good ok]] {
        set v [ircap::timing::offgrid_verdict [list $good $bad] {}]
        lappend out [dict get $v ok] [lmap f [dict get $v failed] {lindex $f 1}]
    }
    set v [ircap::timing::offgrid_verdict [list $good] [list [dict create message "did not switch"]]]
    lappend out [dict get $v ok] [dict get $v failed]
} -result {{{{} {nothing judged}}} 0 {{not judged ('abc')}} 0 {{not judged ('NaN')}} 0 {{not judged ('')}} 0 {{not judged ('0.01')}} 0 {{{} {a point failed to run: did not switch}}}}

# --- the path check against ngspice (10 %) and the playback check

set ::drivers {tbuf_2 tbuf_4 tbuf_8}
# OpenSTA's and ngspice's pad arrival of every driver and edge, the
# OpenSTA figure err off, the planted {driver edge} at perr.
proc path_figs {err {plant {}} {perr 0}} {
    set sta {}; set ref {}
    set k 0
    foreach tb $::drivers {
        foreach e {rise fall} {
            set x [expr {(2 + [incr k]) * 1e-9}]
            set r [expr {[list $tb $e] eq $plant ? $perr : ($k % 2 ? $err : -$err)}]
            dict set ref $tb $e z delay $x
            dict set sta $tb spef $e out [expr {$x * (1 + $r)}]
        }
    }
    list $sta $ref
}

test gates_timing-3.1 {path check: every driver and edge 9.5 % off (above, below) passes; one of six planted 10.5 % off (above, below) is the one named} -body {
    set out {}
    lassign [path_figs 0.095] sta ref
    set c [ircap::timing::path_check $sta $ref $::drivers]
    lappend out [dict get $c ok] [llength [dict get $c errors]]
    foreach tb $::drivers {
        foreach e {rise fall} {
            foreach perr {0.105 -0.105} {
                lassign [path_figs 0.095 [list $tb $e] $perr] sta ref
                set c [ircap::timing::path_check $sta $ref $::drivers]
                lappend out [list [dict get $c ok] [dict get $c failed]]
            }
        }
    }
    join $out \n
} -result {1
6
0 {{{tbuf_2 rise} {+10.50 % beyond 10 %}}}
0 {{{tbuf_2 rise} {-10.50 % beyond 10 %}}}
0 {{{tbuf_2 fall} {+10.50 % beyond 10 %}}}
0 {{{tbuf_2 fall} {-10.50 % beyond 10 %}}}
0 {{{tbuf_4 rise} {+10.50 % beyond 10 %}}}
0 {{{tbuf_4 rise} {-10.50 % beyond 10 %}}}
0 {{{tbuf_4 fall} {+10.50 % beyond 10 %}}}
0 {{{tbuf_4 fall} {-10.50 % beyond 10 %}}}
0 {{{tbuf_8 rise} {+10.50 % beyond 10 %}}}
0 {{{tbuf_8 rise} {-10.50 % beyond 10 %}}}
0 {{{tbuf_8 fall} {+10.50 % beyond 10 %}}}
0 {{{tbuf_8 fall} {-10.50 % beyond 10 %}}}}

test gates_timing-3.2 {bound_check's worst: +2 % and -5 % in either order is the -5 % item} -body {
    lmap items {{{a 1.02 1} {b 0.95 1}} {{b 0.95 1} {a 1.02 1}}} {
        lassign [dict get [ircap::timing::bound_check 0.10 $items] worst] k e
        format "%s %.4f" $k $e
    }
} -result {{b -0.0500} {b -0.0500}}

test gates_timing-3.3 {path check: no driver, a driver or edge missing, a word, NaN, Inf, a zero or negative reference fails, naming the item} -body {
    lassign [path_figs 0.01] sta ref
    set out [list [dict get [ircap::timing::path_check $sta $ref {}] failed]]
    foreach {which keys v} {sta {tbuf_4} {} sta {tbuf_4 spef fall} {} sta {tbuf_4 spef fall out} abc
            sta {tbuf_4 spef fall out} NaN sta {tbuf_4 spef fall out} Inf ref {tbuf_4 fall z delay} 0.0
            ref {tbuf_4 fall z delay} -2e-9 ref {tbuf_4 fall z delay} {}} {
        lassign [path_figs 0.01] sta ref
        if {$v eq "" && [llength $keys] < 5} {dict unset $which {*}$keys} else {dict set $which {*}$keys $v}
        set c [ircap::timing::path_check $sta $ref $::drivers]
        lappend out [dict get $c ok] [lmap f [dict get $c failed] {list [lindex $f 0] [lrange [lindex $f 1] 0 1]}]
    }
    join $out \n
} -result {{{} {nothing judged}}
0
{{tbuf_4 rise} {not measured}} {{tbuf_4 fall} {not measured}}
0
{{tbuf_4 fall} {not measured}}
0
{{tbuf_4 fall} {not measured}}
0
{{tbuf_4 fall} {not measured}}
0
{{tbuf_4 fall} {not measured}}
0
{{tbuf_4 fall} {not measured}}
0
{{tbuf_4 fall} {not measured}}
0
{{tbuf_4 fall} {not measured}}}

# playback's numbers: the input model's and each driver's Thevenin, every
# figure err off (alternating sign), the planted key at perr
proc pb_figs {err {plant {}} {perr 0}} {
    set pb {}
    set k 0
    foreach e {rise fall} {
        foreach q {delay trans} {
            set r [expr {[list pin $e $q] eq $plant ? $perr : ([incr k] % 2 ? $err : -$err)}]
            dict set pb pin $e ref_$q 1e-9
            dict set pb pin $e $q [expr {1e-9 * (1 + $r)}]
        }
    }
    foreach tb $::drivers {
        foreach e {rise fall} {
            foreach q {delay trans} {
                set r [expr {[list $tb $e $q] eq $plant ? $perr : ([incr k] % 2 ? $err : -$err)}]
                dict set pb thevenin $tb $e ref_$q 2e-9
                dict set pb thevenin $tb $e $q [expr {2e-9 * (1 + $r)}]
            }
        }
    }
    return $pb
}

test gates_timing-4.1 {playback check: every figure 9.5 % off passes; one planted 10.5 % off (above, below; input model or Thevenin; rise, fall; delay, transition) is the one named, in its own part} -body {
    set c [ircap::timing::playback_check [pb_figs 0.095] $::drivers]
    set out [list [dict get $c pin ok] [dict get $c thevenin ok] [llength [dict get $c pin errors]] [llength [dict get $c thevenin errors]]]
    set wrong {}
    set n 0
    foreach key [concat {{pin rise delay} {pin rise trans} {pin fall delay} {pin fall trans}} \
            [concat {*}[lmap tb $::drivers {list [list $tb rise delay] [list $tb rise trans] [list $tb fall delay] [list $tb fall trans]}]]] {
        set part [expr {[lindex $key 0] eq "pin" ? "pin" : "thevenin"}]
        set other [expr {$part eq "pin" ? "thevenin" : "pin"}]
        foreach perr {0.105 -0.105} {
            set c [ircap::timing::playback_check [pb_figs 0.095 $key $perr] $::drivers]
            incr n
            set want [list [list $key [format "%+.2f %% beyond 10 %%" [expr {100 * $perr}]]]]
            if {[dict get $c $part ok] || [dict get $c $part failed] ne $want || ![dict get $c $other ok]} {lappend wrong [list $key $perr]}
        }
    }
    lappend out $n $wrong
} -result {1 1 4 12 32 {}}

test gates_timing-4.2 {playback check: nothing played back, a figure missing or garbled, no driver: each part fails, naming what it could not judge} -body {
    set c [ircap::timing::playback_check {} $::drivers]
    set out [list [dict get $c pin ok] [llength [dict get $c pin failed]] [dict get $c thevenin ok] [llength [dict get $c thevenin failed]]]
    set pb [pb_figs 0.01]
    dict set pb pin fall trans NaN
    dict unset pb thevenin tbuf_8 rise ref_delay
    set c [ircap::timing::playback_check $pb $::drivers]
    lappend out [lmap f [dict get $c pin failed] {lindex $f 0}] [lmap f [dict get $c thevenin failed] {lindex $f 0}]
    lappend out [dict get [ircap::timing::playback_check [pb_figs 0.01] {}] thevenin failed]
} -result {0 4 0 12 {{pin fall trans}} {{tbuf_8 rise delay}} {{{} {nothing judged}}}}

# --- the CCS path check (delay 5 %, transition 10 %, playback 10 %)

# compare's rows: two drivers, two routes, both edges; delay de off,
# transition and playback te off (alternating sign), the planted
# {driver route edge term} at perr.
proc ccs_rows {de te {plant {}} {perr 0}} {
    set rows {}
    set k 0
    foreach tb {tbuf_4 tbuf_8} {
        foreach route {1 5} {
            foreach e {rise fall} {
                set s [expr {[incr k] % 2 ? 1 : -1}]
                set f {}
                foreach term {delay transition playback} b [list $de $te $te] {
                    dict set f $term [expr {[list $tb $route $e $term] eq $plant ? $perr : $s * $b}]
                }
                set rd [expr {$k * 1e-9}]; set rt [expr {$k * 0.5e-9}]
                lappend rows [dict create driver $tb edge $e route $route load 1e-12 \
                    ref [dict create delay $rd trans $rt] \
                    sta [dict create ccs_ceff [dict create delay [expr {$rd * (1 + [dict get $f delay])}] \
                        trans [expr {$rt * (1 + [dict get $f transition])}]]] \
                    playback [dict create ref_trans $rt ccs [dict create trans [expr {$rt * (1 + [dict get $f playback])}]]]]
            }
        }
    }
    return $rows
}

test gates_timing-5.1 {CCS path check: delays 4.75 % and transitions 9.5 % off (above, below) pass; a transition 9.5 % off is no delay figure} -body {
    set c [ircap::ccs::path_check [ccs_rows 0.0475 0.095]]
    list [dict get $c ok] [dict get $c failed] [lmap t {delay transition playback} {llength [dict get $c $t errors]}]
} -result {1 {} {8 8 8}}

test gates_timing-5.2 {CCS path check: one row of eight planted past its term's bound (delay 5.25 %, transition 10.5 %, playback 10.5 %; above, below; each driver, route, edge) is the one named, with its term} -body {
    set out {}
    set wrong {}
    set n 0
    foreach term {delay transition playback} b {0.05 0.10 0.10} {
        foreach perr [list [expr {1.05 * $b}] [expr {-1.05 * $b}]] {
            foreach tb {tbuf_4 tbuf_8} {
                foreach route {1 5} {
                    foreach e {rise fall} {
                        set c [ircap::ccs::path_check [ccs_rows 0.0475 0.095 [list $tb $route $e $term] $perr]]
                        incr n
                        set want [list [list [list $tb $route 1e-12 $e $term] [format "%+.2f %% beyond %g %%" [expr {100 * $perr}] [expr {100 * $b}]]]]
                        if {[dict get $c ok] || [dict get $c failed] ne $want} {lappend wrong [list $tb $route $e $term $perr]}
                    }
                }
            }
            # one of them shown
            lappend out [dict get $c failed]
        }
    }
    lappend out $n $wrong
    join $out \n
} -result {{{tbuf_8 5 1e-12 fall delay} {+5.25 % beyond 5 %}}
{{tbuf_8 5 1e-12 fall delay} {-5.25 % beyond 5 %}}
{{tbuf_8 5 1e-12 fall transition} {+10.50 % beyond 10 %}}
{{tbuf_8 5 1e-12 fall transition} {-10.50 % beyond 10 %}}
{{tbuf_8 5 1e-12 fall playback} {+10.50 % beyond 10 %}}
{{tbuf_8 5 1e-12 fall playback} {-10.50 % beyond 10 %}}
48
}

test gates_timing-5.3 {CCS path check: no row fails each term; a row missing OpenSTA's figures, or a garbled playback, fails naming it} -body {
    set out [list [dict get [ircap::ccs::path_check {}] failed]]
    set rows [ccs_rows 0.01 0.01]
    lset rows 2 [dict remove [lindex $rows 2] sta]
    set r [lindex $rows 5]
    dict set r playback ccs trans abc
    lset rows 5 $r
    lappend out [lmap f [dict get [ircap::ccs::path_check $rows] failed] {lindex $f 0}]
} -result {{{delay {nothing judged}} {transition {nothing judged}} {playback {nothing judged}}} {{tbuf_4 5 1e-12 rise delay} {tbuf_4 5 1e-12 rise transition} {tbuf_8 1 1e-12 fall playback}}}

# --- the path with the receiver models (3 %, not worse than NLDM)

# items {{driver edge} receiver nldm ngspice}: the receiver library err
# off (alternating sign), the NLDM one nerr, the planted {driver edge} at perr
proc rcv_items {err nerr {plant {}} {perr 0} {nplant {}} {pn 0}} {
    set out {}
    set k 0
    foreach tb $::drivers {
        foreach e {rise fall} {
            set x [expr {(1 + [incr k]) * 1e-9}]
            set r [expr {[list $tb $e] eq $plant ? $perr : ($k % 2 ? $err : -$err)}]
            set n [expr {[list $tb $e] eq $nplant ? $pn : $nerr}]
            lappend out [list [list $tb $e] [expr {$x * (1 + $r)}] [expr {$x * (1 + $n)}] $x]
        }
    }
    return $out
}

test gates_timing-6.1 {receiver path check: every driver and edge 2.85 % off (above, below) passes; one of six planted 3.15 % off (above, below) is the one named} -body {
    set c [ircap::receiver::path_check [rcv_items 0.0285 0.04]]
    set out [list [list [dict get $c ok] [dict get $c worse] [dict get $c failed]]]
    foreach tb $::drivers {
        foreach e {rise fall} {
            foreach perr {0.0315 -0.0315} {
                set c [ircap::receiver::path_check [rcv_items 0.0285 0.04 [list $tb $e] $perr]]
                lappend out [list [dict get $c ok] [dict get $c worse] [dict get $c failed]]
            }
        }
    }
    join $out \n
} -result {1 0 {}
0 0 {{{tbuf_2 rise} {+3.15 % beyond 3 %}}}
0 0 {{{tbuf_2 rise} {-3.15 % beyond 3 %}}}
0 0 {{{tbuf_2 fall} {+3.15 % beyond 3 %}}}
0 0 {{{tbuf_2 fall} {-3.15 % beyond 3 %}}}
0 0 {{{tbuf_4 rise} {+3.15 % beyond 3 %}}}
0 0 {{{tbuf_4 rise} {-3.15 % beyond 3 %}}}
0 0 {{{tbuf_4 fall} {+3.15 % beyond 3 %}}}
0 0 {{{tbuf_4 fall} {-3.15 % beyond 3 %}}}
0 0 {{{tbuf_8 rise} {+3.15 % beyond 3 %}}}
0 0 {{{tbuf_8 rise} {-3.15 % beyond 3 %}}}
0 0 {{{tbuf_8 fall} {+3.15 % beyond 3 %}}}
0 0 {{{tbuf_8 fall} {-3.15 % beyond 3 %}}}}

# The receiver library's worst 2 % (tbuf_4 fall, either sign), the NLDM
# library's worst 2 % / 1.05 or / 0.95 (one item, either sign), the
# rest at 1 %: 5 % of the NLDM worst's own size either side of it.
test gates_timing-6.2 {receiver path check, not worse than NLDM: the receiver library's worst 5 % above the NLDM library's fails naming its item, 5 % below passes; signs and which NLDM item is worst both ways} -body {
    set out {}
    foreach k {1.05 0.95} {
        foreach perr {0.02 -0.02} {
            foreach npl {{tbuf_2 rise} {tbuf_8 fall}} pn [list [expr {0.02 / $k}] [expr {-0.02 / $k}]] {
                set c [ircap::receiver::path_check [rcv_items 0.01 0.01 {tbuf_4 fall} $perr $npl $pn]]
                lappend out [list $k $perr [dict get $c ok] [dict get $c worse] [lmap f [dict get $c failed] {lindex $f 0}]]
            }
        }
    }
    join $out \n
} -result {1.05 0.02 0 1 {{tbuf_4 fall}}
1.05 0.02 0 1 {{tbuf_4 fall}}
1.05 -0.02 0 1 {{tbuf_4 fall}}
1.05 -0.02 0 1 {{tbuf_4 fall}}
0.95 0.02 1 0 {}
0.95 0.02 1 0 {}
0.95 -0.02 1 0 {}
0.95 -0.02 1 0 {}}

test gates_timing-6.3 {receiver path check: no item, a receiver figure garbled, or an NLDM figure missing fails, naming it} -body {
    set out [list [dict get [ircap::receiver::path_check {}] failed]]
    set items [rcv_items 0.01 0.02]
    lset items 1 1 abc
    lset items 4 2 {}
    set c [ircap::receiver::path_check $items]
    lappend out [dict get $c ok] [dict get $c worse] [lmap f [dict get $c failed] {list [lindex $f 0] [lrange [lindex $f 1] 0 2]}]
} -result {{{{} {nothing judged}} {{} {NLDM: nothing judged}}} 0 0 {{{tbuf_2 fall} {not measured ('abc'}} {{tbuf_8 rise} {NLDM: not measured}}}}

cleanupTests
