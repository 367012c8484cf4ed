# tap ring on the inside of a box: tap diffusion, its contacts and the
# kit's tap stack up to metal 1 all the way round; the stack alternates
# conductor and cut, the conductors below the top one as wide as a contact
proc ::ronotasizer::draw::tap_ring {kit rules box tap contact} {
    lassign $box x0 y0 x1 y1
    set width [dict get $rules tap_width]
    set centre [expr {$width / 2}]
    set half_contact [expr {[dict get $rules tap_contact] / 2}]
    set half_metal [expr {[dict get $rules tap_metal] / 2}]
    set inset [expr {$width + [dict get $rules tap_contact] + $centre}]
    set conductors {}
    set cuts [list $contact]
    set index 0
    foreach role [dict get $kit layers tap_stack] {
        if {[incr index] % 2} {
            lappend conductors [dict get $kit layers $role] $half_contact
        } else {
            lappend cuts [dict get $kit layers $role]
        }
    }
    lset conductors end $half_metal

    rectangle $tap $x0 $y0 $x1 [expr {$y0 + $width}]
    rectangle $tap $x0 [expr {$y1 - $width}] $x1 $y1
    rectangle $tap $x0 $y0 [expr {$x0 + $width}] $y1
    rectangle $tap [expr {$x1 - $width}] $y0 $x1 $y1

    foreach {layer half} $conductors {
        foreach y [list [expr {$y0 + $centre}] [expr {$y1 - $centre}]] {
            rectangle $layer [expr {$x0 + $centre - $half}] [expr {$y - $half}] [expr {$x1 - $centre + $half}] [expr {$y + $half}]
        }
        foreach x [list [expr {$x0 + $centre}] [expr {$x1 - $centre}]] {
            rectangle $layer [expr {$x - $half}] [expr {$y0 + $centre - $half}] [expr {$x + $half}] [expr {$y1 - $centre + $half}]
        }
    }

    # contact rows stop short of the corners so that the cut arrays of two sides never meet
    foreach layer $cuts {
        foreach y [list [expr {$y0 + $centre}] [expr {$y1 - $centre}]] {
            rectangle $layer [expr {$x0 + $inset}] [expr {$y - $half_contact}] [expr {$x1 - $inset}] [expr {$y + $half_contact}]
        }
        foreach x [list [expr {$x0 + $centre}] [expr {$x1 - $centre}]] {
            rectangle $layer [expr {$x - $half_contact}] [expr {$y0 + $inset}] [expr {$x + $half_contact}] [expr {$y1 - $inset}]
        }
    }
}

# guard ring: p-tap ring tied to the substrate net
proc ::ronotasizer::draw::guard_ring {kit rules ring} {
    tap_ring $kit $rules [dict get $ring box] [dict get $kit layers ptap] [dict get $kit layers ptapcont]
}
