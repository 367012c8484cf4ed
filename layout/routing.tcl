# routing: a metal 2 track per net and row, metal 1 from each strip and gate
# up to its track, metal 3 spines between rows
proc ::ronotasizer::draw::routing {kit rules plan} {
    set m1 [dict get $kit layers m1]
    set m2 [dict get $kit layers m2]
    set m3 [dict get $kit layers m3]
    set half_track [expr {[dict get $rules track_width] / 2}]
    set half_via1 [expr {[dict get $rules via1_size] / 2}]
    set half_stub [expr {[dict get $rules stub_width] / 2}]
    set half_strip [expr {[dict get $rules strip_width] / 2}]
    set reach [expr {$half_via1 + [dict get $rules via_extension]}]
    set width [dict get $rules finger_width]
    set via1_size [dict get $rules via1_size]
    set via2_size [dict get $rules via2_size]
    set extension [dict get $rules via_extension]
    set surround [dict get $rules via1_surround]
    set half_pad [expr {$half_via1 + $surround}]

    foreach row [dict get $plan rows] {
        set y [dict get $row y]
        dict for {net track} [dict get $row tracks] {
            set track_y [::ronotasizer::layout::track_y $rules $row $net]
            rectangle $m2 [dict get $track x0] [expr {$track_y - $half_track}] [dict get $track x1] [expr {$track_y + $half_track}]
        }

        foreach terminal [::ronotasizer::layout::row_terminals $rules $row] {
            lassign $terminal kind x net offset
            set track_y [::ronotasizer::layout::track_y $rules $row $net]
            if {$kind eq "gate"} {
                set contact_y [expr {$y - [dict get $rules gate_contact [dict get $row type]]}]
                rectangle $m1 [expr {$x - $half_stub}] $contact_y [expr {$x + $half_stub}] [expr {$track_y + $reach}]
            } elseif {$kind eq "end"} {
                set end_y [expr {$y + $offset}]
                rectangle $m1 [expr {$x - $half_pad}] [expr {min($end_y, $track_y) - $reach}] \
                    [expr {$x + $half_pad}] [expr {max($end_y, $track_y) + $reach}]
            } elseif {$track_y + $reach > $y + $width} {
                rectangle $m1 [expr {$x - $half_strip}] [expr {$y + $width / 2}] [expr {$x + $half_strip}] [expr {$track_y + $reach}]
            }
            via1 $kit $x $track_y $via1_size $extension $surround
        }
        foreach join [::ronotasizer::layout::joined_pads $rules $row] {
            lassign $join net x0 x1
            set track_y [::ronotasizer::layout::track_y $rules $row $net]
            rectangle $m1 [expr {$x0 - $half_pad}] [expr {$track_y - $reach}] [expr {$x1 + $half_pad}] [expr {$track_y + $reach}]
        }

        set supply_y [::ronotasizer::layout::track_y $rules $row [dict get $row supply]]
        foreach x [dict get $row sides] {
            via1 $kit $x $supply_y $via1_size $extension $surround
        }
    }

    set half_spine [expr {[dict get $rules spine_width] / 2}]
    dict for {net spine} [dict get $plan spines] {
        set x [dict get $spine x]
        rectangle $m3 [expr {$x - $half_spine}] [dict get $spine y0] [expr {$x + $half_spine}] [dict get $spine y1]
        foreach row [dict get $plan rows] {
            if {[dict get $row name] in [dict get $spine rows]} {
                via2 $kit $x [::ronotasizer::layout::track_y $rules $row $net] $via2_size $extension
            }
        }
    }
}

# the metal below a via reaches past it across the wire too, since a strip,
# stub or track narrower than the via does not count as its enclosure; some
# kits want it past the sides as well
proc ::ronotasizer::draw::via1 {kit x y size extension surround} {
    set half [expr {$size / 2}]
    rectangle [dict get $kit layers m1] [expr {$x - $half - $surround}] [expr {$y - $half - $extension}] \
        [expr {$x + $half + $surround}] [expr {$y + $half + $extension}]
    square [dict get $kit layers via1] $x $y $size
}

proc ::ronotasizer::draw::via2 {kit x y size extension} {
    set half [expr {$size / 2}]
    rectangle [dict get $kit layers m2] [expr {$x - $half - $extension}] [expr {$y - $half}] [expr {$x + $half + $extension}] [expr {$y + $half}]
    square [dict get $kit layers via2] $x $y $size
}
