package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

# The last cleanup holds the totals of every file. Say them in one closing
# line, and fail on any failed file or on no test at all.
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    set ::passed $::tcltest::numTests(Passed)
    set ::failed $::tcltest::numTests(Failed)
}
runAllTests
if {[llength $::tcltest::failFiles] > 0 && $failed == 0} {
    set failed [llength $::tcltest::failFiles]
}
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
