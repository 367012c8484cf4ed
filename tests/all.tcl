#!/usr/bin/env tclsh
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tmpdir [file join $here .. build tests]
file mkdir $tmpdir
set report [file join $tmpdir all.out]
file delete $report
configure -testdir $here -tmpdir $tmpdir -singleproc 1 -outfile $report
foreach {option value} $argv {
    configure $option $value
}

# keep the totals before runAllTests clears them
set ::totals {0 0}
rename ::tcltest::cleanupTests ::tcltest::cleanupTestsBase
proc ::tcltest::cleanupTests {{calledFromAllFile 0}} {
    variable numTests
    if {$calledFromAllFile} {
        set ::totals [list $numTests(Passed) $numTests(Failed)]
    }
    uplevel 1 [list ::tcltest::cleanupTestsBase $calledFromAllFile]
}
runAllTests
close [outputChannel]

# A test file that stops with an error is counted as one failure, because tcltest only
# lists it.
set channel [open $report r]
set text [read $channel]
close $channel
puts -nonewline $text
lassign $::totals passed failed
incr failed [regexp -all -line {^Test file error:} $text]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
