# a net's label sits on its spine if it has one, else on its first track
proc ::ronotasizer::draw::label_place {rules plan net} {
    if {[dict exists $plan spines $net]} {
        set spine [dict get $plan spines $net]
        set y [expr {([dict get $spine y0] + [dict get $spine y1]) / 2}]
        return [list m3 [dict get $spine x] [expr {($y / 10) * 10}]]
    }
    foreach row [dict get $plan rows] {
        if {[dict exists $row tracks $net]} {
            set track [dict get $row tracks $net]
            set x [expr {(([dict get $track x0] + [dict get $track x1]) / 20) * 10}]
            return [list m2 $x [::ronotasizer::layout::track_y $rules $row $net]]
        }
    }
    error "net $net has no wire to carry its label"
}

# ports in the order of the topology, then the probed inner nets as plain labels
proc ::ronotasizer::draw::labels {kit rules plan ports probes} {
    set index 0
    foreach net [concat $ports $probes] {
        lassign [label_place $rules $plan $net] layer x y
        box values [um [expr {$x - 50}]] [um [expr {$y - 50}]] [um [expr {$x + 50}]] [um [expr {$y + 50}]]
        label $net c [dict get $kit layers $layer]
        if {$net in $ports} {
            port make [incr index]
        }
    }
}
