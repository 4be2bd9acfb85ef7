package require tcltest 2
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# runAllTests never exits non-zero, so keep the counts before they reset
set counts {Passed 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    set ::counts [list Passed $tcltest::numTests(Passed) Failed $tcltest::numTests(Failed)]
}
runAllTests
set passed [dict get $counts Passed]
set failed [dict get $counts Failed]
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
