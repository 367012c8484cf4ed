#!/usr/bin/env tclsh
package require tcltest 2.5
namespace import ::tcltest::*

# The test files are sourced into this interpreter at global level, so the runner keeps
# its own state in a namespace of its own that no file writes.
namespace eval ::all {
    variable here [file dirname [file normalize [info script]]]
    variable totals {0 0 0}

    # A run that picks its tests or files is not a full run.
    variable full 1
    foreach {option value} $::argv {
        if {$option in {-match -skip -file -notfile -limitconstraints}} {
            set full 0
        }
    }
}
file mkdir [file join $::all::here .. build tests]
configure -testdir $::all::here -tmpdir [file join $::all::here .. build tests] -singleproc 1 \
    -verbose {body error pass skip}
foreach {option value} $argv {
    configure $option $value
}
set ::all::report [file join [configure -tmpdir] all.out]
file delete $::all::report
configure -outfile $::all::report

# keep the totals before runAllTests clears them
rename ::tcltest::cleanupTests ::tcltest::cleanupTestsBase
proc ::tcltest::cleanupTests {{calledFromAllFile 0}} {
    variable numTests
    if {$calledFromAllFile} {
        set ::all::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
    }
    uplevel 1 [list ::tcltest::cleanupTestsBase $calledFromAllFile]
}
runAllTests
close [outputChannel]

namespace eval ::all {
    set channel [open $report r]
    set text [read $channel]
    close $channel
    puts -nonewline [regsub -all -line {^\+\+\+\+ \S+ PASSED\n} $text {}]
    lassign $totals passed failed skipped

    # A test file that stops with an error is counted as one failure, because tcltest
    # only lists it.
    incr failed [regexp -all -line {^Test file error:} $text]

    # listed misses
    set misses {}
    set channel [open [file join [::tcltest::configure -testdir] misses] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "tests/misses has a row without a reason: $line"
            incr failed
            continue
        }
        dict set misses $name $reason
    }
    close $channel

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

    set suite [expr {[info exists ::suite_tests] ? [llength [lsort -unique $::suite_tests]] : 0}]
    puts "$suite of the tests check the suite's own procedures, not lib/"
    puts "$skipped skipped"
    if {$full && $skipped > 0} {
        puts "a full run skipped [join [regexp -all -inline -line {^\+\+\+\+ \S+ SKIPPED: .*$} $text] {, }]"
        incr failed
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
