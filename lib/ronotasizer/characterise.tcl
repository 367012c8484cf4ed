namespace eval ::ronotasizer::characterise {
    # name process temperature
    variable corners {
        tt      tt 27
        ss_hot  ss 125
        ff_cold ff -40
        ss_cold ss -40
        ff_hot  ff 125
    }
    variable devices {nmos pmos}
    variable vgs_step 0.01
    variable vds_step 0.05
    variable noise_vgs_every 5
    # Each table row is one finger of a device of this many fingers, as the schematic writes
    # it, so that shared drains and the kit's per-device fringe terms are those of a real row.
    variable fingers 8

    # source-body voltages of the body sweep, in millivolts
    variable body_steps {0 100 200 300 400 500 600}
    variable boltzmann 1.380649e-23
}

proc ::ronotasizer::characterise::corner_names {} {
    variable corners
    set names {}
    foreach {name process temperature} $corners {
        lappend names $name
    }
    return $names
}

proc ::ronotasizer::characterise::corner {name} {
    variable corners
    foreach {corner process temperature} $corners {
        if {$corner eq $name} {
            return [dict create process $process temp $temperature]
        }
    }
    error "unknown corner '$name': the corners are [join [corner_names] {, }]"
}

proc ::ronotasizer::characterise::check_device {name} {
    variable devices
    if {$name ni $devices} {
        error "unknown device '$name': the devices are [join $devices {, }]"
    }
}

# sweep grids in millivolts, so that every value is exact
proc ::ronotasizer::characterise::grid {kit} {
    variable vgs_step
    variable vds_step
    variable noise_vgs_every
    set top [expr {int(round([dict get $kit characterisation supply_max] * 1000))}]
    set vgs_mv [expr {int(round($vgs_step * 1000))}]
    set vds_mv [expr {int(round($vds_step * 1000))}]
    set vgs {}
    for {set v 0} {$v <= $top} {incr v $vgs_mv} {
        lappend vgs $v
    }
    set vds {}
    for {set v $vds_mv} {$v <= $top} {incr v $vds_mv} {
        lappend vds $v
    }

    # noise on a coarser grid, denser where the drain leaves triode
    set noise_vgs {}
    for {set i 0} {$i < [llength $vgs]} {incr i $noise_vgs_every} {
        lappend noise_vgs [lindex $vgs $i]
    }
    if {[lindex $noise_vgs end] != [lindex $vgs end]} {
        lappend noise_vgs [lindex $vgs end]
    }
    set noise_vds {}
    foreach v $vds {
        if {$v <= 200 || $v % 200 == 0 || $v == [lindex $vds end]} {
            lappend noise_vds $v
        }
    }
    return [dict create vgs $vgs vds $vds noise_vgs $noise_vgs noise_vds $noise_vds]
}

proc ::ronotasizer::characterise::millivolts {list} {
    set volts {}
    foreach v $list {
        lappend volts [format %.3f [expr {$v / 1000.0}]]
    }
    return $volts
}

proc ::ronotasizer::characterise::substitute {template pairs} {
    set map {}
    foreach {key value} $pairs {
        lappend map @$key $value
    }
    return [string map $map $template]
}

proc ::ronotasizer::characterise::instance_name {index} {
    return t$index
}

# saved quantities, each length's in the order of the kit's quantity list
proc ::ronotasizer::characterise::vectors {kit device} {
    set spec [dict get $kit characterisation]
    set vectors {}
    for {set i 1} {$i <= [llength [dict get $kit lengths]]} {incr i} {
        foreach quantity [dict values [dict get $spec quantities]] {
            lappend vectors [substitute [dict get $spec vector] [list \
                name [instance_name $i] model [dict get $kit devices $device model] quantity $quantity]]
        }
    }
    return $vectors
}

# drain current of each length's row in the body sweep
proc ::ronotasizer::characterise::body_vectors {kit device} {
    set spec [dict get $kit characterisation]
    set vectors {}
    for {set i 1} {$i <= [llength [dict get $kit lengths]]} {incr i} {
        lappend vectors [substitute [dict get $spec vector] [list name b$i \
            model [dict get $kit devices $device model] quantity [dict get $spec quantities id]]]
    }
    return $vectors
}

