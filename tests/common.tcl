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
