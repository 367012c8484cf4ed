#!/usr/bin/env tclsh
package require tcltest 2.5
set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build runs tables_check]
file mkdir $work
::tcltest::configure -tmpdir $work

# the benches and comparisons of the test file, with its tests left out
proc ::tcltest::test {args} {}
proc ::tcltest::cleanupTests {args} {}
source [file join $root tests characterise.test]

puts "# written by runs/tables_check/run.tcl from the check benches of tests/characterise.test at tt"
puts [format "%-7s %-6s %-10s %12s %12s %8s" kit device figure table simulated error]
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        set pairs [compare $kit_name $device [dict get $figures $kit_name]]
        lassign [predicted_noise $kit_name $device] flicker thermal
        lappend pairs noise_1k [expr {$flicker + $thermal}] [dict get $figures $kit_name $device flicker]
        set residual [expr {$flicker * $flicker_frequency / $thermal_frequency}]
        lappend pairs noise_100m [expr {$thermal + $residual}] [dict get $figures $kit_name $device thermal]
        set check [dict get $checks $kit_name $device]
        set row [table_row $kit_name $device [dict get $check l] [dict get $check vgs] [dict get $check vds]]
        lappend pairs ig [expr {$fingers * [dict get $row ig]}] [dict get $figures $kit_name $device ig]
        set body [::ronotasizer::tables::load_body [::ronotasizer::tables::body_path $kit_name $device tt] $kit_name $device]
        set curve [dict get $body curves [list [dict get $check l] 0.300]]
        set index [lsearch -exact -real [lmap {vgs id} $curve {set vgs}] [dict get $check vgs]]
        lappend pairs body_id [expr {$fingers * [lindex $curve [expr {2 * $index + 1}]]}] \
            [dict get $figures $kit_name $device body_id]
        foreach {name table simulated} $pairs {
            if {$simulated == 0} {
                puts [format "%-7s %-6s %-10s %12.5g %12.5g %8s" $kit_name $device $name $table $simulated -]
                continue
            }
            puts [format "%-7s %-6s %-10s %12.5g %12.5g %7.2f%%" $kit_name $device $name $table $simulated \
                [expr {100.0 * ($table - $simulated) / $simulated}]]
        }
    }
}
