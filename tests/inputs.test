# inputs.test -- bad input (issue 13): Liberty files that are valid but
# were refused, and invalid ones that must be refused with file:line;
# options checked by the user command before planning; output targets
# checked before anything simulates.  Each refusal asserts that nothing was
# run or written.
source [file join [file dirname [info script]] common.tcl]

set tmp [scratch inputs]
set cases [file join $::repo tests cases]
set env(IRCAP_QUIET) 1
set saved_build [expr {[info exists ::env(IRCAP_BUILD)] ? $::env(IRCAP_BUILD) : ""}]
set ::env(IRCAP_BUILD) [file join $tmp build]
file delete -force [file join $tmp build]
ircap::shipped::define
set cell sky130_fd_sc_hd__ebufn_2

# nothing ran: no run folder was made under the build folder
proc nothing_ran {} {expr {![file exists [file join $::tmp build runs]]}}

# --- Liberty: valid files that must be read
test inputs-1.1 {braces inside comments and a whole cell commented out are read} -body {
    set h [read_liberty [file join $cases lib_comments.lib]]
    list [ircap::liberty::cells $h] [ircap::liberty::has_cell $h ghost] \
        [dict get [ircap::liberty::pin $h inv A] capacitance]
} -result {inv 0 2.5e-15}

test inputs-1.2 {the commented library round-trips and OpenSTA reads it clean} -constraints sta -body {
    set h [read_liberty [file join $cases lib_comments.lib]]
    set out [file join $tmp comments_out.lib]
    write_liberty $out -from $h
    set log [run_sta "read_liberty $out" $tmp]
    list [regexp -all {cell \("} [ircap::read_file $out]] [regexp -nocase {warning|error} $log]
} -result {1 0}

# --- Liberty: invalid values and syntax, with file:line
test inputs-1.3 {NaN refused with file:line} -body {
    ircap::liberty::parse_all [read_liberty [file join $cases lib_nan.lib]]
} -returnCodes error -match glob -result {read_liberty: *lib_nan.lib:25: rise_capacitance 'NaN' is not a finite number}

test inputs-1.4 {Inf in a table refused with file:line, and no Liberty written} -body {
    set out [file join $tmp inf_out.lib]
    file delete -force $out
    set rc [catch {write_liberty $out -from [read_liberty [file join $cases lib_inf.lib]]} msg]
    list $rc $msg [file exists $out]
} -match glob -result {1 {write_liberty: *lib_inf.lib:39: expected a finite number, found 'Inf'} 0}

test inputs-1.5 {a missing ';' before a group names the line where it is missing} -body {
    read_liberty [file join $cases lib_missing_semi.lib]
    ircap::liberty::cell [read_liberty [file join $cases lib_missing_semi.lib]] inv
} -returnCodes error -match glob -result {read_liberty: *lib_missing_semi.lib:21: missing ';' after 'area : 1.5e0' (before the group 'pin (')}

test inputs-1.6 {duplicate cell and pin, unknown direction: OpenSTA-style warnings with lines} -body {
    set ircap::warnings {}
    set h [read_liberty [file join $cases lib_dups.lib]]
    ircap::liberty::parse_all $h
    lmap w $ircap::warnings {regsub {^.*lib_dups.lib} $w {lib_dups.lib}}
} -result {{lib_dups.lib line 64, cell 'inv' is defined again; the first definition (line 20) is kept.} {lib_dups.lib line 29, cell 'inv' pin 'A' is defined again; the first definition is kept.} {lib_dups.lib line 34, pin 'Y': unknown direction 'ouptut' (Liberty has input, output, inout, internal).}}

test inputs-1.7 {a duplicated cell is written once, its first definition} -body {
    set h [read_liberty [file join $cases lib_dups.lib]]
    set out [file join $tmp dups_out.lib]
    write_liberty $out -from $h -cells {inv inv}
    set t [ircap::read_file $out]
    list [regexp -all {cell \("inv"\)} $t] [regexp -all {area : 1.5} $t] [regexp -all {9\.9} $t]
} -result {1 1 0}

test inputs-1.8 {define_cell refuses a pin whose direction is unknown} -body {
    define_cell -name inv -liberty [file join $cases lib_dups.lib]
} -returnCodes error -match glob -result {define_cell: pin 'Y' of cell 'inv' in '*lib_dups.lib' has direction 'ouptut': say input, output or inout}

# --- options: checked by the user command, before planning
test inputs-2.1 {-cells {}: a clear error, not a dictionary error} -body {
    list [catch {char_pincap -cells {}} msg] $msg [nothing_ran]
} -match glob -result {1 {char_pincap: -cells is empty: give at least one. usage: char_pincap*} 1}

test inputs-2.2 {-corners {}} -body {
    list [catch {char_pincap -cells $cell -corners {}} msg] $msg [nothing_ran]
} -match glob -result {1 {char_pincap: -corners is empty: give at least one.*} 1}

test inputs-2.3 {-netlists {}} -body {
    list [catch {char_pincap -cells $cell -netlists {}} msg] $msg [nothing_ran]
} -match glob -result {1 {char_pincap: -netlists is empty: give at least one.*} 1}

test inputs-2.3b {a cell, corner or netlist named twice is refused before anything runs (two runs of one folder at once)} -body {
    lmap {key v} [list -cells [list $cell $cell] -corners {tt ss tt} -netlists {plain plain}] {
        list [catch {char_pincap -cells $cell {*}[expr {$key eq "-cells" ? "" : [list $key $v]}] \
            {*}[expr {$key eq "-cells" ? [list -cells $v] : ""}]} msg] $msg [nothing_ran]
    }
} -match glob -result {{1 {char_pincap: -cells names '*' twice: give each once} 1} {1 {char_pincap: -corners names 'tt' twice: give each once} 1} {1 {char_pincap: -netlists names 'plain' twice: give each once} 1}}

test inputs-2.4 {-jobs 0 is refused by char_pincap before planning} -body {
    list [catch {char_pincap -cells $cell -jobs 0} msg] $msg [nothing_ran]
} -result {1 {char_pincap: -jobs '0' is not a positive integer} 1}

test inputs-2.5 {-jobs two} -body {
    list [catch {char_pincap -cells $cell -jobs two} msg] $msg [nothing_ran]
} -result {1 {char_pincap: -jobs 'two' is not a positive integer} 1}

test inputs-2.6 {char_deembed -jobs -1} -body {
    list [catch {char_deembed -cells $cell -jobs -1} msg] $msg [nothing_ran]
} -result {1 {char_deembed: -jobs '-1' is not a positive integer} 1}

test inputs-2.7 {char_timing -cells {}} -body {
    list [catch {char_timing -cells {}} msg] $msg [nothing_ran]
} -match glob -result {1 {char_timing: -cells is empty: give at least one.*} 1}

test inputs-2.8 {char_timing -jobs 0} -body {
    list [catch {char_timing -cells $cell -jobs 0} msg] $msg [nothing_ran]
} -result {1 {char_timing: -jobs '0' is not a positive integer} 1}

test inputs-2.9 {a negative -slew} -body {
    list [catch {char_pincap -cells $cell -slew -1e-10} msg] $msg [nothing_ran]
} -result {1 {char_pincap: -slew '-1e-10' is not a positive number} 1}

# --- outputs: checked before anything simulates; errors name the file
test inputs-3.1 {-csv that is a directory} -body {
    list [catch {char_pincap -cells $cell -csv $tmp} msg] $msg [nothing_ran]
} -result [list 1 "char_pincap: -csv '$tmp' is a directory, not a file" 1]

test inputs-3.2 {-csv whose folder is a file} -body {
    set f [file join $tmp afile]
    ircap::write_atomic $f x
    list [catch {char_pincap -cells $cell -csv [file join $f out.csv]} msg] $msg [nothing_ran]
} -result [list 1 "char_pincap: -csv '$tmp/afile/out.csv': '$tmp/afile' is a file, not a directory" 1]

test inputs-3.3 {-csv in a folder that cannot be made} -body {
    list [catch {char_pincap -cells $cell -csv /proc/ircap_no_such/out.csv} msg] $msg [nothing_ran]
} -match glob -result {1 {char_pincap: -csv '/proc/ircap_no_such/out.csv': cannot make the directory '/proc/ircap_no_such': *} 1}

test inputs-3.4 {a CSV that is not ircap's is never merged into, and is left as it was} -body {
    set f [file join $tmp foreign.csv]
    ircap::write_atomic $f "name,value\nx,1\n"
    list [catch {char_pincap -cells $cell -csv $f} msg] $msg [ircap::read_file $f] [nothing_ran]
} -result [list 1 "char_pincap: '$tmp/foreign.csv' is not an ircap results CSV (column 'name' is not ircap's); give another -csv or move it away" "name,value\nx,1\n" 1]

test inputs-3.5 {char_deembed -csv that is a directory} -body {
    list [catch {char_deembed -cells $cell -csv $tmp} msg] $msg [nothing_ran]
} -result [list 1 "char_deembed: -csv '$tmp' is a directory, not a file" 1]

test inputs-3.6 {char_timing -liberty_dir that is a file} -body {
    set f [file join $tmp afile]
    list [catch {char_timing -cells $cell -liberty_dir $f} msg] $msg [nothing_ran]
} -result [list 1 "char_timing: -liberty_dir '$tmp/afile': '$tmp/afile' is a file, not a directory" 1]

test inputs-3.7 {write_liberty to a directory: named, nothing written} -body {
    set h [read_liberty [file join $cases lib_units_pf.lib]]
    list [catch {write_liberty $tmp -from $h} msg] $msg [glob -nocomplain -directory $tmp *.tmp*]
} -result [list 1 "write_liberty: filename '$tmp' is a directory, not a file" {}]

test inputs-3.8 {write_liberty where no folder can be made} -body {
    set h [read_liberty [file join $cases lib_units_pf.lib]]
    write_liberty /proc/ircap_no_such/x.lib -from $h
} -returnCodes error -match glob -result {write_liberty: filename '/proc/ircap_no_such/x.lib': cannot make the directory '/proc/ircap_no_such': *}

test inputs-3.9 {qa_compare -report that is a directory: refused before comparing} -body {
    qa_compare -reference kit -rows {} -report $tmp
} -returnCodes error -result "qa_compare: -report '$tmp' is a directory, not a file"

test inputs-3.10 {write_atomic names the file and the command} -body {
    ircap::write_atomic /proc/ircap_no_such/x.txt x write_findings
} -returnCodes error -match glob -result {write_findings: cannot write '/proc/ircap_no_such/x.txt': *}

# --- Liberty: capacitances that cannot be right (issue 25)
# A copy of lib_units_pf.lib in scratch with one planted fault: map is a
# string map that must change the text, tail is text put after it.  The
# copy's first line says it is a deliberate test fault.
proc faulted {name what map {tail ""}} {
    set t [ircap::read_file [file join $::cases lib_units_pf.lib]]
    set f [string map $map $t]
    if {[llength $map] && $f eq $t} {error "faulted $name: '$map' planted nothing"}
    set path [file join $::tmp $name]
    ircap::write_atomic $path "/* deliberate test fault (tests/inputs.test): $what */\n$f$tail"
    return $path
}
# The line of a file that holds text (the first), counted here, not by ircap.
proc line_with {path text} {
    set n 0
    foreach l [split [ircap::read_file $path] \n] {
        incr n
        if {[string first $text $l] >= 0} {return $n}
    }
    error "no '$text' in $path"
}
# An error message with "FILE:LINE:" for path and the line holding text
# (so that a result names the line the test counted).
proc at_line {msg path text} {string map [list "$path:[line_with $path $text]:" FILE:LINE:] $msg}
# Read a library and parse every cell: the reader is lazy.
proc read_all {path} {
    set h [read_liberty $path]
    ircap::liberty::parse_all $h
    return $h
}

test inputs-4.1 {a negative input-pin capacitance: error with file:line} -body {
    set f [faulted cap_negative.lib "pin A capacitance negative" {{capacitance : 2.5e-3;} {capacitance : -2.5e-3;}}]
    list [catch {read_all $f} msg] [at_line $msg $f {capacitance : -2.5e-3}]
} -result [list 1 "read_liberty: FILE:LINE: pin 'A' capacitance '-2.5e-3' is negative: a capacitance is never below zero"]

test inputs-4.2 {a negative value in a rise_capacitance_range: error with file:line} -body {
    set f [faulted range_negative.lib "pin A rise_capacitance_range negative" \
        {{fall_capacitance : 2.4E-3;} "fall_capacitance : 2.4E-3;\n      rise_capacitance_range (-0.001, 0.003);"}]
    list [catch {read_all $f} msg] [at_line $msg $f {rise_capacitance_range (-0.001}]
} -result [list 1 "read_liberty: FILE:LINE: pin 'A' rise_capacitance_range '-0.001' is negative: a capacitance is never below zero"]

test inputs-4.3 {a negative limit (max_capacitance) on an output: error with file:line} -body {
    set f [faulted max_negative.lib "pin Y max_capacitance negative" {{max_capacitance : 0.1;} {max_capacitance : -0.1;}}]
    list [catch {read_all $f} msg] [at_line $msg $f {max_capacitance : -0.1}]
} -result [list 1 "read_liberty: FILE:LINE: pin 'Y' max_capacitance '-0.1' is negative: a capacitance is never below zero"]

test inputs-4.4 {a negative default_input_pin_cap in the header: error with file:line} -body {
    set f [faulted default_negative.lib "default_input_pin_cap negative" {{nom_voltage : 1.8;} "nom_voltage : 1.8;\n  default_input_pin_cap : -0.002;"}]
    list [catch {read_liberty $f} msg] [at_line $msg $f {default_input_pin_cap : -0.002}]
} -result [list 1 "read_liberty: FILE:LINE: default_input_pin_cap '-0.002' is negative: a capacitance is never below zero"]

test inputs-4.5 {zero capacitance on an input pin: error with file:line} -body {
    set f [faulted cap_zero_in.lib "pin A rise_capacitance zero" {{rise_capacitance : 0.0026;} {rise_capacitance : 0;}}]
    list [catch {read_all $f} msg] [at_line $msg $f {rise_capacitance : 0;}]
} -result [list 1 "read_liberty: FILE:LINE: pin 'A' rise_capacitance '0' is zero: an input pin's capacitance is above zero (an output's may be 0)"]

test inputs-4.6 {zero capacitance on an inout pin, its direction after it: error} -body {
    set f [faulted cap_zero_inout.lib "pin A inout, capacitance zero, direction after it" \
        {{direction : input;
      capacitance : 2.5e-3;} {capacitance : 0.0;
      direction : inout;}}]
    list [catch {read_all $f} msg] [at_line $msg $f {capacitance : 0.0;}]
} -result [list 1 "read_liberty: FILE:LINE: pin 'A' capacitance '0.0' is zero: an inout pin's capacitance is above zero (an output's may be 0)"]

test inputs-4.7 {zero capacitance on an output pin reads, as sg13g2_sram's output buses have it} -body {
    set f [faulted cap_zero_out.lib "pin Y capacitance zero (valid: outputs may)" {{direction : output;} "direction : output;\n      capacitance : 0;"}]
    set h [read_all $f]
    dict get [ircap::liberty::pin $h inv Y] capacitance
} -result 0.0

test inputs-4.8 {a built pin with a negative capacitance is never written} -body {
    set h [ircap::liberty::create built [read_liberty [file join $cases lib_units_pf.lib]]]
    set c [ircap::liberty::cell [read_liberty [file join $cases lib_units_pf.lib]] inv]
    dict set c pins A rise_capacitance -1e-15
    ircap::liberty::set_cell $h inv $c
    set out [file join $tmp built_negative.lib]
    file delete -force $out
    list [catch {write_liberty $out -from $h} msg] $msg [file exists $out]
} -result {1 {write_liberty: cell 'inv' pin 'A' rise_capacitance '-1e-15' is negative: a capacitance is never below zero; not written} 0}

# --- Liberty: text after the library group's closing brace
test inputs-4.9 {text after the closing brace: error naming its line} -body {
    set f [faulted tail_text.lib "text after the library's closing brace" {} "\n\ncell (ghost) \{\n  area : 1;\n\}\n"]
    # the library's closing brace: its last line, two blank lines before the cell
    set brace [expr {[line_with $f {cell (ghost)}] - 3}]
    list [catch {read_liberty $f} msg] [string map [list "(line $brace)" "(line BRACE)"] [at_line $msg $f {cell (ghost)}]]
} -result [list 1 "read_liberty: FILE:LINE: text after the library group's closing brace (line BRACE): 'cell (ghost) \{'; only comments may follow it"]

test inputs-4.10 {an attribute after the closing brace, no group: error naming its line} -body {
    set f [faulted tail_attr.lib "an attribute after the library's closing brace" {} "  area : 2;\n"]
    list [catch {read_liberty $f} msg] [at_line $msg $f {  area : 2;}]
} -match glob -result [list 1 "read_liberty: FILE:LINE: text after the library group's closing brace (line *): 'area : 2;'; only comments may follow it"]

test inputs-4.11 {comments and blank lines after the closing brace read} -body {
    set f [faulted tail_comment.lib "(valid) comments after the closing brace" {} "\n/* the end */\n// really\n\n"]
    ircap::liberty::cells [read_all $f]
} -result inv

# --- options: a bare number for a quantity outside its sane range
# Each refusal below also gives an output that is refused later (-csv a
# directory) or a cell without a Liberty, so that without the range check
# the command fails there, before any run.
test inputs-5.1 {-slew 20 (20 s) refused with the range and the unit-suffixed form} -body {
    list [catch {char_pincap -cells $cell -slew 20 -csv $tmp} msg] $msg [nothing_ran]
} -result {1 {char_pincap: -slew '20' is 20 s, outside the sane range of an input transition, 0.1ps to 10us: write it with its unit, as 20p or 20ps} 1}

# accepted: the options pass their checks and the (later) -csv check refuses
test inputs-5.2 {-slew 20p is accepted (the -csv check after it is what refuses)} -body {
    list [catch {char_pincap -cells $cell -slew 20p -csv $tmp} msg] $msg [nothing_ran]
} -result [list 1 "char_pincap: -csv '$tmp' is a directory, not a file" 1]

# each bound of each kind, a hundredth either side (transition by -slew,
# capacitance by -load): inside, the -csv check refuses; outside, the value
foreach {n key value inside} {
    3 -slew 0.099p 0   4 -slew 0.101p 1   5 -slew 9.9u 1   6 -slew 10.1u 0
    7 -load 0.99a 0    8 -load 1.01a 1    9 -load 99n 1    10 -load 101n 0
} {
    set expect [expr {$inside ? "char_pincap: -csv '$tmp' is a directory, not a file" : "char_pincap: $key '$value' is *, outside the sane range of *"}]
    test inputs-5.$n "$key $value is [expr {$inside ? "inside" : "outside"}] the sane range" -body {
        list [catch {char_pincap -cells $cell $key $value -csv $tmp} msg] $msg [nothing_ran]
    } -match glob -result [list 1 $expect 1]
}

test inputs-5.11 {-load 1 (1 F) refused with the fF form} -body {
    list [catch {char_pincap -cells $cell -load 1 -csv $tmp} msg] $msg [nothing_ran]
} -result {1 {char_pincap: -load '1' is 1 F, outside the sane range of a capacitance, 1aF to 100nF: write it with its unit, as 1f or 1fF} 1}

test inputs-5.12 {-grid {slews loads}: a bare slew refused} -body {
    list [catch {char_pincap -cells $cell -grid {{20 40p} {1f 2f}} -csv $tmp} msg] $msg [nothing_ran]
} -result {1 {char_pincap: -grid -slews '20' is 20 s, outside the sane range of an input transition, 0.1ps to 10us: write it with its unit, as 20p or 20ps} 1}

test inputs-5.13 {-grid {slews loads}: a bare load refused} -body {
    list [catch {char_pincap -cells $cell -grid {{20p 40p} {1f 2}} -csv $tmp} msg] $msg [nothing_ran]
} -result {1 {char_pincap: -grid -loads '2' is 2 F, outside the sane range of a capacitance, 1aF to 100nF: write it with its unit, as 2f or 2fF} 1}

define_cell -name nolib -pins {{A input} {Y output !A}}
test inputs-5.14 {char_timing -pad_cmax 30 (30 F) refused} -body {
    list [catch {char_timing -cells nolib -pad_cmax 30} msg] $msg [nothing_ran]
} -result {1 {char_timing: -pad_cmax '30' is 30 F, outside the sane range of a capacitance, 1aF to 100nF: write it with its unit, as 30f or 30fF} 1}

test inputs-5.15 {char_receiver -grid with a bare load: refused before char_timing runs} -body {
    list [catch {char_receiver -cells nolib -liberty [file join $tmp recv.lib] -grid {{20p 40p} {5 10f}}} msg] $msg [nothing_ran]
} -result {1 {char_receiver: -grid -loads '5' is 5 F, outside the sane range of a capacitance, 1aF to 100nF: write it with its unit, as 5f or 5fF} 1}

# --- char_timing on a cell with no output pin
test inputs-6.1 {char_timing on a cell with no output names the cell, before any run} -body {
    set f [file join $tmp noout.lib]
    ircap::write_atomic $f "/* deliberate test fault (tests/inputs.test): cell noout has no output pin */
library (noout_lib) {
  time_unit : \"1ns\"; voltage_unit : \"1V\"; capacitive_load_unit (1, pf);
  nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;
  cell (noout) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
  }
}
"
    define_cell -name noout -liberty $f
    list [catch {char_timing -cells noout -netlist plain} msg] $msg [nothing_ran]
} -result {1 {char_timing: cell 'noout' has no output pin (pins: A input, B input): it has no arc to time} 1}

test inputs-6.2 {char_timing on a cell whose output is a constant names the cell, before any run} -body {
    set f [file join $tmp tie.lib]
    ircap::write_atomic $f "/* deliberate test fault (tests/inputs.test): cell tie's output is no function of an input */
library (tie_lib) {
  time_unit : \"1ns\"; voltage_unit : \"1V\"; capacitive_load_unit (1, pf);
  nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;
  cell (tie) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : \"1\"; }
  }
}
"
    define_cell -name tie -liberty $f
    list [catch {char_timing -cells tie -netlist plain} msg] $msg [nothing_ran]
} -result {1 {char_timing: cell 'tie' has no combinational arc: no input is in the function of its outputs (Y)} 1}

# --- kits: only the kits on this machine; the made-up kit nokit is refused
# (nokit is also the kit name of ideal-element decks, kit::no_kit, so no
# command may take it for a kit)
test inputs-7.1 {set_kit nokit is refused, naming the command, the value and the known kits; the kit stays} -body {
    set before [ircap::kit::current]
    list [catch {set_kit nokit} msg] $msg [expr {[ircap::kit::current] eq $before}]
} -result {1 {set_kit: unknown kit 'nokit', expected one of: sky130A, ihp-sg13g2} 1}

test inputs-7.2 {define_cell -kit nokit is refused before the cell is defined} -body {
    list [catch {define_cell -name nokit_inv -kit nokit -pins {{A input} {Y output !A}}} msg] $msg \
        [expr {"nokit_inv" in [ircap::cell::names]}]
} -result {1 {define_cell: unknown kit 'nokit', expected one of: sky130A, ihp-sg13g2} 0}

test inputs-7.3 {define_cell -kit nokit -liberty kit (the kit's own library) is refused the same way} -body {
    list [catch {define_cell -name sky130_fd_sc_hd__inv_1 -kit nokit -liberty kit} msg] $msg
} -result {1 {define_cell: unknown kit 'nokit', expected one of: sky130A, ihp-sg13g2}}

test inputs-7.4 {char_pincap takes its kit from the cell: a cell of kit nokit cannot exist to be measured} -body {
    list [catch {char_pincap -cells nokit_inv -csv [file join $tmp nokit.csv]} msg] $msg [nothing_ran]
} -result {1 {char_pincap: no cell 'nokit_inv' defined (define_cell -name nokit_inv ...)} 1}

test inputs-7.5 {the ideal-element decks' kit is nokit, which set_kit refuses as any unknown kit} -body {
    set k [dict get [ircap::kit::no_kit] kit]
    list $k [catch {set_kit $k} msg] $msg
} -result {nokit 1 {set_kit: unknown kit 'nokit', expected one of: sky130A, ihp-sg13g2}}

test inputs-7.6 {scripts/cref_study.tcl -kit nokit is refused before anything runs} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::repo bin ircap] run \
        [file join $::repo scripts cref_study.tcl] -kit nokit 2>@1} out]
    list $rc [string match "*cref_study: unknown -kit 'nokit': the study knows ihp-sg13g2*" $out] \
        [file exists [file join $tmp build cref]] [nothing_ran]
} -result {1 1 0 1}

if {$saved_build eq ""} {unset ::env(IRCAP_BUILD)} else {set ::env(IRCAP_BUILD) $saved_build}
cleanupTests
