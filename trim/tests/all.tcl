package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# Keep the totals here, because runAllTests clears them after this hook
# and never sets the exit status itself.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    set ::failed $numTests(Failed)
}

set file_trouble [tcltest::runAllTests]

# A run that reported nothing counts as a failure.
if {![info exists total] || $total == 0} {
    puts stderr "no test results were reported"
    exit 1
}
if {$failed > 0} {
    puts stderr "$failed of $total tests failed"
    exit 1
}
if {[string is true -strict $file_trouble]} {
    puts stderr "a test file could not be run to completion"
    exit 1
}
exit 0
