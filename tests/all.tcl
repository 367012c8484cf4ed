#!/usr/bin/env tclsh
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tmpdir [file join $here .. build tests]
file mkdir $tmpdir
set report [file join $tmpdir all.out]
file delete $report
configure -testdir $here -tmpdir $tmpdir -singleproc 1 -outfile $report -verbose {body error pass skip}
foreach {option value} $argv {
    configure $option $value
}
set full [expr {[llength $argv] == 0}]

# listed misses
set misses {}
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "tests/misses has a row without a reason: $line"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

# keep the totals before runAllTests clears them
set ::totals {0 0 0}
rename ::tcltest::cleanupTests ::tcltest::cleanupTestsBase
proc ::tcltest::cleanupTests {{calledFromAllFile 0}} {
    variable numTests
    if {$calledFromAllFile} {
        set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
    }
    uplevel 1 [list ::tcltest::cleanupTestsBase $calledFromAllFile]
}
runAllTests
close [outputChannel]

set channel [open $report r]
set text [read $channel]
close $channel
puts -nonewline [regsub -all -line {^\+\+\+\+ \S+ PASSED\n} $text {}]
lassign $::totals passed failed skipped

# A test file that stops with an error is counted as one failure, because tcltest only
# lists it.
incr failed [regexp -all -line {^Test file error:} $text]

set listed {}
foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
    if {[dict exists $misses $name]} {
        lappend listed $name
        incr failed -1
    }
}
set mended {}
foreach {line name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $text] {
    if {[dict exists $misses $name]} {
        lappend mended $name
    }
}
if {[llength $listed]} {
    puts "[llength $listed] listed misses, failing as tests/misses says:"
    foreach name $listed {
        puts "  $name: [dict get $misses $name]"
    }
}
if {[llength $mended]} {
    puts "[llength $mended] tests listed in tests/misses passed; take them off the list: [join $mended {, }]"
    incr failed [llength $mended]
}

set suite [llength [lsort -unique $::suite_tests]]
puts "$suite of the tests check the suite's own procedures, not lib/"
puts "$skipped skipped"
if {$full && $skipped > 0} {
    puts "a full run skipped [join [regexp -all -inline -line {^\+\+\+\+ \S+ SKIPPED: .*$} $text] {, }]"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
