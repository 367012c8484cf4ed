#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ronotasizer
if {[llength $argv] != 1} {
    puts stderr "usage: run.tcl KIT"
    exit 2
}
set kit_name [lindex $argv 0]
set limits [::ronotasizer::limits::load [file join $root signoff fdota_$kit_name.limits.toml]]
set kit [dict get $limits kit]
set corners [::ronotasizer::sizer::corners $limits]
set sizing [::ronotasizer::sizing::load [::ronotasizer::sizing::default_path $kit_name] $kit]
set ibias [dict get $sizing ibias]

proc device {name key} {
    dict get $::sizing devices $name $key
}

# the sizer's candidate of the committed sizing
set candidate [dict create vcm_fraction [dict get $sizing vcm_fraction] \
    tail_density [device MB1 nf] src_density [device MB3 nf] sink_density [device MB5 nf] \
    srcctl_density [expr {[device M17 nf] / 2}] cmfb_fingers [device M11 nf] \
    pstack_fingers [device MB7 nf] nstack_fingers [device MB10 nf]]
dict with candidate {
    set input_current [expr {[device M0 nf] / (2 * $tail_density)}]
    set fold_current [expr {[device M9 nf] / $sink_density}]
    dict set candidate input_current $input_current
    dict set candidate fold_current $fold_current
    dict set candidate controlled_current [expr {[device M3B nf] / $srcctl_density}]
    dict set candidate in_density [expr {[device M1 nf] / double($input_current)}]
    dict set candidate pcas_density [expr {[device M5 nf] / $fold_current}]
    dict set candidate ncas_density [expr {[device M7 nf] / $fold_current}]
    dict set candidate pstack_current [expr {[device MB6 nf] / $tail_density}]
    dict set candidate nstack_current [expr {[device MB9 nf] / $src_density}]
}
foreach {group name} {in M1 tail M0 src M3A srcctl M3B pcas M5 ncas M7 sink M9 pstack MB7 nstack MB10 cmfb M11 cmdeg R1} {
    dict set candidate ${group}_l [device $name l]
}
if {[dict exists $sizing devices MC1 type]} {
    dict set candidate comp_type mim
    dict set candidate comp_side [device MC1 w]
    dict set candidate comp_fingers 0
    dict set candidate comp_l [lindex [dict get $::ronotasizer::sizer::choices comp lengths] 0]
} else {
    dict set candidate comp_type mos
    dict set candidate comp_fingers [device MC1 nf]
    dict set candidate comp_l [device MC1 l]
}

# the candidate must give back the committed sizing
set rebuilt [::ronotasizer::sizer::sizing $kit $candidate $ibias]
foreach name [dict keys [dict get $sizing devices]] {
    if {[dict get $rebuilt devices $name] ne [dict get $sizing devices $name]} {
        error "the candidate gives $name [dict get $rebuilt devices $name], the sizing [dict get $sizing devices $name]"
    }
}

# the sizer's own capacitor steps, at each corner's own and at the least capacitor corner
proc capacitances {candidate step} {
    global kit corners
    if {[dict get $candidate comp_type] ne "mim"} {
        return [list [dict map {name corner} $corners {expr 0.0}] 0.0]
    }
    lassign [::ronotasizer::sizer::capacitor_steps $kit $corners [dict keys $corners]] - mim sides
    set index [lsearch -exact -real $sides [expr {[dict get $candidate comp_side] + $step}]]
    if {$index < 0} {
        error "the sizer has no MiM step of [expr {[dict get $candidate comp_side] + $step}] um"
    }
    lrange [lindex $mim $index] 1 2
}

puts "# written by runs/phase_margin_model/run.tcl $kit_name: the sizer's phase margins in degrees and unity-gain\
    frequency in MHz of the committed sizing, with its output capacitor and one step smaller, at each corner and\
    crossing with its own passives and with the least capacitance of the table's capacitor corners"
puts [format "%-5s %-8s %-6s %8s %8s %8s %8s" step corner passives pm pm_swing cm_pm ugbw]
foreach step {0 -1} {
    set stepped $candidate
    if {[dict get $candidate comp_type] eq "mos"} {
        dict incr stepped comp_fingers $step
    }
    lassign [capacitances $candidate $step] own least
    dict for {name corner} $corners {
        set rest [::ronotasizer::sizer::evaluate $kit $stepped $corner $ibias 0]
        set swing [::ronotasizer::sizer::evaluate $kit $stepped $corner $ibias [expr {[dict get $::ronotasizer::sizer::rules swing] / 2.0}]]
        foreach passives {own least} capacitance [list [dict get $own $name] $least] {
            set at_rest [::ronotasizer::sizer::complete $rest [dict get $stepped comp_fingers] $capacitance]
            set apart [::ronotasizer::sizer::complete $swing [dict get $stepped comp_fingers] $capacitance]
            # the common-mode loop is held with each corner's own passives only
            set cm -
            if {$passives eq "own"} {
                set cm [format %.2f [dict get $at_rest cm_phase_margin]]
            }
            puts [format "%-5s %-8s %-6s %8.2f %8.2f %8s %8.3f" $step $name $passives [dict get $at_rest phase_margin] \
                [dict get $apart phase_margin_swing] $cm [dict get $at_rest ugbw]]
        }
    }
}
