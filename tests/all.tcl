# Tcl test runner

# Runs every tests/*.test file in this interpreter and exits non-zero when
# any test failed, because tcltest's runAllTests always exits 0.

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose {start pass skip error}

# Keep the counts of the last cleanup, which runAllTests makes over all files
array set ::total {Total 0 Passed 0 Failed 0 Skipped 0}
proc ::tcltest::cleanupTestsHook {} {
    foreach key {Total Passed Failed Skipped} {
        set ::total($key) $::tcltest::numTests($key)
    }
}

runAllTests

puts "tcltest: $::total(Total) tests, $::total(Passed) passed, $::total(Failed) failed, $::total(Skipped) skipped"
exit [expr {$::total(Failed) > 0 || $::total(Total) == 0}]
