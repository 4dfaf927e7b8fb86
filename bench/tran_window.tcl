# tran_window.tcl -- which integration window, input slew and output load
# reproduce the kit's pin capacitances and their rise/fall asymmetry?
# Sweeps the kit table's slew points (load fixed) and load points (slew
# fixed) on the six shipped cells, extracted netlists, tt, every
# sensitising state; prints the median and worst |error| against the kit
# for the ramp and settle windows, and how often rise > fall agrees with
# the kit.   usage: bin/ircap run bench/tran_window.tcl ?-out FILE?
set cells [ircap::shipped::define]
set out ""
proc line {s} {global out; puts $s; append out $s\n}

proc settle_rows {rows} {
    lmap r $rows {
        if {[dict get $r status] eq "ok"} {
            dict set r rise_capacitance [dict get $r rise_settle]
            dict set r fall_capacitance [dict get $r fall_settle]
        }
        set r
    }
}
proc asym_agree {cmp} {
    set n 0; set a 0; set d {}
    foreach c $cmp {
        if {[dict get $c status] ne "ok"} continue
        set kr [dict get $c ref_rise_capacitance]; set kf [dict get $c ref_fall_capacitance]
        set k [expr {($kr - $kf) / (($kr + $kf) / 2)}]
        set m [expr {([dict get $c rise] - [dict get $c fall]) / (([dict get $c rise] + [dict get $c fall]) / 2)}]
        incr n
        if {($k > 0) == ($m > 0)} {incr a}
        lappend d [expr {abs($m - $k)}]
    }
    return [list $a $n [ircap::median $d]]
}
proc evaluate {label rows} {
    foreach {wname wrows} [list ramp $rows settle [settle_rows $rows]] {
        foreach how {chosen mean} {
            set cmp [ircap::qa::compare $wrows kit $how]
            set s [lindex [ircap::qa::summary $cmp] 0]
            lassign [asym_agree $cmp] a n dm
            line [format "%-22s %-7s %-7s median %5.1f%%  worst %5.1f%%  rise>fall agrees %2d/%2d  asymmetry error median %4.1f%%" \
                $label $wname $how [expr {100*[dict get $s median]}] [expr {100*[dict get $s worst]}] $a $n [expr {100*$dm}]]
        }
    }
}
set ref [ircap::kit::liberty sky130A tt]
set t [dict get [lindex [dict get [ircap::liberty::pin $ref sky130_fd_sc_hd__ebufn_2 Z] timing] 0] tables cell_rise]
line "kit slew points (s):  [dict get $t index_1]"
line "ebufn_2 load points (F): [dict get $t index_2]  (each cell uses its own table's points)"
set t0 [clock seconds]
foreach si {0 1 2 3 4 5 6} {
    set rows [char_pincap -cells $cells -netlists extracted -states all -slew_index $si -load_index 3 -csv [ircap::build_dir bench tran_window.csv]]
    evaluate "slew_index $si load 3" $rows
}
foreach li {0 1 2 4 5 6} {
    set rows [char_pincap -cells $cells -netlists extracted -states all -slew_index 3 -load_index $li -csv [ircap::build_dir bench tran_window.csv]]
    evaluate "slew_index 3 load $li" $rows
}
line "sweep took [expr {[clock seconds] - $t0}] s"
if {[lindex $argv 0] eq "-out"} {ircap::write_atomic [lindex $argv 1] $out}