# Drain voltage of the body sweep, the grid's VDS nearest half the nominal supply. A half
# supply midway between two grid values takes the lower one.
proc ::ronotasizer::characterise::body_drain {kit} {
    set vdd [::ronotasizer::kit::key $kit "body sweep" vdd]
    if {![::ronotasizer::tables::finite $vdd] || $vdd <= 0} {
        error "kit description [dict get $kit name] has vdd = '$vdd', which is not a positive supply"
    }
    set half [expr {$vdd * 500}]
    set vds [dict get [grid $kit] vds]
    if {$half < [lindex $vds 0] || $half > [lindex $vds end]} {
        error "half the supply of kit [dict get $kit name], [format %g $half] mV, is outside the swept VDS of\
            [lindex $vds 0] to [lindex $vds end] mV"
    }
    set best ""
    foreach v $vds {
        if {$best eq "" || abs($v - $half) < abs($best - $half)} {
            set best $v
        }
    }
    return $best
}

# flicker and thermal drain-current noise vectors of each length
proc ::ronotasizer::characterise::noise_vectors {kit device} {
    set spec [dict get $kit characterisation]
    set vectors {}
    for {set i 1} {$i <= [llength [dict get $kit lengths]]} {incr i} {
        set entry {}
        foreach kind {flicker thermal} {
            set names {}
            foreach source [dict get $spec noise $kind] {
                lappend names [substitute [dict get $spec noise_vector] [list \
                    name [instance_name $i] model [dict get $kit devices $device model] source $source]]
            }
            dict set entry $kind $names
        }
        lappend vectors $entry
    }
    return $vectors
}

proc ::ronotasizer::characterise::printed_noise {kit device} {
    set names {}
    foreach entry [noise_vectors $kit $device] {
        lappend names {*}[dict get $entry flicker] {*}[dict get $entry thermal]
    }
    return $names
}

