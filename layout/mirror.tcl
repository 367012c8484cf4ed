# rows of interdigitated mirrors and single devices of one type, with the
# substrate rings of the n rows
proc ::ronotasizer::draw::mirror_rows {kit rules plan type} {
    foreach row [dict get $plan rows] {
        if {[dict get $row section] eq $type} {
            place_row $kit $rules $row
        }
    }
    if {$type eq "nmos"} {
        foreach ring [dict get $plan rings] {
            if {[dict get $ring section] eq "nmos"} {
                guard_ring $kit $rules $ring
            }
        }
    }
}
