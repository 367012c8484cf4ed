#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ronotasizer
set kit [::ronotasizer::kit::load sky130]
set sizing [::ronotasizer::sizing::load [::ronotasizer::sizing::default_path sky130] $kit]

# name process temperature supply
set corners {tt tt 27 1.8 ss_cold ss -40 1.62}

puts "# written by runs/headroom_sky130/run.tcl: VDS less VDSAT in volts, predicted from the tables\
    and simulated by runs/sizing_sky130/margins.tcl on the op bench, outputs at vcm"
puts [format "%-8s %-6s %10s %10s %10s" corner device predicted simulated difference]
foreach {corner process temperature vdd} $corners {
    set predicted [dict get [::ronotasizer::predict::figures $kit $sizing $corner $vdd 1e-12] margins]
    set output [exec tclsh [file join $root runs sizing_sky130 margins.tcl] $process $temperature $vdd]
    foreach {name margin} $predicted {
        if {![regexp -line "^$name\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)\\s*$" $output -> simulated]} {
            error "margins.tcl printed no margin for $name at $corner"
        }
        puts [format "%-8s %-6s %10.3f %10.3f %10.3f" $corner $name $margin $simulated [expr {$margin - $simulated}]]
    }
}
