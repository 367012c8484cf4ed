namespace eval ::ronotasizer::noise {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # the signal path of each half, input device first; cascodes are left out
    variable halves {{M1 M3A M3B M9} {M2 M4A M4B M10}}
}

# a resistance in parallel with a capacitance; a missing resistance is open
proc ::ronotasizer::noise::check_element {name element} {
    if {[catch {dict size $element}]} {
        error "the $name element '$element' is not a dictionary of r and c"
    }
    foreach key [dict keys $element] {
        if {$key ni {r c}} {
            error "the $name element has '$key', which is neither r nor c"
        }
    }
    if {[dict exists $element r]} {
        set r [dict get $element r]
        if {![::ronotasizer::tables::finite $r] || $r <= 0} {
            error "the $name resistance '$r' is not a positive number of ohms"
        }
    }
    if {[dict exists $element c]} {
        set c [dict get $element c]
        if {![::ronotasizer::tables::finite $c] || $c < 0} {
            error "the $name capacitance '$c' is not a capacitance of zero or more farads"
        }
    }
}

# real and imaginary parts of the admittance of an element at a frequency
proc ::ronotasizer::noise::admittance {element frequency} {
    set conductance [expr {[dict exists $element r] ? 1.0 / [dict get $element r] : 0.0}]
    set capacitance [expr {[dict exists $element c] ? [dict get $element c] : 0.0}]
    return [list $conductance [expr {2 * acos(-1) * $frequency * $capacitance}]]
}

# The OTA's voltage noise reaches the input through the feedback element as well as the
# input impedance, so it is weighted by |1/Z_in + 1/Z_F|^2. Section 5.4.1 of Electrochemical
# noise limits of femtoampere-sensing, CMOS-integrated transimpedance amplifiers writes
# 1/|Z_in|^2, which is the same where |Z_F| is far above |Z_in|.
proc ::ronotasizer::noise::terms {frequency ota feedback input kelvin} {
    variable boltzmann
    check_stage [list $frequency] $feedback $input $kelvin
    foreach key {voltage current} {
        if {![dict exists $ota $key]} {
            error "the OTA noise has no '$key' density"
        }
        set value [dict get $ota $key]
        if {![::ronotasizer::tables::finite $value] || $value < 0} {
            error "the OTA's $key noise density '$value' is not a density of zero or more"
        }
    }

    lassign [admittance $feedback $frequency] feedback_real feedback_imaginary
    lassign [admittance $input $frequency] input_real input_imaginary
    set weight [expr {($input_real + $feedback_real) ** 2 + ($input_imaginary + $feedback_imaginary) ** 2}]
    set result [dict create \
        current [dict get $ota current] \
        voltage [expr {[dict get $ota voltage] * $weight}] \
        input [expr {4 * $boltzmann * $kelvin * $input_real}] \
        feedback [expr {4 * $boltzmann * $kelvin * $feedback_real}]]
    dict set result total [tcl::mathop::+ {*}[dict values $result]]
    return $result
}

# the OTA's densities at a frequency, flicker taken as 1/f from its value at 1 kHz
proc ::ronotasizer::noise::ota_at {prediction frequency} {
    dict create \
        voltage [expr {[dict get $prediction voltage_flicker_1k] * 1e3 / $frequency + [dict get $prediction voltage_white]}] \
        current [dict get $prediction current]
}

# Operating points of the signal path from ngspice on the netlisted op bench, whose own
# control block is replaced by one that prints each device's gm, drain current and VDS.
proc ::ronotasizer::noise::operating_point {kit deck folder} {
    variable halves
    set text [::ronotasizer::characterise::read_file $deck "the op bench"]
    set spec [dict get $kit characterisation]
    set vectors {}
    foreach name [concat {*}$halves] {
        set type [dict get [::ronotasizer::fdota::device $name] type]
        foreach {quantity source} [list gm gm id [dict get $spec quantities id] vds vds] {
            set vector [string map [list @name 1.x[string tolower $name] \
                @model [dict get $kit devices $type model] @quantity $source] [dict get $spec vector]]
            lappend vectors $name $quantity [string tolower $vector]
        }
    }
    set text [::ronotasizer::kit::with_control $deck $text \
        [list op "print [join [lmap {name quantity vector} $vectors {set vector}]]"]]

    set output [::ronotasizer::kit::simulate $kit $folder op.spice $text]

    set printed {}
    foreach {line vector value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set printed $vector $value
    }
    set points {}
    foreach {name quantity vector} $vectors {
        if {![dict exists $printed $vector] || ![::ronotasizer::tables::finite [dict get $printed $vector]]} {
            error "ngspice printed no number for $vector in $folder"
        }
        dict set points $name $quantity [expr {abs([dict get $printed $vector])}]
    }
    return $points
}

