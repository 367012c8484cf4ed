namespace eval ::ronotasizer::sizing {}

proc ::ronotasizer::sizing::default_path {kit_name} {
    return [file join $::ronotasizer::kit::root designs fdota_$kit_name sizing.tcl]
}

# read a sizing dictionary without letting it run anything but dict and list commands
proc ::ronotasizer::sizing::load {path kit} {
    if {![file readable $path]} {
        error "sizing dictionary $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set safe [interp create -safe]
    set failed [catch {$safe eval $text} sizing]
    interp delete $safe
    if {$failed} {
        error "sizing dictionary $path cannot be read: $sizing"
    }
    if {[catch {dict size $sizing}]} {
        error "sizing dictionary $path does not evaluate to a dictionary"
    }
    check $sizing $kit $path
    return $sizing
}

proc ::ronotasizer::sizing::check {sizing kit path} {
    foreach key {kit cell ibias vcm_fraction devices} {
        if {![dict exists $sizing $key]} {
            error "sizing dictionary $path has no '$key'"
        }
    }
    if {[dict get $sizing kit] ne [dict get $kit name]} {
        error "sizing dictionary $path is for kit '[dict get $sizing kit]', not '[dict get $kit name]'"
    }
    foreach key {ibias vcm_fraction} {
        set value [dict get $sizing $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing dictionary $path has '$key' = '$value', which is not a positive number"
        }
    }
    if {[dict get $sizing vcm_fraction] >= 1} {
        error "sizing dictionary $path has vcm_fraction [dict get $sizing vcm_fraction], which is not below 1"
    }

    set devices [dict get $sizing devices]
    if {[catch {dict size $devices}]} {
        error "sizing dictionary $path: 'devices' is not a dictionary"
    }
    set lmin [lindex [dict get $kit lengths] 0]
    set lmax [dict get $kit length_max]
    foreach name [::ronotasizer::fdota::device_names] {
        if {![dict exists $devices $name]} {
            error "sizing dictionary $path has no entry for device $name"
        }
        set entry [dict get $devices $name]
        if {[catch {dict size $entry}]} {
            error "sizing dictionary $path: the entry of device $name is not a dictionary"
        }
        set keys [expr {[::ronotasizer::fdota::is_transistor $name] ? {l nf} : {l}}]
        foreach key $keys {
            if {![dict exists $entry $key]} {
                error "sizing dictionary $path: device $name has no '$key'"
            }
        }
        set l [dict get $entry l]
        if {![::ronotasizer::fdota::is_transistor $name]} {
            if {![string is double -strict $l] || $l <= 0} {
                error "sizing dictionary $path: resistor $name has l = '$l', which is not a positive length"
            }
            continue
        }
        set nf [dict get $entry nf]
        if {![string is double -strict $l] || $l < $lmin || $l > $lmax} {
            error "sizing dictionary $path: device $name has l = '$l', outside the kit's $lmin to $lmax um"
        }
        if {![string is integer -strict $nf] || $nf < 1} {
            error "sizing dictionary $path: device $name has nf = '$nf', which is not a positive whole number"
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni [::ronotasizer::fdota::device_names]} {
            error "sizing dictionary $path names device $name, which fdota does not have"
        }
    }
}

proc ::ronotasizer::sizing::width {sizing kit name} {
    if {![::ronotasizer::fdota::is_transistor $name]} {
        set type [dict get [::ronotasizer::fdota::device $name] type]
        return [dict get $kit devices $type width]
    }
    return [expr {[dict get $sizing devices $name nf] * [dict get $kit finger_width]}]
}

# sum of W*L over the transistors of the schematic, dummies excluded
proc ::ronotasizer::sizing::gate_area {sizing kit} {
    set area 0.0
    foreach name [::ronotasizer::fdota::device_names] {
        if {![::ronotasizer::fdota::is_transistor $name]} {
            continue
        }
        set l [dict get $sizing devices $name l]
        set area [expr {$area + [width $sizing $kit $name] * $l}]
    }
    return $area
}
