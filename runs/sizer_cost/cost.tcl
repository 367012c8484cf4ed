#!/usr/bin/env tclsh
lassign $argv root kit
lappend auto_path $root/lib
package require ronotasizer
set ::ronotasizer::kit::root $root
set limits [::ronotasizer::limits::load $root/signoff/fdota_$kit.limits.toml]
set corners [::ronotasizer::sizer::corners $limits]
set start [clock milliseconds]
set result [::ronotasizer::sizer::search [dict get $limits kit] $corners \
    [::ronotasizer::sizer::rows $limits] {} {apply {{line} {}}}]
puts "[dict get $result area] um2, $::ronotasizer::sizer::count candidates,\
    [expr {[clock milliseconds] - $start}] ms"
