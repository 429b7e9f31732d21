# ----------------------------------------------------------------------------
# all.tcl   runs every tcltest file under tests/
# ----------------------------------------------------------------------------
package require tcltest 2
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
tcltest::configure -testdir $here -singleproc 1 \
    -tmpdir [file normalize [file join $here .. build tests]]
tcltest::configure {*}$argv

# The last cleanup of runAllTests holds the totals; keep them for the exit code.
set ::totals {Passed 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list Passed $numTests(Passed) Failed $numTests(Failed)]
}
tcltest::runAllTests
puts "[dict get $::totals Passed] passed, [dict get $::totals Failed] failed"
exit [expr {[dict get $::totals Failed] > 0}]
