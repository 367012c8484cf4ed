namespace eval ::ronotasizer::layout {
    variable required_rules {
        track_pitch track_width track_extension track_gap stub_width strip_width
        via1_size via1_surround via2_size via_extension m1_space spine_pitch spine_width
        gate_to_contact diffusion_end gate_contact gate_contact_extent gate_extension
        resistor_contact resistor_trim resistor_pitch resistor_clearance resistor_segment resistor_margin resistor_lane
        unit_space row_space tap_width tap_contact tap_metal ring_clearance ring_space
        well_enclosure tap_implant well_space tap_distance
    }
    variable required_layers {
        m1 via1 m2 via2 m3 nwell ptap ntap ptapcont ntapcont tap_stack
        poly channel diffusion resistor resistor_contact
    }
    variable capacitor_rules {
        mim_surround mim_end mim_contact mim_contact_via mim_top_inset mim_via_space mim_metal_space
        m3_space m3_area m4_wide_space m5_width m5_space via4_extension
    }
    variable capacitor_layers {mimcap mim_contact mim_top mim_bottom}
}

# plan lengths are whole nanometres so that sums of rule values stay exact
proc ::ronotasizer::layout::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc ::ronotasizer::layout::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc ::ronotasizer::layout::rules {kit} {
    variable required_rules
    variable required_layers
    if {![dict exists $kit rules]} {
        error "kit description [dict get $kit name] has no layout rules"
    }
    if {![dict exists $kit layers]} {
        error "kit description [dict get $kit name] has no layout layers"
    }
    foreach key $required_rules {
        if {![dict exists $kit rules $key]} {
            error "kit description [dict get $kit name] has no rule $key for its layout"
        }
    }
    require_layers $kit $required_layers
    if {[dict exists $kit magic marks res] && [llength [dict get $kit magic marks res]] > 0 && ![dict exists $kit rules resistor_mark]} {
        error "kit description [dict get $kit name] has no rule resistor_mark for its layout"
    }
    set rules {}
    dict for {key value} [dict get $kit rules] {
        if {[llength $value] > 1} {
            dict for {type length} $value {
                dict set rules $key $type [nm $length]
            }
        } else {
            dict set rules $key [nm $value]
        }
    }
    dict set rules finger_width [nm [dict get $kit finger_width]]
    if {![dict exists $kit grid]} {
        error "kit description [dict get $kit name] has no grid"
    }
    dict set rules grid [nm [dict get $kit grid]]
    if {[dict exists $kit devices res width]} {
        dict set rules resistor_width [nm [dict get $kit devices res width]]
    }

    # capacitor vias by place: the plate via under the reach metal, the via
    # that lands on a spine, and the widest via up from a bottom plate pad
    if {[dict exists $kit layers mim_top] && [dict exists $kit layers mim_bottom]} {
        set top [stack_cuts [dict get $kit layers mim_top] 1]
        set bottom [stack_cuts [dict get $kit layers mim_bottom] 0]
        set missing [lmap cut [concat $top $bottom] {expr {[dict exists $rules ${cut}_size] ? [continue] : $cut}}]
        if {[llength $top] > 0 && [llength $bottom] > 0 && [llength $missing] == 0} {
            dict set rules plate_via_size [dict get $rules [lindex $top 0]_size]
            dict set rules spine_via_size [dict get $rules [lindex $top end]_size]
            dict set rules bottom_via_size [tcl::mathfunc::max {*}[lmap cut $bottom {dict get $rules ${cut}_size}]]
        }
    }
    return $rules
}

# unit geometry

# a stack role names a list of roles, each of which needs its layer too
proc ::ronotasizer::layout::require_layers {kit roles} {
    foreach role $roles {
        if {![dict exists $kit layers $role]} {
            error "kit description [dict get $kit name] has no layer $role for its layout"
        }
        if {$role in {tap_stack mim_top mim_bottom}} {
            require_layers $kit [dict get $kit layers $role]
        }
    }
}

# metal and cut roles of a stack alternate; a capacitor's top stack starts
# with the reach metal, its bottom stack with a cut
proc ::ronotasizer::layout::stack_cuts {stack first} {
    set cuts {}
    for {set i $first} {$i < [llength $stack]} {incr i 2} {
        lappend cuts [lindex $stack $i]
    }
    return $cuts
}

proc ::ronotasizer::layout::unit_width {rules l nf} {
    set step [expr {$l + 2 * [dict get $rules gate_to_contact]}]
    return [expr {$nf * $step - 2 * [dict get $rules gate_to_contact] + 2 * [dict get $rules diffusion_end]}]
}

# band of a row, from its diffusion edge, that keeps a resistor clear of the
# poly of the rows around it
proc ::ronotasizer::layout::resistor_band {rules} {
    set inset [expr {[dict get $rules resistor_clearance] - [dict get $rules row_space]}]
    set contact [tcl::mathfunc::min {*}[dict values [dict get $rules gate_contact]]]
    set bottom [expr {$inset - $contact - [dict get $rules gate_contact_extent]}]
    set top [expr {[dict get $rules finger_width] + [dict get $rules gate_extension] - $inset}]
    return [list $bottom $top]
}

# a resistor is folded into an odd number of straight segments in series,
# stacked across its row, as many as the band holds while no segment gets
# shorter than the minimum; the middle one takes the rest of the length
proc ::ronotasizer::layout::resistor_segments {rules l} {
    lassign [resistor_band $rules] bottom top
    set most [expr {($top - $bottom - [dict get $rules resistor_width]) / [dict get $rules resistor_pitch] + 1}]
    set count [expr {$most % 2 ? $most : $most - 1}]
    while {$count > 1 && $l / $count < [dict get $rules resistor_segment]} {
        incr count -2
    }
    set step [expr {2 * [dict get $rules grid]}]
    set base [expr {($l / $count / $step) * $step}]
    set lengths [lrepeat $count $base]
    lset lengths [expr {$count / 2}] [expr {$l - ($count - 1) * $base}]
    return $lengths
}

# segment centres above the row's diffusion edge, from the bottom
proc ::ronotasizer::layout::resistor_offsets {rules count} {
    set pitch [dict get $rules resistor_pitch]
    lassign [resistor_band $rules] bottom top
    set centre [expr {($bottom + $top) / 2}]
    return [lmap j [lsearch -all [lrepeat $count x] x] {expr {$centre + (2 * $j - ($count - 1)) * $pitch / 2}}]
}

# the margin at each end holds the metal lane that leads the free end out
proc ::ronotasizer::layout::unit_length {rules unit} {
    if {[dict get $unit type] eq "res"} {
        set longest [tcl::mathfunc::max {*}[resistor_segments $rules [dict get $unit l]]]
        return [expr {$longest - 2 * [dict get $rules resistor_trim] \
            + 2 * [dict get $rules resistor_contact] + 2 * [dict get $rules resistor_margin]}]
    }
    return [unit_width $rules [dict get $unit l] [dict get $unit nf]]
}

proc ::ronotasizer::layout::row_height {rules type} {
    return [expr {[dict get $rules gate_contact $type] + [dict get $rules gate_contact_extent] \
        + [dict get $rules finger_width] + [dict get $rules gate_extension]}]
}

# strips alternate source and drain, starting with a source on the left; a
# resistor has its free ends on the lanes, the bottom segment's on the left
# and the top one's on the right, each with its height across the row; a
# flipped unit is the mirror image of that
proc ::ronotasizer::layout::unit_terminals {rules unit} {
    set flip [expr {[dict exists $unit flip] && [dict get $unit flip]}]
    if {[dict get $unit type] eq "res"} {
        set offsets [resistor_offsets $rules [llength [resistor_segments $rules [dict get $unit l]]]]
        set left [expr {[dict get $unit x] + [dict get $rules resistor_lane]}]
        set right [expr {[dict get $unit x] + [unit_length $rules $unit] - [dict get $rules resistor_lane]}]
        if {$flip} {
            lassign [list $right $left] left right
        }
        return [list [list end $left [dict get $unit d] [lindex $offsets 0]] [list end $right [dict get $unit g] [lindex $offsets end]]]
    }
    set nf [dict get $unit nf]
    set step [expr {[dict get $unit l] + 2 * [dict get $rules gate_to_contact]}]
    set first_strip [expr {[dict get $unit x] + [dict get $rules diffusion_end] - [dict get $rules gate_to_contact]}]
    set first_gate [expr {[dict get $unit x] + [dict get $rules diffusion_end] + [dict get $unit l] / 2}]
    set terminals {}
    for {set j 0} {$j <= $nf} {incr j} {
        set net [dict get $unit [expr {($flip ? $nf - $j : $j) % 2 ? "d" : "s"}]]
        lappend terminals [list strip [expr {$first_strip + $j * $step}] $net]
    }
    for {set i 0} {$i < [dict get $unit nf]} {incr i} {
        lappend terminals [list gate [expr {$first_gate + $i * $step}] [dict get $unit g]]
    }
    return $terminals
}

