#!/usr/bin/env tclsh
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join $here .. build tests] -singleproc 1
file mkdir [configure -tmpdir]
foreach {option value} $argv {
    configure $option $value
}

# summary line for CI
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}
set ::totals {0 0 0}
runAllTests
