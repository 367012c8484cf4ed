package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require ronotasizer

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A test of a procedure that the suite itself defines covers no part of lib/, so it is
# named here and counted apart by tests/all.tcl.
if {![info exists ::suite_tests]} {
    set ::suite_tests {}
}
proc suite_test {name description args} {
    lappend ::suite_tests $name
    uplevel 1 [list test $name "$description (a test of the suite's own procedure)" {*}$args]
}