# the largest finger count of one unit that fits into a given length
proc ::ronotasizer::layout::fingers_within {rules l length} {
    set step [expr {$l + 2 * [dict get $rules gate_to_contact]}]
    set fixed [expr {2 * [dict get $rules diffusion_end] - 2 * [dict get $rules gate_to_contact]}]
    return [expr {max(0, ($length - $fixed) / $step)}]
}

# input pair

# ABBA over BAAB: the mirror image of one row about the centre line is the
# other row with the two devices exchanged
proc ::ronotasizer::layout::pair_rows {first second nf} {
    if {![string is integer -strict $nf] || $nf < 4 || $nf % 4 != 0} {
        error "input pair $first/$second has nf = $nf, which is not a multiple of 4: the ABBA over BAAB array needs four units of nf/4 fingers in each row"
    }
    set fingers [expr {$nf / 4}]
    set rows {}
    foreach order [list [list $first $second $second $first] [list $second $first $first $second]] {
        set row [list {dummy 1}]
        foreach device $order {
            lappend row [list $device $fingers]
        }
        lappend row {dummy 1}
        lappend rows $row
    }
    return $rows
}

# interdigitated mirrors

# one-finger units in common-centroid order: spread evenly over the first
# half of the sequence and repeated backwards in the second; the odd fingers
# fill the middle from both ends inwards
proc ::ronotasizer::layout::interdigitate {counts} {
    set half {}
    set placed {}
    set total 0
    dict for {device count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "device $device has $count fingers, which is not a positive whole number"
        }
        dict set half $device [expr {$count / 2}]
        dict set placed $device 0
        incr total [expr {$count / 2}]
    }
    set sequence {}
    for {set k 0} {$k < $total} {incr k} {
        set best {}
        set best_deficit -1.0
        dict for {device share} $half {
            if {[dict get $placed $device] >= $share} {
                continue
            }
            set deficit [expr {double($k + 1) * $share / $total - [dict get $placed $device]}]
            if {$deficit > $best_deficit + 1e-9} {
                set best $device
                set best_deficit $deficit
            }
        }
        lappend sequence $best
        dict incr placed $best
    }

    set odd {}
    dict for {device count} $counts {
        if {$count % 2} {
            lappend odd $device
        }
    }
    set left {}
    set right {}
    foreach device $odd {
        if {[llength $left] <= [llength $right]} {
            lappend left $device
        } else {
            set right [linsert $right 0 $device]
        }
    }
    return [concat $sequence $left $right [lreverse $sequence]]
}

proc ::ronotasizer::layout::device_entry {sizing name} {
    set device [::ronotasizer::fdota::device $name $sizing]
    set entry [dict get $sizing devices $name]
    dict set device l [nm [dict get $entry l]]
    dict set device nf [expr {[dict exists $entry nf] ? [dict get $entry nf] : 1}]
    return $device
}

# the one body net of all devices of a type
proc ::ronotasizer::layout::body_net {type} {
    set nets {}
    foreach name [::ronotasizer::fdota::device_names] {
        set device [::ronotasizer::fdota::device $name]
        if {[dict get $device type] eq $type && [dict get $device b] ni $nets} {
            lappend nets [dict get $device b]
        }
    }
    if {[llength $nets] != 1} {
        error "the $type devices of fdota have the body nets {$nets}, the layout needs one"
    }
    return [lindex $nets 0]
}

# devices that share type, gate net and length form one cluster; the two
# devices of a mirrored pair of one type and length join one cluster even
# where their gates differ, so that both halves are drawn alike
proc ::ronotasizer::layout::clusters {sizing} {
    set keys {}
    set members {}
    set key_of {}
    foreach name [::ronotasizer::fdota::device_names] {
        set device [device_entry $sizing $name]
        if {[dict get $device group] eq "in" || [dict get $device type] eq "mim"} {
            continue
        }
        set key [list [dict get $device type] [dict get $device g] [dict get $device l]]
        if {![::ronotasizer::fdota::is_transistor $name]} {
            lappend key $name
        }
        if {$key ni $keys} {
            lappend keys $key
        }
        dict lappend members $key $device
        dict set key_of $name $key
    }
    foreach pair [mirrored_devices] {
        lassign $pair a b
        if {![dict exists $key_of $a] || ![dict exists $key_of $b]} {
            continue
        }
        set kept [dict get $key_of $a]
        set merged [dict get $key_of $b]
        if {$kept eq $merged || [lindex $kept 0] ne [lindex $merged 0] || [lindex $kept 2] != [lindex $merged 2]} {
            continue
        }
        foreach device [dict get $members $merged] {
            dict lappend members $kept $device
            dict set key_of [dict get $device name] $kept
        }
        dict unset members $merged
        set keys [lsearch -all -inline -not -exact $keys $merged]
    }

    set clusters {}
    foreach key $keys {
        lassign $key type gate l
        set devices [dict get $members $key]
        lappend clusters [dict create type $type l $l \
            gates [lsort -unique [lmap device $devices {dict get $device g}]] \
            devices [lmap device $devices {dict get $device name}] entries $devices]
    }
    return $clusters
}

proc ::ronotasizer::layout::mirrored_devices {} {
    set pairs {}
    foreach {first second} $::ronotasizer::fdota::mirrored {
        lappend pairs [list $first $second]
    }
    return $pairs
}

proc ::ronotasizer::layout::unit_of {device nf} {
    return [dict create device [dict get $device name] type [dict get $device type] \
        l [dict get $device l] nf $nf d [dict get $device d] g [dict get $device g] s [dict get $device s]]
}

# a unit of the left half, with the device that the right half holds at
# its mirror position
proc ::ronotasizer::layout::half_unit {device mate nf} {
    set unit [unit_of $device $nf]
    dict set unit mate [dict create device [dict get $mate name] d [dict get $mate d] g [dict get $mate g] s [dict get $mate s]]
    return $unit
}

# the mirror image of a left unit at the mirror position of x
proc ::ronotasizer::layout::mate_of {rules unit centre} {
    set mate [dict merge [dict remove $unit mate] [dict get $unit mate]]
    dict set mate x [expr {2 * $centre - [dict get $unit x] - [unit_length $rules $unit]}]
    dict set mate flip 1
    return $mate
}

# the left half of a cluster: the first device of each mirrored pair with
# all its fingers, every other device with half of its fingers, each unit
# with its mate; an odd finger of a device that is its own mirror image
# goes to the centre of a row, since any other place breaks the symmetry of
# its nets
proc ::ronotasizer::layout::cluster_half {cluster} {
    set by_name {}
    set share {}
    foreach device [dict get $cluster entries] {
        dict set by_name [dict get $device name] $device
        dict set share [dict get $device name] [dict get $device nf]
    }
    set counts {}
    set mates {}
    foreach pair [mirrored_devices] {
        lassign $pair first second
        if {[dict exists $by_name $first] && [dict exists $by_name $second]} {
            set paired [expr {min([dict get $share $first], [dict get $share $second])}]
            dict set counts $first $paired
            dict set mates $first $second
            dict incr share $first [expr {-$paired}]
            dict incr share $second [expr {-$paired}]
        }
    }
    set centre {}
    dict for {name count} $share {
        if {$count / 2 > 0} {
            dict incr counts $name [expr {$count / 2}]
            dict set mates $name $name
        }
        if {$count % 2} {
            lappend centre [unit_of [dict get $by_name $name] 1]
        }
    }

    set kinds {}
    dict for {name count} $counts {
        if {$count > 0} {
            dict set kinds [list $name [dict get $mates $name]] $count
        }
    }
    set left {}
    if {[dict size $kinds] == 1} {
        dict for {kind count} $kinds {
            lassign $kind name mate
            lappend left [half_unit [dict get $by_name $name] [dict get $by_name $mate] $count]
        }
    } elseif {[dict size $kinds] > 1} {
        foreach kind [interdigitate $kinds] {
            lassign $kind name mate
            lappend left [half_unit [dict get $by_name $name] [dict get $by_name $mate] 1]
        }
    }
    return [dict create units $left centre $centre]
}

