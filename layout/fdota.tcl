# run inside Magic: the driver sets library (the caller's package path),
# kit_name, sizing_path and output
lappend auto_path {*}$library
package require ronotasizer
foreach part {devices pair mirror guard well routing capacitors labels} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval ::ronotasizer::draw {
    variable probes {tail f1 f2 s1 s2 cmc cmo}
}

proc ::ronotasizer::draw::top {kit sizing} {
    variable prefix
    variable probes
    set rules [::ronotasizer::layout::rules $kit]
    set plan [::ronotasizer::layout::plan $sizing $kit]
    set cell [dict get $sizing cell]
    set prefix $cell

    foreach row [dict get $plan rows] {
        foreach unit [dict get $row units] {
            if {[dict get $unit type] eq "res"} {
                foreach length [::ronotasizer::layout::resistor_segments $rules [dict get $unit l]] {
                    unit_cell $kit $rules res $length 1
                }
            } else {
                unit_cell $kit $rules [dict get $unit type] [dict get $unit l] [dict get $unit nf]
            }
        }
    }
    foreach capacitor [dict get $plan capacitors] {
        capacitor_cell $kit $rules [dict get $capacitor w] [dict get $capacitor l]
    }
    cellname create $cell
    load $cell
    mirror_rows $kit $rules $plan nmos
    input_pair $kit $rules $plan
    mirror_rows $kit $rules $plan pmos
    nwell $kit $rules $plan
    routing $kit $rules $plan
    capacitors $kit $rules $plan
    labels $kit $rules $plan $::ronotasizer::fdota::ports $probes
    return $plan
}

proc ::ronotasizer::draw::main {kit_name sizing_path output} {
    set kit [::ronotasizer::kit::load $kit_name]
    set sizing [::ronotasizer::sizing::load $sizing_path $kit]
    set cell [dict get $sizing cell]
    cd $output

    # extents are read back in internal units, whatever units the kit's rc file chose
    units internal
    set plan [top $kit $sizing]

    puts "cell_box_nm = [cell_box]"
    puts "plan_box_nm = [dict get $plan drawn]"
    save $cell
    gds write $cell.gds
    ::ronotasizer::layout::gds_add_boxes $cell.gds $::ronotasizer::draw::marks

    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "drc_count = $count"
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "drc_error = $why ([llength $boxes])"
        }
    }
    foreach line [::ronotasizer::layout::size_lines $plan] {
        puts $line
    }
}

if {[catch {::ronotasizer::draw::main $kit_name $sizing_path $output} message]} {
    puts "layout_error = $message"
    puts $::errorInfo
}
quit -noprompt
