#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ronotasizer
set limits [::ronotasizer::limits::load [file join $root signoff fdota_sg13g2.limits.toml]]
set kit [dict get $limits kit]
set corners [::ronotasizer::sizer::corners $limits]
set ::ronotasizer::sizer::choices [dict merge $::ronotasizer::sizer::choices [dict get $kit choices]]

# signal path at the SG13G2 grid's lowest current densities
set path {input_current 6 fold_current 4 controlled_current 2 in_l 1 in_density 4 src_l 4 src_density 2
    srcctl_l 2 srcctl_density 2 pcas_l 0.5 pcas_density 2 ncas_l 0.5 ncas_density 2 sink_l 4 sink_density 2}

puts "# written by runs/headroom_sg13g2/run.tcl: the highest upper bound on vcm that any PMOS stack option leaves and the"
puts "# lowest lower bound that any NMOS stack option leaves, in volts, at each corner, with the headroom above VDSAT given"
puts [format "%-9s %-8s %8s %8s %8s" headroom corner upper lower window]
foreach headroom {0.05 0.0} {
    dict set ::ronotasizer::sizer::rules headroom $headroom
    foreach group {pstack nstack} {
        set best($group) {}
        foreach item [::ronotasizer::sizer::options $group $kit [dict filter $path key *_current]] {
            set bounds [::ronotasizer::sizer::bias_bounds $kit $corners $path $group [lindex $item 0] 1e-6]
            set i 0
            foreach bound $bounds {
                lassign $bound lower upper
                if {$group eq "pstack"} {
                    set value $upper
                    if {![dict exists $best($group) $i] || $value > [dict get $best($group) $i]} { dict set best($group) $i $value }
                } else {
                    set value $lower
                    if {![dict exists $best($group) $i] || $value < [dict get $best($group) $i]} { dict set best($group) $i $value }
                }
                incr i
            }
        }
    }
    set i 0
    foreach name [dict keys $corners] {
        set upper [expr {[dict exists $best(pstack) $i] ? [dict get $best(pstack) $i] : "none"}]
        set lower [expr {[dict exists $best(nstack) $i] ? [dict get $best(nstack) $i] : "none"}]
        set window [expr {$upper ne "none" && $lower ne "none" ? [format %.3f [expr {$upper - $lower}]] : "none"}]
        puts [format "%-9s %-8s %8s %8s %8s" $headroom $name \
            [expr {$upper eq "none" ? $upper : [format %.3f $upper]}] [expr {$lower eq "none" ? $lower : [format %.3f $lower]}] $window]
        incr i
    }
}

# gm/gds at the saturation voltage plus each kit's headroom, against gm/gds at 0.5 V, at ss_hot and about 0.25 uA/um
puts ""
puts [format "%-7s %-5s %8s %9s %8s %9s %9s" kit L vdsat headroom vds gm/gds fraction]
foreach {name current headroom} {sky130 1e-6 0.05 sg13g2 0.5e-6 0.0} {
    set corner [dict get [::ronotasizer::sizer::corners [::ronotasizer::limits::load [file join $root signoff fdota_$name.limits.toml]]] ss_hot]
    foreach l {0.5 4} {
        set vdsat [dict get [::ronotasizer::sizer::row $corner nmos $l $current 0.3] vdsat]
        set vds [expr {$vdsat + $headroom}]
        set at [dict get [::ronotasizer::sizer::row $corner nmos $l $current $vds] gm_gds]
        set plateau [dict get [::ronotasizer::sizer::row $corner nmos $l $current 0.5] gm_gds]
        puts [format "%-7s %-5s %8.3f %9.3f %8.3f %9.1f %9.2f" $name $l $vdsat $headroom $vds $at [expr {$at / $plateau}]]
    }
}