proc ::ronotasizer::layout::dummy_of {device} {
    set net [dict get $device b]
    return [dict create device dummy type [dict get $device type] l [dict get $device l] nf 1 \
        d $net g $net s $net]
}

proc ::ronotasizer::layout::sequence_length {rules units} {
    set length 0
    foreach unit $units {
        if {$length > 0} {
            incr length [dict get $rules unit_space]
        }
        incr length [unit_length $rules $unit]
    }
    return $length
}

proc ::ronotasizer::layout::cluster_nets {cluster supply} {
    set nets {}
    foreach unit [dict get $cluster units] {
        foreach key {d g s} {
            set net [dict get $unit $key]
            if {$net ne $supply && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# clusters in a chain where each one shares the most nets with the one before,
# starting from the longest, so that wired clusters end up side by side
proc ::ronotasizer::layout::chain {rules clusters supply} {
    set remaining {}
    foreach cluster $clusters {
        lappend remaining [list [sequence_length $rules [dict get $cluster units]] [cluster_nets $cluster $supply] $cluster]
    }
    set first [lindex [lsort -integer -decreasing -index 0 $remaining] 0]
    set remaining [lsearch -all -inline -not -exact $remaining $first]
    set order [list [lindex $first 2]]
    set last [lindex $first 1]
    set placed $last
    while {[llength $remaining] > 0} {
        set best {}
        set best_score -1
        foreach item $remaining {
            set nets [lindex $item 1]
            set near 0
            set far 0
            foreach net $nets {
                incr near [expr {$net in $last}]
                incr far [expr {$net in $placed}]
            }
            set score [expr {100 * $near + $far}]
            if {$score > $best_score} {
                set best $item
                set best_score $score
            }
        }
        lappend order [lindex $best 2]
        set last [lindex $best 1]
        lappend placed {*}$last
        set remaining [lsearch -all -inline -not -exact $remaining $best]
    }
    return $order
}

proc ::ronotasizer::layout::chained_units {rules clusters supply} {
    if {[llength $clusters] == 0} {
        return {}
    }
    return [lmap cluster [chain $rules $clusters $supply] {dict get $cluster units}]
}

# rows of one device type, filled with the clusters in chain order, each row
# up to its own capacity, the last one repeating; a unit of several fingers
# is split at the end of a row, and the next row carries on from there; a
# row that the next unit does not fill takes the first later clusters that
# fit into it whole
proc ::ronotasizer::layout::pack {rules clusters capacities} {
    set space [dict get $rules unit_space]
    set rows {}
    set row {}
    set used 0
    set queue {}
    set waiting $clusters
    while {[llength $queue] > 0 || [llength $waiting] > 0} {
        if {[llength $queue] == 0} {
            set waiting [lassign $waiting queue]
            continue
        }
        set capacity [lindex $capacities [expr {min([llength $rows], [llength $capacities] - 1)}]]
        set unit [lindex $queue 0]
        set gap [expr {[llength $row] > 0 ? $space : 0}]
        set width [unit_length $rules $unit]
        if {$used + $gap + $width <= $capacity} {
            lappend row $unit
            incr used [expr {$gap + $width}]
            set queue [lrange $queue 1 end]
            continue
        }
        set fit 0
        if {[dict get $unit type] ne "res"} {
            set fit [fingers_within $rules [dict get $unit l] [expr {$capacity - $used - $gap}]]
        }
        if {$fit > 0 && $fit < [dict get $unit nf]} {
            set head $unit
            dict set head nf $fit
            dict incr unit nf [expr {-$fit}]
            lappend row $head
            lset queue 0 $unit
        } elseif {[llength $row] == 0} {
            error "a finger of [dict get $unit device] is longer than a row of [um $capacity] um"
        } else {
            for {set i 0} {$i < [llength $waiting]} {incr i} {
                set later [lindex $waiting $i]
                set length [sequence_length $rules $later]
                if {$used + $space + $length <= $capacity} {
                    lappend row {*}$later
                    incr used [expr {$space + $length}]
                    set waiting [lreplace $waiting $i $i]
                    incr i -1
                }
            }
        }
        lappend rows $row
        set row {}
        set used 0
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }
    return $rows
}

proc ::ronotasizer::layout::ring_margin {rules} {
    return [expr {[dict get $rules tap_width] + [dict get $rules ring_clearance]}]
}

# input pair

proc ::ronotasizer::layout::pair_devices {sizing} {
    set names {}
    foreach name [::ronotasizer::fdota::device_names] {
        if {[dict get [::ronotasizer::fdota::device $name] group] eq "in"} {
            lappend names $name
        }
    }
    if {[llength $names] != 2} {
        error "fdota has [llength $names] devices in group 'in', the input pair array needs two"
    }
    lassign $names first second
    set a [device_entry $sizing $first]
    set b [device_entry $sizing $second]
    foreach key {type nf l} {
        if {[dict get $a $key] ne [dict get $b $key]} {
            error "input pair $first/$second differs in $key: [dict get $a $key] and [dict get $b $key]"
        }
    }
    return [list $a $b]
}

# the left halves of the pair rows, from the centre outwards
proc ::ronotasizer::layout::pair_units {sizing} {
    lassign [pair_devices $sizing] a b
    set entries [dict create [dict get $a name] $a [dict get $b name] $b dummy [dummy_of $a]]
    dict set entries dummy name dummy
    set rows {}
    foreach row [pair_rows [dict get $a name] [dict get $b name] [dict get $a nf]] {
        set left {}
        for {set i [expr {[llength $row] / 2 - 1}]} {$i >= 0} {incr i -1} {
            lassign [lindex $row $i] name fingers
            set mate [lindex $row end-$i 0]
            lappend left [half_unit [dict get $entries $name] [dict get $entries $mate] $fingers]
        }
        lappend rows [dict create left $left centre {}]
    }
    return $rows
}

# resistors go into the rows whose body net is theirs
proc ::ronotasizer::layout::region_clusters {sizing} {
    set by_type {nmos {} pmos {}}
    foreach cluster [clusters $sizing] {
        set type [dict get $cluster type]
        if {$type ni {nmos pmos}} {
            set body [body_net $type]
            set type [expr {$body eq [body_net nmos] ? "nmos" : "pmos"}]
            if {$body ne [body_net $type]} {
                error "the $type devices of fdota sit on $body, which no row of transistors has as its body"
            }
        }
        dict lappend by_type $type $cluster
    }
    return $by_type
}

# placement

# distance from the block centre to the inner end of each half of a row: half
# the unit space, or half the row's centre units and a unit space, rounded up
# to the grid so that both halves lie on it
proc ::ronotasizer::layout::inner_gap {rules centre} {
    set step [expr {2 * [dict get $rules grid]}]
    set space [dict get $rules unit_space]
    if {[llength $centre] == 0} {
        return [expr {(($space + $step - 1) / $step) * [dict get $rules grid]}]
    }
    set length [sequence_length $rules $centre]
    return [expr {(($length + $step - 1) / $step) * [dict get $rules grid] + $space}]
}

# the longest piece of a half that pack cannot split
proc ::ronotasizer::layout::widest_unit {rules halves} {
    set widest 0
    foreach units $halves {
        foreach unit $units {
            set widest [expr {max($widest, [unit_length $rules [dict replace $unit nf 1]])}]
        }
    }
    return $widest
}

# half rows of one device type: the left halves packed into rows that leave
# room for each row's centre units; the centre units start one to a row,
# longest first, and while there are more of them than rows the two shortest
# groups share a row, as long as its halves still hold the widest unit
proc ::ronotasizer::layout::half_rows {rules section capacity} {
    set halves [dict get $section halves]
    set widest [widest_unit $rules $halves]
    set groups [lmap unit [dict get $section centre] {list $unit}]
    while 1 {
        set groups [lmap item [lsort -integer -decreasing -index 0 [lmap group $groups {
            list [sequence_length $rules $group] $group
        }]] {lindex $item 1}]
        set capacities [lmap group [concat $groups [list {}]] {expr {$capacity / 2 - [inner_gap $rules $group]}}]
        set rows [pack $rules $halves $capacities]
        if {[llength $rows] >= [llength $groups]} {
            break
        }
        if {[llength $groups] > 1} {
            set merged [concat [lindex $groups end-1] [lindex $groups end]]
            if {$capacity / 2 - [inner_gap $rules $merged] >= $widest} {
                set groups [lreplace $groups end-1 end $merged]
                continue
            }
        }
        while {[llength $rows] < [llength $groups]} {
            lappend rows {}
        }
        break
    }
    set result {}
    foreach row $rows group [lrange $groups 0 [expr {[llength $rows] - 1}]] {
        lappend result [dict create left $row centre $group]
    }
    return $result
}

# block width on an even grid so that its centre is on the grid too
proc ::ronotasizer::layout::outline_width {rules sections capacity} {
    set inner $capacity
    foreach half [dict get $sections pair] {
        set inner [expr {max($inner, 2 * ([sequence_length $rules [dict get $half left]] + [inner_gap $rules [dict get $half centre]]))}]
    }
    set width [expr {$inner + 2 * ([ring_margin $rules] + [dict get $rules well_enclosure])}]
    set step [expr {2 * [dict get $rules grid]}]
    return [expr {(($width + $step - 1) / $step) * $step}]
}

# rows from the bottom: n rows, the pair, p rows; each row is its left half,
# its centre units and the mates of the left half at the mirror positions;
# the n and p rows run in a snake, filled from the centre outwards and then
# from the edge inwards, so that a wrapped cluster goes on above where it
# stopped
proc ::ronotasizer::layout::arrange {rules sections capacity} {
    set margin [ring_margin $rules]
    set enclosure [dict get $rules well_enclosure]
    set space [dict get $rules unit_space]
    set width [outline_width $rules $sections $capacity]
    set centre [expr {$width / 2}]
    set x0 $enclosure
    set x1 [expr {$width - $enclosure}]
    set tap_centre [expr {[dict get $rules tap_width] / 2}]
    set sides [list [expr {$x0 + $tap_centre}] [expr {$x1 - $tap_centre}]]

    set rows {}
    foreach section {nmos pair pmos} {
        set type [expr {$section eq "pmos" ? "pmos" : "nmos"}]
        set turn 0
        foreach half [dict get $sections $section] {
            set gap [inner_gap $rules [dict get $half centre]]
            set placed {}
            if {$section eq "pair" || [incr turn] % 2 == 1} {
                set x [expr {$centre - $gap + $space}]
                foreach unit [dict get $half left] {
                    set x [expr {$x - $space - [unit_length $rules $unit]}]
                    dict set unit x $x
                    lappend placed $unit
                }
            } else {
                set x [expr {$x0 + $margin}]
                foreach unit [dict get $half left] {
                    dict set unit x $x
                    lappend placed $unit
                    incr x [expr {[unit_length $rules $unit] + $space}]
                }
            }
            set units {}
            foreach unit $placed {
                lappend units [dict remove $unit mate] [mate_of $rules $unit $centre]
            }
            set x [expr {$centre - $gap + $space}]
            foreach unit [dict get $half centre] {
                dict set unit x $x
                lappend units $unit
                incr x [expr {[unit_length $rules $unit] + $space}]
            }
            set units [lmap item [lsort -integer -index 0 [lmap unit $units {list [dict get $unit x] $unit}]] {lindex $item 1}]
            lappend rows [dict create name $section[llength $rows] index [llength $rows] section $section \
                type $type units $units supply [body_net $type] sides $sides]
        }
    }
    return [dict create width $width rows $rows]
}

# height of a row above its diffusion edge, tracks beyond the diffusion included
proc ::ronotasizer::layout::row_top {rules row} {
    set top [expr {[dict get $rules finger_width] + [dict get $rules gate_extension]}]
    set highest 0
    dict for {net track} [dict get $row tracks] {
        set highest [expr {max($highest, [dict get $track index])}]
    }
    set metal [expr {[track_offset $rules $highest] + [dict get $rules via1_size] / 2 + [dict get $rules via_extension]}]
    return [expr {max($top, $metal)}]
}

# rows stacked into tap rings no taller than twice the tap distance; the
# implant that Magic grows round the bottom ring stays inside the outline
proc ::ronotasizer::layout::stack {rules rows width} {
    set margin [ring_margin $rules]
    set enclosure [dict get $rules well_enclosure]
    set reach [expr {2 * ([dict get $rules tap_distance] - [dict get $rules ring_clearance])}]
    set x0 $enclosure
    set x1 [expr {$width - $enclosure}]
    set rings {}
    set well {}
    set placed {}
    set y [dict get $rules tap_implant]
    set started 0
    foreach section {nmos pair pmos} {
        set members {}
        foreach row $rows {
            if {[dict get $row section] eq $section} {
                lappend members $row
            }
        }
        if {[llength $members] == 0} {
            continue
        }
        if {$section eq "pmos"} {
            set well_bottom [expr {$started ? $y + [dict get $rules well_space] : 0}]
            set y [expr {$well_bottom + $enclosure}]
        } elseif {$started} {
            incr y [dict get $rules ring_space]
        }
        set started 1
        set ring_bottom $y
        set ring_rows {}
        set bottom [expr {$y + $margin}]
        foreach row $members {
            set type [dict get $row type]
            set y0 [expr {$bottom + [dict get $rules gate_contact $type] + [dict get $rules gate_contact_extent]}]
            set top [expr {$y0 + [row_top $rules $row]}]
            if {[llength $ring_rows] > 0 && $top - $ring_bottom - [dict get $rules tap_width] > $reach} {
                set ring_top [expr {$previous_top + $margin}]
                lappend rings [dict create section $section type $type net [dict get $row supply] \
                    box [list $x0 $ring_bottom $x1 $ring_top] rows $ring_rows]
                set ring_bottom [expr {$ring_top + [dict get $rules ring_space]}]
                set ring_rows {}
                set bottom [expr {$ring_bottom + $margin}]
                set y0 [expr {$bottom + [dict get $rules gate_contact $type] + [dict get $rules gate_contact_extent]}]
                set top [expr {$y0 + [row_top $rules $row]}]
            }
            dict set row y $y0
            lappend placed $row
            lappend ring_rows [dict get $row name]
            set previous_top $top
            set bottom [expr {$top + [dict get $rules row_space]}]
        }
        set y [expr {$previous_top + $margin}]
        lappend rings [dict create section $section type [dict get [lindex $members 0] type] \
            net [dict get [lindex $members 0] supply] box [list $x0 $ring_bottom $x1 $y] rows $ring_rows]
        if {$section eq "pmos"} {
            set well [list 0 $well_bottom $width [expr {$y + $enclosure}]]
            incr y $enclosure
        }
    }
    return [dict create rows $placed rings $rings well $well height $y]
}

# the left halves of the clusters of each type in chain order, and their
# centre units
proc ::ronotasizer::layout::sections {rules sizing} {
    set by_type [region_clusters $sizing]
    set sections [dict create pair [pair_units $sizing]]
    foreach type {nmos pmos} {
        set halves {}
        set centre {}
        foreach cluster [dict get $by_type $type] {
            set half [cluster_half $cluster]
            if {[llength [dict get $half units]] > 0} {
                lappend halves [dict create units [dict get $half units]]
            }
            lappend centre {*}[dict get $half centre]
        }
        dict set sections $type [dict create halves [chained_units $rules $halves [body_net $type]] centre $centre]
    }
    return $sections
}

proc ::ronotasizer::layout::plan_at {rules sections capacity} {
    set rows [dict create pair [dict get $sections pair]]
    foreach type {nmos pmos} {
        dict set rows $type [half_rows $rules [dict get $sections $type] $capacity]
    }
    set arranged [arrange $rules $rows $capacity]
    set width [dict get $arranged width]
    set rows [dict get $arranged rows]
    set spines [spines $rules $rows $width]
    set rows [tracks $rules $rows $spines]
    set stacked [stack $rules $rows $width]
    set rows [dict get $stacked rows]
    set height [dict get $stacked height]
    set side [expr {[llength [dict get $stacked well]] > 0 ? 0 : [dict get $rules well_enclosure]}]
    set drawn [list $side [dict get $rules tap_implant] [expr {$width - $side}] $height]
    set spines [spine_extents $rules $rows $spines]

    # capacitors that stick out of the transistors' outline widen it on both sides alike
    set capacitors [place_capacitors $rules [dict get $sections capacitors] $rows $spines $width $drawn]
    lassign $drawn x0 y0 x1 y1
    set grow 0
    foreach capacitor $capacitors {
        lassign [dict get $capacitor cell] left bottom right top
        set grow [expr {max($grow, $x0 - $left, $right - $x1)}]
        set height [expr {max($height, $top)}]
    }
    set width [expr {$width + 2 * $grow}]
    set drawn [list [expr {$x0 - $grow}] $y0 [expr {$x1 + $grow}] $height]
    return [dict create width $width height $height area [expr {wide($width) * $height}] capacity $capacity drawn $drawn \
        rows $rows rings [dict get $stacked rings] well [dict get $stacked well] spines $spines capacitors $capacitors]
}

# outline of a packing before routing, which can only make it taller
proc ::ronotasizer::layout::area_bound {rules sections capacity} {
    set width [outline_width $rules $sections $capacity]
    set rows {}
    foreach section {nmos pair pmos} {
        set type [expr {$section eq "pmos" ? "pmos" : "nmos"}]
        set halves [expr {$section eq "pair" ? [dict get $sections pair] : [half_rows $rules [dict get $sections $type] $capacity]}]
        foreach half $halves {
            lappend rows [dict create name $section[llength $rows] section $section type $type \
                supply [body_net $type] tracks {}]
        }
    }
    return [expr {wide($width) * [dict get [stack $rules $rows $width] height]}]
}

# row lengths from the shortest to the longest in steps of 1 um or a quarter
# percent, the longest always among them
proc ::ronotasizer::layout::row_lengths {shortest longest} {
    set lengths {}
    for {set capacity $shortest} {$capacity < $longest} {incr capacity [expr {max(1000, $capacity / 400)}]} {
        lappend lengths $capacity
    }
    if {$shortest <= $longest} {
        lappend lengths $longest
    }
    return $lengths
}

# the plan of least area over the row lengths, tried in the order of their
# area bounds and shorter rows first among equal bounds. BOUND and PLANNER are
# command prefixes that take a row length. The search stops at the first bound
# that reaches the best area so far. That is sound only while no plan comes
# out below its bound, so such a plan fails the search.
proc ::ronotasizer::layout::least_area {capacities bound planner} {
    if {[llength $capacities] == 0} {
        error "no row length to plan the layout at"
    }
    set candidates {}
    foreach capacity $capacities {
        set lower [{*}$bound $capacity]
        if {![string is wide -strict $capacity] || ![string is wide -strict $lower]} {
            error "row length '$capacity' has the area bound '$lower', and both must be whole numbers"
        }
        lappend candidates [list $lower $capacity]
    }
    set best {}
    foreach candidate [lsort -integer -index 0 [lsort -integer -index 1 $candidates]] {
        lassign $candidate lower capacity
        if {$best ne "" && $lower >= [dict get $best area]} {
            break
        }
        set plan [{*}$planner $capacity]
        if {![dict exists $plan area] || ![string is wide -strict [dict get $plan area]]} {
            error "the plan at a row length of $capacity nm has no area"
        }
        if {[dict get $plan area] < $lower} {
            error "the plan at a row length of $capacity nm has an area of [dict get $plan area] nm2, below its bound of $lower nm2"
        }
        if {$best eq "" || [dict get $plan area] < [dict get $best area]} {
            set best $plan
        }
    }
    return $best
}

# row lengths of the search, from the shortest row that holds the pair and
# the widest unit of each half beside the longest centre unit up to all
# units of a type in one row
proc ::ronotasizer::layout::search_lengths {rules sections} {
    set shortest 0
    foreach half [dict get $sections pair] {
        set shortest [expr {max($shortest, 2 * ([sequence_length $rules [dict get $half left]] + [inner_gap $rules {}]))}]
    }
    set longest $shortest
    foreach type {nmos pmos} {
        set section [dict get $sections $type]
        set widest [widest_unit $rules [dict get $section halves]]
        set least [expr {$widest + [inner_gap $rules {}]}]
        foreach unit [dict get $section centre] {
            set least [expr {max($least, $widest + [inner_gap $rules [list $unit]])}]
        }
        set shortest [expr {max($shortest, 2 * $least)}]
        set units [concat {*}[dict get $section halves]]
        set longest [expr {max($longest, 2 * ([sequence_length $rules $units] + [inner_gap $rules [dict get $section centre]]))}]
    }
    return [row_lengths $shortest $longest]
}

proc ::ronotasizer::layout::plan {sizing kit} {
    set rules [rules $kit]
    set sections [sections $rules $sizing]
    dict set sections capacitors [capacitors $sizing $kit]
    return [least_area [search_lengths $rules $sections] \
        [list [namespace current]::area_bound $rules $sections] [list [namespace current]::plan_at $rules $sections]]
}

# output capacitors

# the MiM capacitors of a sizing in mirrored pairs, each with its size in nm
# and the nets of its top and bottom plates
proc ::ronotasizer::layout::capacitors {sizing kit} {
    set names [lmap name [::ronotasizer::fdota::device_names] {
        expr {[dict get [::ronotasizer::fdota::device $name $sizing] type] eq "mim" ? $name : [continue]}
    }]
    if {[llength $names] == 0} {
        return {}
    }
    if {![dict exists $kit devices mim]} {
        error "device [lindex $names 0] is a MiM capacitor, which kit [dict get $kit name] does not describe"
    }
    variable capacitor_rules
    variable capacitor_layers
    require_layers $kit $capacitor_layers
    set cuts [concat [stack_cuts [dict get $kit layers mim_top] 1] [stack_cuts [dict get $kit layers mim_bottom] 0]]
    foreach key [concat $capacitor_rules [lmap cut [lsort -unique $cuts] {string cat $cut _size}]] {
        if {![dict exists $kit rules $key]} {
            error "kit description [dict get $kit name] has no rule $key for its MiM capacitors"
        }
    }
    set pairs {}
    foreach pair [mirrored_devices] {
        set found [lmap name $pair {expr {$name in $names ? $name : [continue]}}]
        if {[llength $found] == 0} {
            continue
        }
        if {[llength $found] == 1} {
            error "device $found is a MiM capacitor and its mirror image [lsearch -inline -not -exact $pair $found] is not"
        }
        set sizes [lmap name $pair {
            list [nm [dict get $sizing devices $name w]] [nm [dict get $sizing devices $name l]]
        }]
        if {[lindex $sizes 0] ne [lindex $sizes 1]} {
            error "MiM capacitors [join $pair /] differ in size: [join [lmap size $sizes {um_size $size}] { and }]"
        }
        lappend pairs [lmap name $pair size $sizes {
            set device [::ronotasizer::fdota::device $name $sizing]
            dict create device $name w [lindex $size 0] l [lindex $size 1] top [dict get $device g] bottom [dict get $device d]
        }]
        set names [lmap name $names {expr {$name in $pair ? [continue] : $name}}]
    }
    if {[llength $names] > 0} {
        error "MiM capacitor [lindex $names 0] has no mirror image"
    }
    return $pairs
}

proc ::ronotasizer::layout::um_size {size} {
    return "[um [lindex $size 0]] um by [um [lindex $size 1]] um"
}

proc ::ronotasizer::layout::clamp {value low high} {
    return [expr {max($low, min($high, $value))}]
}

# a metal 3 pad of the spine width and the least metal 3 area, at a spine
# slot, keeps the metal 3 space to the spines of other nets
proc ::ronotasizer::layout::pad_length {rules} {
    set width [dict get $rules spine_width]
    set step [expr {2 * [dict get $rules grid]}]
    # rules scales the area in um2 by 1000 like every length
    set area [expr {[dict get $rules m3_area] * 1000}]
    return [expr {max($width, (($area + $width - 1) / $width + $step - 1) / $step * $step)}]
}

proc ::ronotasizer::layout::pad_free {rules spines x y net} {
    set across [expr {[dict get $rules spine_width] + [dict get $rules m3_space]}]
    set along [expr {[pad_length $rules] / 2 + [dict get $rules m3_space]}]
    dict for {other spine} $spines {
        if {$other ne $net && abs([dict get $spine x] - $x) < $across
                && [dict get $spine y0] < $y + $along && $y - $along < [dict get $spine y1]} {
            return 0
        }
    }
    return 1
}

# The generator draws the capacitor with its bottom plate contact on the
# right; a flipped capacitor is its mirror image. Each capacitor of a pair
# lies over the half that holds the spine of its top plate net, beside that
# spine towards the centre where it fits there and outside it otherwise,
# with the contact edge away from the spine. The top plate reaches over the
# spine on metal 5 and drops to it through a metal 4 island clear of the
# bottom plate; the bottom plate takes vias down to the metal 2 track of its
# net in each row under its contact edge. The mate is the mirror image.
proc ::ronotasizer::layout::place_capacitors {rules pairs rows spines width drawn} {
    set centre [expr {$width / 2}]
    set grid [dict get $rules grid]
    set pitch [dict get $rules spine_pitch]
    set half_spine_via [expr {[dict get $rules spine_via_size] / 2}]
    set half_bottom [expr {[dict get $rules bottom_via_size] / 2}]
    set half_m5 [expr {[dict get $rules m5_width] / 2}]
    set island [expr {[dict get $rules plate_via_size] / 2}]
    set reach [expr {$island + max([dict get $rules mim_metal_space], [dict get $rules mim_surround] + [dict get $rules m4_wide_space])}]
    lassign $drawn low_x low_y high_x high_y
    set placed {}
    foreach pair $pairs {
        lassign $pair first second
        foreach capacitor $pair {
            if {![dict exists $spines [dict get $capacitor top]]} {
                error "net [dict get $capacitor top] of MiM capacitor [dict get $capacitor device] has no spine to take its top plate"
            }
        }
        set x [dict get $spines [dict get $first top] x]
        if {[dict get $spines [dict get $second top] x] != 2 * $centre - $x || $x == $centre} {
            error "the top plate nets [dict get $first top] and [dict get $second top] of MiM capacitors [dict get $first device]/[dict get $second device] have no spines at mirror positions"
        }
        if {[dict get $first bottom] ne [dict get $second bottom]} {
            error "MiM capacitors [dict get $first device]/[dict get $second device] have their bottom plates on [dict get $first bottom] and [dict get $second bottom]"
        }
        set w [dict get $first w]
        set l [dict get $first l]

        # across: distances from the centre line
        set side [expr {$x < $centre ? -1 : 1}]
        set offset [expr {abs($x - $centre)}]
        if {$offset - $reach - $w - [dict get $rules mim_contact] >= [dict get $rules m5_space] / 2} {
            set near [expr {$offset - $reach - $w}]
            set far [expr {$offset - $reach}]
            set outward 0
        } else {
            set near [expr {$offset + $reach}]
            set far [expr {$offset + $reach + $w}]
            set outward 1
        }
        set left [expr {min($centre + $side * $near, $centre + $side * $far)}]
        set right [expr {$left + $w}]
        set flip [expr {($side < 0) == $outward}]

        # along: the middle of the outline, as far as the island stays on the spine and under the top plate
        set spine [dict get $spines [dict get $first top]]
        set middle [expr {(($low_y + $high_y) / 2 / $grid) * $grid}]
        set island_y [clamp $middle [expr {[dict get $spine y0] + $half_spine_via}] [expr {[dict get $spine y1] - $half_spine_via}]]
        set hold [expr {$l / 2 - [dict get $rules mim_top_inset] - $half_m5}]
        set bottom [expr {[clamp $middle [expr {$island_y - $hold}] [expr {$island_y + $hold}]] - $l / 2}]
        set bottom [expr {(max($bottom, $low_y + [dict get $rules mim_end]) / $grid) * $grid}]
        set top [expr {$bottom + $l}]
        if {$island_y < $bottom + $l / 2 - $hold || $island_y > $bottom + $l / 2 + $hold} {
            error "the top plate of MiM capacitor [dict get $first device] cannot reach the spine of [dict get $first top]"
        }

        set contact [expr {$flip ? $left : $right}]
        set sign [expr {$flip ? -1 : 1}]
        set box [list $left $bottom $right $top]
        set cell [list \
            [expr {$left - ($flip ? [dict get $rules mim_contact] : [dict get $rules mim_surround])}] [expr {$bottom - [dict get $rules mim_end]}] \
            [expr {$right + ($flip ? [dict get $rules mim_surround] : [dict get $rules mim_contact])}] [expr {$top + [dict get $rules mim_end]}]]
        set plate_edge [expr {$flip ? $right - [dict get $rules mim_top_inset] - 2 * $half_m5 : $left + [dict get $rules mim_top_inset] + 2 * $half_m5}]
        set stub [list [expr {min($x - $half_m5, $plate_edge)}] [expr {$island_y - $half_m5}] \
            [expr {max($x + $half_m5, $plate_edge)}] [expr {$island_y + $half_m5}]]

        # bottom plate vias between the capacitor and the plate contact's via, at spine slots free on both sides
        set inner [expr {$contact + $sign * ([dict get $rules mim_via_space] + $half_bottom)}]
        set outer [expr {$contact + $sign * ([dict get $rules mim_contact_via] - $half_bottom)}]
        set low_slot [expr {int(ceil(double(min($inner, $outer) - $centre) / $pitch))}]
        set high_slot [expr {int(floor(double(max($inner, $outer) - $centre) / $pitch))}]
        set contacts {}
        foreach row $rows {
            if {[dict get $row supply] ne [dict get $first bottom] || ![dict exists $row tracks [dict get $first bottom]]} {
                continue
            }
            set y [track_y $rules $row [dict get $first bottom]]
            if {$y < $bottom || $y > $top} {
                continue
            }
            for {set slot $low_slot} {$slot <= $high_slot} {incr slot} {
                set via_x [expr {$centre + $slot * $pitch}]
                if {[pad_free $rules $spines $via_x $y [dict get $first bottom]]
                        && [pad_free $rules $spines [expr {2 * $centre - $via_x}] $y [dict get $first bottom]]} {
                    lappend contacts [list $via_x $y]
                    break
                }
            }
        }
        if {[llength $contacts] == 0} {
            error "the bottom plate of MiM capacitor [dict get $first device] finds no free place on a track of [dict get $first bottom] under its contact edge"
        }

        set placed_first [dict merge $first [dict create flip $flip box $box cell $cell island [list $x $island_y] stub $stub contacts $contacts]]
        lappend placed $placed_first [dict merge $second [mirror_capacitor $placed_first $centre]]
    }
    return $placed
}

proc ::ronotasizer::layout::mirror_box {box centre} {
    lassign $box x0 y0 x1 y1
    return [list [expr {2 * $centre - $x1}] $y0 [expr {2 * $centre - $x0}] $y1]
}

proc ::ronotasizer::layout::mirror_capacitor {capacitor centre} {
    lassign [dict get $capacitor island] x y
    return [dict create flip [expr {![dict get $capacitor flip]}] \
        box [mirror_box [dict get $capacitor box] $centre] cell [mirror_box [dict get $capacitor cell] $centre] \
        island [list [expr {2 * $centre - $x}] $y] stub [mirror_box [dict get $capacitor stub] $centre] \
        contacts [lmap contact [dict get $capacitor contacts] {
            list [expr {2 * $centre - [lindex $contact 0]}] [lindex $contact 1]
        }]]
}

# routing

proc ::ronotasizer::layout::row_terminals {rules row} {
    set terminals {}
    foreach unit [dict get $row units] {
        foreach terminal [unit_terminals $rules $unit] {
            lappend terminals $terminal
        }
    }
    return $terminals
}

# neighbouring terminals of one net whose via 1 pads come closer than the
# metal 1 spacing, as the gate and drain of a short diode do, get one joined
# pad, since the notch between two pads of one net breaks the spacing rule too
proc ::ronotasizer::layout::joined_pads {rules row} {
    set size [dict get $rules via1_size]
    set space [dict get $rules m1_space]
    set terminals [lsort -integer -index 1 [row_terminals $rules $row]]
    set joins {}
    foreach left [lrange $terminals 0 end-1] right [lrange $terminals 1 end] {
        lassign $left kind x0 net
        lassign $right kind x1 other
        if {$net eq $other && $x1 - $x0 - $size < $space} {
            lappend joins [list $net $x0 $x1]
        }
    }
    return $joins
}

proc ::ronotasizer::layout::row_extents {rules row} {
    set extents {}
    foreach terminal [row_terminals $rules $row] {
        lassign $terminal kind x net
        if {[dict exists $extents $net]} {
            lassign [dict get $extents $net] low high
            dict set extents $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set extents $net [list $x $x]
        }
    }
    lassign [dict get $row sides] left right
    dict set extents [dict get $row supply] [list $left $right]
    return $extents
}

# mirrored net pairs are the nets in which the two devices of a mirrored group differ
proc ::ronotasizer::layout::mirrored_nets {} {
    set pairs {}
    set seen {}
    foreach pair [mirrored_devices] {
        lassign $pair first second
        foreach key {d g s} {
            set a [dict get [::ronotasizer::fdota::device $first] $key]
            set b [dict get [::ronotasizer::fdota::device $second] $key]
            if {$a ne $b && $a ni $seen && $b ni $seen} {
                lappend pairs [list $a $b]
                lappend seen $a $b
            }
        }
    }
    return $pairs
}

proc ::ronotasizer::layout::slot_free {taken slot low high} {
    foreach item $taken {
        lassign $item other other_low other_high
        if {$other == $slot && $low <= $other_high && $other_low <= $high} {
            return 0
        }
    }
    return 1
}

# a net in more than one row gets a vertical metal 3 spine on a slot of the
# spine pitch, counted from the block centre, near the middle of its
# terminals; the two nets of a mirrored pair take mirror slots
proc ::ronotasizer::layout::spines {rules rows width} {
    set pitch [dict get $rules spine_pitch]
    set centre [expr {$width / 2}]
    set limit [expr {($centre - [ring_margin $rules] - [dict get $rules well_enclosure]) / $pitch}]
    set spans {}
    foreach row $rows {
        set extents [row_extents $rules $row]
        dict for {net extent} $extents {
            dict lappend spans $net [list [dict get $row name] [dict get $row index] $extent]
        }
    }
    set wanted {}
    dict for {net items} $spans {
        if {[llength $items] < 2} {
            continue
        }
        set low [lindex [lindex $items 0] 2 0]
        set high [lindex [lindex $items 0] 2 1]
        set bottom [lindex [lindex $items 0] 1]
        set top $bottom
        foreach item $items {
            lassign $item name index extent
            set low [expr {max($low, [lindex $extent 0])}]
            set high [expr {min($high, [lindex $extent 1])}]
            set bottom [expr {min($bottom, $index)}]
            set top [expr {max($top, $index)}]
        }
        set preferred [expr {int(round(double(($low + $high) / 2 - $centre) / $pitch))}]
        set preferred [expr {max(-$limit, min($limit, $preferred))}]
        dict set wanted $net [dict create slot $preferred bottom $bottom top $top \
            rows [lmap item $items {lindex $item 0}]]
    }

    set taken {}
    set spines {}
    foreach pair [mirrored_nets] {
        lassign $pair a b
        if {![dict exists $wanted $a] || ![dict exists $wanted $b]} {
            continue
        }
        if {[dict get $wanted $a slot] > [dict get $wanted $b slot]} {
            lassign [list $b $a] a b
        }
        set reach [expr {max(1, int(round(([dict get $wanted $b slot] - [dict get $wanted $a slot]) / 2.0)))}]
        set low [expr {min([dict get $wanted $a bottom], [dict get $wanted $b bottom])}]
        set high [expr {max([dict get $wanted $a top], [dict get $wanted $b top])}]
        set found 0
        for {set offset 0} {$offset <= $limit && !$found} {incr offset} {
            foreach candidate [list [expr {$reach + $offset}] [expr {$reach - $offset}]] {
                if {$candidate >= 1 && $candidate <= $limit
                        && [slot_free $taken [expr {-$candidate}] $low $high] && [slot_free $taken $candidate $low $high]} {
                    set found 1
                    break
                }
            }
        }
        if {!$found} {
            error "no two free mirror spine slots for $a and $b"
        }
        foreach net [list $a $b] mate [list $b $a] slot [list [expr {-$candidate}] $candidate] {
            lappend taken [list $slot $low $high]
            dict set spines $net [dict create x [expr {$centre + $slot * $pitch}] rows [dict get $wanted $net rows] mate $mate]
        }
        dict unset wanted $a
        dict unset wanted $b
    }

    set order [lsort -integer -decreasing -index 0 [lmap net [dict keys $wanted] {
        list [expr {[dict get $wanted $net top] - [dict get $wanted $net bottom]}] $net
    }]]
    foreach item $order {
        set net [lindex $item 1]
        set low [dict get $wanted $net bottom]
        set high [dict get $wanted $net top]
        set slot [dict get $wanted $net slot]
        set found 0
        for {set offset 0} {$offset <= 2 * $limit} {incr offset} {
            foreach candidate [list [expr {$slot + $offset}] [expr {$slot - $offset}]] {
                if {abs($candidate) <= $limit && [slot_free $taken $candidate $low $high]} {
                    set found 1
                    break
                }
            }
            if {$found} {
                break
            }
        }
        if {!$found} {
            error "no free spine slot for $net"
        }
        lappend taken [list $candidate $low $high]
        dict set spines $net [dict create x [expr {$centre + $candidate * $pitch}] rows [dict get $wanted $net rows]]
    }
    return $spines
}

proc ::ronotasizer::layout::track_count {rules} {
    set band [expr {[dict get $rules finger_width] - [dict get $rules via1_size] - 2 * [dict get $rules via_extension]}]
    return [expr {$band / [dict get $rules track_pitch] + 1}]
}

# track centre above the diffusion edge; indices past the diffusion lie in
# the channel above the row
proc ::ronotasizer::layout::track_offset {rules index} {
    set count [track_count $rules]
    return [expr {[dict get $rules finger_width] / 2 + (2 * $index - ($count - 1)) * [dict get $rules track_pitch] / 2}]
}

# one horizontal metal 2 track per net and row, shared along the row where
# the nets do not overlap, taken in the order of their left ends; a mirrored
# net shares the lowest free track with its mate where the two do not
# overlap; the second row of the input pair puts each net on the track of its
# image net in the first row, so that the mirror image of the pair's wiring is
# its wiring with the rows exchanged and f1 and f2 see the same tracks
proc ::ronotasizer::layout::tracks {rules rows spines} {
    set extension [dict get $rules track_extension]
    set gap [dict get $rules track_gap]
    set mates {}
    foreach pair [mirrored_nets] {
        lassign $pair a b
        dict set mates $a $b
        dict set mates $b $a
    }
    set intervals {}
    set groups {}
    set pair {}
    foreach row $rows {
        set name [dict get $row name]
        dict set intervals $name {}
        dict for {net extent} [row_extents $rules $row] {
            lassign $extent low high
            if {[dict exists $spines $net] && $name in [dict get $spines $net rows]} {
                set x [dict get $spines $net x]
                set low [expr {min($low, $x)}]
                set high [expr {max($high, $x)}]
            }
            dict set intervals $name $net [list [expr {$low - $extension}] [expr {$high + $extension}]]
        }
        if {[dict get $row section] eq "pair"} {
            lappend pair $name
        } else {
            lappend groups [list $name]
        }
    }
    if {[llength $pair] > 0} {
        lappend groups $pair
    }

    set taken {}
    set tracks {}
    foreach group $groups {
        foreach name $group {
            foreach item [lsort -integer -index 0 [lmap {net interval} [dict get $intervals $name] {list [lindex $interval 0] $net}]] {
                set net [lindex $item 1]
                if {[dict exists $tracks $name $net]} {
                    continue
                }
                set members [list [list $name $net]]
                if {[dict exists $mates $net] && [dict exists $intervals $name [dict get $mates $net]]} {
                    set mate [dict get $mates $net]
                    lassign [dict get $intervals $name $net] low high
                    lassign [dict get $intervals $name $mate] other_low other_high
                    if {$high + $gap <= $other_low || $other_high + $gap <= $low} {
                        lappend members [list $name $mate]
                    }
                }
                if {$name eq [lindex $group 0]} {
                    foreach other [lrange $group 1 end] {
                        foreach member $members {
                            set image [lindex $member 1]
                            if {[dict exists $mates $image]} {
                                set image [dict get $mates $image]
                            }
                            if {[dict exists $intervals $other $image] && ![dict exists $tracks $other $image]} {
                                lappend members [list $other $image]
                            }
                        }
                    }
                }
                for {set index 0} {1} {incr index} {
                    set free 1
                    foreach member $members {
                        lassign [dict get $intervals {*}$member] low high
                        set key [list [lindex $member 0] $index]
                        foreach interval [expr {[dict exists $taken $key] ? [dict get $taken $key] : {}}] {
                            lassign $interval other_low other_high
                            if {$low < $other_high + $gap && $other_low < $high + $gap} {
                                set free 0
                            }
                        }
                    }
                    if {$free} {
                        break
                    }
                }
                foreach member $members {
                    lassign [dict get $intervals {*}$member] low high
                    dict lappend taken [list [lindex $member 0] $index] [list $low $high]
                    dict set tracks {*}$member [dict create index $index x0 $low x1 $high]
                }
            }
        }
    }
    return [lmap row $rows {dict set row tracks [dict get $tracks [dict get $row name]]}]
}

proc ::ronotasizer::layout::track_y {rules row net} {
    return [expr {[dict get $row y] + [track_offset $rules [dict get $row tracks $net index]]}]
}

proc ::ronotasizer::layout::spine_extents {rules rows spines} {
    set extension [dict get $rules track_extension]
    dict for {net spine} $spines {
        set ys {}
        foreach row $rows {
            if {[dict get $row name] in [dict get $spine rows]} {
                lappend ys [track_y $rules $row $net]
            }
        }
        dict set spines $net y0 [expr {[tcl::mathfunc::min {*}$ys] - $extension}]
        dict set spines $net y1 [expr {[tcl::mathfunc::max {*}$ys] + $extension}]
    }
    # mirrored spines run over the same length
    dict for {net spine} $spines {
        if {[dict exists $spine mate]} {
            set mate [dict get $spines [dict get $spine mate]]
            dict set spines $net y0 [expr {min([dict get $spine y0], [dict get $mate y0])}]
            dict set spines $net y1 [expr {max([dict get $spine y1], [dict get $mate y1])}]
        }
    }
    return $spines
}

proc ::ronotasizer::layout::size_lines {plan} {
    return [list \
        "width_um = [um [dict get $plan width]]" \
        "height_um = [um [dict get $plan height]]" \
        [format "area_um2 = %.2f" [expr {[dict get $plan area] / 1.0e6}]]]
}

# Magic run

# draws the layout in Magic, in a run folder of its own under OUTPUT, and
# returns the size lines; fails on any Magic full DRC error
proc ::ronotasizer::layout::build {kit_name {output ""} {sizing_path ""}} {
    set kit [::ronotasizer::kit::load $kit_name]
    set root $::ronotasizer::kit::root
    if {$output eq ""} {
        set output [file join $root build $kit_name]
    }
    if {$sizing_path eq ""} {
        set sizing_path [::ronotasizer::sizing::default_path $kit_name]
    }
    set sizing [::ronotasizer::sizing::load $sizing_path $kit]
    set cell [dict get $sizing cell]
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on PATH: the layout of $cell needs Magic"
    }
    set rc [::ronotasizer::kit::path [dict get $kit magic rc]]
    if {![file readable $rc]} {
        error "Magic rc file $rc of kit $kit_name is missing"
    }

    set output [file normalize $output]
    file mkdir $output
    foreach stale [glob -nocomplain -directory $output $cell.mag ${cell}_*.mag $cell.gds] {
        file delete $stale
    }
    set run [file join $output layout]
    file delete -force $run
    file mkdir $run
    set driver [file join $run run.tcl]
    set channel [open $driver w]
    puts $channel [list set library [lmap path $::auto_path {file normalize $path}]]
    puts $channel [list set kit_name $kit_name]
    puts $channel [list set sizing_path [file normalize $sizing_path]]
    puts $channel [list set output $output]
    puts $channel [list source [file join $root layout fdota.tcl]]
    close $channel

    set log [file join $run magic.log]
    set failed [catch {exec {*}$magic -dnull -noconsole -rcfile $rc $driver < /dev/null >& $log} message]
    if {$failed && ![file exists $log]} {
        error "Magic did not start: $message"
    }
    set lines [check_log $log $cell]
    if {$failed} {
        error "Magic ended abnormally for $cell: $message (log $log)"
    }
    return $lines
}

# the size lines from a Magic log that shows the cell drawn with no full DRC
# error. A missing log, a missing or repeated figure, a figure out of form and
# an error line all fail.
proc ::ronotasizer::layout::check_log {log cell} {
    if {![file readable $log]} {
        error "Magic left no log for $cell at $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
            dict lappend values $key $value
        }
    }
    if {[dict exists $values layout_error]} {
        error "Magic could not draw $cell: [lindex [dict get $values layout_error] 0] (log $log)"
    }

    # Magic reports an error in the driver script itself with this line and carries on
    if {[regexp -line {^Error parsing .*$} $text line]} {
        error "Magic could not run the layout driver of $cell: $line (log $log)"
    }
    foreach key {drc_count cell_box_nm plan_box_nm width_um height_um area_um2} {
        if {![dict exists $values $key]} {
            error "Magic ended without printing $key for $cell (log $log)"
        }
        if {[llength [dict get $values $key]] > 1} {
            error "Magic printed $key [llength [dict get $values $key]] times for $cell (log $log)"
        }
    }
    set count [lindex [dict get $values drc_count] 0]
    if {![string is integer -strict $count] || $count < 0} {
        error "Magic printed the DRC count '$count' for $cell, which is not a number (log $log)"
    }
    if {$count != 0} {
        set kinds {}
        if {[dict exists $values drc_error]} {
            set kinds [join [dict get $values drc_error] "; "]
        }
        error "Magic full DRC finds $count errors in $cell: $kinds (log $log)"
    }
    if {[dict exists $values drc_error]} {
        error "Magic printed a DRC count of 0 and the DRC error [lindex [dict get $values drc_error] 0] for $cell (log $log)"
    }
    foreach key {cell_box_nm plan_box_nm} {
        set box [lindex [dict get $values $key] 0]
        if {![regexp {^-?[0-9]+( -?[0-9]+){3}$} $box]} {
            error "Magic printed the $key '$box' for $cell, which is not four whole numbers (log $log)"
        }
    }
    lassign [lmap key {cell_box_nm plan_box_nm} {lindex [dict get $values $key] 0}] drawn placed
    if {$drawn ne $placed} {
        error "$cell is drawn over $drawn nm but placed over $placed nm (log $log)"
    }
    set sizes {}
    foreach key {width_um height_um area_um2} pattern {{^[0-9]+\.[0-9]{3}$} {^[0-9]+\.[0-9]{3}$} {^[0-9]+\.[0-9]{2}$}} {
        set value [lindex [dict get $values $key] 0]
        if {![regexp $pattern $value]} {
            error "Magic printed the $key '$value' for $cell, which is not in the form of the size lines (log $log)"
        }
        dict set sizes $key $value
    }
    if {abs([dict get $sizes width_um] * [dict get $sizes height_um] - [dict get $sizes area_um2]) > 0.005 + 1e-9} {
        error "Magic printed an area of [dict get $sizes area_um2] um2 for $cell, which is not its width times its height (log $log)"
    }
    return [lmap key {width_um height_um area_um2} {
        format "%s = %s" $key [dict get $sizes $key]
    }]
}

# GDS stream

# an 8-byte GDS real: sign, excess-64 exponent of 16, 56-bit fraction
proc ::ronotasizer::layout::gds_real {bytes} {
    binary scan $bytes cu* values
    set fraction 0.0
    foreach value [lrange $values 1 end] {
        set fraction [expr {$fraction * 256 + $value}]
    }
    set head [lindex $values 0]
    set value [expr {$fraction / 2.0 ** 56 * 16.0 ** (($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

# Magic leaves some of a kit's marker layers out of the GDS that it writes;
# boxes adds them as boundaries, a dict of structure name to a list of
# {layer datatype x0 y0 x1 y1} in nm, to the structures of that name
proc ::ronotasizer::layout::gds_add_boxes {path boxes} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set result {}
    set metres 1e-9
    set name ""
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            break
        }
        set record [string range $data $offset [expr {$offset + $length - 1}]]
        if {$type == 0x03} {
            set metres [gds_real [string range $record 12 19]]
        } elseif {$type == 0x06} {
            set name [string trimright [string range $record 4 end] \0]
        } elseif {$type == 0x07 && [dict exists $boxes $name]} {
            foreach box [dict get $boxes $name] {
                lassign $box layer datatype x0 y0 x1 y1
                set points [lmap nm [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
                    expr {int(round($nm * 1e-9 / $metres))}
                }]
                append result [binary format Scc 4 8 0] [binary format SccS 6 13 2 $layer] \
                    [binary format SccS 6 14 2 $datatype] [binary format SccI* 44 16 3 $points] [binary format Scc 4 17 0]
            }
            dict unset boxes $name
        }
        append result $record
        incr offset $length
    }
    if {[dict size $boxes] > 0} {
        error "GDS file $path has no structure [lindex [dict keys $boxes] 0]"
    }
    append result [string range $data $offset end]
    set channel [open $path wb]
    puts -nonewline $channel $result
    close $channel
}
