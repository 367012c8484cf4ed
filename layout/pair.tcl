# input pair array: its two rows and its own substrate ring
proc ::ronotasizer::draw::input_pair {kit rules plan} {
    foreach row [dict get $plan rows] {
        if {[dict get $row section] eq "pair"} {
            place_row $kit $rules $row
        }
    }
    foreach ring [dict get $plan rings] {
        if {[dict get $ring section] eq "pair"} {
            guard_ring $kit $rules $ring
        }
    }
}
