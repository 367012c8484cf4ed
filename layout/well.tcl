# one n-well over all p rows, with an n-tap ring round each group of p rows
proc ::ronotasizer::draw::nwell {kit rules plan} {
    set well [dict get $plan well]
    if {[llength $well] == 0} {
        return
    }
    rectangle [dict get $kit layers nwell] {*}$well
    foreach ring [dict get $plan rings] {
        if {[dict get $ring type] eq "pmos"} {
            tap_ring $kit $rules [dict get $ring box] [dict get $kit layers ntap] [dict get $kit layers ntapcont]
        }
    }
}
