namespace eval ::ronotasizer::draw {
    variable cells {}
    variable marks {}
    variable prefix fdota
}

proc ::ronotasizer::draw::um {nm} {
    return [::ronotasizer::layout::um $nm]um
}

proc ::ronotasizer::draw::rectangle {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc ::ronotasizer::draw::square {layer x y size} {
    set half [expr {$size / 2}]
    rectangle $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# bounding box of one layer of the edit cell, in nm
proc ::ronotasizer::draw::extent {layer} {
    select top cell
    select clear
    select area $layer
    set scale [expr {[cif scale out] * 1000.0}]
    set result [lmap value [select bbox] {expr {int(round($value * $scale))}}]
    select clear
    return $result
}

proc ::ronotasizer::draw::cell_box {} {
    select top cell
    set scale [expr {[cif scale out] * 1000.0}]
    return [lmap value [box values] {expr {int(round($value * $scale))}}]
}

# a length in nm as it appears in a cell name, 0.5 um as 0p5
proc ::ronotasizer::draw::length_label {nm} {
    string map {. p} [string trimright [string trimright [::ronotasizer::layout::um $nm] 0] .]
}

proc ::ronotasizer::draw::cell_name {type l nf} {
    variable prefix
    return [format "%s_%s_l%s_nf%d" $prefix $type [length_label $l] $nf]
}

# one generator cell for each type, length and finger count; its drawn
# geometry must be what the placement assumed
proc ::ronotasizer::draw::unit_cell {kit rules type l nf} {
    variable cells
    set name [cell_name $type $l $nf]
    if {[dict exists $cells $name]} {
        return $name
    }
    set generator [dict get $kit devices $type generator]
    if {$type eq "res"} {
        set size [dict create w [dict get $kit devices res width] l [::ronotasizer::layout::um $l]]
    } else {
        set size [dict create w [dict get $kit finger_width] l [::ronotasizer::layout::um $l] nf $nf]
    }
    set parameters [${generator}_check [dict merge [${generator}_defaults] [dict get $kit magic parameters $type] $size]]
    cellname create $name
    load $name
    box values 0 0 0 0
    ${generator}_draw $parameters
    if {$type eq "res"} {
        return [resistor_cell $kit $rules $name $l]
    }

    set channel [extent [dict get $kit layers channel $type]]
    set poly [extent [dict get $kit layers poly]]
    set diffusion [extent [dict get $kit layers diffusion $type]]
    lassign $channel x0 y0 x1 y1
    set step [expr {2 * [dict get $rules gate_to_contact]}]
    set expected [list \
        channel [list $x0 $y0 [expr {$x0 + $nf * $l + ($nf - 1) * $step}] [expr {$y0 + [dict get $rules finger_width]}]] \
        poly [list $x0 [expr {$y0 - [dict get $rules gate_contact $type] - [dict get $rules gate_contact_extent]}] \
            $x1 [expr {$y1 + [dict get $rules gate_extension]}]] \
        diffusion [list [expr {$x0 - [dict get $rules diffusion_end]}] $y0 [expr {$x1 + [dict get $rules diffusion_end]}] $y1]]
    foreach {part box} $expected {
        if {[set $part] ne $box} {
            error "generator cell $name has its $part at {[set $part]} nm, the placement expects {$box}"
        }
    }
    lassign [cell_box] left bottom
    save $name
    dict set cells $name [list [expr {$x0 - $left}] [expr {$y0 - $bottom}]]
    return $name
}

# the generator draws a resistor upright and centred on the origin; it is
# placed turned by 90 degrees so that it lies along its row
proc ::ronotasizer::draw::resistor_cell {kit rules name l} {
    variable cells
    variable marks
    set body [extent [dict get $kit layers resistor]]
    set contacts [extent [dict get $kit layers resistor_contact]]
    set half_body [expr {$l / 2 - [dict get $rules resistor_trim]}]
    set half_length [expr {$half_body + [dict get $rules resistor_contact]}]
    if {[lindex $body 1] != -$half_body || [lindex $body 3] != $half_body
            || [lindex $contacts 1] != -$half_length || [lindex $contacts 3] != $half_length} {
        error "generator cell $name has its body at {$body} and its contacts at {$contacts} nm, the placement expects them at +-$half_body and +-$half_length"
    }
    lassign [cell_box] x0 y0 x1 y1
    if {$x0 != -$x1 || $y0 != -$y1} {
        error "generator cell $name is not centred on its origin: {$x0 $y0 $x1 $y1} nm"
    }
    if {[dict exists $kit magic marks res]} {
        set grow [dict get $rules resistor_mark]
        foreach layer [dict get $kit magic marks res] {
            dict lappend marks $name [list {*}$layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
        }
    }
    save $name
    dict set cells $name [list $x1 $y1]
    return $name
}

# device placement: the unit's channel starts one diffusion end right of the
# unit's x and sits on the row's diffusion edge
proc ::ronotasizer::draw::place_unit {kit rules row unit instance} {
    variable cells
    if {[dict get $unit type] eq "res"} {
        place_resistor $kit $rules $row $unit $instance
        return
    }
    set name [cell_name [dict get $unit type] [dict get $unit l] [dict get $unit nf]]
    lassign [dict get $cells $name] dx dy
    set x [expr {[dict get $unit x] + [dict get $rules diffusion_end] - $dx}]
    set y [expr {[dict get $row y] - $dy}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name
    identify $instance
}

# the segments of a folded resistor, centred on the unit and stacked across
# the row, linked in series at alternate ends, with the free ends led out
# to the lanes at the unit's ends; a flipped unit is drawn mirrored
proc ::ronotasizer::draw::place_resistor {kit rules row unit instance} {
    variable cells
    set lengths [::ronotasizer::layout::resistor_segments $rules [dict get $unit l]]
    set offsets [::ronotasizer::layout::resistor_offsets $rules [llength $lengths]]
    set x [expr {[dict get $unit x] + [::ronotasizer::layout::unit_length $rules $unit] / 2}]
    set y [dict get $row y]
    set count 0
    foreach length $lengths offset $offsets {
        set name [cell_name res $length 1]
        lassign [dict get $cells $name] half_width half_length
        set left [expr {$x - $half_length}]
        set bottom [expr {$y + $offset - $half_width}]
        box values [um $left] [um $bottom] [um $left] [um $bottom]
        getcell $name 90
        identify ${instance}_[incr count]
    }

    set m1 [dict get $kit layers m1]
    set half [expr {[dict get $rules via1_size] / 2 + [dict get $rules via1_surround]}]
    set reach [expr {[tcl::mathfunc::max {*}$lengths] / 2 - [dict get $rules resistor_trim] + [dict get $rules resistor_contact] / 2}]
    set side [expr {[dict exists $unit flip] && [dict get $unit flip] ? -1 : 1}]
    for {set j 0} {$j < [llength $offsets] - 1} {incr j} {
        set end [expr {$j % 2 ? $x - $side * $reach : $x + $side * $reach}]
        rectangle $m1 [expr {$end - $half}] [expr {$y + [lindex $offsets $j] - $half}] \
            [expr {$end + $half}] [expr {$y + [lindex $offsets [expr {$j + 1}]] + $half}]
    }
    foreach terminal [::ronotasizer::layout::unit_terminals $rules $unit] {
        lassign $terminal kind lane net offset
        if {$lane < $x} {
            rectangle $m1 [expr {$lane - $half}] [expr {$y + $offset - $half}] [expr {$x - $reach}] [expr {$y + $offset + $half}]
        } else {
            rectangle $m1 [expr {$x + $reach}] [expr {$y + $offset - $half}] [expr {$lane + $half}] [expr {$y + $offset + $half}]
        }
    }
}

proc ::ronotasizer::draw::place_row {kit rules row} {
    set count 0
    foreach unit [dict get $row units] {
        place_unit $kit $rules $row $unit [format "%s_%s_%d" [dict get $row name] [dict get $unit device] [incr count]]
    }
}