# input-referred noise of fdota from the tables of a corner, by device type, at given
# operating points
proc ::ronotasizer::noise::predict {kit sizing points corner tables} {
    variable halves
    variable boltzmann
    variable charge
    set kelvin [expr {[dict get [::ronotasizer::characterise::corner $corner] temp] + 273.15}]

    set devices {}
    set flicker 0.0
    set white 0.0
    set current 0.0
    foreach half $halves {
        set input [lindex $half 0]
        set gm_in [dict get $points $input gm]
        foreach name $half {
            set type [dict get [::ronotasizer::fdota::device $name] type]
            set l [dict get $sizing devices $name l]
            set fingers [dict get $sizing devices $name nf]
            set gm [dict get $points $name gm]
            set row [::ronotasizer::tables::lookup [dict get $tables $type] $l \
                [expr {$gm / [dict get $points $name id]}] [dict get $points $name vds]]
            set area [expr {$fingers * [dict get $kit finger_width] * $l}]
            set factor [expr {($gm / $gm_in) ** 2}]
            set device_flicker [expr {[dict get $row flicker_wl] / $area * $factor}]
            set device_white [expr {4 * $boltzmann * $kelvin * [dict get $row gamma] / $gm * $factor}]
            dict set devices $name [dict create flicker_1k $device_flicker white $device_white factor $factor]
            set flicker [expr {$flicker + $device_flicker}]
            set white [expr {$white + $device_white}]
            if {$name eq $input} {
                set current [expr {$current + 2 * $charge * $fingers * [dict get $row ig]}]
            }
        }
    }

    # current noise of one input, the mean of the two input devices
    dict create voltage_flicker_1k $flicker voltage_white $white current [expr {$current / 2}] \
        devices $devices kelvin $kelvin
}

# OTA noise of the committed design of a kit at tt, from the op bench netlisted into a
# folder, build/KIT unless given
proc ::ronotasizer::noise::design_prediction {kit_name folder {netlists ""}} {
    set kit [::ronotasizer::kit::load $kit_name]
    set path [::ronotasizer::sizing::default_path $kit_name]
    if {![file exists $path]} {
        error "there is no fdota design for kit '$kit_name': $path is missing"
    }
    set sizing [::ronotasizer::sizing::load $path $kit]
    if {$netlists eq ""} {
        set netlists [file join $::ronotasizer::kit::root build $kit_name]
    }
    set deck [file join $netlists tb_op.spice]
    set points [operating_point $kit $deck [file join $folder op]]
    set tables {}
    foreach type {nmos pmos} {
        dict set tables $type [::ronotasizer::tables::kit_table $kit $type tt]
    }
    return [predict $kit $sizing $points tt $tables]
}

# the stage's own inputs, checked before any simulation
proc ::ronotasizer::noise::check_stage {frequencies feedback input kelvin} {
    if {![llength $frequencies]} {
        error "the spectrum has no frequencies"
    }
    foreach frequency $frequencies {
        if {![::ronotasizer::tables::finite $frequency] || $frequency <= 0} {
            error "the frequency '$frequency' is not a positive number of hertz"
        }
    }
    if {![::ronotasizer::tables::finite $kelvin] || $kelvin <= 0} {
        error "the temperature '$kelvin' is not a positive number of kelvin"
    }
    check_element feedback $feedback
    check_element input $input
    if {![dict exists $feedback r]} {
        error "the feedback element has no resistance, so the stage has no DC feedback"
    }
}

# the terms at each of a list of frequencies
proc ::ronotasizer::noise::split_at {prediction frequencies feedback input kelvin} {
    check_stage $frequencies $feedback $input $kelvin
    set rows {}
    foreach frequency $frequencies {
        lappend rows $frequency [terms $frequency [ota_at $prediction $frequency] $feedback $input $kelvin]
    }
    return $rows
}

proc ::ronotasizer::noise::spectrum_frequencies {} {
    set frequencies {}
    for {set i -20} {$i <= 50} {incr i} {
        lappend frequencies [format %.4g [expr {10 ** ($i / 10.0)}]]
    }
    return $frequencies
}

# spectrum table and plot of a split
proc ::ronotasizer::noise::write_spectrum {kit_name rows feedback input kelvin folder} {
    set terms {current voltage input feedback total}
    set description [format "kit=%s feedback=%s input=%s temp=%.2f" $kit_name \
        [join [dict values [dict map {key value} $feedback {set value $key=$value}]] ,] \
        [join [dict values [dict map {key value} $input {set value $key=$value}]] ,] $kelvin]
    set lines [list "# written by ronotasizer noise: $description" [join [list frequency {*}$terms] \t]]
    foreach {frequency row} $rows {
        lappend lines [join [list $frequency {*}[lmap term $terms {format %.6g [dict get $row $term]}]] \t]
    }
    file mkdir $folder
    set table [file join $folder noise_$kit_name.tsv]
    set channel [open $table w]
    puts $channel [join $lines \n]
    close $channel

    # Terms that are zero at every frequency cannot sit on the log axis and are left out.
    set series {}
    set left_out {}
    foreach term $terms {
        set points {}
        foreach {frequency row} $rows {
            lappend points $frequency [dict get $row $term]
        }
        if {[tcl::mathfunc::max {*}[lmap {frequency value} $points {set value}]] <= 0} {
            lappend left_out $term
            continue
        }
        lappend series [dict create label $term points $points dash [expr {$term ne "total"}]]
    }
    set plot [file join $folder noise_$kit_name.svg]
    ::ronotasizer::plot::write $plot [dict create source "ronotasizer noise $description" \
        title "$kit_name fdota: input-referred current noise of a transimpedance stage" \
        xlabel "frequency (Hz)" ylabel "density (A^2/Hz)" xlog 1 ylog 1] $series
    return [dict create table $table plot $plot left_out $left_out]
}
