package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {max($::failed, $numTests(Failed))}]
}
tcltest::runAllTests
if {$failed > 0} {
    puts "$failed test(s) failed"
    exit 1
}
