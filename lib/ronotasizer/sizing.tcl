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
        if {[dict exists $entry type]} {
            check_capacitor $entry $name $kit $path
            continue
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

# an output capacitor drawn as the kit's MiM capacitor
proc ::ronotasizer::sizing::check_capacitor {entry name kit path} {
    if {[dict get [::ronotasizer::fdota::device $name] group] ne "comp"} {
        error "sizing dictionary $path: device $name has a type, which only the output capacitors may have"
    }
    if {[dict get $entry type] ne "mim"} {
        error "sizing dictionary $path: device $name has type '[dict get $entry type]', not mim"
    }
    if {![dict exists $kit devices mim]} {
        error "sizing dictionary $path: device $name is a MiM capacitor, which kit [dict get $kit name] does not describe"
    }
    set mim [dict get $kit devices mim]
    foreach key {w l} {
        if {![dict exists $entry $key]} {
            error "sizing dictionary $path: device $name has no '$key'"
        }
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value < [dict get $mim side_min] || $value > [dict get $mim side_max]} {
            error "sizing dictionary $path: device $name has $key = '$value', outside the kit's [dict get $mim side_min] to [dict get $mim side_max] um"
        }
    }
}

# a figure of a passive device at a corner of its own, such as high or low
proc ::ronotasizer::sizing::passive {kit type key corner} {
    set values [dict get $kit devices $type $key]
    if {![dict exists $values $corner]} {
        error "kit [dict get $kit name] gives its $type no $key at the corner '$corner'"
    }
    return [dict get $values $corner]
}

# capacitance of a MiM capacitor of the kit, w and l in um
proc ::ronotasizer::sizing::mim_capacitance {kit w l {corner typical}} {
    set offset [passive $kit mim width_offset $corner]
    return [expr {[passive $kit mim area_capacitance $corner] * ($w + $offset) * ($l + $offset)}]
}

# resistance of the kit's resistor of length l in um, at a corner and a temperature
proc ::ronotasizer::sizing::resistance {kit l {corner typical} {temp ""}} {
    set temperature [dict get $kit devices res temperature]
    if {$temp eq ""} {
        set temp [dict get $temperature nominal]
    }
    set rise [expr {$temp - [dict get $temperature nominal]}]
    set factor [expr {1 + [dict get $temperature linear] * $rise + [dict get $temperature quadratic] * $rise ** 2}]
    expr {([passive $kit res ohms_per_um $corner] * $l + [passive $kit res contact_ohms $corner]) * $factor}
}

proc ::ronotasizer::sizing::width {sizing kit name} {
    if {[dict exists $sizing devices $name type]} {
        return [dict get $sizing devices $name w]
    }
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
        if {![::ronotasizer::fdota::is_transistor $name $sizing]} {
            continue
        }
        set l [dict get $sizing devices $name l]
        set area [expr {$area + [width $sizing $kit $name] * $l}]
    }
    return $area
}