# A row of fingers for each length in parallel, drains on one ammeter for the noise output,
# and a second set with its body on a source of its own for the body sweep.
proc ::ronotasizer::characterise::deck {kit device corner} {
    variable fingers
    variable body_steps
    set spec [dict get $kit characterisation]
    set model [dict get $kit devices $device model]
    set sign [dict get $kit devices $device polarity]
    set width [dict get $kit finger_width]
    set section [dict get $kit models corners [dict get [corner $corner] process]]
    set grid [grid $kit]

    set lines [list "* characterisation of $device ($model), kit [dict get $kit name], corner $corner"]
    lappend lines ".lib [::ronotasizer::kit::path [dict get $kit models library]] $section"
    lappend lines ".temp [dict get [corner $corner] temp]"
    lappend lines "vg g 0 dc 0 ac 1" "vd d 0 dc [expr {$sign * 0.05}]" "vm d drain 0" "hsense out 0 vm 1"
    lappend lines "vb bulk 0 dc 0" [format "vdb bodydrain 0 dc %.3f" [expr {$sign * [body_drain $kit] / 1000.0}]]
    set index 0
    foreach l [dict get $kit lengths] {
        incr index
        set geometry [list model $model l $l finger $width count $fingers width [expr {$fingers * $width}]]
        lappend lines [substitute [dict get $spec instance] [list \
            name [instance_name $index] drain drain gate g body 0 {*}$geometry]]
        lappend lines [substitute [dict get $spec instance] [list \
            name b$index drain bodydrain gate g body bulk {*}$geometry]]
    }

    set volts [dict create]
    foreach key {vgs vds noise_vgs noise_vds} {
        dict set volts $key [millivolts [dict get $grid $key]]
    }
    set step [format %.3f [expr {$sign * [lindex [dict get $volts vgs] 1]}]]
    set vds_step [format %.3f [expr {$sign * ([lindex [dict get $volts vds] 1] - [lindex [dict get $volts vds] 0])}]]

    set vectors [vectors $kit $device]
    lappend lines .control "save [join $vectors]"
    lappend lines [format "dc vg 0 %.3f %s vd %.3f %.3f %s" \
        [expr {$sign * [lindex [dict get $volts vgs] end]}] $step \
        [expr {$sign * [lindex [dict get $volts vds] 0]}] \
        [expr {$sign * [lindex [dict get $volts vds] end]}] $vds_step]
    lappend lines "set wr_singlescale" "wrdata sweep.txt [join $vectors]" "destroy all" "delete all"

    # body below the source by the body steps, drain at half the supply
    set body [body_vectors $kit $device]
    lappend lines "save [join $body]"
    lappend lines [format "dc vg 0 %.3f %s vb 0 %.3f %.3f" \
        [expr {$sign * [lindex [dict get $volts vgs] end]}] $step \
        [expr {-$sign * [lindex $body_steps end] / 1000.0}] \
        [expr {-$sign * ([lindex $body_steps 1] - [lindex $body_steps 0]) / 1000.0}]]
    lappend lines "wrdata body.txt [join $body]" "destroy all"

    # The sweep's save list would also hold for the noise runs and drop their contributions,
    # so it is deleted first.
    lappend lines "delete all"
    set noise_vectors [printed_noise $kit $device]
    foreach vds [dict get $volts noise_vds] {
        lappend lines [format "alter vd dc = %.3f" [expr {$sign * $vds}]]
        foreach vgs [dict get $volts noise_vgs] {
            lappend lines [format "alter vg dc = %.3f" [expr {$sign * $vgs}]]
            lappend lines "noise v(out) vg lin 1 1e3 1e3 1" "echo noise point $vgs $vds"
            lappend lines "print [join $noise_vectors]" "destroy all"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc ::ronotasizer::characterise::write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel $text
    close $channel
}

proc ::ronotasizer::characterise::read_file {path {what ""}} {
    if {![file readable $path]} {
        error [string trimleft "$what $path is missing"]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::ronotasizer::characterise::simulate {kit device corner folder} {
    set output [::ronotasizer::kit::simulate $kit $folder deck.spice [deck $kit $device $corner]]
    write_file [file join $folder ngspice.out] $output
    return $output
}

# columns of one sweep row, from the saved quantities of one transistor: the charges and
# the gate current of the whole row, then its saturation voltage
proc ::ronotasizer::characterise::derive {kit device} {
    set spec [dict get $kit characterisation]
    set names [dict keys [dict get $spec quantities]]
    set body "list"
    foreach column {cgg cdd cdg cjd ig vdsat} {
        append body " \[expr {[dict get $spec columns $column]}\]"
    }
    return [list $names $body]
}

proc ::ronotasizer::characterise::sweep_rows {path count} {
    set rows {}
    foreach line [split [string trim [read_file $path]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count + 1} {
            error "$path: a line has [llength $fields] fields, not [expr {$count + 1}]: '$line'"
        }
        foreach value $fields {
            if {![::ronotasizer::tables::finite $value]} {
                error "$path: '$value' is not a finite number"
            }
        }
        lappend rows [lrange $fields 1 end]
    }
    return $rows
}

# noise densities by point and vector, from the printed output
proc ::ronotasizer::characterise::noise_points {output vectors grid} {
    set points [dict create]
    set key ""
    foreach line [split $output \n] {
        if {[regexp {^noise point (\S+) (\S+)$} $line -> vgs vds]} {
            set key [list $vgs $vds]
            dict set points $key [dict create]
        } elseif {$key ne "" && [regexp {^(\S+) = (\S+)$} $line -> name value]} {
            if {$name in $vectors} {
                dict set points $key $name $value
            }
        }
    }
    foreach vds [millivolts [dict get $grid noise_vds]] {
        foreach vgs [millivolts [dict get $grid noise_vgs]] {
            if {![dict exists $points [list $vgs $vds]]} {
                error "ngspice printed no noise for VGS = $vgs V, VDS = $vds V"
            }
            foreach name $vectors {
                if {![dict exists $points [list $vgs $vds] $name]} {
                    error "ngspice printed no $name for VGS = $vgs V, VDS = $vds V"
                }
                if {![::ronotasizer::tables::finite [dict get $points [list $vgs $vds] $name]]} {
                    error "ngspice printed '[dict get $points [list $vgs $vds] $name]' for $name"
                }
            }
        }
    }
    return $points
}

# index of the grid interval that holds value, and the fraction along it
proc ::ronotasizer::characterise::bracket {list value} {
    set last [expr {[llength $list] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$value < [lindex $list [expr {$i + 1}]]} {
            break
        }
    }
    set low [lindex $list $i]
    set high [lindex $list [expr {$i + 1}]]
    return [list $i [expr {double($value - $low) / ($high - $low)}]]
}

proc ::ronotasizer::characterise::table {kit device corner} {
    variable boltzmann
    variable fingers
    set spec [dict get $kit characterisation]
    set model [dict get $kit devices $device model]
    set width [dict get $kit finger_width]
    set lengths [dict get $kit lengths]
    set grid [grid $kit]
    set settings [corner $corner]
    set kelvin [expr {[dict get $settings temp] + 273.15}]
    set pi [expr {acos(-1)}]

    set path [::ronotasizer::tables::path [dict get $kit tables] $device $corner]
    set folder [file join [file dirname $path] run ${device}_$corner]
    set output [simulate $kit $device $corner $folder]

    # sweep: vgs inner, vds outer, each length's quantities side by side
    lassign [derive $kit $device] names body
    set count [llength $names]
    set rows [sweep_rows [file join $folder sweep.txt] [expr {$count * [llength $lengths]}]]
    set vgs_count [llength [dict get $grid vgs]]
    set vds_count [llength [dict get $grid vds]]
    if {[llength $rows] != $vgs_count * $vds_count} {
        error "the sweep of $device at $corner has [llength $rows] points, not [expr {$vgs_count * $vds_count}]"
    }
    set derived [list apply [list $names $body]]

    # noise at the coarse grid, referred to the gate with the sweep's gm
    set noise_vectors [noise_vectors $kit $device]
    set points [noise_points $output [printed_noise $kit $device] $grid]
    set gm_position [lsearch [dict keys [dict get $spec quantities]] gm]
    set noise [dict create]
    foreach vds [dict get $grid noise_vds] {
        set j [lsearch -exact -integer [dict get $grid vds] $vds]
        foreach vgs [dict get $grid noise_vgs] {
            set k [lsearch -exact -integer [dict get $grid vgs] $vgs]
            set row [lindex $rows [expr {$j * $vgs_count + $k}]]
            set densities [dict get $points [list {*}[millivolts [list $vgs $vds]]]]
            set n 0
            foreach l $lengths entry $noise_vectors {
                set gm [lindex $row [expr {$n * $count + $gm_position}]]
                foreach kind {flicker thermal} {
                    set power($kind) 0.0
                    foreach name [dict get $entry $kind] {
                        set power($kind) [expr {$power($kind) + [dict get $densities $name] ** 2}]
                    }
                }
                if {$gm > 0} {
                    dict set noise $n $vds $vgs [list \
                        [expr {$power(flicker) / $gm ** 2 * $fingers * $width * $l}] \
                        [expr {$power(thermal) / (4 * $boltzmann * $kelvin * $gm)}]]
                } else {
                    dict set noise $n $vds $vgs {}
                }
                incr n
            }
        }
    }

    # Leakage makes gm small or negative near VGS = 0, far below the maximum of gm/ID, so a
    # noise point without positive gm takes the values of the next point up in VGS.
    dict for {n by_vds} $noise {
        dict for {vds by_vgs} $by_vds {
            set above {}
            foreach vgs [lreverse [dict get $grid noise_vgs]] {
                if {[dict get $by_vgs $vgs] ne ""} {
                    set above [dict get $by_vgs $vgs]
                } elseif {$above eq ""} {
                    error "$device at $corner has no positive gm at L = [lindex $lengths $n] um, VDS = $vds mV"
                } else {
                    dict set noise $n $vds $vgs $above
                }
            }
        }
    }

    # rows by length, drain voltage and gate voltage
    set header [format "# written by ronotasizer characterise: kit=%s device=%s model=%s corner=%s process=%s temp=%s finger_width=%s fingers=%s" \
        [dict get $kit name] $device $model $corner [dict get $settings process] [dict get $settings temp] $width $fingers]
    set lines [list $header [join $::ronotasizer::tables::columns \t]]
    set n 0
    foreach l $lengths {
        set j 0
        foreach vds [dict get $grid vds] {
            lassign [bracket [dict get $grid noise_vds] $vds] vds_index vds_fraction
            set vds_low [lindex [dict get $grid noise_vds] $vds_index]
            set vds_high [lindex [dict get $grid noise_vds] [expr {$vds_index + 1}]]
            set k 0
            foreach vgs [dict get $grid vgs] {
                set values [lrange [lindex $rows [expr {$j * $vgs_count + $k}]] [expr {$n * $count}] [expr {($n + 1) * $count - 1}]]
                foreach name $names value $values {
                    set quantity($name) $value
                }
                set id [expr {abs($quantity(id))}]
                set gm $quantity(gm)
                set derived_values [{*}$derived {*}$values]
                set per_finger {}
                foreach value [lrange $derived_values 0 end-1] {
                    lappend per_finger [expr {$value / $fingers}]
                }
                lappend per_finger [lindex $derived_values end]

                lassign [bracket [dict get $grid noise_vgs] $vgs] vgs_index vgs_fraction
                set vgs_low [lindex [dict get $grid noise_vgs] $vgs_index]
                set vgs_high [lindex [dict get $grid noise_vgs] [expr {$vgs_index + 1}]]
                set blended {}
                foreach column {0 1} {
                    set a [lindex [dict get $noise $n $vds_low $vgs_low] $column]
                    set b [lindex [dict get $noise $n $vds_low $vgs_high] $column]
                    set c [lindex [dict get $noise $n $vds_high $vgs_low] $column]
                    set d [lindex [dict get $noise $n $vds_high $vgs_high] $column]
                    set low [expr {$a + ($b - $a) * $vgs_fraction}]
                    set high [expr {$c + ($d - $c) * $vgs_fraction}]
                    lappend blended [expr {$low + ($high - $low) * $vds_fraction}]
                }

                lappend lines [format "%s\t%.3f\t%.3f\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" \
                    $l [expr {$vgs / 1000.0}] [expr {$vds / 1000.0}] [expr {$id / $fingers}] \
                    [expr {$gm / $id}] [expr {$gm / $quantity(gds)}] \
                    [expr {$gm / (2 * $pi * [lindex $per_finger 0] * $fingers)}] {*}$per_finger {*}$blended]
                incr k
            }
            incr j
        }
        incr n
    }

    write_file $path.part [join $lines \n]
    file rename -force $path.part $path

    # body sweep: gate voltage inner, source-body voltage outer, each length side by side
    variable body_steps
    set rows [sweep_rows [file join $folder body.txt] [llength $lengths]]
    if {[llength $rows] != $vgs_count * [llength $body_steps]} {
        error "the body sweep of $device at $corner has [llength $rows] points, not [expr {$vgs_count * [llength $body_steps]}]"
    }
    set body_header [format "%s vds=%.3f" [string map {"ronotasizer characterise:" "ronotasizer characterise, body sweep:"} $header] \
        [expr {[body_drain $kit] / 1000.0}]]
    set lines [list $body_header [join {l vsb vgs id} \t]]
    set n 0
    foreach l $lengths {
        set j 0
        foreach vsb $body_steps {
            set k 0
            foreach vgs [dict get $grid vgs] {
                set id [lindex $rows [expr {$j * $vgs_count + $k}] $n]
                lappend lines [format "%s\t%.3f\t%.3f\t%.6g" $l [expr {$vsb / 1000.0}] [expr {$vgs / 1000.0}] \
                    [expr {abs($id) / $fingers}]]
                incr k
            }
            incr j
        }
        incr n
    }
    set body_path [::ronotasizer::tables::body_path [dict get $kit tables] $device $corner]
    write_file $body_path.part [join $lines \n]
    file rename -force $body_path.part $body_path

    # the sweep outputs are ten times the tables and no longer needed
    file delete [file join $folder sweep.txt] [file join $folder body.txt]
    return $path
}

# gm/ID against drain current and gm/gds against VDS at tt, both devices, three lengths
proc ::ronotasizer::characterise::plots {kit folder} {
    variable devices
    set kit_name [dict get $kit name]
    set lengths [dict get $kit lengths]
    set shown [list [lindex $lengths 0] [lindex $lengths [expr {[llength $lengths] / 2}]] [lindex $lengths end]]
    set vds [format %.2f [expr {round([dict get $kit vdd] * 10) / 20.0}]]
    set gm_id 15
    set colours {#1f77b4 #d62728 #2ca02c}

    set currents {}
    set gains {}
    foreach device $devices {
        set table [::ronotasizer::tables::kit_table $kit $device tt]
        foreach l $shown colour $colours {
            set node [::ronotasizer::tables::node $table $l $vds]
            set ratios [dict get $node gm_id]
            set peak [lsearch -exact -real $ratios [tcl::mathfunc::max {*}$ratios]]
            set points {}
            foreach id [lrange [dict get $node id] $peak end] ratio [lrange $ratios $peak end] {
                lappend points $id $ratio
            }
            set style [dict create colour $colour dash [expr {$device eq "pmos"}]]
            lappend currents [dict merge $style [dict create label "$device, L = $l um" points $points]]

            set points {}
            foreach drain [dict get [::ronotasizer::tables::grid $table] vds] {
                lappend points $drain [dict get [::ronotasizer::tables::lookup $table $l $gm_id $drain] gm_gds]
            }
            lappend gains [dict merge $style [dict create label "$device, L = $l um" points $points]]
        }
    }

    set source "ronotasizer plot $kit_name from build/tables/$kit_name, tt 27 C"
    file mkdir $folder
    set written [file join $folder ${kit_name}_gm_id.svg]
    ::ronotasizer::plot::write $written [dict create source $source \
        title "$kit_name: gm/ID against drain current per finger, VDS = $vds V, tt 27 C" \
        xlabel "ID per finger (A)" ylabel "gm/ID (1/V)" xlog 1 ylog 0 xmin 1e-12] $currents
    set second [file join $folder ${kit_name}_gm_gds.svg]
    ::ronotasizer::plot::write $second [dict create source $source \
        title "$kit_name: gm/gds against VDS at gm/ID = $gm_id 1/V, tt 27 C" \
        xlabel "VDS (V)" ylabel "gm/gds" xlog 0 ylog 1] $gains
    return [list $written $second]
}
