#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ronotasizer
set limits_path [file join $root signoff fdota_sg13g2.limits.toml]
set config_path [file join $root signoff fdota_sg13g2.toml]
set limits [::ronotasizer::limits::load $limits_path]
set kit [dict get $limits kit]
set corners [::ronotasizer::sizer::corners $limits]
set rows [::ronotasizer::sizer::rows $limits [::ronotasizer::limits::project $config_path $limits_path]]

# the committed block's candidate, found again by the search with no guard band
set result [::ronotasizer::sizer::search $kit $corners $rows {} {apply {{line} {}}}]
set candidate [dict get $result candidate]
dict set ::ronotasizer::sizer::rules headroom [dict get $kit headroom]

puts "# written by runs/headroom_sg13g2/window.tcl: the vcm window that headroom leaves the sized SG13G2 block at each corner"
puts "# of the sizer, with the outputs 0.1 V either side of vcm, and where vcm sits in it, in volts"
puts [format "%-9s %6s %7s %7s %7s" corner vdd low high vcm]
dict for {name corner} $corners {
    set window [::ronotasizer::sizer::headroom_window $kit $candidate [dict create $name $corner] 1e-6 0.1 0.45 0.55]
    set vdd [dict get $corner vdd]
    if {[llength $window] == 1} {
        puts [format "%-9s %6.2f %s" $name $vdd $window]
        continue
    }
    lassign $window low high
    puts [format "%-9s %6.2f %7.3f %7.3f %7.3f" $name $vdd [expr {$low * $vdd}] [expr {$high * $vdd}] \
        [expr {[dict get $candidate vcm_fraction] * $vdd}]]
}

# the margins that the output capacitors leave, as the sized MOS capacitors and as the largest MiM capacitor
puts ""
puts "# phase margins in degrees by the sizer's model with the outputs at vcm"
puts [format "%-9s %-22s %8s %8s" corner capacitor margin cm_margin]
set side [dict get $kit devices mim side_max]
dict for {name corner} $corners {
    if {![dict get $corner rows]} {
        continue
    }
    set rest [::ronotasizer::sizer::evaluate $kit $candidate $corner 1e-6 0]
    set fingers [dict get $candidate comp_fingers]
    foreach {label complete} [list "MOS, $fingers fingers" [list $fingers 0.0] \
            "MiM, $side um a side" [list 0 [::ronotasizer::sizing::mim_capacitance $kit $side $side [dict get $corner cap]]]] {
        set figures [::ronotasizer::sizer::complete $rest {*}$complete]
        puts [format "%-9s %-22s %8.2f %8.2f" $name $label [dict get $figures phase_margin] [dict get $figures cm_phase_margin]]
    }
}
