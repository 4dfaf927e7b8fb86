# all.tcl -- run every tests/*.test in its own interpreter and print the
# closing line "N passed, N failed".  Arguments go to tcltest::configure,
# e.g. tclsh tests/all.tcl -file liberty.test
package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 0 {*}$argv
# runAllTests resets its counts in cleanupTests: keep them first
rename tcltest::cleanupTests tcltest::_cleanupTests
proc tcltest::cleanupTests {args} {
    array set ::totals [array get tcltest::numTests]
    tailcall _cleanupTests {*}$args
}
set t0 [clock seconds]
runAllTests
set p $::totals(Passed)
set f $::totals(Failed)
# a test file that fails to source counts as a failure
incr f [llength $tcltest::failFiles]
puts "tests took [expr {[clock seconds] - $t0}] s"
puts "$p passed, $f failed"
exit [expr {$f > 0}]
