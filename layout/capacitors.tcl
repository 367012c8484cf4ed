proc ::ronotasizer::draw::capacitor_name {w l} {
    variable prefix
    return [format "%s_mim_w%s_l%s" $prefix [length_label $w] [length_label $l]]
}

# one generator cell for each capacitor size; its capacitor, top plate
# contact, bottom plate contact and outline must be what the placement
# assumed
proc ::ronotasizer::draw::capacitor_cell {kit rules w l} {
    variable cells
    set name [capacitor_name $w $l]
    if {[dict exists $cells $name]} {
        return $name
    }
    set generator [dict get $kit devices mim generator]
    set size [dict create w [::ronotasizer::layout::um $w] l [::ronotasizer::layout::um $l]]
    set parameters [${generator}_check [dict merge [${generator}_defaults] [dict get $kit magic parameters mim] $size]]
    cellname create $name
    load $name
    box values 0 0 0 0
    ${generator}_draw $parameters

    set capacitor [extent [dict get $kit layers mimcap]]
    set contact [extent [dict get $kit layers mim_contact]]
    set plate_via [lindex [dict get $kit layers mim_top] 1]
    set via [extent [dict get $kit layers $plate_via]]
    set outline [cell_box]
    lassign $capacitor x0 y0 x1 y1
    set inset [expr {[dict get $rules mim_top_inset] + [dict get $rules via4_extension]}]
    set expected [list \
        capacitor [list $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]] \
        contact [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]] \
        via [list [expr {$x1 + [dict get $rules mim_contact_via]}] {*}[lrange $via 1 end]] \
        outline [list [expr {$x0 - [dict get $rules mim_surround]}] [expr {$y0 - [dict get $rules mim_end]}] \
            [expr {$x1 + [dict get $rules mim_contact]}] [expr {$y1 + [dict get $rules mim_end]}]]]
    foreach {part box} $expected {
        if {[set $part] ne $box} {
            error "generator cell $name has its $part at {[set $part]} nm, the placement expects {$box}"
        }
    }

    # getcell puts the lower left corner of the cell's fixed box, which the
    # generator sets to the bottom plate without its contact, where it is told
    set fixed $outline
    if {![catch {property FIXED_BBOX} value] && [llength $value] == 4} {
        set scale [expr {[cif scale out] * 1000.0}]
        set fixed [lmap corner $value {expr {int(round($corner * $scale))}}]
    }
    lassign $fixed fx0 fy0 fx1
    save $name
    dict set cells $name [list [expr {$fx0 - $x0}] [expr {$fx1 - $x1}] [expr {$fy0 - $y0}]]
    return $name
}

# the capacitors over the transistors, the reach on the top stack's metal
# and its vias from each top plate down to its net's spine, and the vias
# from each bottom plate down to the tracks of its net; a metal between two
# vias of a stack gets a pad of the least metal 3 area first, which a
# larger via then covers
proc ::ronotasizer::draw::capacitors {kit rules plan} {
    variable cells
    set m3 [dict get $kit layers m3]
    set top [lassign [dict get $kit layers mim_top] reach]
    set reach [dict get $kit layers $reach]
    set bottom [dict get $kit layers mim_bottom]
    set half_pad [expr {[dict get $rules spine_width] / 2}]
    set pad [::ronotasizer::layout::pad_length $rules]
    set scale [expr {[cif scale out] * 1000.0}]
    foreach capacitor [dict get $plan capacitors] {
        set device [dict get $capacitor device]
        set name [capacitor_name [dict get $capacitor w] [dict get $capacitor l]]
        lassign [dict get $cells $name] left right bottom_offset
        lassign [dict get $capacitor box] x0 y0
        set y [expr {$y0 + $bottom_offset}]
        if {[dict get $capacitor flip]} {
            set x [expr {$x0 - $right}]
            box values [um $x] [um $y] [um $x] [um $y]
            getcell $name h
        } else {
            set x [expr {$x0 + $left}]
            box values [um $x] [um $y] [um $x] [um $y]
            getcell $name
        }
        identify $device
        select clear
        select cell $device
        set placed [lmap value [select bbox] {expr {int(round($value * $scale))}}]
        select clear
        if {$placed ne [dict get $capacitor cell]} {
            error "capacitor $device is drawn over {$placed} nm, the placement expects {[dict get $capacitor cell]}"
        }

        lassign [dict get $capacitor island] x y
        rectangle $reach {*}[dict get $capacitor stub]
        via_stack $kit $rules $top $x $y $half_pad $pad

        foreach contact [dict get $capacitor contacts] {
            lassign $contact x y
            rectangle $m3 [expr {$x - $half_pad}] [expr {$y - $pad / 2}] [expr {$x + $half_pad}] [expr {$y + $pad / 2}]
            via2 $kit $x $y [dict get $rules via2_size] [dict get $rules via_extension]
            via_stack $kit $rules $bottom $x $y $half_pad $pad
        }
    }
}

# a stack that starts and ends with a cut: the metal pads between its cuts, then the cuts
proc ::ronotasizer::draw::via_stack {kit rules stack x y half_pad pad} {
    for {set i 1} {$i < [llength $stack] - 1} {incr i 2} {
        rectangle [dict get $kit layers [lindex $stack $i]] [expr {$x - $half_pad}] [expr {$y - $pad / 2}] \
            [expr {$x + $half_pad}] [expr {$y + $pad / 2}]
    }
    foreach cut [::ronotasizer::layout::stack_cuts $stack 0] {
        square [dict get $kit layers $cut] $x $y [dict get $rules ${cut}_size]
    }
}
