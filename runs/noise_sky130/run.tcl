#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ronotasizer
set kit [::ronotasizer::kit::load sky130]
set work [file join $root build runs noise_sky130]
set deck [file join $root build sky130 tb_noise.spice]
if {![file readable $deck]} {
    error "$deck is missing: run make schematic first"
}

# prediction from the tables at the simulated operating points
set prediction [::ronotasizer::noise::design_prediction sky130 $work]
puts "# written by runs/noise_sky130/run.tcl from the committed sky130 sizing at tt"
puts [format "%-6s %14s %14s %10s" device flicker_1k white factor]
dict for {name device} [dict get $prediction devices] {
    puts [format "%-6s %14.4g %14.4g %10.4f" $name [dict get $device flicker_1k] [dict get $device white] [dict get $device factor]]
}
set ota [::ronotasizer::noise::ota_at $prediction 1e3]
set predicted [expr {sqrt([dict get $ota voltage]) * 1e9}]

# the same figure from ngspice on the noise bench
set simulated [dict get [::ronotasizer::predict::run_bench $kit $deck [file join $work bench] vn_1k_nv] vn_1k_nv]
puts [format "voltage noise at 1 kHz: predicted %.2f nV/rtHz, ngspice %.2f nV/rtHz, error %+.1f %%" \
    $predicted $simulated [expr {100 * ($predicted - $simulated) / $simulated}]]
puts [format "current noise: %.4g A^2/Hz" [dict get $prediction current]]

# a stage with the thesis's feedback element and a 10 pF input
set feedback {r 72.4e9 c 453e-15}
set input {c 10e-12}
puts "split with R_F = 72.4 GOhm, C_F = 453 fF, C_in = 10 pF at 298.15 K, in A^2/Hz"
puts [format "%10s %12s %12s %12s %12s %12s" frequency current voltage input feedback total]
foreach {frequency row} [::ronotasizer::noise::split_at $prediction {1 10 100 1000} $feedback $input 298.15] {
    puts [format "%10s %12.4g %12.4g %12.4g %12.4g %12.4g" $frequency \
        {*}[lmap term {current voltage input feedback total} {dict get $row $term}]]
}
